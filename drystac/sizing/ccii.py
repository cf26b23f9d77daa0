"""The folded CCII: its devices, the compensation sized from the targets, the generated netlist and its checks."""

import argparse
import json
import math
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
Z_BIAS = 0.9  # Z is held here in every bench
Y_LEVELS = (0.7, 0.9, 1.1)  # the step bench's levels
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


# The plan's reference sizing, the fourth: the nfet pair folded into pfet sources and cascodes over an nfet mirror,
# with cascodes on the X and Z stages for Rz, each kind on a bias line of its own.
DEVICES = (
    Mos("M1", "nfet", 40, 1.2, 4, "F1", "X", "TAIL", "input pair, X side"),
    Mos("M2", "nfet", 40, 1.2, 4, "F2", "Y", "TAIL", "input pair, Y side"),
    Mos("M13", "pfet", 96, 4, 10, "F1", "PBIAS", "VDD", "folding source"),
    Mos("M14", "pfet", 96, 4, 10, "F2", "PBIAS", "VDD", "folding source"),
    Mos("M3C", "pfet", 20, 0.35, 2, "N1", "PCAS", "F1", "folding cascode"),
    Mos("M4C", "pfet", 20, 0.35, 2, "OUT", "PCAS", "F2", "folding cascode"),
    Mos("M3", "nfet", 9, 1.5, 1, "N1", "N1", "VSS", "mirror diode"),
    Mos("M4", "nfet", 9, 1.5, 1, "OUT", "N1", "VSS", "mirror output"),
    Mos("M6", "nfet", 36, 1, 4, "XN", "OUT", "VSS", "X driver"),
    Mos("M7", "nfet", 36, 1, 4, "ZN", "OUT", "VSS", "Z driver"),
    Mos("M6C", "nfet", 18, 0.25, 2, "X", "NCZ", "XN", "X driver cascode"),
    Mos("M7C", "nfet", 18, 0.25, 2, "Z", "NCZ", "ZN", "Z driver cascode"),
    Mos("M9", "pfet", 90, 2, 10, "XP", "PBIAS", "VDD", "X source"),
    Mos("M10", "pfet", 90, 2, 10, "ZP", "PBIAS", "VDD", "Z source"),
    Mos("M9C", "pfet", 90, 0.35, 10, "X", "PCZ", "XP", "X source cascode"),
    Mos("M10C", "pfet", 90, 0.35, 10, "Z", "PCZ", "ZP", "Z source cascode"),
    Mos("M12", "nfet", 130, 2, 13, "TAIL", "NBIAS", "VSS", "tail"),
    Mos("M8", "nfet", 20, 2, 2, "NBIAS", "NBIAS", "VSS", "bias diode"),
    Mos("M16", "nfet", 10, 2, 1, "PBIAS", "NBIAS", "VSS", "pbias sink"),
    Mos("M15", "pfet", 8, 4, 1, "PBIAS", "PBIAS", "VDD", "pbias diode"),
    Mos("M21", "pfet", 1, 5, 1, "PCAS", "PCAS", "VDD", "pcas diode"),
    Mos("M22", "nfet", 1, 8, 1, "NCZ", "NCZ", "VSS", "Z cascode bias diode, nfet"),
    Mos("M23", "pfet", 1, 5, 1, "PCZ", "PCZ", "VDD", "Z cascode bias diode, pfet"),
)
PASSIVES = (
    Passive("R1", "sky130_fd_pr__res_xhigh_po_0p35", ("VDD", "NBIAS", "VSS"), "L=20", "bias resistor"),
    Passive("R3", "sky130_fd_pr__res_xhigh_po_0p35", ("PCAS", "VSS", "VSS"), "L=16", "pcas resistor"),
    Passive("R4", "sky130_fd_pr__res_xhigh_po_0p35", ("VDD", "NCZ", "VSS"), "L=16", "ncz resistor"),
    Passive("R5", "sky130_fd_pr__res_xhigh_po_0p35", ("PCZ", "VSS", "VSS"), "L=16", "pcz resistor"),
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
    return {key: f"{point}[{key}]" for key in ("vds", "vdsat", "id", *SMALL_SIGNAL)}


# Small-signal figures of each device as ngspice names them, taken for the whole device (every finger):
# conductances in uS; the intrinsic charge derivatives cXY = dQX/dVY in fF with their sign (cgs is negative
# where the gate-source capacitance is positive); the junctions capbd and capbs and the overlaps cgdo and cgso.
CONDUCTANCES = ("gm", "gds", "gmbs")
CHARGES = ("cgg", "cgd", "cgs", "cdg", "cdd", "cds", "cbg", "cbd", "cbs")
FIXED = ("capbd", "capbs", "cgdo", "cgso")
SMALL_SIGNAL = CONDUCTANCES + CHARGES + FIXED


def unit(key):
    return f"{key}_us" if key in CONDUCTANCES else f"{key}_ff"


def headroom_deck(corner, netlist_path, devices=DEVICES, kit=pdk.KIT, y_level=Y_BIAS):
    lines = [f"Headroom of {CELL} at Y = {y_level:g} V, {corner}", *res.header(corner, res.kit_folder(kit)),
             ".temp 27", f".param vdd={VDD:g}", f".include {Path(netlist_path).resolve()}",
             "vdd vdd 0 {vdd}", f"vy y 0 {y_level:g}", "cx x 0 0.5p", f"vz z 0 {Z_BIAS:g}",
             f"xdut y x z vdd 0 {CELL}", ".control", "set numdgt=8", "op"]
    names = []
    for mos in devices:
        tag = mos.name.lower()
        probe = probes(mos)
        each = f"* {mos.fingers}"
        lines += [f"let {tag}_vds = abs({probe['vds']})", f"let {tag}_vdsat = abs({probe['vdsat']})",
                  f"let {tag}_id = abs({probe['id']}) * 1e6 {each}",
                  *(f"let {tag}_{key} = {probe[key]} * {1e6 if key in CONDUCTANCES else 1e15:g} {each}"
                    for key in SMALL_SIGNAL)]
        names += [f"{tag}_vds", f"{tag}_vdsat", f"{tag}_id"] + [f"{tag}_{key}" for key in SMALL_SIGNAL]
    lines += ["let idd_ua = -i(vdd) * 1e6", "let x_v = v(x)"]
    names += ["idd_ua", "x_v"]
    lines += ["print " + " ".join(names), ".endc", ".end", ""]
    return "\n".join(lines), names


def headroom(corner, netlist_path, folder, devices=DEVICES, y_level=Y_BIAS):
    """Each device's VDS, VDSAT, current in uA and small-signal figures at one corner and Y level, 0.5 pF at X."""
    text, names = headroom_deck(corner, netlist_path, devices, y_level=y_level)
    values, _ = mim.run_timed(text, Path(folder) / f"{corner}_y{y_level:g}", names)
    table = {}
    for mos in devices:
        tag = mos.name.lower()
        table[mos.name] = {"vds_v": values[f"{tag}_vds"], "vdsat_v": values[f"{tag}_vdsat"],
                           "current_ua": values[f"{tag}_id"]}
        table[mos.name].update({unit(key): values[f"{tag}_{key}"] for key in SMALL_SIGNAL})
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


def predictions(table, supply_ua, avt, passives=PASSIVES):
    return {"offset_sigma_mv": offset_sigma_mv(table, avt), "rx_ohm": rx_ohm(table),
            "bw_mhz": bandwidth_mhz(table, passives), "supply_ua": supply_ua}


# TARGETS
LIMITS = ROOT / "signoff" / "drystac.limits.toml"
TARGET_ROWS = {"rx_ohm": ("rx", "max"), "bandwidth_mhz": ("bandwidth", "min"), "supply_ua": ("supply", "max"),
               "offset_mv": ("offset", "max"), "alpha_low": ("alpha0", "min"), "alpha_high": ("alpha0", "max"),
               "overshoot_pct": ("stability", "max"), "settle_ns": ("settling", "max")}


@dataclass(frozen=True)
class Targets:
    rx_ohm: float
    bandwidth_mhz: float
    supply_ua: float
    offset_mv: float
    alpha_low: float
    alpha_high: float
    overshoot_pct: float
    settle_ns: float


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


def judge_targets(goal, tables, supply, avt, devices=DEVICES, folder=None, dynamic=None):
    """Each target against its prediction at the corner the plan sizes it at; a missed one is refused.

    dynamic gives the loop model's figures with the route at X ("bw_mhz_ss", "overshoot_pct_ff" and
    "settle_ns_worst"), as choose_compensation returns them.
    """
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
    if dynamic is not None:
        rows.append(("bandwidth", "ss", dynamic["bw_mhz_ss"], goal.bandwidth_mhz, "min"))
        rows.append(("overshoot", "ff", dynamic["overshoot_pct_ff"], goal.overshoot_pct, "max"))
        rows.append(("settling", "worst", dynamic["settle_ns_worst"], goal.settle_ns, "max"))
    missed = [row for row in rows if (row[2] > row[3] if row[4] == "max" else row[2] < row[3])]
    if missed:
        text = ", ".join(f"{name} at {corner}: {value:.4g} against {limit:.4g}" for name, corner, value, limit, _
                         in missed)
        raise SizingError(f"targets missed: {text}")
    return [{"target": name, "corner": corner, "value": value, "limit": limit, "bound": bound}
            for name, corner, value, limit, bound in rows]


# COMPENSATION
ROUTE_X_FF = 80.0  # the shielded route at X that the plan's reference figures include
# The plan's reference figures (The CCII, the fourth sizing), with the route loads in: the bandwidth at the worst
# Y level with 0.5 pF at X, and the worst overshoot and 1 % settling over the step cases.
REFERENCE = {"bw_mhz": {"tt": 154.5, "ss": 134.9, "ff": 175.5}, "overshoot_pct": {"tt": 4.8, "ss": 0.1, "ff": 12.3},
             "settle_ns": {"tt": 13.2, "ss": 17.8, "ff": 10.8}}
C1_SIDES_UM = tuple(range(15, 31))  # square MIM plates on a whole um, within the kit's 30 um
R2_LENGTHS_UM = tuple(round(0.8 + 0.05 * count, 2) for count in range(35))  # 0.8 to 2.5 um of res_xhigh_po_1p41
STEP_RECORD_S = 100e-9
STEP_SAMPLE_S = 50e-12


def compensated(passives, side_um, r2_um):
    """The passives with C1 a square of side_um and R2 a 1.41 um wide segment of r2_um."""
    if not (pdk.MIM_MIN_UM <= side_um <= pdk.MIM_MAX_UM):
        raise SizingError(f"a C1 side of {side_um:g} um lies outside the kit's {pdk.MIM_MIN_UM:g} to "
                          f"{pdk.MIM_MAX_UM:g} um")
    if r2_um < pdk.RES_MIN_L_UM or not pdk.on_grid(r2_um):
        raise SizingError(f"an R2 of {r2_um:g} um is shorter than {pdk.RES_MIN_L_UM:g} um or off the grid")
    sizes = {"C1": f"W={side_um:g} L={side_um:g}", "R2": f"L={r2_um:g}"}
    return tuple(Passive(part.name, part.model, part.nodes, sizes.get(part.name, part.size), part.role)
                 for part in passives)


def loop_figures(points, corner, devices, passives, route_f=ROUTE_X_FF * 1e-15, cases=None, loads=None):
    """Bandwidth in MHz (worst Y level, 0.5 pF), overshoot in % and settling in ns (worst step case) at a corner.

    points maps each Y level to the operating point's table there. A case that never settles gives an infinite
    settling time. cases limits the figures to compute (any of "bw_mhz", "overshoot_pct", "settle_ns"), and
    loads the step's X loads (loop.LOADS, all three unless given).
    """
    import numpy as np

    from drystac.sizing import loop

    cases = cases or ("bw_mhz", "overshoot_pct", "settle_ns")
    times = np.arange(0, STEP_RECORD_S + STEP_SAMPLE_S / 2, STEP_SAMPLE_S)
    found = {"bw_mhz": math.inf, "overshoot_pct": 0.0, "settle_ns": 0.0}
    for y_level, table in sorted(points.items()):
        if "bw_mhz" in cases:
            _, bandwidth = loop.bandwidth_hz(loop.network(table, devices, passives, corner, 1, route_f=route_f))
            found["bw_mhz"] = min(found["bw_mhz"], bandwidth / 1e6)
        if "overshoot_pct" in cases or "settle_ns" in cases:
            for load in loads or loop.LOADS:
                net = loop.network(table, devices, passives, corner, load, route_f=route_f)
                overshoot, settle = loop.step_figures(times, loop.step_modal(net, times))
                found["overshoot_pct"] = max(found["overshoot_pct"], overshoot)
                found["settle_ns"] = max(found["settle_ns"], math.inf if settle is None else settle * 1e9)
    return {key: found[key] for key in cases}


def choose_compensation(points, goal, devices=DEVICES, passives=PASSIVES, sides=C1_SIDES_UM,
                        lengths=R2_LENGTHS_UM):
    """The least C1 (then the R2 with the greatest least margin) that meets the targets and the plan's figures.

    points maps each corner to {Y level: operating point}. Each target is judged at the corner the plan sizes it
    at: the bandwidth at ss must reach the limit and the reference, the overshoot at ff must stay within both,
    and the settling at every corner within the limit. Returns the side, the length and the figures.
    """
    need_bw = max(goal.bandwidth_mhz, REFERENCE["bw_mhz"]["ss"])
    need_os = min(goal.overshoot_pct, REFERENCE["overshoot_pct"]["ff"])
    for side in sorted(sides):
        best = None
        for length in lengths:
            trial = compensated(passives, side, length)
            overshoot = loop_figures(points["ff"], "ff", devices, trial, cases=("overshoot_pct",))["overshoot_pct"]
            if overshoot > need_os:
                continue
            bandwidth = loop_figures(points["ss"], "ss", devices, trial, cases=("bw_mhz",))["bw_mhz"]
            if bandwidth < need_bw:
                continue
            settle = max(loop_figures(points[corner], corner, devices, trial, cases=("settle_ns",))["settle_ns"]
                         for corner in CORNERS)
            if settle > goal.settle_ns:
                continue
            margin = min(bandwidth / goal.bandwidth_mhz - 1, 1 - overshoot / goal.overshoot_pct,
                         1 - settle / goal.settle_ns)
            if best is None or margin > best[0]:
                best = (margin, length, {"bw_mhz_ss": bandwidth, "overshoot_pct_ff": overshoot,
                                         "settle_ns_worst": settle, "least_margin": margin})
        if best is not None:
            return side, best[1], best[2]
    raise SizingError(f"no C1 of {min(sides)} to {max(sides)} um a side with R2 of {min(lengths):g} to "
                      f"{max(lengths):g} um gives {need_bw:g} MHz at ss, at most {need_os:g} % overshoot at ff "
                      f"and {goal.settle_ns:g} ns settling at every corner")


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
def bench_predictions(points, devices, passives):
    """The loop's figures as the benches take them, with no route at X: the follower's bandwidth at Y = 0.9 V
    with 0.5 pF, and the step's worst overshoot and settling over its three Y levels and its two loads."""
    figures = {}
    for corner in CORNERS:
        found = loop_figures({Y_BIAS: points[corner][Y_BIAS]}, corner, devices, passives, route_f=0.0,
                             cases=("bw_mhz",))
        found.update(loop_figures(points[corner], corner, devices, passives, route_f=0.0,
                                  cases=("overshoot_pct", "settle_ns"), loads=(1, 2)))
        figures[corner] = found
    return figures


def size(build, devices=DEVICES, passives=PASSIVES, limits=LIMITS):
    """Sizes the compensation from the targets, checks and judges the rest, and writes the netlist and record."""
    check_devices(devices)
    goal = targets(limits)
    avt = mismatch.load()
    path = build / "spice" / f"{CELL}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist(devices, passives))  # C1 and R2 carry no DC, so the operating point is theirs too
    runs = build / "ccii" / "runs"
    points, supply, x_level = {}, {}, {}
    for corner in CORNERS:
        points[corner] = {}
        for y_level in Y_LEVELS:
            table, idd, x_v = headroom(corner, path, runs, devices, y_level)
            points[corner][y_level] = table
            if y_level == Y_BIAS:
                supply[corner], x_level[corner] = idd, x_v
    tables = {corner: points[corner][Y_BIAS] for corner in CORNERS}
    check_headroom(tables, devices=devices)
    side, length, dynamic = choose_compensation(points, goal, devices, passives)
    chosen = compensated(passives, side, length)
    path.write_text(netlist(devices, chosen))
    predicted = {corner: predictions(tables[corner], supply[corner], avt, chosen) for corner in CORNERS}
    for corner, figures in bench_predictions(points, devices, chosen).items():
        predicted[corner].update({f"loop_{key}": value for key, value in figures.items()})
    judged = judge_targets(goal, tables, supply, avt, devices, dynamic=dynamic)
    sizes = {"devices": [asdict(mos) for mos in devices], "passives": [asdict(part) for part in chosen],
             "compensation": {"c1_side_um": side, "r2_length_um": length, "route_x_ff": ROUTE_X_FF, **dynamic},
             "headroom": tables, "by_y_level": {corner: {f"{y:g}": points[corner][y] for y in Y_LEVELS}
                                                for corner in CORNERS},
             "supply_ua": supply, "x_v": x_level, "predicted": predicted, "targets": judged}
    (build / "ccii").mkdir(parents=True, exist_ok=True)
    (build / "ccii" / "sizes.json").write_text(json.dumps(sizes, indent=1) + "\n")
    return path, sizes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(BUILD), help="build folder")
    args = parser.parse_args(argv)
    build = Path(args.build)
    try:
        path, _ = size(build)
    except PelgromError as error:
        print(f"ccii: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path} and {build / 'ccii' / 'sizes.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
