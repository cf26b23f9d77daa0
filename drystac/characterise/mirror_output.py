"""Output resistance, compliance and ratio of a mirror at a real output voltage, and the rule that biases a cascode."""

import csv
import math
from dataclasses import dataclass
from pathlib import Path

from drystac import pdk, record
from drystac.characterise.pelgrom import PelgromError
from drystac.sizing import gmid, headroom

CORNERS = ("tt", "ss", "ff")
VDD = 1.8
GM_ID = 10.0  # 1/V, where the bench's reference current puts every unit at tt
MARGIN_V = 0.1  # the lower devices' VDS above their VDSAT, as in the CCII sizing
VOUT_V = 0.9
STEP_V = 0.005
AC_HZ = 10
DROP = 0.99  # compliance: the output current 1 % below its value at VOUT_V
LOWER_VDS = 0.2  # the gm/ID table nearest a lower device held just over VDSAT
PRIMITIVES = ("mirror_simple", "mirror_cascode")


class MirrorOutputError(PelgromError):
    pass


class BiasError(MirrorOutputError):
    """A cascode whose gate can't keep the lower devices and the reference cascode in saturation."""


@dataclass(frozen=True)
class Mirror:
    cell: str
    device: str
    w: float
    l: float
    fingers: int
    ratio: tuple  # asked, reference to output
    reference_units: int  # drawn
    output_units: int
    cascode: bool

    @property
    def unit_width(self):
        return self.w * self.fingers

    @property
    def gain(self):
        return self.ratio[1] / self.ratio[0]


def from_record(path):
    """The mirror a cell record describes; only simple and cascode mirrors are benched here."""
    data = record.load(path)
    if data["primitive"] not in PRIMITIVES:
        raise MirrorOutputError(f"{path}: {data['cell']} is a {data['primitive']}, not a simple or cascode mirror")
    params, units = data["params"], data["units_per_device"]
    if "reference" not in units or "output" not in units:
        raise MirrorOutputError(f"{path}: units_per_device names no reference or output")
    ratio = tuple(params["ratio"])
    if len(ratio) != 2 or min(ratio) < 1:
        raise MirrorOutputError(f"{path}: ratio {params['ratio']} is not two positive unit counts")
    return Mirror(data["cell"], params["device"], params["w_um"], params["l_um"], data["unit_fingers"], ratio,
                  units["reference"], units["output"], data["primitive"] == "mirror_cascode")


# BIAS
def significant(value, digits=3):
    return float(f"{value:.{digits}g}")


def reference_current_ua(mirror, folder=None):
    """The reference current that puts each reference unit at GM_ID at tt, to three figures."""
    density = gmid.lookup(mirror.device, "tt", mirror.l, "id_w", gm_id=GM_ID, folder=folder)
    return significant(density * mirror.unit_width * mirror.reference_units)


@dataclass(frozen=True)
class CornerBias:
    corner: str
    vgs_lower: float
    vdsat_lower: float
    vgs_cascode: float
    vdsat_cascode: float

    def needed(self, margin=MARGIN_V):
        """The cascode gate voltage from the rail that holds the lower devices margin over VDSAT."""
        return self.vgs_cascode + self.vdsat_lower + margin

    def reference_cascode_vds(self, bias):
        """VDS of the reference cascode, whose drain is the lower devices' gate."""
        return self.vgs_lower - (bias - self.vgs_cascode)


def corner_bias(mirror, current_ua, corner, folder=None):
    density = current_ua / mirror.reference_units / mirror.unit_width
    vgs_lower = headroom.table_vgs(mirror.device, corner, mirror.l, density, LOWER_VDS, folder)
    vgs_cascode = headroom.table_vgs(mirror.device, corner, mirror.l, density, VOUT_V, folder)
    return CornerBias(
        corner, vgs_lower,
        gmid.lookup(mirror.device, corner, mirror.l, "vdsat", vgs=vgs_lower, vds=LOWER_VDS, folder=folder),
        vgs_cascode,
        gmid.lookup(mirror.device, corner, mirror.l, "vdsat", vgs=vgs_cascode, vds=VOUT_V, folder=folder))


def cascode_bias(mirror, current_ua, folder=None, corners=CORNERS, margin=MARGIN_V):
    """The cascode gate's distance from the mirror's rail in V, the most that any corner needs, with each corner.

    The gate sits at the cascode's VGS plus the lower device's VDSAT plus the margin from the rail, taken at the
    corner that needs the most, so every corner keeps its margin. The gm/ID tables hold VSB = 0, so the cascode's
    body effect comes off the margin. The bias is refused where the reference cascode, whose drain is the
    diode's gate, would leave saturation at some corner.
    """
    if not mirror.cascode:
        raise BiasError(f"{mirror.cell} has no cascode to bias")
    found = [corner_bias(mirror, current_ua, corner, folder) for corner in corners]
    bias = round(max(point.needed(margin) for point in found), 3)
    if not 0 < bias < VDD:
        raise BiasError(f"{mirror.cell}: the cascode gate would sit {bias:.3f} V from its rail, outside the supply")
    for point in found:
        vds = point.reference_cascode_vds(bias)
        if vds < point.vdsat_cascode:
            raise BiasError(
                f"{mirror.cell} can't be biased at {mirror.device} {point.corner}: a cascode gate {bias:.3f} V "
                f"from the rail leaves the reference cascode {vds:.3f} V across it, under its VDSAT of "
                f"{point.vdsat_cascode:.3f} V, so the lower devices can't have {margin:g} V over VDSAT")
    return bias, found


# DECK
def bench_name(cell):
    return cell.replace("mirror_", "mout_", 1)


def deck(mirror, current_ua, bias=None):
    """An ngspice deck that prints ratio_error_pct and rout_kohm at VOUT_V and compliance_v from a sweep."""
    nfet = mirror.device == "nfet"
    body = "0" if nfet else "vdd"
    feed = f"iref vdd dr {current_ua:g}u" if nfet else f"iref dr 0 {current_ua:g}u"
    ports = ["dr", "do"] + (["gc"] if mirror.cascode else []) + [body, body]
    sign = "" if nfet else "-"
    if nfet:
        crossing = f"cross=last from=0 to={VOUT_V:g}"
        where = "the lowest output voltage"
    else:
        crossing = f"cross=1 from={VOUT_V:g} to={VDD:g}"
        where = "the highest output voltage"
    lines = [
        f"{mirror.cell} output resistance, compliance and current ratio at a real output voltage",
        f"* Written by benches/mirror_output_benches.py. {current_ua:g} uA {'into' if nfet else 'out of'} DR puts "
        f"each reference unit at gm/ID = {GM_ID:g} /V at tt.",
        f"* DO is held by vdo, and vout reads the output current. compliance_v is {where} at which that current",
        f"* is 1 % below its value at {VOUT_V:g} V, and a sweep that never gets there fails its measure.",
    ]
    if mirror.cascode:
        lines.append(f"* The cascode gate sits {bias:.3f} V from the {'ground' if nfet else 'supply'} rail, the "
                     "rule of drystac.characterise.mirror_output.cascode_bias.")
    lines += [
        "",
        "vdd vdd 0 {vdd}",
        feed,
    ]
    if mirror.cascode:
        lines.append(f"vgc gc 0 {bias:.3f}" if nfet else f"vgc vdd gc {bias:.3f}")
    lines += [
        f"vdo drive 0 dc {VOUT_V:g} ac 1",
        "vout drive do 0",
        f"xdut {' '.join(ports)} {mirror.cell}",
        "",
        ".control",
        "op",
        f"let ratio_error_pct = ({sign}i(vout) / ({mirror.gain:g} * {current_ua:g}u) - 1) * 100",
        "print ratio_error_pct",
    ]
    if mirror.cascode:
        lines += [f"let gc_v = {bias:.3f}", "print gc_v"]
    lines += [
        f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
        "let rout_kohm = 1 / real(i(vout)) / 1000",
        "print rout_kohm",
        f"dc vdo 0 {VDD:g} {STEP_V:g}",
        f"let iout = {sign}i(vout)",
        f"meas dc imid find iout at={VOUT_V:g}",
        f"let target = {DROP:g} * imid",
        f"meas dc compliance_v when iout=target {crossing}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# RESULTS
def corner_values(path, row, corners=CORNERS):
    """A row's value at each corner from sign-off's spec/values.csv; a missing, repeated or garbled one fails."""
    path = Path(path)
    if not path.is_file():
        raise MirrorOutputError(f"sign-off values {path} are missing")
    found = {}
    try:
        with path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise MirrorOutputError(f"{path} has no row, where and value columns")
            for entry in reader:
                if entry["row"] != row or entry["where"] not in corners:
                    continue
                if entry["where"] in found:
                    raise MirrorOutputError(f"{path} gives {row} at {entry['where']} twice")
                try:
                    value = float(entry["value"])
                except (TypeError, ValueError):
                    raise MirrorOutputError(f"{path}: {row} at {entry['where']} is {entry['value']!r}") from None
                if not math.isfinite(value):
                    raise MirrorOutputError(f"{path}: {row} at {entry['where']} is {value}")
                found[entry["where"]] = value
    except csv.Error as error:
        raise MirrorOutputError(f"{path} is no CSV ({error})") from None
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise MirrorOutputError(f"{path} has no {row} at {', '.join(missing)}")
    return found


def worst(values, sense):
    """The corner and value that are worst: 'low' for the least, 'high' for the greatest."""
    if sense not in ("low", "high"):
        raise MirrorOutputError(f"no sense '{sense}': choose low or high")
    if not values:
        raise MirrorOutputError("no values to choose from")
    pick = min if sense == "low" else max
    corner = pick(values, key=lambda name: values[name])
    return corner, values[corner]


def compliance_sense(device):
    """The compliance that leaves the least swing: the highest for an nfet mirror, the lowest for a pfet one."""
    return "high" if device == "nfet" else "low"


# HAND CALCULATIONS
def output_devices(netlist, cell):
    """The lower and cascode output instances of a mirror in its schematic netlist."""
    path = Path(netlist)
    if not path.is_file():
        raise MirrorOutputError(f"netlist {path} is missing")
    inside, lower, upper = False, [], []
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0].upper().startswith("XOC"):
            upper.append(words[0].lower())
        elif inside and words and words[0].upper().startswith("XO"):
            lower.append(words[0].lower())
    if not lower:
        raise MirrorOutputError(f"{path} holds no output device of {cell}")
    return lower, upper


def operating_point(mirror, deck_path, netlist, folder, corner="tt", kit=pdk.KIT):
    """Summed gds of the lower output devices, gm, gmb and gds of the output cascodes, and one VDSAT, at DO = 0.9 V.

    The bench's own circuit runs on the schematic netlist with sign-off's models and no mismatch.
    """
    from drystac.characterise import mim, pelgrom, res

    lower, upper = output_devices(netlist, mirror.cell)
    model = pdk.MOS_MODELS[mirror.device]

    def total(instances, parameter):
        return " + ".join(f"@m.xdut.{name}.m{model}[{parameter}]" for name in instances)

    names = ["gds_lower", "vdsat_lower", "drain_current"]
    lines = [f"Output devices of {mirror.cell} at its bench bias, {corner}",
             *res.header(corner, res.kit_folder(kit)), ".temp 27", f".param vdd={VDD:g}",
             f".include {Path(netlist).resolve()}", *pelgrom.bench_circuit(deck_path),
             ".control", "set numdgt=10", "op",
             f"let gds_lower = {total(lower, 'gds')}",
             f"let vdsat_lower = abs(@m.xdut.{lower[0]}.m{model}[vdsat])",
             "let drain_current = abs(i(vout))"]
    if upper:
        names += ["gm_cascode", "gmb_cascode", "gds_cascode"]
        lines += [f"let gm_cascode = {total(upper, 'gm')}", f"let gmb_cascode = {total(upper, 'gmbs')}",
                  f"let gds_cascode = {total(upper, 'gds')}"]
    lines += ["print " + " ".join(names), ".endc", ".end", ""]
    values, _ = mim.run_timed("\n".join(lines), folder, names)
    if not all(values[name] > 0 for name in names):
        raise MirrorOutputError(f"{mirror.cell}: an operating-point figure is not positive: {values}")
    return values


def hand_rout_kohm(point, with_body=False):
    """1/gds of the output devices for a simple mirror; gm ro1 ro2 (gm + gmb with_body) for a cascode."""
    lower = 1 / point["gds_lower"]
    if "gm_cascode" not in point:
        return lower / 1000
    gm = point["gm_cascode"] + (point["gmb_cascode"] if with_body else 0)
    return gm * lower / point["gds_cascode"] / 1000


def early_compliance(device, current, rout_kohm):
    """Where the output current of a straight line through the point at VOUT_V with slope 1/Rout is 1 % lower."""
    drop = (1 - DROP) * current * rout_kohm * 1000
    return VOUT_V - drop if device == "nfet" else VOUT_V + drop


# BIAS SWEEP
def bias_sweep(mirror, current_ua, biases, netlist, folder, corner="tt", kit=pdk.KIT):
    """rout_kohm and compliance_v of a cascode mirror at each cascode gate bias, on a netlist at one corner."""
    from drystac.characterise import mim, res

    if not mirror.cascode:
        raise BiasError(f"{mirror.cell} has no cascode to sweep")
    results = []
    for index, bias in enumerate(biases):
        text = deck(mirror, current_ua, bias).splitlines()
        lines = [text[0], *res.header(corner, res.kit_folder(kit)), ".temp 27", f".param vdd={VDD:g}",
                 f".include {Path(netlist).resolve()}", *text[1:]]
        try:
            values, _ = mim.run_timed("\n".join(lines), Path(folder) / f"bias{index}",
                                      ["rout_kohm", "compliance_v", "ratio_error_pct"])
        except PelgromError as error:
            raise MirrorOutputError(f"{mirror.cell} at a cascode gate {bias:.3f} V from the rail: {error}") from None
        results.append({"bias_v": bias, **values})
    return results
