"""Cascodes at the CCII's Z port: the figures of attempts 0 to 3 and their crossings for doc/ccii.md."""

import argparse
import hashlib
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(ROOT), str(HERE)]

from drystac.characterise import pelgrom, res  # noqa: E402
from drystac.characterise.pelgrom import PelgromError  # noqa: E402
from drystac.sizing import ccii  # noqa: E402
from variants import ATTEMPTS, StudyError, all_variants  # noqa: E402

PROCESSES = 3


@dataclass(frozen=True)
class Condition:
    corner: str
    temp: float  # C
    vdd: float  # V
    label: str


CORNERS = {corner: Condition(corner, 27, ccii.VDD, corner) for corner in ccii.CORNERS}
CROSSINGS = {"ff_125c_1v62": Condition("ff", 125, 1.62, "ff 125 C 1.62 V"),
             "ss_m40c_1v8": Condition("ss", -40, ccii.VDD, "ss -40 C 1.8 V")}
CROSSING_VARIANTS = ("attempt2c", "attempt0", "attempt3c")
BENCHES = ROOT / "benches"
FOLLOWER_Y = "vy y 0 dc 0.9 ac 1"
STEP_LOADS = (1, 2)  # 0.5 pF at X, and the filter's load
X_SIDE = ("M6", "M6C", "M9", "M9C")
# start, stop and step in V of the sweeps of xrange.sp and zswing.sp, and the columns of their wrdata files
X_SWEEP = (0.4, 1.6, 0.01)
Z_SWEEP = (0.1, 1.7, 0.01)
X_COLUMNS = 2
Z_COLUMNS = 6
X_LIMIT_MV = 5.0
Z_TOLERANCE = 0.01
# ngspice's expression parser reports this for R2's body at a wild trial point of gmin stepping; the stepping
# goes on and completes, and the run is sound
TRIAL_OVERFLOW = re.compile(r"^Error: \S+, \S+ out of range for \^$")
TRIAL_LINE = "in line b.xdut.xr2.x0.brbody"
STEPPING_DONE = "gmin stepping completed"
FAILURE = re.compile(r"\berror\b|\baborted\b|timestep too small|iteration limit", re.IGNORECASE)


# RUNNING
class Runs:
    """Decks around the variants' netlists, each run in a folder of its own with sign-off's model header."""

    def __init__(self):
        kit = res.kit_folder()
        self.headers = {corner: res.header(corner, kit) for corner in ccii.CORNERS}

    def deck(self, title, condition, netlist, body, parameters=()):
        return "\n".join([f"{title}, {condition.label}", *self.headers[condition.corner],
                          f".temp {condition.temp:g}", f".param vdd={condition.vdd:g}",
                          *(f".param {name}={value:g}" for name, value in parameters), f".include {netlist}", body])

    def run(self, folder, text):
        """ngspice's log of one deck; a non-zero exit or any failure it prints stops the study."""
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(pelgrom.SPICEINIT)
        (folder / "run.sp").write_text(text)
        try:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        except FileNotFoundError:
            raise StudyError("ngspice is not on PATH") from None
        log = done.stdout + done.stderr
        (folder / "run.log").write_text(log)
        if done.returncode:
            raise StudyError(f"ngspice exited {done.returncode} in {folder}")
        lines = [line.strip() for line in log.splitlines()]
        overflows = [index for index, line in enumerate(lines) if TRIAL_OVERFLOW.match(line)]
        for index in overflows:
            if index + 1 == len(lines) or lines[index + 1] != TRIAL_LINE or STEPPING_DONE not in log:
                raise StudyError(f"ngspice failed in {folder}: {lines[index]} outside R2's gmin stepping")
        failures = [line for index, line in enumerate(lines) if FAILURE.search(line) and index not in overflows]
        if failures:
            raise StudyError(f"ngspice failed in {folder}: {failures[0]}")
        return log


def replaced(text, old, new):
    if text.count(old) != 1:
        raise StudyError(f"expected one '{old.strip()}' in the deck, found {text.count(old)}")
    return text.replace(old, new)


def bench(runs, folder, path, condition, netlist, names, parameters=(), changes=()):
    """The figures that a bench prints, run under the condition's model header."""
    if not path.is_file():
        raise StudyError(f"bench deck {path} is missing")
    title, body = path.read_text().split("\n", 1)
    for old, new in changes:
        body = replaced(body, old, new)
    log = runs.run(folder, runs.deck(title, condition, netlist, body, parameters))
    try:
        return pelgrom.printed_values(log, names)
    except PelgromError as error:
        raise StudyError(f"{folder}: {error}") from None


def sweep(runs, folder, path, condition, netlist, data, span, count):
    """The rows of a DC sweep's wrdata file: count columns, every other one the swept value."""
    bench(runs, folder, path, condition, netlist, [])
    file = folder / data
    if not file.is_file():
        raise StudyError(f"ngspice wrote no {file}")
    start, stop, step = span
    points = round((stop - start) / step) + 1
    rows = []
    for number, line in enumerate(file.read_text().splitlines(), 1):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise StudyError(f"{file}, line {number}: '{line.strip()}' is no row of numbers") from None
        if len(row) != count:
            raise StudyError(f"{file}, line {number} holds {len(row)} values, not {count}")
        rows.append(row)
    if len(rows) != points:
        raise StudyError(f"{file} holds {len(rows)} rows, not the {points} of {start:g} to {stop:g} V")
    for index, row in enumerate(rows):
        if any(abs(row[column] - (start + index * step)) > step / 100 for column in range(0, count, 2)):
            raise StudyError(f"{file}, line {index + 1} is not at {start + index * step:g} V")
    return rows


def headroom_at(runs, folder, condition, netlist, devices, level):
    """ccii.headroom's deck with the condition's temperature and supply, for a crossing."""
    text, names = ccii.headroom_deck(condition.corner, netlist, devices, y_level=level)
    text = replaced(text, "\n.temp 27\n", f"\n.temp {condition.temp:g}\n")
    text = replaced(text, f"\n.param vdd={ccii.VDD:g}\n", f"\n.param vdd={condition.vdd:g}\n")
    log = runs.run(folder, text)
    try:
        values = pelgrom.printed_values(log, names)
    except PelgromError as error:
        raise StudyError(f"{folder}: {error}") from None
    return {mos.name: {"vds_v": values[f"{mos.name.lower()}_vds"], "vdsat_v": values[f"{mos.name.lower()}_vdsat"]}
            for mos in devices}


def headroom(corner, netlist, folder, devices, level):
    """ccii.headroom's table at a corner and Y level, 27 C."""
    try:
        return ccii.headroom(corner, netlist, folder, devices, level)[0]
    except PelgromError as error:
        raise StudyError(f"headroom at {corner}, Y = {level:g} V, in {folder}: {error}") from None


# MEASUREMENTS
def submit_corners(pool, runs, out, name, variant, netlist):
    jobs = {}
    folder = out / name
    for corner, condition in CORNERS.items():
        jobs[(name, corner, "zport")] = pool.submit(bench, runs, folder / f"zport_{corner}", BENCHES / "zport.sp",
                                                    condition, netlist, ["rz_kohm", "cz_ff"])
        jobs[(name, corner, "conveyor")] = pool.submit(bench, runs, folder / f"conveyor_{corner}",
                                                       BENCHES / "conveyor.sp", condition, netlist,
                                                       ["alpha0", "f_alpha_mhz"])
        jobs[(name, corner, "follower")] = pool.submit(bench, runs, folder / f"follower_{corner}",
                                                       BENCHES / "follower.sp", condition, netlist,
                                                       ["beta0", "bw_mhz", "idd_ua"])
        for level in ccii.Y_LEVELS:
            for load in STEP_LOADS:
                jobs[(name, corner, "step", level, load)] = pool.submit(
                    bench, runs, folder / f"step_{corner}_y{level:g}_l{load}", BENCHES / "step.sp", condition,
                    netlist, ["overshoot_pct", "settle_ns"], (("ydc", level), ("xload", load)))
            jobs[(name, corner, "headroom", level)] = pool.submit(headroom, corner, netlist, folder / "headroom",
                                                                  variant.devices, level)
        jobs[(name, corner, "xrange")] = pool.submit(sweep, runs, folder / f"xrange_{corner}", HERE / "xrange.sp",
                                                     condition, netlist, "xrange.dat", X_SWEEP, X_COLUMNS)
        jobs[(name, corner, "zswing")] = pool.submit(sweep, runs, folder / f"zswing_{corner}", HERE / "zswing.sp",
                                                     condition, netlist, "zswing.dat", Z_SWEEP, Z_COLUMNS)
    return jobs


def submit_crossings(pool, runs, out, name, variant, netlist):
    jobs = {}
    folder = out / name / "crossings"
    for key, condition in CROSSINGS.items():
        for level in ccii.Y_LEVELS:
            jobs[(name, key, "follower", level)] = pool.submit(
                bench, runs, folder / f"follower_{key}_y{level:g}", BENCHES / "follower.sp", condition, netlist,
                ["beta0", "bw_mhz", "idd_ua"], (), ((FOLLOWER_Y, f"vy y 0 dc {level:g} ac 1"),))
        jobs[(name, key, "zport")] = pool.submit(bench, runs, folder / f"zport_{key}", BENCHES / "zport.sp",
                                                 condition, netlist, ["rz_kohm", "cz_ff"])
        jobs[(name, key, "headroom")] = pool.submit(headroom_at, runs, folder / f"headroom_{key}", condition,
                                                    netlist, variant.devices, ccii.Y_BIAS)
    return jobs


def measure(out, found):
    """Every run of the study, at most PROCESSES ngspice processes at once."""
    runs = Runs()
    netlists = {}
    for name, variant in found.items():
        path = out / name / f"{ccii.CELL}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(ccii.netlist(variant.devices, variant.passives))
        netlists[name] = path
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        try:
            jobs = {}
            for name, variant in found.items():
                jobs.update(submit_corners(pool, runs, out, name, variant, netlists[name]))
            for name in CROSSING_VARIANTS:
                jobs.update(submit_crossings(pool, runs, out, name, found[name], netlists[name]))
            done = {key: job.result() for key, job in jobs.items()}
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    return done, netlists


# FIGURES
def reach(good, middle):
    """The first and last index of the run of good points around middle."""
    low = high = middle
    for index in range(middle - 1, -1, -1):
        if not good[index]:
            break
        low = index
    for index in range(middle + 1, len(good)):
        if not good[index]:
            break
        high = index
    return low, high


def centre_index(span, centre):
    start, _, step = span
    return round((centre - start) / step)


def x_range(rows, where):
    """The Y interval around 0.9 V over which Vx - Vy stays under X_LIMIT_MV."""
    middle = centre_index(X_SWEEP, ccii.Y_BIAS)
    if abs(rows[middle][1]) >= X_LIMIT_MV:
        raise StudyError(f"{where}: Vx - Vy is {rows[middle][1]:.2f} mV at Y = {ccii.Y_BIAS:g} V")
    low, high = reach([abs(row[1]) < X_LIMIT_MV for row in rows], middle)
    return rows[low][0], rows[high][0]


def within(values, middle, where):
    reference = values[middle]
    if reference == 0:
        raise StudyError(f"{where}: a Z swing figure is 0 at Vz = {ccii.Z_BIAS:g} V")
    return [abs(value / reference - 1) <= Z_TOLERANCE for value in values]


def z_swings(rows, where):
    """The Vz intervals around 0.9 V over which dIz/dIx, and Iz/Ix at +10 and -10 uA, stay within 1 %."""
    middle = centre_index(Z_SWEEP, ccii.Z_BIAS)
    slope = within([abs(row[1]) for row in rows], middle, where)
    low, high = reach(slope, middle)
    plus, minus = (within([row[column] for row in rows], middle, where) for column in (3, 5))
    single_low, single_high = reach([a and b for a, b in zip(plus, minus)], middle)
    return (rows[low][0], rows[high][0]), (rows[single_low][0], rows[single_high][0])


def spare(table, devices):
    """VDS - VDSAT of every device that is no diode."""
    return {mos.name: table[mos.name]["vds_v"] - table[mos.name]["vdsat_v"] for mos in devices
            if mos.drain != mos.gate}


def least(margins, names=None):
    """The least VDS - VDSAT and its device, among names if given."""
    return min((value, name) for name, value in margins.items() if names is None or name in names)


def side_conductance(table, device, cascode):
    """The output conductance at Z in uS of one side: gds, or gds gds_c / (gm_c + gmbs_c) under a cascode."""
    if cascode not in table:
        return table[device]["gds_us"]
    upper = table[cascode]
    return table[device]["gds_us"] * upper["gds_us"] / (upper["gm_us"] + upper["gmbs_us"])


def figures(done, name, variant):
    """Each corner's figures of one variant."""
    found = {}
    for corner in CORNERS:
        point = {**done[(name, corner, "zport")], **done[(name, corner, "conveyor")],
                 **done[(name, corner, "follower")]}
        steps = [done[(name, corner, "step", level, load)] for level in ccii.Y_LEVELS for load in STEP_LOADS]
        point["overshoot_pct"] = max(step["overshoot_pct"] for step in steps)
        point["settle_ns"] = max(step["settle_ns"] for step in steps)
        levels = {level: done[(name, corner, "headroom", level)] for level in ccii.Y_LEVELS}
        point["margins"] = {level: spare(table, variant.devices) for level, table in levels.items()}
        point["table"] = levels[ccii.Y_BIAS]
        point["x_range"] = x_range(done[(name, corner, "xrange")], f"{name}/xrange_{corner}")
        point["z_swing"], point["z_single"] = z_swings(done[(name, corner, "zswing")], f"{name}/zswing_{corner}")
        point["g_side"] = (side_conductance(point["table"], "M7", "M7C"),
                           side_conductance(point["table"], "M10", "M10C"))
        found[corner] = point
    return found


# TABLES
def row(*cells):
    return "| " + " | ".join(str(cell) for cell in cells) + " |"


def table(head, rows):
    return [row(*head), row(*["---"] * len(head)), *(row(*cells) for cells in rows)]


def significant(value, digits):
    """value to digits significant figures, trailing zeros kept."""
    decimals = digits - 1 - math.floor(math.log10(abs(value))) if value else digits - 1
    return f"{value:.{max(decimals, 0)}f}"


def interval(pair):
    return f"{pair[0]:.2f} to {pair[1]:.2f}"


def column(point, plain, names):
    """One column of an attempt's table as (label, text) rows; plain holds the schematic's figures, or None."""
    bias, low, high = ccii.Y_BIAS, ccii.Y_LEVELS[0], ccii.Y_LEVELS[-1]
    margins, op = point["margins"], point["table"]
    side = [device for device in X_SIDE if device in names]
    rows = [("Rz (kohm)", significant(point["rz_kohm"], 4)), ("Cz (fF)", significant(point["cz_ff"], 3)),
            ("alpha0", f"{point['alpha0']:.6f}"), ("f_alpha (MHz)", f"{point['f_alpha_mhz']:.1f}"),
            ("beta0", f"{point['beta0']:.6f}"), ("bw (MHz)", f"{point['bw_mhz']:.1f}"),
            ("idd (uA)", f"{point['idd_ua']:.1f}")]
    if plain is not None:
        rows.append(("idd change from attempt 0 (uA)", f"{point['idd_ua'] - plain['idd_ua']:+.1f}"))
    rows += [("worst overshoot of 6 steps (%)", f"{point['overshoot_pct']:.2f}"),
             ("worst settle of 6 steps (ns)", f"{point['settle_ns']:.1f}"),
             (f"least VDS-VDSAT, Y = {bias:g} V (V)", "{:.3f} {}".format(*least(margins[bias]))),
             (f"{' / '.join(side)} VDS-VDSAT, Y = {bias:g} V (V)",
              " / ".join(f"{margins[bias][device]:.3f}" for device in side)),
             (f"least of those, Y = {low:g} / {high:g} V (V)",
              " / ".join("{:.3f} {}".format(*least(margins[level], side)) for level in (low, high))),
             ("X range, abs(Vx - Vy) < 5 mV (V)", interval(point["x_range"])),
             ("Z swing, dIz/dIx within 1 % (V)", interval(point["z_swing"])),
             ("Z swing, Iz/Ix at +10 and -10 uA within 1 % (V)", interval(point["z_single"])),
             ("G at Z, nfet side / pfet side (uS)", "{:.3f} / {:.3f}".format(*point["g_side"])),
             ("1 / (sum of G at Z) (kohm)", f"{1e3 / sum(point['g_side']):.0f}")]
    if "M22" in names:
        rows.append(("NCZ (V), M22 current (uA)", f"{op['M22']['vds_v']:.3f}, {op['M22']['current_ua']:.2f}"))
    if "M23" in names:
        rows.append(("PCZ (V), M23 current (uA)",
                     f"{ccii.VDD - op['M23']['vds_v']:.3f}, {op['M23']['current_ua']:.2f}"))
    for device in ("M7", "M7C"):
        if device in names:
            rows.append((f"{device} gm / gds (uS)",
                         f"{op[device]['gm_us']:.0f} / {significant(op[device]['gds_us'], 3)}"))
    return rows


def attempt_table(name, found, measured):
    keys = [key for key, variant in found.items() if variant.attempt == name]
    names = {mos.name for mos in found[keys[0]].devices}
    plain = None if name == "attempt0" else measured["attempt0"]
    head, columns = ["Figure"], []
    for key in keys:
        side, length = found[key].compensation
        for corner in CORNERS:
            head.append(f"{corner} {side:g}/{length:g}")
            columns.append(column(measured[key][corner], None if plain is None else plain[corner], names))
    rows = [[label, *(cells[index][1] for cells in columns)] for index, (label, _) in enumerate(columns[0])]
    return [f"## {name}: {ATTEMPTS[name].title}", "", *table(head, rows)]


def crossing_table(done, found):
    levels = " / ".join(f"{level:g}" for level in ccii.Y_LEVELS)
    head = ["Variant, crossing", f"beta0 at Y = {levels} V", f"bw (MHz) at Y = {levels} V",
            f"idd (uA), Y = {ccii.Y_BIAS:g} V", "Rz (kohm)", f"least VDS-VDSAT, Y = {ccii.Y_BIAS:g} V (V)"]
    rows = []
    for name in CROSSING_VARIANTS:
        for key, condition in CROSSINGS.items():
            followers = [done[(name, key, "follower", level)] for level in ccii.Y_LEVELS]
            middle = followers[ccii.Y_LEVELS.index(ccii.Y_BIAS)]
            margin = least(spare(done[(name, key, "headroom")], found[name].devices))
            rows.append([f"{name}, {condition.label}", " / ".join(f"{point['beta0']:.5f}" for point in followers),
                         " / ".join(f"{point['bw_mhz']:.1f}" for point in followers), f"{middle['idd_ua']:.1f}",
                         f"{done[(name, key, 'zport')]['rz_kohm']:.0f}", "{:.3f} {}".format(*margin)])
    return ["## Crossings", "", "The follower at each Y level, the Z port, and ccii.headroom's deck at the crossing's "
            "temperature and supply.", "", *table(head, rows)]


def tables(done, found, netlists, count):
    lines = ["# Cascodes at the CCII's Z port", "",
             f"{count} ngspice runs, at most {PROCESSES} at once, with the benches of benches/ and xrange.sp and "
             "zswing.sp of tests/cases/zcascode. 27 C and 1.8 V unless a crossing says otherwise.", ""]
    rows = [[name, ATTEMPTS[variant.attempt].title, f"{variant.compensation[0]:g} / {variant.compensation[1]:g}",
             f"{name}/{netlists[name].name}", hashlib.md5(netlists[name].read_bytes()).hexdigest()]
            for name, variant in found.items()]
    lines += table(["Variant", "Design", "C1 side / R2 length (um)", "Netlist", "md5"], rows)
    measured = {name: figures(done, name, variant) for name, variant in found.items()}
    for name in ATTEMPTS:
        lines += ["", *attempt_table(name, found, measured)]
    lines += ["", *crossing_table(done, found)]
    return "\n".join(lines) + "\n"


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "zcascode"), help="folder of the runs and tables")
    args = parser.parse_args(argv)
    out = Path(args.out).resolve()
    start = time.monotonic()
    try:
        if "set num_threads=1" not in pelgrom.SPICEINIT.splitlines():
            raise StudyError("pelgrom.SPICEINIT no longer holds ngspice to one thread")
        found = all_variants()
        done, netlists = measure(out, found)
        text = tables(done, found, netlists, len(done))
    except PelgromError as error:
        print(f"zcascode: {error}", file=sys.stderr)
        return 1
    (out / "tables.md").write_text(text)
    print(f"wrote {out / 'tables.md'}: {len(done)} ngspice runs, at most {PROCESSES} at once, "
          f"{time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
