"""The folded CCII: its devices, the generated schematic netlist and the headroom check at every corner."""

import argparse
import json
import re
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

from drystac import pdk
from drystac.characterise import mim, pelgrom, res
from drystac.characterise.pelgrom import PelgromError
from drystac.sizing import mismatch

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build"
CELL = "ccii"
PORTS = ("Y", "X", "Z", "VDD", "VSS")
CORNERS = ("tt", "ss", "ff")
VDD = 1.8
Y_BIAS = 0.9
MARGIN_V = 0.1  # VDS - VDSAT that every device keeps at every corner with Y at its bias
FINGER_EXTENT_UM = 0.29  # source or drain diffusion beyond a gate, as the primitives draw it
MIM_FF_PER_UM2 = 2.0


class SizingError(PelgromError):
    pass


@dataclass(frozen=True)
class Mos:
    name: str
    device: str
    w: float  # um, whole device
    l: float
    fingers: int
    drain: str
    gate: str
    source: str
    role: str

    @property
    def finger_w(self):
        return self.w / self.fingers


@dataclass(frozen=True)
class Passive:
    name: str
    model: str
    nodes: tuple
    size: str  # the instance's W/L parameters
    role: str


# The plan's reference sizing, the fourth: the nfet pair folded into pfet sources and cascodes over an nfet mirror.
DEVICES = (
    Mos("M1", "nfet", 40, 1.2, 4, "F1", "X", "TAIL", "input pair, X side"),
    Mos("M2", "nfet", 40, 1.2, 4, "F2", "Y", "TAIL", "input pair, Y side"),
    Mos("M13", "pfet", 96, 4, 10, "F1", "PBIAS", "VDD", "folding source"),
    Mos("M14", "pfet", 96, 4, 10, "F2", "PBIAS", "VDD", "folding source"),
    Mos("M3C", "pfet", 20, 0.35, 2, "N1", "PCAS", "F1", "folding cascode"),
    Mos("M4C", "pfet", 20, 0.35, 2, "OUT", "PCAS", "F2", "folding cascode"),
    Mos("M3", "nfet", 9, 1.5, 1, "N1", "N1", "VSS", "mirror diode"),
    Mos("M4", "nfet", 9, 1.5, 1, "OUT", "N1", "VSS", "mirror output"),
    Mos("M6", "nfet", 36, 1, 4, "X", "OUT", "VSS", "X driver"),
    Mos("M7", "nfet", 36, 1, 4, "Z", "OUT", "VSS", "Z driver"),
    Mos("M9", "pfet", 90, 2, 10, "X", "PBIAS", "VDD", "X source"),
    Mos("M10", "pfet", 90, 2, 10, "Z", "PBIAS", "VDD", "Z source"),
    Mos("M12", "nfet", 130, 2, 13, "TAIL", "NBIAS", "VSS", "tail"),
    Mos("M8", "nfet", 20, 2, 2, "NBIAS", "NBIAS", "VSS", "bias diode"),
    Mos("M16", "nfet", 10, 2, 1, "PBIAS", "NBIAS", "VSS", "pbias sink"),
    Mos("M15", "pfet", 8, 4, 1, "PBIAS", "PBIAS", "VDD", "pbias diode"),
    Mos("M21", "pfet", 1, 5, 1, "PCAS", "PCAS", "VDD", "pcas diode"),
)
PASSIVES = (
    Passive("R1", "sky130_fd_pr__res_xhigh_po_0p35", ("VDD", "NBIAS", "VSS"), "L=20", "bias resistor"),
    Passive("R3", "sky130_fd_pr__res_xhigh_po_0p35", ("PCAS", "VSS", "VSS"), "L=16", "pcas resistor"),
    Passive("C1", pdk.MIM_MODEL, ("X", "MILLER"), "W=23 L=23", "Miller capacitor"),
    Passive("R2", "sky130_fd_pr__res_xhigh_po_1p41", ("MILLER", "OUT", "VSS"), "L=1.45", "nulling resistor"),
)


def finger_line(mos, index):
    """One kit device per finger with its junction area and perimeter, as the primitives draw it."""
    w = mos.finger_w
    area = w * FINGER_EXTENT_UM
    perimeter = 2 * (w + FINGER_EXTENT_UM)
    body = "VSS" if mos.device == "nfet" else "VDD"
    return (f"X{mos.name}_{index} {mos.drain} {mos.gate} {mos.source} {body} {pdk.MOS_MODELS[mos.device]} "
            f"W={w:g} L={mos.l:g} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def netlist(devices=DEVICES, passives=PASSIVES):
    lines = [f"* {CELL}, the folded CCII, written by drystac.sizing.ccii from its device table",
             f".subckt {CELL} {' '.join(PORTS)}"]
    for mos in devices:
        lines += [finger_line(mos, index) for index in range(1, mos.fingers + 1)]
    for part in passives:
        lines.append(f"X{part.name} {' '.join(part.nodes)} {part.model} {part.size}")
    lines += [f".ends {CELL}", ""]
    return "\n".join(lines)


def check_devices(devices=DEVICES):
    """Every width a whole number of fingers that a primitive can draw, and every device a kit size."""
    for mos in devices:
        if mos.fingers < 1:
            raise SizingError(f"{mos.name} has {mos.fingers} fingers")
        if mos.finger_w < pdk.MOS_MIN_W_UM or mos.l < pdk.MOS_MIN_L_UM:
            raise SizingError(f"{mos.name}: a {mos.finger_w:g}/{mos.l:g} um finger is below the kit's least size")
        if not pdk.on_grid(mos.finger_w) or not pdk.on_grid(mos.l):
            raise SizingError(f"{mos.name}: W/fingers = {mos.finger_w:g} um or L = {mos.l:g} um is off the grid")


# HEADROOM
def probes(mos):
    """The first finger's drain-source voltage, saturation voltage and current, as ngspice names them."""
    model = pdk.MOS_MODELS[mos.device]
    point = f"@m.xdut.x{mos.name.lower()}_1.m{model}"
    return {key: f"{point}[{key}]" for key in ("vds", "vdsat", "id", "gm", "gds")}


def headroom_deck(corner, netlist_path, devices=DEVICES, kit=pdk.KIT):
    lines = [f"Headroom of {CELL} at Y = {Y_BIAS:g} V, {corner}", *res.header(corner, res.kit_folder(kit)),
             ".temp 27", f".param vdd={VDD:g}", f".include {Path(netlist_path).resolve()}",
             "vdd vdd 0 {vdd}", f"vy y 0 {Y_BIAS:g}", "cx x 0 0.5p", f"vz z 0 {Y_BIAS:g}",
             f"xdut y x z vdd 0 {CELL}", ".control", "set numdgt=8", "op"]
    names = []
    for mos in devices:
        tag = mos.name.lower()
        probe = probes(mos)
        lines += [f"let {tag}_vds = abs({probe['vds']})", f"let {tag}_vdsat = abs({probe['vdsat']})",
                  f"let {tag}_id = abs({probe['id']}) * 1e6 * {mos.fingers}",
                  f"let {tag}_gm = {probe['gm']} * 1e6 * {mos.fingers}",
                  f"let {tag}_gds = {probe['gds']} * 1e6 * {mos.fingers}"]
        names += [f"{tag}_vds", f"{tag}_vdsat", f"{tag}_id", f"{tag}_gm", f"{tag}_gds"]
    lines += ["let idd_ua = -i(vdd) * 1e6", "let x_v = v(x)"]
    names += ["idd_ua", "x_v"]
    lines += ["print " + " ".join(names), ".endc", ".end", ""]
    return "\n".join(lines), names


def headroom(corner, netlist_path, folder, devices=DEVICES):
    """Each device's VDS, VDSAT, current in uA, gm and gds in uS at one corner, Y at its bias, 0.5 pF at X."""
    text, names = headroom_deck(corner, netlist_path, devices)
    values, _ = mim.run_timed(text, Path(folder) / corner, names)
    table = {mos.name: {"vds_v": values[f"{mos.name.lower()}_vds"], "vdsat_v": values[f"{mos.name.lower()}_vdsat"],
                        "current_ua": values[f"{mos.name.lower()}_id"], "gm_us": values[f"{mos.name.lower()}_gm"],
                        "gds_us": values[f"{mos.name.lower()}_gds"]} for mos in devices}
    return table, values["idd_ua"], values["x_v"]


def short_of_margin(tables, margin=MARGIN_V, devices=DEVICES):
    """Devices whose VDS - VDSAT falls below the margin at some corner, with the corner and the figure."""
    diodes = {mos.name for mos in devices if mos.drain == mos.gate}
    misses = []
    for corner, table in tables.items():
        for name, point in table.items():
            if name in diodes:
                continue  # a diode is saturated by its connection
            spare = point["vds_v"] - point["vdsat_v"]
            if spare < margin:
                misses.append((name, corner, spare))
    return misses


def least_margin(tables, devices=DEVICES):
    """The device and corner with the least VDS - VDSAT, diodes left out, and that figure in V."""
    diodes = {mos.name for mos in devices if mos.drain == mos.gate}
    found = [(point["vds_v"] - point["vdsat_v"], name, corner) for corner, table in tables.items()
             for name, point in table.items() if name not in diodes]
    if not found:
        raise SizingError("no device to judge")
    spare, name, corner = min(found, key=lambda item: item[0])
    return name, corner, spare


def check_headroom(tables, margin=MARGIN_V, devices=DEVICES):
    misses = short_of_margin(tables, margin, devices)
    if misses:
        text = ", ".join(f"{name} at {corner} ({spare * 1000:.0f} mV)" for name, corner, spare in misses)
        raise SizingError(f"VDS - VDSAT under {margin * 1000:.0f} mV at Y = {Y_BIAS:g} V: {text}")


# PREDICTIONS
def by_name(devices=DEVICES):
    return {mos.name: mos for mos in devices}


def miller_ff(passives=PASSIVES):
    """C1 in fF, or None for a schematic without it."""
    found = [part for part in passives if part.name == "C1"]
    if not found:
        return None
    w, l = (float(value) for value in re.findall(r"[WL]=([0-9.]+)", found[0].size))
    return w * l * MIM_FF_PER_UM2


def offset_sigma_mv(table, avt, devices=DEVICES):
    """Pelgrom's sigma of Vx - Vy: the pair, and the folding sources and mirror referred to the input by gm."""
    sizes = by_name(devices)
    gm_input = table["M1"]["gm_us"]

    def pair(name, device):
        mos = sizes[name]
        return (2 ** 0.5) * avt[device] / (mos.w * mos.l) ** 0.5

    terms = [pair("M1", "nfet"),
             pair("M13", "pfet") * table["M13"]["gm_us"] / gm_input,
             pair("M3", "nfet") * table["M3"]["gm_us"] / gm_input]
    return sum(term ** 2 for term in terms) ** 0.5


def rx_ohm(table):
    """The open-loop resistance at X divided by the loop gain, 1 / (gm6 A1), where A1 = gm2 Rout at OUT."""
    cascode = table["M4C"]
    below = table["M14"]["gds_us"] + table["M2"]["gds_us"]
    rout = 1 / (table["M4"]["gds_us"] + cascode["gds_us"] * below / cascode["gm_us"])  # Mohm
    gain = table["M2"]["gm_us"] * rout
    return 1e6 / (table["M6"]["gm_us"] * gain)


def bandwidth_mhz(table, passives=PASSIVES):
    """The Miller unity-gain frequency gm1 / (2 pi C1) of the loop, or None without C1."""
    capacitance = miller_ff(passives)
    if capacitance is None:
        return None
    return table["M1"]["gm_us"] / (2 * 3.141592653589793 * capacitance) * 1e3


def predictions(table, supply_ua, avt):
    return {"offset_sigma_mv": offset_sigma_mv(table, avt), "rx_ohm": rx_ohm(table),
            "bw_mhz": bandwidth_mhz(table), "supply_ua": supply_ua}


# TARGETS
LIMITS = ROOT / "signoff" / "drystac.limits.toml"
TARGET_ROWS = {"rx_ohm": ("rx", "max"), "bandwidth_mhz": ("bandwidth", "min"), "supply_ua": ("supply", "max"),
               "offset_mv": ("offset", "max"), "alpha_low": ("alpha0", "min"), "alpha_high": ("alpha0", "max"),
               "overshoot_pct": ("stability", "max")}


@dataclass(frozen=True)
class Targets:
    rx_ohm: float
    bandwidth_mhz: float
    supply_ua: float
    offset_mv: float
    alpha_low: float
    alpha_high: float
    overshoot_pct: float


def targets(path=LIMITS):
    """The binding rows' limits from the locked specification."""
    import tomllib

    path = Path(path)
    if not path.is_file():
        raise SizingError(f"limits {path} are missing")
    try:
        rows = {row["name"]: row for row in tomllib.loads(path.read_text())["spec"]}
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise SizingError(f"{path} holds no [[spec]] rows ({error})") from None
    found = {}
    for key, (row, bound) in TARGET_ROWS.items():
        value = rows.get(row, {}).get(bound)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SizingError(f"{path}: row {row} has no {bound} to size to")
        found[key] = float(value)
    return Targets(**found)


def slope_exponent(device, corner, length, density, folder=None, step=1.05):
    """d ln(gm) / d ln(ID) at a current density, from the gm/ID tables: 1 in weak inversion, 1/2 in strong."""
    from drystac.sizing import gmid, headroom

    def gm_id(value):
        vgs = headroom.table_vgs(device, corner, length, value, 0.9, folder)
        return gmid.lookup(device, corner, length, "gm_id", vgs=vgs, vds=0.9, folder=folder)

    import math
    return 1 + (math.log(gm_id(density * step)) - math.log(gm_id(density / step))) / (2 * math.log(step))


def alpha_sigma(table, avt, corner, devices=DEVICES, folder=None):
    """Sigma of alpha0 from the threshold mismatch of M6 and M7, whose gates are one node while Z is held.

    A threshold difference moves M7's current by gm/ID times it, and gm follows the current with the table's
    exponent, so alpha0 moves by their product.
    """
    driver = by_name(devices)["M6"]
    point = table["M6"]
    gm_id = point["gm_us"] / point["current_ua"]
    exponent = slope_exponent(driver.device, corner, driver.l, point["current_ua"] / driver.w, folder)
    threshold = (2 ** 0.5) * avt[driver.device] / (driver.w * driver.l) ** 0.5 / 1000  # V
    return exponent * gm_id * threshold


def pair_area_needed(table, avt, offset_mv, devices=DEVICES):
    """The least W L of M1 and M2 in um2 for which abs(mean) + 3 sigma of the offset stays within offset_mv."""
    sizes = by_name(devices)
    gm_input = table["M1"]["gm_us"]
    others = 0.0
    for name, device in (("M13", "pfet"), ("M3", "nfet")):
        mos = sizes[name]
        others += ((2 ** 0.5) * avt[device] / (mos.w * mos.l) ** 0.5 * table[name]["gm_us"] / gm_input) ** 2
    room = (offset_mv / 3) ** 2 - others
    if room <= 0:
        raise SizingError(f"the folding sources and the mirror alone give a 3 sigma offset of "
                          f"{3 * others ** 0.5:.2f} mV, over the {offset_mv:g} mV target, at any pair size")
    return 2 * avt["nfet"] ** 2 / room


def driver_area_needed(table, avt, band, corner, devices=DEVICES, folder=None):
    """The least W L of M6 and M7 in um2 for which 3 sigma of alpha0 stays within band of 1."""
    driver = by_name(devices)["M6"]
    present = alpha_sigma(table, avt, corner, devices, folder)
    if band <= 0:
        raise SizingError(f"an alpha0 band of {band:g} leaves no room for mismatch")
    return driver.w * driver.l * (3 * present / band) ** 2


def judge_targets(goal, tables, supply, avt, devices=DEVICES, folder=None):
    """Each target against its prediction at the corner the plan sizes it at; a missed one is refused."""
    sizes = by_name(devices)
    band = min(1 - goal.alpha_low, goal.alpha_high - 1)
    rows = []
    for corner in CORNERS:
        table = tables[corner]
        rows.append(("offset", corner, 3 * offset_sigma_mv(table, avt, devices), goal.offset_mv, "max"))
        rows.append(("pair area", corner, sizes["M1"].w * sizes["M1"].l,
                     pair_area_needed(table, avt, goal.offset_mv, devices), "min"))
        rows.append(("alpha0", corner, 3 * alpha_sigma(table, avt, corner, devices, folder), band, "max"))
        rows.append(("driver area", corner, sizes["M6"].w * sizes["M6"].l,
                     driver_area_needed(table, avt, band, corner, devices, folder), "min"))
    rows.append(("supply", "ff", supply["ff"], goal.supply_ua, "max"))
    rows.append(("rx", "ss", rx_ohm(tables["ss"]), goal.rx_ohm, "max"))
    missed = [row for row in rows if (row[2] > row[3] if row[4] == "max" else row[2] < row[3])]
    if missed:
        text = ", ".join(f"{name} at {corner}: {value:.4g} against {limit:.4g}" for name, corner, value, limit, _
                         in missed)
        raise SizingError(f"targets missed: {text}")
    return [{"target": name, "corner": corner, "value": value, "limit": limit, "bound": bound}
            for name, corner, value, limit, bound in rows]


# SIGN-OFF FIGURES
def row_entries(path, row, where):
    """Every value that sign-off's spec/values.csv gives a row at one place; a missing or garbled file fails."""
    import csv

    path = Path(path)
    if not path.is_file():
        raise SizingError(f"sign-off values {path} are missing")
    found = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise SizingError(f"{path} has no row, where and value columns")
        for entry in reader:
            if entry["row"] == row and entry["where"] == where:
                try:
                    found.append(float(entry["value"]))
                except (TypeError, ValueError):
                    raise SizingError(f"{path}: {row} at {where} is {entry['value']!r}") from None
    return found


def sample_sigma(path, row, corner):
    """The sigma behind a 3-sigma row: a sixth of the span between its two bounds at the corner."""
    bounds = row_entries(path, row, f"{corner}, 3sigma of 40 samples")
    if len(bounds) != 2:
        raise SizingError(f"{path} gives {row} at {corner} {len(bounds)} bounds, not 2")
    low, high = sorted(bounds)
    return (high - low) / 6


def bench_figure(path, row, corner):
    values = row_entries(path, row, corner)
    if len(values) != 1:
        raise SizingError(f"{path} gives {row} at {corner} {len(values)} values, not 1")
    return values[0]


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(BUILD), help="build folder")
    args = parser.parse_args(argv)
    build = Path(args.build)
    try:
        check_devices()
        path = build / "spice" / f"{CELL}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(netlist())
        tables, supply, x_level = {}, {}, {}
        for corner in CORNERS:
            tables[corner], supply[corner], x_level[corner] = headroom(corner, path, build / "ccii" / "runs")
        check_headroom(tables)
        avt = mismatch.load()
        predicted = {corner: predictions(tables[corner], supply[corner], avt) for corner in CORNERS}
        judged = judge_targets(targets(), tables, supply, avt)
    except PelgromError as error:
        print(f"ccii: {error}", file=sys.stderr)
        return 1
    sizes = {"devices": [asdict(mos) for mos in DEVICES], "passives": [asdict(part) for part in PASSIVES],
             "headroom": tables, "supply_ua": supply, "x_v": x_level, "predicted": predicted, "targets": judged}
    (build / "ccii").mkdir(parents=True, exist_ok=True)
    (build / "ccii" / "sizes.json").write_text(json.dumps(sizes, indent=1) + "\n")
    print(f"wrote {path} and {build / 'ccii' / 'sizes.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
