"""The CCII follower's distortion at 0.65 Vpp on the schematic netlist: tables T1 to T7 of doc/ccii.md."""

import argparse
import hashlib
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from drystac import pdk  # noqa: E402
from drystac.characterise import pelgrom, res  # noqa: E402
from drystac.characterise.pelgrom import PelgromError  # noqa: E402
from drystac.sizing import ccii  # noqa: E402

PROCESSES = 3
# ss at -40 C is a corner of its own here
CORNERS = {"tt": ("tt", 27), "ss": ("ss", 27), "ff": ("ff", 27), "ssm40": ("ss", -40)}
LABELS = {"tt": "tt 27 C", "ss": "ss 27 C", "ff": "ff 27 C", "ssm40": "ss -40 C"}


@dataclass(frozen=True)
class Case:
    label: str
    centre: float  # V at Y
    amplitude: float
    z: float  # V held at Z


CASES = {
    "wide_1v0": Case("0.65 Vpp around 1.0 V", 1.0, 0.325, 1.0),
    "wide_0v9": Case("0.65 Vpp around 0.9 V", 0.9, 0.325, 0.9),
    "narrow_0v9": Case("0.4 Vpp around 0.9 V", 0.9, 0.2, 0.9),
}
FREQUENCIES = (1e5, 3e5, 1e6, 3e6)
SPOT = 1e6  # Hz of T1 and T3
STEPS_PER_PERIOD = 1000
PERIODS = 10
HARMONICS = 9  # as the benches: harmonics 2 to 9
PEAK_LEVELS = (0.575, 0.675, 0.9, 1.0, 1.225, 1.325)  # the peaks and centres of the two wide cases
SWEEP_LEVELS = tuple(round(0.5 + 0.025 * step, 3) for step in range(53))  # 0.5 to 1.8 V
BETA_HZ = 1e3
GAIN_HZ = (1e6, 3e6, 1e7)
STATIC_SWEEP = (0.45, 1.45, 0.001)  # V at Y: start, stop, step
STATIC_ZS = (0.9, 1.0)
STATIC_LEVELS = (0.55, 0.575, 0.6, 0.625, 0.65, 0.675, 0.7, 0.75, 0.9, 1.0, 1.225, 1.325, 1.4)
STATIC_SAMPLES = 4096  # per period of the sine put through the static transfer
GLITCH_V = 1e-3  # of a static sweep point off the mean of its neighbours
IDEAL_CASES = ("wide_1v0", "wide_0v9")
IDEAL_FREQUENCIES = (1e5, 1e6)
RANGE_LIMITS_MHZ = (100, 10)
RANGE_CENTRE = 1.0  # V: the ranges of T7 reach out from here
FOLLOWER = "benches/follower.sp"
FOLLOWER_Y = "vy y 0 dc 0.9 ac 1"
TAIL = "M12"
EDGE = "M9"  # the first device out of saturation at the top
FINGER = re.compile(r"^X(M\w+)_(\d+) (\S+) (\S+) (\S+) \S+ (\S+) W=(\S+) L=(\S+)")
# ngspice's expression parser prints this when the kit resistor's body meets a wild trial point of dynamic gmin
# stepping; true gmin stepping then converges, so the run stands
TRIAL_OVERFLOW = re.compile(r"^Error: \S+, \S+ out of range for \^$")
FAILURE = re.compile(r"\berror\b|\baborted\b|timestep too small|iteration limit", re.IGNORECASE)
FOURIER = re.compile(r"No\. Harmonics: (\d+), THD: (\S+) %")


class StudyError(PelgromError):
    pass


# SCHEMATIC
@dataclass(frozen=True)
class Schematic:
    """The netlist under study and its fets, read from its finger lines rather than from the sizing's table."""
    path: Path
    text: str
    devices: tuple

    @property
    def non_diodes(self):
        return tuple(mos for mos in self.devices if mos.drain != mos.gate)

    def device(self, name):
        return next(mos for mos in self.devices if mos.name == name)


def schematic(path):
    text = path.read_text()
    kinds = {model: kind for kind, model in pdk.MOS_MODELS.items()}
    fingers = {}
    for line in text.splitlines():
        match = FINGER.match(line)
        if match:
            name, index, drain, gate, source, model, w, l = match.groups()
            if model not in kinds:
                raise StudyError(f"{path}: {name} is a {model}, which is no fet of the kit")
            fingers.setdefault(name, []).append((int(index), (kinds[model], float(w), float(l), drain, gate, source)))
    devices = []
    for name, found in fingers.items():
        forms = {form for _, form in found}
        if [index for index, _ in found] != list(range(1, len(found) + 1)) or len(forms) != 1:
            raise StudyError(f"{path}: the fingers of {name} are not alike and numbered 1 to {len(found)}")
        kind, w, l, drain, gate, source = forms.pop()
        devices.append(ccii.Mos(name, kind, w * len(found), l, len(found), drain, gate, source, ""))
    missing = [name for name in (TAIL, EDGE) if name not in fingers]
    if missing:
        raise StudyError(f"{path} has no {' or '.join(missing)}")
    return Schematic(path, text, tuple(devices))


# RUNNING
class Runs:
    """Decks at each corner, each run in a folder of its own under folder."""

    def __init__(self, folder):
        self.folder = folder
        kit = res.kit_folder()
        self.headers = {corner: [*res.header(process, kit), f".temp {temperature}"]
                        for corner, (process, temperature) in CORNERS.items()}

    def deck(self, title, corner, netlist, body):
        return "\n".join([f"{title}, {LABELS[corner]}", *self.headers[corner], f".param vdd={ccii.VDD:g}",
                          f".include {netlist}", body])

    def run(self, name, corner, text):
        """ngspice's log of one run, which fails on a non-zero exit or on any error it prints."""
        folder = self.folder / f"{name}_{corner}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(pelgrom.SPICEINIT)
        (folder / "run.sp").write_text(text)
        try:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        except FileNotFoundError:
            raise StudyError("ngspice is not on PATH") from None
        log = done.stdout + done.stderr
        (folder / "run.log").write_text(log)
        failures = [line.strip() for line in log.splitlines()
                    if FAILURE.search(line) and not TRIAL_OVERFLOW.match(line.strip())]
        if done.returncode or failures:
            first = failures[0] if failures else f"exit status {done.returncode}"
            raise StudyError(f"ngspice failed in {folder}: {first}")
        return folder, log


def columns(path, count):
    """The columns of an ngspice wrdata file that must hold count of them."""
    if not path.is_file():
        raise StudyError(f"ngspice wrote no {path}")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise StudyError(f"{path}: {error}") from None
    if data.shape[1] != count:
        raise StudyError(f"{path} holds {data.shape[1]} columns, not {count}")
    if not numpy.isfinite(data).all():
        raise StudyError(f"{path} holds a value that is not finite")
    return data.T


def fourier(log, folder):
    """THD in % and the normalised magnitude of each harmonic from the one Fourier analysis of v(x)."""
    blocks = log.split("Fourier analysis for v(x):")
    if len(blocks) != 2:
        raise StudyError(f"{folder}: ngspice printed {len(blocks) - 1} Fourier analyses of v(x), not one")
    head = FOURIER.search(blocks[1])
    if not head or int(head[1]) != HARMONICS + 1:
        raise StudyError(f"{folder}: no Fourier analysis of harmonics 0 to {HARMONICS}")
    thd = float(head[2])
    if not numpy.isfinite(thd):
        raise StudyError(f"{folder}: ngspice printed THD {head[2]} %")
    norm = {}
    for line in blocks[1].splitlines():
        fields = line.split()
        if len(fields) == 6 and fields[0] == str(len(norm)):
            try:
                norm[len(norm)] = float(fields[4])
            except ValueError:
                raise StudyError(f"{folder}: Fourier line '{line.strip()}' has no normalised magnitude") from None
            if len(norm) > HARMONICS:
                break
    if len(norm) <= HARMONICS or not numpy.isfinite(list(norm.values())).all():
        raise StudyError(f"{folder}: the Fourier table lacks a finite magnitude of harmonics 0 to {HARMONICS}")
    return thd, norm


def replaced(text, old, new):
    if text.count(old) != 1:
        raise StudyError(f"expected one '{old.strip()}' in the deck, found {text.count(old)}")
    return text.replace(old, new)


# MEASUREMENTS
def peak(runs, circuit, corner, level):
    """Each device's VDS - VDSAT, the tail current and X with Y held at level, from ccii.headroom's deck."""
    process, temperature = CORNERS[corner]
    text, names = ccii.headroom_deck(process, circuit.path, circuit.devices, y_level=level)
    text = replaced(text, "\n.temp 27\n", f"\n.temp {temperature}\n")
    _, log = runs.run(f"headroom_y{level:g}", corner, text)
    values = pelgrom.printed_values(log, names)
    spare = {mos.name: values[f"{mos.name.lower()}_vds"] - values[f"{mos.name.lower()}_vdsat"]
             for mos in circuit.non_diodes}
    return {"x": values["x_v"], "tail_ua": values[f"{TAIL.lower()}_id"], "spare": spare}


def op_probes(circuit):
    """Lines after the follower's op: the tail current and VDS - VDSAT of every non-diode device."""
    tail = circuit.device(TAIL)
    lines = [f"let tail_ua = abs({ccii.probes(tail)['id']}) * 1e6 * {tail.fingers}"]
    for mos in circuit.non_diodes:
        probe = ccii.probes(mos)
        lines.append(f"let sp_{mos.name.lower()} = abs({probe['vds']}) - abs({probe['vdsat']})")
    return lines + ["print tail_ua " + " ".join(f"sp_{mos.name.lower()}" for mos in circuit.non_diodes)]


def follower(runs, circuit, bench, corner, level):
    """Bandwidth, beta0, tail and spare VDS with Y at level; at the peaks also |Vx/Vy| / beta0 at GAIN_HZ."""
    title, body = bench.split("\n", 1)
    body = replaced(body, FOLLOWER_Y, f"vy y 0 dc {level:g} ac 1")
    body = replaced(body, "\nop\n", "\nop\n" + "\n".join(op_probes(circuit)) + "\n")
    at_peak = level in PEAK_LEVELS
    if at_peak:
        body = replaced(body, "\nprint bw_mhz\n", "\nprint bw_mhz\nset numdgt=10\nwrdata gain.txt gain\n")
    folder, log = runs.run(f"follower_y{level:g}", corner, runs.deck(title, corner, circuit.path, body))
    names = ["beta0", "bw_mhz", "tail_ua", *(f"sp_{mos.name.lower()}" for mos in circuit.non_diodes)]
    values = pelgrom.printed_values(log, names)
    point = {"beta0": values["beta0"], "bw_mhz": values["bw_mhz"], "tail_ua": values["tail_ua"],
             "spare": {mos.name: values[f"sp_{mos.name.lower()}"] for mos in circuit.non_diodes}}
    if at_peak:
        frequency, gain = columns(folder / "gain.txt", 2)
        if frequency[0] > BETA_HZ or frequency[-1] < max(GAIN_HZ):
            raise StudyError(f"{folder}/gain.txt does not span {BETA_HZ:g} to {max(GAIN_HZ):g} Hz")
        spot = {hz: numpy.interp(numpy.log(hz), numpy.log(frequency), gain) for hz in (BETA_HZ, *GAIN_HZ)}
        point["gain"] = {hz: spot[hz] / spot[BETA_HZ] for hz in GAIN_HZ}
    return point


def thd_body(case, frequency, record):
    period = 1 / frequency
    step = period / STEPS_PER_PERIOD
    lines = ["", "vdd vdd 0 {vdd}", f"vy y 0 sin({case.centre:g} {case.amplitude:g} {frequency:g})",
             f"vz z 0 {case.z:g}", "cx x 0 0.5p", f"xdut y x z vdd 0 {ccii.CELL}", "", ".control",
             f"tran {step:.6g} {PERIODS * period:.6g} 0 {step:.6g}", f"fourier {frequency:g} v(x)"]
    if record:
        lines += ["set numdgt=15", "wrdata xy.txt v(x) v(y)"]
    return "\n".join(lines + [".endc", ".end", ""])


def residual(folder, frequency):
    """Vx over the last period less its fitted DC and fundamental: its peak in mV, Y there, its value at Y's top."""
    time_x, x, time_y, y = columns(folder / "xy.txt", 4)
    period = 1 / frequency
    stop = PERIODS * period
    if not numpy.array_equal(time_x, time_y) or abs(time_x[-1] - stop) > 1e-6 * stop:
        raise StudyError(f"{folder}/xy.txt is no record of Vx and Vy up to {stop:g} s")
    last = time_x >= time_x[-1] - period * (1 - 1e-9)
    t, x, y = time_x[last], x[last], y[last]
    w = 2 * numpy.pi * frequency
    basis = numpy.column_stack([numpy.ones_like(t), numpy.sin(w * t), numpy.cos(w * t)])
    fit, *_ = numpy.linalg.lstsq(basis, x, rcond=None)
    rest = x - basis @ fit
    top, worst = y.argmax(), numpy.abs(rest).argmax()
    return {"peak_mv": 1e3 * rest[worst], "y_at_peak": y[worst], "at_top_mv": 1e3 * rest[top]}


def distortion(runs, netlist, name, corner, case, frequency, record):
    title = f"THD of {2 * case.amplitude:g} Vpp around {case.centre:g} V at {frequency:g} Hz"
    text = runs.deck(title, corner, netlist, thd_body(case, frequency, record))
    folder, log = runs.run(f"{name}_f{frequency / 1e3:g}k", corner, text)
    thd, norm = fourier(log, folder)
    point = {"thd_pct": thd, "norm": norm}
    if record:
        point.update(residual(folder, frequency))
    return point


def transfer(runs, netlist, corner, z):
    """Vx - Vy in V against Y, the DC sweep with Z held at z."""
    start, stop, step = STATIC_SWEEP
    # Swept downwards: upwards out of the collapsed low end, a point at ss and -40 C fell back to gmin stepping
    # and landed 0.58 V off
    body = "\n".join(["vdd vdd 0 {vdd}", "vy y 0 0.9", f"vz z 0 {z:g}", "cx x 0 0.5p",
                      f"xdut y x z vdd 0 {ccii.CELL}", ".control", f"dc vy {stop:g} {start:g} {-step:g}",
                      "let err = v(x) - v(y)", "set numdgt=15", "wrdata dc.txt err", ".endc", ".end", ""])
    folder, _ = runs.run(f"static_z{z:g}", corner, runs.deck("Static transfer", corner, netlist, body))
    y, error = (column[::-1] for column in columns(folder / "dc.txt", 2))
    if y.size != round((stop - start) / step) + 1 or abs(y[0] - start) > step / 2 or abs(y[-1] - stop) > step / 2:
        raise StudyError(f"{folder}/dc.txt does not sweep Y from {start:g} to {stop:g} V")
    return y, error


def static_thd(y, error, case):
    """THD in % that the DC transfer alone gives to the case's sine, point by point."""
    if case.centre - case.amplitude < y[0] or case.centre + case.amplitude > y[-1]:
        raise StudyError(f"{case.label} leaves the static sweep of {y[0]:g} to {y[-1]:g} V")
    check_smooth(y, error, case.centre - case.amplitude, case.centre + case.amplitude)
    phase = 2 * numpy.pi * numpy.arange(STATIC_SAMPLES) / STATIC_SAMPLES
    sine = case.centre + case.amplitude * numpy.sin(phase)
    spectrum = numpy.abs(numpy.fft.rfft(sine + numpy.interp(sine, y, error))) * 2 / STATIC_SAMPLES
    return 100 * numpy.sqrt(sum((spectrum[h] / spectrum[1]) ** 2 for h in range(2, HARMONICS + 1)))


def check_smooth(y, error, low, high):
    """Stops on a sweep point that lies off the mean of its neighbours by more than GLITCH_V within the swing."""
    inside = numpy.flatnonzero((y[1:-1] >= low - 1e-9) & (y[1:-1] <= high + 1e-9)) + 1
    offsets = numpy.abs(error[inside] - (error[inside - 1] + error[inside + 1]) / 2)
    if offsets.size and offsets.max() > GLITCH_V:
        worst = inside[numpy.argmax(offsets)]
        raise StudyError(f"the static sweep jumps at Y = {y[worst]:g} V, {offsets.max() * 1e3:.1f} mV off its "
                         f"neighbours")


def ideal_tail(circuit, current_ua, path):
    """A copy of the netlist with the tail's fingers replaced by an ideal source of current_ua."""
    tail = circuit.device(TAIL)
    finger = re.compile(rf"^X{TAIL}_\d+ .*\n", re.MULTILINE)
    copy = replaced(finger.sub("", circuit.text), f".ends {ccii.CELL}",
                    f"ITAIL {tail.drain} {tail.source} DC {current_ua:.4f}u\n.ends {ccii.CELL}")
    path.write_text(copy)
    return path


def measure(circuit, out):
    """Every run of the study, at most PROCESSES at once; the ideal tails wait for the op at Y's bias."""
    bench = (ROOT / FOLLOWER).read_text()
    runs = Runs(out / "runs")
    netlist = circuit.path
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        try:
            peaks = {(corner, level): pool.submit(peak, runs, circuit, corner, level)
                     for corner in CORNERS for level in PEAK_LEVELS}
            sweep = {(corner, level): pool.submit(follower, runs, circuit, bench, corner, level)
                     for level in SWEEP_LEVELS for corner in CORNERS}
            thd = {(name, frequency, corner): pool.submit(distortion, runs, netlist, f"thd_{name}", corner, case,
                                                          frequency, frequency == SPOT)
                   for name, case in CASES.items() for frequency in FREQUENCIES for corner in CORNERS}
            static = {(corner, z): pool.submit(transfer, runs, netlist, corner, z)
                      for z in STATIC_ZS for corner in CORNERS}
            tails = {corner: ideal_tail(circuit, peaks[(corner, ccii.Y_BIAS)].result()["tail_ua"],
                                        out / f"ccii_ideal_tail_{corner}.spice") for corner in CORNERS}
            ideal = {(name, frequency, corner): pool.submit(distortion, runs, tails[corner], f"ideal_tail_{name}",
                                                            corner, CASES[name], frequency, False)
                     for name in IDEAL_CASES for frequency in IDEAL_FREQUENCIES for corner in CORNERS}
            stages = {"peaks": peaks, "sweep": sweep, "thd": thd, "static": static, "ideal": ideal}
            found = {key: {point: future.result() for point, future in futures.items()}
                     for key, futures in stages.items()}
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    found["runs"] = sum(len(futures) for futures in stages.values())
    return found


# TABLES
def row(*cells):
    return "| " + " | ".join(str(cell) for cell in cells) + " |"


def table(head, rows):
    return [row(*head), row(*["---"] * len(head)), *(row(*cells) for cells in rows)]


def bandwidth(mhz):
    return f"{mhz:.1f}" if mhz >= 1 else f"{mhz:.2f}"


def thd_table(found):
    rows = [[case.label, *(f"{found['thd'][(name, SPOT, corner)]['thd_pct']:.3f}" for corner in CORNERS)]
            for name, case in CASES.items()]
    return ["### T1 THD at 1 MHz (%, harmonics 2 to 9, fourier over the last of ten periods)", "",
            *table(["Case", *LABELS.values()], rows)]


def peak_table(found):
    lines = ["### T2 Operating point at the peaks and centres (Y held, 0.5 pF at X, Z 0.9 V)"]
    head = ["Y (V)", "tail I (uA)", f"{TAIL} VDS-VDSAT (mV)", "least other device, VDS-VDSAT (mV)",
            "Vx - Vy (mV)", "beta0", "bandwidth (MHz)", *(f"gain {hz / 1e6:g} MHz" for hz in GAIN_HZ)]
    for corner in CORNERS:
        rows = []
        for level in PEAK_LEVELS:
            point, sweep = found["peaks"][(corner, level)], found["sweep"][(corner, level)]
            spare, other = min((value, name) for name, value in point["spare"].items() if name != TAIL)
            rows.append([f"{level:g}", f"{point['tail_ua']:.1f}", f"{1000 * point['spare'][TAIL]:.0f}",
                         f"{other} {1000 * spare:.0f}", f"{1000 * (point['x'] - level):.2f}",
                         f"{sweep['beta0']:.4f}", f"{sweep['bw_mhz']:.1f}",
                         *(f"{sweep['gain'][hz]:.4f}" for hz in GAIN_HZ)])
        lines += ["", LABELS[corner], "", *table(head, rows)]
    return lines


def harmonic_table(found):
    rows = []
    for name, case in CASES.items():
        for corner in CORNERS:
            point = found["thd"][(name, SPOT, corner)]
            rows.append([case.label, LABELS[corner], *(f"{100 * point['norm'][h]:.3f}" for h in (2, 3, 4, 5)),
                         f"{point['peak_mv']:.2f}", f"{point['y_at_peak']:.3f}", f"{point['at_top_mv']:.2f}"])
    head = ["Case", "Corner", "H2", "H3", "H4", "H5", "residual peak (mV)", "Y there (V)", "residual at Y max (mV)"]
    return ["### T3 Harmonics at 1 MHz, % of the fundamental (H2 / H3 / H4 / H5), and where the residual peaks",
            "", *table(head, rows)]


def frequency_table(found):
    rows = []
    for name, case in CASES.items():
        for corner in CORNERS:
            y, error = found["static"][(corner, case.z)]
            ideal = ([f"{found['ideal'][(name, hz, corner)]['thd_pct']:.4f}" for hz in IDEAL_FREQUENCIES]
                     if name in IDEAL_CASES else ["-"] * len(IDEAL_FREQUENCIES))
            rows.append([case.label, LABELS[corner], f"{static_thd(y, error, case):.4f}",
                         *(f"{found['thd'][(name, hz, corner)]['thd_pct']:.4f}" for hz in FREQUENCIES), *ideal])
    head = ["Case", "Corner", "static transfer", *(spoken(hz) for hz in FREQUENCIES),
            *(f"ideal tail {spoken(hz)}" for hz in IDEAL_FREQUENCIES)]
    return ["### T4 THD (%) against frequency, with the static-transfer THD and the ideal-tail diagnostic", "",
            *table(head, rows)]


def spoken(hz):
    return f"{hz / 1e6:g} MHz" if hz >= 1e6 else f"{hz / 1e3:g} kHz"


def transfer_table(found):
    rows = []
    for corner in CORNERS:
        y, error = found["static"][(corner, ccii.Z_BIAS)]
        if min(STATIC_LEVELS) < y[0] or max(STATIC_LEVELS) > y[-1]:
            raise StudyError(f"the levels of T5 leave the static sweep of {y[0]:g} to {y[-1]:g} V")
        check_smooth(y, error, min(STATIC_LEVELS), max(STATIC_LEVELS))
        rows.append([LABELS[corner], *(f"{1e3 * numpy.interp(level, y, error):.3f}" for level in STATIC_LEVELS)])
    return [f"### T5 Static transfer error Vx - Vy (mV), DC sweep with Z at {ccii.Z_BIAS:g} V", "",
            *table(["Corner", *(f"Y={level:g}" for level in STATIC_LEVELS)], rows)]


def sweep_table(found):
    rows = []
    for level in SWEEP_LEVELS:
        points = {corner: found["sweep"][(corner, level)] for corner in CORNERS}
        rows.append([f"{level:.3f}", *(bandwidth(points[corner]["bw_mhz"]) for corner in CORNERS),
                     *(f"{points[corner]['beta0']:.4f}" for corner in CORNERS), f"{points['ssm40']['tail_ua']:.1f}"])
    head = ["Y (V)", *(f"{label} BW" for label in LABELS.values()), *(f"{label} beta0" for label in LABELS.values()),
            f"tail I {LABELS['ssm40']} (uA)"]
    return [f"### T6 Follower bandwidth (MHz) and beta0 against Y DC ({FOLLOWER}, Z {ccii.Z_BIAS:g} V)", "",
            *table(head, rows)]


def lowest(points, limit):
    """The lowest Y from which the bandwidth holds limit up to the centre, with the point below it."""
    held = [i for i, point in enumerate(points)
            if all(other["bw_mhz"] >= limit for other in points[i:] if other["y"] <= RANGE_CENTRE)
            and point["bw_mhz"] >= limit]
    if not held:
        raise StudyError(f"the bandwidth reaches {limit} MHz nowhere in the sweep")
    i = held[0]
    if not i:
        return f"<= {points[0]['y']:.3f}"
    return f"{points[i]['y']:.3f} ({points[i]['bw_mhz']:.1f}; {points[i - 1]['y']:.3f}: {points[i - 1]['bw_mhz']:.1f})"


def highest(points, limit):
    """The highest Y up to which the bandwidth holds limit from the centre, with the point above it."""
    held = [i for i, point in enumerate(points)
            if all(other["bw_mhz"] >= limit for other in points[:i + 1] if other["y"] >= RANGE_CENTRE)
            and point["bw_mhz"] >= limit]
    if not held:
        raise StudyError(f"the bandwidth reaches {limit} MHz nowhere in the sweep")
    i = held[-1]
    if i + 1 == len(points):
        return f">= {points[i]['y']:.3f} (end of sweep, {points[i]['bw_mhz']:.1f})"
    return f"{points[i]['y']:.3f} ({points[i]['bw_mhz']:.1f}; {points[i + 1]['y']:.3f}: {points[i + 1]['bw_mhz']:.1f})"


def edge(points, name, rising):
    """Y where the device's VDS - VDSAT crosses zero, interpolated between sweep points."""
    for below, above in zip(points, points[1:]):
        first, second = below["spare"][name], above["spare"][name]
        if (first < 0 <= second) if rising else (first >= 0 > second):
            return f"{below['y'] + (above['y'] - below['y']) * -first / (second - first):.3f}"
    return f"none from {points[0]['y']:.3f} to {points[-1]['y']:.3f}"


def range_table(found):
    rows, least = [], []
    for corner in CORNERS:
        points = [{"y": level, **found["sweep"][(corner, level)]} for level in SWEEP_LEVELS]
        rows.append([LABELS[corner], *(lowest(points, limit) for limit in RANGE_LIMITS_MHZ),
                     *(highest(points, limit) for limit in RANGE_LIMITS_MHZ),
                     edge(points, TAIL, True), edge(points, EDGE, False)])
        spare, name, level = min((value, name, point["y"]) for point in points
                                 for name, value in point["spare"].items() if name not in (TAIL, EDGE))
        least.append([LABELS[corner], name, f"{1000 * spare:.0f}", f"{level:.3f}"])
    head = ["Corner", *(f"lowest Y, BW >= {limit} MHz" for limit in RANGE_LIMITS_MHZ),
            *(f"highest Y, BW >= {limit} MHz" for limit in RANGE_LIMITS_MHZ),
            f"{TAIL} VDS = VDSAT at Y", f"{EDGE} VDS = VDSAT at Y"]
    span = f"{SWEEP_LEVELS[0]:g} to {SWEEP_LEVELS[-1]:g} V"
    return ["### T7 Y range by the bandwidth (grid of 25 mV; the bracketing point outside is given)", "",
            *table(head, rows), "",
            f"Least VDS - VDSAT over {span} of every non-diode device except {TAIL} and {EDGE} "
            "(mV, and the Y where it is least)", "",
            *table(["Corner", "device", "least VDS - VDSAT (mV)", "at Y (V)"], least)]


def tables(found, circuit, source):
    digest = hashlib.md5(circuit.text.encode()).hexdigest()
    lines = ["# Distortion of the CCII follower", "",
             f"Schematic netlist {source} (md5 {digest}), no mismatch, no route parasitics. "
             f"{found['runs']} ngspice runs, at most {PROCESSES} at once."]
    for part in (thd_table, peak_table, harmonic_table, frequency_table, transfer_table, sweep_table, range_table):
        lines += ["", *part(found)]
    return "\n".join(lines) + "\n"


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(ROOT / "build"), help="build folder that holds spice/ccii.spice")
    parser.add_argument("--out", default=str(ROOT / "build" / "distortion"), help="folder of the runs and tables")
    args = parser.parse_args(argv)
    source = Path(args.build).resolve() / "spice" / f"{ccii.CELL}.spice"
    out = Path(args.out).resolve()
    if not source.is_file():
        print(f"distortion: no {source}; make it with python3 -m drystac.sizing.ccii", file=sys.stderr)
        return 1
    if not set(PEAK_LEVELS) <= set(SWEEP_LEVELS):
        print("distortion: every peak level must lie on the sweep's grid", file=sys.stderr)
        return 1
    start = time.monotonic()
    out.mkdir(parents=True, exist_ok=True)
    copy = out / source.name
    copy.write_text(source.read_text())
    try:
        circuit = schematic(copy)
        found = measure(circuit, out)
        text = tables(found, circuit, source)
    except PelgromError as error:
        print(f"distortion: {error}", file=sys.stderr)
        return 1
    (out / "tables.md").write_text(text)
    print(f"wrote {out / 'tables.md'}: {found['runs']} ngspice runs, at most {PROCESSES} at once, "
          f"{time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
