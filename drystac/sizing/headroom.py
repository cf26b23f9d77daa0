import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from drystac import pdk
from drystac.characterise import pelgrom, res
from drystac.characterise.pelgrom import PelgromError
from drystac.sizing import gmid

ROOT = Path(__file__).resolve().parents[2]
WORK = ROOT / "build" / "gmid" / "runs" / "headroom"

VDD = 1.8
CORNERS = ("tt", "ss", "ff")
X_LEVELS = (0.7, 0.8, 0.9, 1.0, 1.1)
MARGIN = 0.1  # V of VDS over VDSAT that the sizing asks of every device
PAIR_DRAIN = 1.2  # V at the nfet pair's drains for the direct runs, as in the pair benches
SWEEP_STEP = 0.001
SWEEP_POINTS = round(VDD / SWEEP_STEP) + 1
STUDY_CURRENT = {"tt": 80.0, "ss": 80.0, "ff": 80.0}
PAIR_CURRENT = {"tt": 24.8, "ss": 21.4, "ff": 29.3}
FOLDING_CURRENT = {"tt": 46.9, "ss": 40.4, "ff": 55.6}
X_CURRENT = {"tt": 94.7, "ss": 81.5, "ff": 112.4}
TAIL_CURRENT = {"tt": 49.6, "ss": 42.8, "ff": 58.6}


class HeadroomError(PelgromError):
    pass


@dataclass(frozen=True)
class Candidate:
    key: str
    label: str
    device: str
    w: float  # um, whole device
    l: float
    fingers: int
    current_ua: dict  # by corner, whole device
    source: str  # "rail", "x" (source held at X) or "lifted" (gate at X, source wherever the current puts it)
    vds: float = 0.9  # table drain voltage for a device at its rail

    @property
    def finger_w(self):
        return self.w / self.fingers

    def finger_current(self, corner):
        return self.current_ua[corner] / self.fingers


# The study's reading at its own schematic size, then the alternatives at the reference sizing's devices and
# currents. The pfet pair has no size of its own, so it takes the nfet pair's.
CANDIDATES = (
    Candidate("follower_n", "M5, M11 nfet follower into X", "nfet", 40, 0.5, 4, STUDY_CURRENT, "x"),
    Candidate("diode_p", "M6 pfet diode from VDD to X", "pfet", 40, 0.5, 4, STUDY_CURRENT, "rail"),
    Candidate("follower_p", "pfet follower into X, well at VDD", "pfet", 40, 0.5, 4, STUDY_CURRENT, "x"),
    Candidate("follower_p_well", "pfet follower into X, well on its source", "pfet", 40, 0.5, 4, STUDY_CURRENT,
              "rail"),
    Candidate("pair_p", "pfet input pair, well on its tail", "pfet", 40, 1.2, 4, PAIR_CURRENT, "rail"),
    Candidate("pair_n", "M1, M2 nfet pair, gate at X", "nfet", 40, 1.2, 4, PAIR_CURRENT, "lifted"),
    Candidate("tail_n", "M12 nfet tail", "nfet", 130, 2, 14, TAIL_CURRENT, "rail", vds=0.2),
    Candidate("folding_p", "M13, M14 pfet folding sources", "pfet", 96, 4, 10, FOLDING_CURRENT, "rail"),
    Candidate("driver_n", "M6 nfet driving X", "nfet", 36, 1, 4, X_CURRENT, "rail"),
    Candidate("source_p", "M9 pfet source into X", "pfet", 90, 2, 10, X_CURRENT, "rail"),
)
BY_KEY = {candidate.key: candidate for candidate in CANDIDATES}


def check_corner(corner):
    if corner not in CORNERS:
        raise HeadroomError(f"no corner '{corner}': sign-off's corners are {', '.join(CORNERS)}")


# TABLE LOOKUP
def table_vgs(device, corner, length, id_w, vds=0.9, folder=None):
    """VGS in V at which the gm/ID tables give id_w in uA/um, by bisection of lookup's ID/W against VGS."""
    def density(vgs):
        return gmid.lookup(device, corner, length, "id_w", vgs=vgs, vds=vds, folder=folder)

    low, high = 0.0, VDD
    if not density(low) < id_w < density(high):
        raise HeadroomError(f"ID/W = {id_w:g} uA/um of {device} L = {length:g} um at {corner} lies outside its "
                            f"table from VGS = 0 to {VDD:g} V")
    for _ in range(40):
        middle = (low + high) / 2
        if density(middle) < id_w:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def rail_point(candidate, corner, folder=None):
    """VGS and VDSAT of a device with its source on its rail (VSB = 0), from the gm/ID tables."""
    id_w = candidate.finger_current(corner) / candidate.finger_w
    vgs = table_vgs(candidate.device, corner, candidate.l, id_w, candidate.vds, folder)
    vdsat = gmid.lookup(candidate.device, corner, candidate.l, "vdsat", vgs=vgs, vds=candidate.vds, folder=folder)
    return {"vgs": vgs, "vdsat": vdsat, "source": "table"}


# DIRECT RUNS
def direct_deck(corner, cases, kit=pdk.KIT):
    """A dc sweep of one common VGS over every held-source case; lifted cases sit at their own operating point.

    Each case is (name, candidate, x). A held-source case has its source at X, its drain at the far rail and its
    body at its own rail. A lifted case has its gate at X, its current drawn from its source and its drain at
    PAIR_DRAIN.
    """
    lines = [f"Gate-source voltage with the source off the rail, {corner}", *res.header(corner, res.kit_folder(kit)),
             ".temp 27", f"vdd vdd 0 {VDD:g}", "vsweep sweep 0 0"]
    saves = []
    for name, candidate, x in cases:
        model = pdk.MOS_MODELS[candidate.device]
        size = f"w={candidate.finger_w:g} l={candidate.l:g}"
        current = candidate.finger_current(corner)
        if candidate.source == "x" and candidate.device == "nfet":
            lines += [f"vs_{name} s_{name} 0 {x:g}", f"e_{name} g_{name} s_{name} sweep 0 1",
                      f"x_{name} vdd g_{name} s_{name} 0 {model} {size}"]
        elif candidate.source == "x":
            lines += [f"vs_{name} s_{name} 0 {x:g}", f"e_{name} s_{name} g_{name} sweep 0 1",
                      f"x_{name} 0 g_{name} s_{name} vdd {model} {size}"]
        elif candidate.source == "lifted" and candidate.device == "nfet":
            lines += [f"vg_{name} g_{name} 0 {x:g}", f"vd_{name} d_{name} 0 {PAIR_DRAIN:g}",
                      f"i_{name} s_{name} 0 {current:.6g}u", f"x_{name} d_{name} g_{name} s_{name} 0 {model} {size}"]
        else:
            raise HeadroomError(f"{candidate.label} has no direct run for its source '{candidate.source}'")
        saves.append((name, model))

    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=9"]
    for name, model in saves:
        lines.append(f"save @m.x_{name}.m{model}[id] @m.x_{name}.m{model}[vdsat] v(s_{name})")
    lines.append(f"dc vsweep 0 {VDD:g} {SWEEP_STEP:g}")
    for name, model in saves:
        lines.append(f"wrdata {name}.txt @m.x_{name}.m{model}[id] @m.x_{name}.m{model}[vdsat] v(s_{name})")
    first, model = saves[0]
    lines += [f"let sweep_points = length(@m.x_{first}.m{model}[id])", "print sweep_points", ".endc", ".end", ""]
    return "\n".join(lines)


def read_direct(path):
    path = Path(path)
    if not path.is_file():
        raise HeadroomError(f"ngspice wrote no {path}")
    lines = path.read_text().splitlines()
    try:
        data = numpy.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise HeadroomError(f"{path} holds a line that is no row of numbers") from None
    if data.shape != (SWEEP_POINTS, 4) or not numpy.isfinite(data).all():
        raise HeadroomError(f"{path} holds {data.shape} values, not {SWEEP_POINTS} rows of sweep, id, vdsat, v(s)")
    return data[:, 0], numpy.abs(data[:, 1]), numpy.abs(data[:, 2]), data[:, 3]


def held_point(sweep, current, vdsat, target_ua, where):
    """VGS where the swept current reaches target_ua, interpolated in log ID, and VDSAT there."""
    target = target_ua * 1e-6
    above = numpy.flatnonzero(current >= target)
    if not len(above) or above[0] == 0:
        raise HeadroomError(f"{where}: the sweep to {VDD:g} V never reaches {target_ua:g} uA from below")
    upper = above[0]
    low, high = numpy.log(current[upper - 1]), numpy.log(current[upper])
    share = (numpy.log(target) - low) / (high - low)
    vgs = sweep[upper - 1] + share * (sweep[upper] - sweep[upper - 1])
    return {"vgs": float(vgs), "vdsat": float(numpy.interp(vgs, sweep, vdsat)), "source": "direct"}


def direct_points(corner, folder=WORK, kit=pdk.KIT):
    """VGS and VDSAT of every candidate off its rail at every X level, from one ngspice process."""
    check_corner(corner)
    cases = [(f"{candidate.key}_{index}", candidate, x) for candidate in CANDIDATES if candidate.source != "rail"
             for index, x in enumerate(X_LEVELS)]
    folder = Path(folder) / corner
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    printed = pelgrom.run_ngspice(direct_deck(corner, cases, kit), folder, ["sweep_points"])
    if round(printed["sweep_points"]) != SWEEP_POINTS:
        raise HeadroomError(f"the direct sweep at {corner} ran {printed['sweep_points']:g} points")

    points = {}
    for name, candidate, x in cases:
        sweep, current, vdsat, source = read_direct(folder / f"{name}.txt")
        where = f"{candidate.label} at X = {x:g} V, {corner}"
        if candidate.source == "x":
            points[(candidate.key, x)] = held_point(sweep, current, vdsat, candidate.finger_current(corner), where)
        else:
            expected = candidate.finger_current(corner) * 1e-6
            if abs(current[0] / expected - 1) > 1e-3:
                raise HeadroomError(f"{where}: the device carries {current[0] * 1e6:.4g} uA, not {expected * 1e6:g}")
            points[(candidate.key, x)] = {"vgs": x - float(source[0]), "vdsat": float(vdsat[0]),
                                          "source": "direct"}
    return points


def diode_vgs(device, w, l, current_ua, corner, folder, kit=pdk.KIT):
    """VGS in V of one diode-connected device with its source on its rail, from an ngspice op run."""
    check_corner(corner)
    model = pdk.MOS_MODELS[device]
    if device == "nfet":
        circuit = [f"i1 0 d {current_ua:.6g}u", f"x1 d d 0 0 {model} w={w:g} l={l:g}"]
        reading = "let diode_vgs = v(d)"
    else:
        circuit = [f"i1 d 0 {current_ua:.6g}u", f"x1 d d vdd vdd {model} w={w:g} l={l:g}"]
        reading = "let diode_vgs = v(vdd) - v(d)"
    text = "\n".join([f"Diode-connected {model} W = {w:g} L = {l:g} at {current_ua:g} uA, {corner}",
                      *res.header(corner, res.kit_folder(kit)), ".temp 27", f"vdd vdd 0 {VDD:g}", *circuit,
                      ".control", "set numdgt=9", "op", reading, "print diode_vgs", ".endc", ".end", ""])
    return pelgrom.run_ngspice(text, folder, ["diode_vgs"])["diode_vgs"]


# HEADROOM
def corner_table(corner, folder=None, work=WORK):
    """Every candidate's VGS and VDSAT at each X level and the node voltages they imply, at one corner."""
    check_corner(corner)
    direct = direct_points(corner, work)
    points = {}
    for candidate in CANDIDATES:
        if candidate.source == "rail":
            point = rail_point(candidate, corner, folder)
            for x in X_LEVELS:
                points[(candidate.key, x)] = point
        else:
            for x in X_LEVELS:
                points[(candidate.key, x)] = direct[(candidate.key, x)]

    rows = []
    for x in X_LEVELS:
        def vgs(key):
            return points[(key, x)]["vgs"]

        def vdsat(key):
            return points[(key, x)]["vdsat"]

        tail = x - vgs("pair_n")
        nodes = {
            "follower_n_gate": x + vgs("follower_n"),
            "diode_p_x": VDD - vgs("diode_p"),
            "follower_p_gate": x - vgs("follower_p"),
            "follower_p_well_gate": x - vgs("follower_p_well"),
            "pair_p_tail": x + vgs("pair_p"),
            "pair_n_tail": tail,
            "tail_n_room": tail - vdsat("tail_n"),
            "fold_low": tail + vdsat("pair_n") + MARGIN,
            "fold_high": VDD - vdsat("folding_p") - MARGIN,
            "driver_n_gate": vgs("driver_n"),
            "driver_n_room": x - vdsat("driver_n"),
            "source_p_room": VDD - x - vdsat("source_p"),
        }
        rows.append({"x": x, "points": {key: points[(key, x)] for key in BY_KEY}, "nodes": nodes})
    return rows


def table(corners=CORNERS, folder=None, work=WORK):
    return {corner: corner_table(corner, folder, work) for corner in corners}


# REPORT
def markdown(tables):
    """One markdown table per corner: each candidate's VGS and VDSAT and the node it implies against X."""
    lines = []
    for corner, rows in tables.items():
        head = "| Device, size, current | Figure | " + " | ".join(f"X = {row['x']:.1f} V" for row in rows) + " |"
        lines += [f"### {corner}", "", head, "|" + "---|" * (len(rows) + 2)]
        for candidate in CANDIDATES:
            size = (f"{candidate.label}, {candidate.w:g}/{candidate.l:g}, "
                    f"{candidate.current_ua[corner]:g} uA")
            cells = [f"{row['points'][candidate.key]['vgs']:.3f} / {row['points'][candidate.key]['vdsat']:.3f}"
                     for row in rows]
            lines.append(f"| {size} | VGS / VDSAT | " + " | ".join(cells) + " |")
            for name, label in NODE_LABELS.get(candidate.key, ()):
                lines.append(f"| | {label} | " + " | ".join(f"{row['nodes'][name]:.3f}" for row in rows) + " |")
        lines.append("")
    return "\n".join(lines)


NODE_LABELS = {
    "follower_n": (("follower_n_gate", "gate, X + VGS"),),
    "diode_p": (("diode_p_x", "X it sets, VDD - VSG"),),
    "follower_p": (("follower_p_gate", "gate, X - VSG"),),
    "follower_p_well": (("follower_p_well_gate", "gate, X - VSG"),),
    "pair_p": (("pair_p_tail", "tail, X + VSG"),),
    "pair_n": (("pair_n_tail", "tail, X - VGS"),),
    "tail_n": (("tail_n_room", "tail - VDSAT"),),
    "folding_p": (("fold_low", "lowest pair drain"), ("fold_high", "highest pair drain")),
    "driver_n": (("driver_n_room", "X - VDSAT"),),
    "source_p": (("source_p_room", "VDD - X - VDSAT"),),
}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m drystac.sizing.headroom",
                                     description="Headroom of the CCII's candidate devices at X = 0.7 to 1.1 V")
    parser.add_argument("--json", type=Path, help="also write the table here")
    options = parser.parse_args(arguments)
    try:
        tables = table()
    except PelgromError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(markdown(tables))
    if options.json:
        options.json.parent.mkdir(parents=True, exist_ok=True)
        options.json.write_text(json.dumps(tables, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
