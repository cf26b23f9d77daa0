import argparse
import json
import sys
from dataclasses import asdict, dataclass

import numpy

from drystac import pdk
from drystac.sizing import gmid
from drystac.sizing.gmid import GmidError

# Strong inversion for the fit, as VGS - VT with the table's own VT at each row
OVERDRIVE_V = (0.2, 0.5)
FIT_VDS = 0.9
MINIMUM_POINTS = 4


@dataclass(frozen=True)
class SquareLaw:
    device: str
    corner: str
    length_um: float
    mu_cox_ua_per_v2: float
    vt_v: float
    vgs_low_v: float
    vgs_high_v: float
    points: int
    worst_error_pct: float  # fitted ID against the table over the range

    def id_w_ua_per_um(self, vgs):
        """ID/W in uA/um at VGS in V (magnitudes), zero below VT."""
        overdrive = max(vgs - self.vt_v, 0.0)
        return self.mu_cox_ua_per_v2 / 2 / self.length_um * overdrive ** 2

    def gm_id_per_v(self, vgs):
        if vgs <= self.vt_v:
            raise GmidError(f"the square law has no gm/ID at VGS = {vgs:g} V, at or below its VT of {self.vt_v:.3f} V")
        return 2 / (vgs - self.vt_v)


def fit(device, corner, length, folder=None, kit=pdk.KIT):
    """mu Cox and VT of ID = (mu Cox / 2) (W/L) (VGS - VT)^2 fitted to the table at VDS = 0.9 V.

    sqrt(ID/W) is a straight line in VGS whose slope squared gives mu Cox / (2 L) and whose intercept gives VT,
    with the drawn W and L.
    """
    rows = gmid.curve(device, corner, length, FIT_VDS, folder, kit)
    overdrive = rows["vgs_v"] - rows["vt_v"]
    chosen = (overdrive >= OVERDRIVE_V[0] - gmid.MATCH) & (overdrive <= OVERDRIVE_V[1] + gmid.MATCH)
    if chosen.sum() < MINIMUM_POINTS:
        raise GmidError(f"the {device} {corner} table at L = {length:g} um has {chosen.sum()} rows with VGS - VT "
                        f"from {OVERDRIVE_V[0]:g} to {OVERDRIVE_V[1]:g} V, fewer than {MINIMUM_POINTS}")
    vgs, id_w = rows["vgs_v"][chosen], rows["id_w_ua_per_um"][chosen]
    slope, intercept = numpy.polyfit(vgs, numpy.sqrt(id_w), 1)
    if not slope > 0:
        raise GmidError(f"sqrt(ID/W) of the {device} {corner} table at L = {length:g} um does not rise with VGS")
    law = SquareLaw(device, corner, float(length), float(2 * slope ** 2 * length), float(-intercept / slope),
                    float(vgs[0]), float(vgs[-1]), int(chosen.sum()), 0.0)
    errors = [abs(law.id_w_ua_per_um(value) / measured - 1) * 100 for value, measured in zip(vgs, id_w)]
    return SquareLaw(**{**asdict(law), "worst_error_pct": float(max(errors))})


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m drystac.sizing.square_law")
    parser.add_argument("--folder", default=str(gmid.FOLDER), help="where the gm/ID tables are")
    parser.add_argument("--overdrive", type=float, default=0.2, help="VGS - VT in V at which gm/ID is compared")
    args = parser.parse_args(argv)
    try:
        for device in gmid.DEVICES:
            for corner in gmid.CORNERS:
                for length in gmid.LENGTHS_UM:
                    law = fit(device, corner, length, args.folder)
                    vgs = law.vt_v + args.overdrive
                    table = gmid.lookup(device, corner, length, "gm_id", vgs=vgs, folder=args.folder)
                    print(json.dumps({**asdict(law), "vgs_v": round(vgs, 4),
                                      "square_law_gm_id": round(law.gm_id_per_v(vgs), 3),
                                      "table_gm_id": round(table, 3)}), flush=True)
    except GmidError as error:
        print(f"square_law: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
