import argparse
import json
import math
import resource
import sys
from pathlib import Path

import numpy

from drystac import pdk
from drystac.characterise import pelgrom, res
from drystac.characterise.pelgrom import PelgromError

ROOT = Path(__file__).resolve().parents[2]
TABLES = ROOT / "build" / "gmid"
COEFFICIENTS = TABLES / "mismatch.json"
WORK = TABLES / "runs" / "mismatch"

DEVICES = ("nfet", "pfet")
CORNERS = ("tt", "ss", "ff")
AREAS = ((2.0, 1.0), (5.0, 1.0), (10.0, 2.0))  # W, L in um of the single-finger devices that are fitted
SEEDS = 40
COPIES = 25
FIRST_SEED = 1
# The pairs run at the current density of the pair benches (20 uA into 30 um of nfet and 16 um of pfet), so
# every area sits near the inversion level of the signed-off pairs.
DENSITY_UA_PER_UM = {"nfet": 20 / 30, "pfet": 20 / 16}
COMMON_MODE = {"nfet": 0.9, "pfet": 0.4}
DRAIN = {"nfet": 1.2, "pfet": 0.6}
LOOP_GAIN = "1e11"  # V/A from the drain current difference to GA
BALANCE = 1e-6
BUILDS = ("fingers", "m", "mult", "m_mult")
MODEL_SETS = ("combined", "binned")
SAMPLINGS = ("setseed", "option")
DEFINITION = ("A_VT is the slope of sigma(VT_A - VT_B) of a pair of single-finger devices against 1/sqrt(W L), "
              "divided by sqrt(2): the sigma of one device's threshold times sqrt(W L), as the kit writes its "
              "sw_mm_vth0 constants")


class MismatchError(PelgromError):
    pass


# DECKS
def check_count(label, count, smallest=1):
    if not (isinstance(count, int) and not isinstance(count, bool) and count >= smallest):
        raise MismatchError(f"{label} must be a whole number of at least {smallest}, not {count!r}")


def model_lines(models, corner, kit=pdk.KIT):
    """Sign-off's own header with mismatch, or the kit's binned library at the corner's _mm section."""
    if corner not in CORNERS:
        raise MismatchError(f"no corner '{corner}': sign-off's corners are {', '.join(CORNERS)}")
    if models == "combined":
        return res.header(corner, res.kit_folder(kit), mismatch=True)
    if models == "binned":
        library = pdk.kit_tech_dir() / "ngspice" / "sky130.lib.spice"
        if not library.is_file():
            raise MismatchError(f"{library} is missing, so the binned models can't be loaded")
        return [f".lib {library} {corner}_mm"]
    raise MismatchError(f"no model set '{models}': choose one of {', '.join(MODEL_SETS)}")


def finger_lines(device, w, l, fingers, build, side, suffix, drain, gate, source, body):
    """The kit devices of one side of a pair: one per finger, or one device carrying m, mult or both."""
    model = pdk.MOS_MODELS[device]
    if build == "fingers":
        return [f"x{side}{suffix}_{finger} {drain} {gate} {source} {body} {model} w={w:g} l={l:g}"
                for finger in range(fingers)]
    extra = {"m": f"m={fingers}", "mult": f"mult={fingers}", "m_mult": f"mult={fingers} m={fingers}"}
    if build not in extra:
        raise MismatchError(f"no build '{build}': choose one of {', '.join(BUILDS)}")
    return [f"x{side}{suffix}_0 {drain} {gate} {source} {body} {model} w={w:g} l={l:g} {extra[build]}"]


def pair_lines(device, w, l, fingers, current_ua, build, suffix):
    """One pair whose loop drives GA until both drain currents are equal, with GB on the common mode."""
    tail = 2 * current_ua
    if device == "nfet":
        lines, body = [f"itail{suffix} s{suffix} 0 {tail:.6g}u"], "0"
    else:
        lines, body = [f"itail{suffix} vdd s{suffix} {tail:.6g}u"], "vdd"
    lines += [f"bga{suffix} ga{suffix} 0 v = v(cm) - {LOOP_GAIN} * (i(vda{suffix}) - i(vdb{suffix}))",
              f"vda{suffix} drain da{suffix} 0",
              f"vdb{suffix} drain db{suffix} 0"]
    lines += finger_lines(device, w, l, fingers, build, "a", suffix, f"da{suffix}", f"ga{suffix}", f"s{suffix}", body)
    lines += finger_lines(device, w, l, fingers, build, "b", suffix, f"db{suffix}", "cm", f"s{suffix}", body)
    return lines


def threshold_probe(device, side, suffix, fingers, build):
    model = pdk.MOS_MODELS[device]
    count = fingers if build == "fingers" else 1
    probes = [f"@m.x{side}{suffix}_{finger}.m{model}[vth]" for finger in range(count)]
    return f"({' + '.join(probes)}) / {count}"


def copy_readout(device, fingers, build, suffix):
    """Control lines that read the offset and the threshold difference of one pair into sample n."""
    return [f"  let offsets[n] = (v(ga{suffix}) - v(cm)) * 1000",
            f"  let thresholds[n] = ({threshold_probe(device, 'a', suffix, fingers, build)} - "
            f"{threshold_probe(device, 'b', suffix, fingers, build)}) * 1000",
            f"  let current_error = abs(i(vda{suffix}) - i(vdb{suffix})) / abs(i(vda{suffix}) + i(vdb{suffix}))",
            "  if current_error > worst_current_error",
            "    let worst_current_error = current_error",
            "  end",
            "  let n = n + 1"]


def suffixes(sizes, copies):
    return [(size, f"_{index}_{copy}") for index, size in enumerate(sizes) for copy in range(copies)]


def deck(device, sizes, copies, seeds, first_seed, models, build, corner, option_seed=None):
    """A deck that fills offsets and thresholds (mV) with seeds x sizes x copies samples in that order, and
    writes them to samples.txt. sizes holds (W, L, fingers, current in uA) of each pair.

    With option_seed set, the deck is one of sign-off's own samples: the seed comes from .option seed and the
    draw of the first load is read, once. Otherwise setseed comes before every reset, because .option seed would
    reseed at each reset, and the unseeded draw of the first load is never read.
    """
    pairs = suffixes(sizes, copies)
    samples = len(pairs) * (1 if option_seed is not None else seeds)
    shapes = ", ".join(f"{w:g}/{l:g} x {fingers}" for w, l, fingers, _ in sizes)
    lines = [f"Offset and threshold difference of {device} pairs {shapes} ({build}), {corner}, {models} models, "
             f"{samples} samples", *model_lines(models, corner)]
    if option_seed is not None:
        lines.append(f".option seed={option_seed}")
    lines += [".temp 27", "vdd vdd 0 1.8", f"vcm cm 0 {COMMON_MODE[device]}", f"vdrain drain 0 {DRAIN[device]}"]
    for (w, l, fingers, current_ua), suffix in pairs:
        lines += pair_lines(device, w, l, fingers, current_ua, build, suffix)

    lines += [".control", "set numdgt=12", f"let samples = {samples}", "let offsets = vector(samples)",
              "let thresholds = vector(samples)", "let worst_current_error = 0", "let n = 0"]
    readout = [line for (_, _, fingers, _), suffix in pairs for line in copy_readout(device, fingers, build, suffix)]
    if option_seed is not None:
        lines += ["op", *[line[2:] for line in readout]]
    else:
        lines += [f"let seed = {first_seed}", f"while seed < {first_seed + seeds}", "  setseed $&seed", "  reset",
                  "  op", *readout, "  let seed = seed + 1", "end"]
    # wrdata writes as many rows as the current plot's scale holds, so the columns go to a plot of their own.
    lines += ["setplot new", "let index = vector(samples)", "let offset_column = const.offsets",
              "let threshold_column = const.thresholds", "setscale index",
              "wrdata samples.txt offset_column threshold_column", "let sample_count = const.n",
              "let largest_current_error = const.worst_current_error",
              "print sample_count largest_current_error", ".endc", ".end", ""]
    return "\n".join(lines)


def read_samples(path, samples):
    """The offset and threshold columns that wrdata wrote, checked for count and for numbers."""
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"ngspice wrote no {path}")
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise MismatchError(f"{path}: '{line.strip()}' is no row of numbers") from None
    table = numpy.array(rows)
    if table.shape != (samples, 4) or not numpy.all(numpy.isfinite(table)):
        raise MismatchError(f"{path} holds {table.shape} values, not {samples} rows of index, offset, index, "
                            "threshold")
    if not numpy.array_equal(table[:, 0], numpy.arange(samples)):
        raise MismatchError(f"{path} does not number its rows 0 to {samples - 1}")
    return table[:, 1], table[:, 3]


def run_deck(text, folder, samples):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    values = pelgrom.run_ngspice(text, folder, ["sample_count", "largest_current_error"])
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if round(values["sample_count"]) != samples:
        raise MismatchError(f"the Monte Carlo in {folder} filled {values['sample_count']:g} samples of {samples}")
    if not values["largest_current_error"] < BALANCE:
        raise MismatchError(f"a loop in {folder} left its drain currents {values['largest_current_error']:.3g} "
                            f"apart, more than {BALANCE:g}")
    offsets, thresholds = read_samples(Path(folder) / "samples.txt", samples)
    return offsets, thresholds, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


# MONTE CARLO
def monte_carlo(device, sizes, seeds, copies, folder, models="combined", build="fingers", sampling="setseed",
                corner="tt", first_seed=FIRST_SEED):
    """Offsets at equal drain currents and threshold differences (mV) of seeds x copies pairs of every size.

    sizes holds (W, L, fingers, current in uA) of each pair. sampling "setseed" holds every sample in one ngspice
    process. "option" runs one process per seed with .option seed, as sign-off does, each with copies pairs of
    every size. Returns one (offsets, thresholds) array pair per size, and the core-seconds.
    """
    if device not in DEVICES:
        raise MismatchError(f"no device '{device}': choose one of {', '.join(DEVICES)}")
    if build not in BUILDS or sampling not in SAMPLINGS:
        raise MismatchError(f"build '{build}' or sampling '{sampling}' is unknown")
    for label, count in (("seeds", seeds), ("copies", copies), ("first seed", first_seed)):
        check_count(label, count)
    if not sizes or seeds * copies < 2:
        raise MismatchError("a sigma needs at least one size and two samples of it")
    for w, l, fingers, current_ua in sizes:
        check_count("fingers", fingers)
        if not (w > 0 and l > 0 and current_ua > 0):
            raise MismatchError(f"W, L and the current must be positive, not {w}, {l}, {current_ua}")

    folder = Path(folder)
    per_run = len(sizes) * copies
    if sampling == "setseed":
        text = deck(device, sizes, copies, seeds, first_seed, models, build, corner)
        offsets, thresholds, seconds = run_deck(text, folder, seeds * per_run)
    else:
        parts, seconds = ([], []), 0.0
        for seed in range(first_seed, first_seed + seeds):
            text = deck(device, sizes, copies, 1, seed, models, build, corner, option_seed=seed)
            offsets, thresholds, spent = run_deck(text, folder / f"seed_{seed}", per_run)
            parts[0].append(offsets)
            parts[1].append(thresholds)
            seconds += spent
        offsets, thresholds = numpy.concatenate(parts[0]), numpy.concatenate(parts[1])

    shape = (seeds, len(sizes), copies)
    offsets, thresholds = offsets.reshape(shape), thresholds.reshape(shape)
    results = []
    for index in range(len(sizes)):
        pair_offsets, pair_thresholds = offsets[:, index, :].ravel(), thresholds[:, index, :].ravel()
        if not numpy.std(pair_thresholds) > 0:
            raise MismatchError(f"the Monte Carlo in {folder} drew no threshold mismatch")
        results.append((pair_offsets, pair_thresholds))
    return results, seconds


def summary(offsets, thresholds):
    return {"samples": len(offsets), "sigma_offset_mv": float(numpy.std(offsets, ddof=1)),
            "mean_offset_mv": float(numpy.mean(offsets)), "sigma_threshold_mv": float(numpy.std(thresholds, ddof=1)),
            "mean_threshold_mv": float(numpy.mean(thresholds))}


def pair_monte_carlo(device, w, l, fingers, current_ua, seeds, copies, folder, models="combined", build="fingers",
                     sampling="setseed", corner="tt", first_seed=FIRST_SEED):
    """monte_carlo for one size, with its samples and their sigmas."""
    [(offsets, thresholds)], seconds = monte_carlo(device, [(w, l, fingers, current_ua)], seeds, copies, folder,
                                                   models, build, sampling, corner, first_seed)
    return {"device": device, "w_um": w, "l_um": l, "fingers": fingers, "current_ua": current_ua, "models": models,
            "build": build, "sampling": sampling, "corner": corner, "seeds": seeds, "first_seed": first_seed,
            "copies": copies, **summary(offsets, thresholds), "seconds": seconds, "offsets_mv": offsets.tolist(),
            "thresholds_mv": thresholds.tolist()}


def relative_error(samples):
    """Standard error of a sample sigma over the sigma, for normal samples."""
    return 1 / math.sqrt(2 * (samples - 1))


def fit(device, seeds=SEEDS, copies=COPIES, areas=AREAS, folder=WORK, corner="tt"):
    """A_VT of one device type from single-finger pairs at several gate areas, on sign-off's own header.

    Every area sits in the one deck, so each area has draws of its own. In decks of their own the areas would
    see the same draws, scaled.
    """
    check_count("areas", len(areas), 2)
    sizes = [(w, l, 1, DENSITY_UA_PER_UM[device] * w) for w, l in areas]
    results, seconds = monte_carlo(device, sizes, seeds, copies, Path(folder) / device, corner=corner)
    points = []
    for (w, l, _, current_ua), (offsets, thresholds) in zip(sizes, results):
        points.append({"w_um": w, "l_um": l, "area_um2": w * l, "current_ua": current_ua,
                       **summary(offsets, thresholds),
                       "kit_sigma_mv": math.sqrt(2) * pelgrom.threshold_sigma(device, w, l) * 1e3})

    # Every sigma has the same relative error, so the slope through the origin is the plain mean of the points'
    # sigma times sqrt(W L).
    slopes = [point["sigma_threshold_mv"] * math.sqrt(point["area_um2"]) for point in points]
    offset_slopes = [point["sigma_offset_mv"] * math.sqrt(point["area_um2"]) for point in points]
    slope = sum(slopes) / len(slopes)
    error = math.sqrt(sum(relative_error(point["samples"]) ** 2 for point in points)) / len(points)
    kit = pelgrom.matching_terms(pelgrom.models_folder() / "continuous" / "models_global.spice")
    return {"avt_mv_um": slope / math.sqrt(2), "pair_slope_mv_um": slope,
            "avt_offset_mv_um": sum(offset_slopes) / len(offset_slopes) / math.sqrt(2),
            "standard_error_pct": 100 * error,
            "kit_vth0_mv_um": kit[f"sw_mm_vth0_{pdk.MOS_MODELS[device]}"] * 1e3,
            "points": points, "seconds": seconds}


# COEFFICIENTS
def pair_sigma_mv(avt_mv_um, w, l, fingers):
    """Offset sigma in mV of a pair of fingers x W/L devices from a one-device A_VT in mV um."""
    for label, value in (("A_VT", avt_mv_um), ("W", w), ("L", l)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MismatchError(f"{label} must be a positive number, not {value!r}")
    check_count("fingers", fingers)
    return math.sqrt(2) * avt_mv_um / math.sqrt(w * l * fingers)


def write(path=COEFFICIENTS, seeds=SEEDS, copies=COPIES, folder=WORK):
    data = {"definition": DEFINITION, "models": "combined, sign-off's header at tt with MC_MM_SWITCH=1",
            "seeds": [FIRST_SEED, FIRST_SEED + seeds - 1], "copies_per_seed": copies,
            "command": "python3 -m drystac.sizing.mismatch"}
    for device in DEVICES:
        data[device] = fit(device, seeds, copies, folder=folder)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")
    return data


def load(path=COEFFICIENTS):
    """A_VT in mV um of each device from the coefficient file; a missing or garbled file is an error."""
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"{path} is missing: run python3 -m drystac.sizing.mismatch")
    try:
        data = json.loads(path.read_text())
        values = {device: data[device]["avt_mv_um"] for device in DEVICES}
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise MismatchError(f"{path} holds no A_VT of every device ({error})") from None
    for device, value in values.items():
        if isinstance(value, bool) or not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MismatchError(f"{path}: A_VT of {device} is {value!r}")
    return values


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m drystac.sizing.mismatch",
                                     description="A_VT of nfet_01v8 and pfet_01v8 from a tt Monte Carlo")
    parser.add_argument("--copies", type=int, default=COPIES, help="pairs per seed in the one ngspice process")
    parser.add_argument("--out", type=Path, default=COEFFICIENTS)
    options = parser.parse_args(arguments)
    try:
        data = write(options.out, copies=options.copies)
    except PelgromError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for device in DEVICES:
        fitted = data[device]
        print(f"{device}: A_VT = {fitted['avt_mv_um']:.3f} mV um +- {fitted['standard_error_pct']:.1f} % "
              f"(kit vth0 term {fitted['kit_vth0_mv_um']:.3f} mV um), {fitted['seconds']:.1f} core-seconds")
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
