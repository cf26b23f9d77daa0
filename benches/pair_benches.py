"""Types out the differential pair testbenches: python3 benches/pair_benches.py writes benches/pair_*.sp."""

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from drystac import pdk  # noqa: E402
from drystac.characterise import mim, pelgrom, res  # noqa: E402
from drystac.characterise.pelgrom import PelgromError  # noqa: E402

BENCHES = {
    "pair_n_centroid": "diffpair_centroid_nfet_w5_l1_f6",
    "pair_n_abba": "diffpair_interdigitated_abba_nfet_w5_l1_f6",
    "pair_p_centroid": "diffpair_centroid_pfet_w4_l1_f4",
    "pair_p_abba": "diffpair_interdigitated_abba_pfet_w4_l1_f4",
    "pair_n_abab": "diffpair_interdigitated_abab_nfet_w3_l1_f10",
    "pair_p_abab": "diffpair_interdigitated_abab_pfet_w4_l1_f4",
}
CELL = re.compile(r"diffpair_(?:centroid|interdigitated_ab(?:ba|ab))_(?P<device>nfet|pfet)_w(?P<w>[0-9p]+)"
                  r"_l(?P<l>[0-9p]+)_f(?P<fingers>\d+)(?:_d\d+)?(?:_p[0-9p]+)?")
CORNERS = ("tt", "ss", "ff")

# BIAS
TAIL_UA = 40
# The nfet pair's gates sit at the CCII's 0.9 V. A pfet pair needs 1.1 to 1.2 V from gate to source at 20 uA,
# so its gates sit at 0.4 V, which keeps its source below VDD with room for a real tail device.
COMMON_MODE = {"nfet": "0.9", "pfet": "0.4"}
# The drains sit where the CCII's loads will hold them: one pfet diode below VDD for the nfet pair and one
# nfet diode above ground for the pfet pair.
DRAIN = {"nfet": "1.2", "pfet": "0.6"}
LOOP_GAIN = "1e9"  # V/A from the drain current difference to GA, a loop gain of 2e5 to 4e5
BALANCE = 1e-6  # largest |I_A - I_B| / (I_A + I_B) that counts as a closed loop
SOURCE_HOLD = "1u"  # S to ground, 0.16 ohm at 1 MHz
FREQUENCY = "1e6"
PORTS = ("ga", "gb", "da", "db")


class PairError(PelgromError):
    pass


def cell_size(cell):
    """Device, finger W and L in um and fingers per device from a pair's name."""
    match = CELL.fullmatch(cell)
    if not match:
        raise PairError(f"'{cell}' is no differential pair name")
    return (match["device"], float(match["w"].replace("p", ".")), float(match["l"].replace("p", ".")),
            int(match["fingers"]))


def circuit(cell, suffix="", loop="loop"):
    """One pair in its bench, every node and source name ending in suffix."""
    device = cell_size(cell)[0]

    def name(text):
        return text + suffix

    lines = []
    if device == "pfet":
        lines += [f"{name('vdd')} {name('vdd')} 0 {{vdd}}", f"{name('itail')} {name('vdd')} {name('s')} {TAIL_UA}u"]
        body = name("vdd")
    else:
        lines.append(f"{name('itail')} {name('s')} 0 {TAIL_UA}u")
        body = "0"
    lines += [f"{name('vcm')} {name('cm')} 0 {COMMON_MODE[device]}",
              f"{name('vdrain')} {name('drain')} 0 {DRAIN[device]}",
              f"{name('cs')} {name('s')} 0 {SOURCE_HOLD}",
              f"{name('bga')} {name('gdrive')} 0 v = v({name('cm')}) - {loop} * {LOOP_GAIN} * "
              f"(i({name('vda')}) - i({name('vdb')}))",
              f"{name('vga')} {name('gdrive')} {name('ga')} dc 0 ac 0",
              f"{name('vgb')} {name('cm')} {name('gb')} dc 0 ac 0",
              f"{name('vda')} {name('drain')} {name('da')} dc 0 ac 0",
              f"{name('vdb')} {name('drain')} {name('db')} dc 0 ac 0",
              f"{name('xdut')} {' '.join(name(port) for port in ('da', 'db', 'ga', 'gb', 's'))} {body} {cell}"]
    return lines


def deck(cell):
    device = cell_size(cell)[0]
    lines = [f"{cell} input offset at equal drain currents, and gate and drain capacitances at 1 MHz",
             "* Written by benches/pair_benches.py.",
             f"* {TAIL_UA} uA tail into S, gates at {COMMON_MODE[device]} V, drains held at {DRAIN[device]} V by vda "
             "and vdb.",
             "* With loop = 1, bga drives GA until the drain currents are equal, and GA - GB is the offset.",
             "",
             ".param loop=1",
             *circuit(cell),
             "",
             ".control",
             "op",
             "let current_error = abs(i(vda) - i(vdb)) / abs(i(vda) + i(vdb))",
             f"if current_error < {BALANCE:g}",
             "  let offset = (v(ga) - v(gb)) * 1000",
             "else",
             "  echo the offset loop left the drain currents unbalanced and no offset is printed",
             "end",
             "set offset_plot = $curplot",
             "",
             "alterparam loop=0",
             "reset"]
    # Only the imaginary part is taken, because a drain's gds passes some 30 times its capacitive current.
    for port in PORTS:
        lines += [f"alter @v{port}[acmag] = 1",
                  f"ac lin 1 {FREQUENCY} {FREQUENCY}",
                  f"let c_{port} = abs(imag(i(v{port}))) / (2 * pi * {FREQUENCY}) * 1e15",
                  f"set {port}_plot = $curplot",
                  f"alter @v{port}[acmag] = 0"]
    # Each value is read from its own plot, since a value kept in a variable is cut to six digits.
    lines += ["", "let offset_mv = $offset_plot[0].offset"]
    lines += [f"let {port}_ff = ${port}_plot[0].c_{port}" for port in PORTS]
    lines += ["print offset_mv " + " ".join(f"{port}_ff" for port in PORTS), ".endc", ".end"]
    return "\n".join(lines) + "\n"


# PELGROM
def fingers(netlist, cell):
    """The (W, L) of every kit device whose gate is GA or GB, by gate; one device must be one finger."""
    path = Path(netlist)
    if not path.is_file():
        raise PairError(f"netlist {path} is missing")
    found, inside, seen = {"GA": [], "GB": []}, False, False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            seen = seen or inside
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not (inside and words[0][0] in "Xx" and any(word in pdk.MOS_MODELS.values() for word in words)):
            continue
        sizes = {key.lower(): value for key, value in pelgrom.SIZE.findall(line)}
        if float(sizes.get("m", 1)) != 1 or float(sizes.get("mult", 1)) != 1:
            raise PairError(f"{path}: '{line.strip()}' has a multiplier, and a finger must be one device")
        if "w" not in sizes or "l" not in sizes:
            raise PairError(f"{path}: no W and L in '{line.strip()}'")
        if len(words) > 2 and words[2] in found:
            found[words[2]].append((float(sizes["w"]), float(sizes["l"])))
    if not seen:
        raise PairError(f"{path} has no subcircuit {cell}")
    if not found["GA"] or len(found["GA"]) != len(found["GB"]):
        raise PairError(f"{path}: {cell} has {len(found['GA'])} fingers on GA and {len(found['GB'])} on GB")
    return found


def pelgrom_offset_mv(device, w, l, count, folder=None):
    """sigma of the offset of two devices of count fingers, one kit device each, from the kit's delvto."""
    if not (isinstance(count, int) and count > 0):
        raise PairError(f"fingers per device must be a positive whole number, not {count!r}")
    return math.sqrt(2) * pelgrom.threshold_sigma(device, w, l, folder) / math.sqrt(count) * 1e3


def hand_offset(netlist, cell, folder=None):
    """Pelgrom's offset sigma of a pair from the fingers that its netlist holds."""
    device = cell_size(cell)[0]
    found = fingers(netlist, cell)
    sizes = set(found["GA"]) | set(found["GB"])
    if len(sizes) != 1:
        raise PairError(f"{netlist}: {cell} has fingers of {len(sizes)} sizes, not one")
    (w, l), count = sizes.pop(), len(found["GA"])
    return {"device": device, "w_um": w, "l_um": l, "fingers": count,
            "finger_sigma_mv": pelgrom.threshold_sigma(device, w, l, folder) * 1e3,
            "sigma_mv": pelgrom_offset_mv(device, w, l, count, folder)}


# MONTE CARLO
def offset_monte_carlo(netlist, cell, seeds, copies, folder, corner="tt", first_seed=1, vdd=1.8, kit=pdk.KIT):
    """Mean and sigma in mV of the offset over seeds x copies pairs, on sign-off's header with mismatch.

    Each seed redraws every finger of copies independent benches, so one ngspice process holds every sample.
    """
    if corner not in CORNERS:
        raise PairError(f"no corner '{corner}': sign-off's corners are {', '.join(CORNERS)}")
    samples = pelgrom.sample_count(seeds, copies, PairError)
    fingers(netlist, cell)
    try:
        header = res.header(corner, res.kit_folder(kit), mismatch=True)
    except PelgromError as error:
        raise PairError(str(error)) from None

    lines = [f"Offset of {cell}, {corner} with mismatch, {samples} samples", *header, ".temp 27",
             f".param vdd={vdd:g}", f".include {Path(netlist).resolve()}"]
    for copy in range(copies):
        lines += circuit(cell, f"_{copy}", "1")

    body = []
    for copy in range(copies):
        body += [f"  let offsets[n] = (v(ga_{copy}) - v(gb_{copy})) * 1000",
                 f"  let current_error = abs(i(vda_{copy}) - i(vdb_{copy})) / abs(i(vda_{copy}) + i(vdb_{copy}))",
                 "  if current_error > worst_current_error",
                 "    let worst_current_error = current_error",
                 "  end",
                 "  let n = n + 1"]
    lines += [".control",
              "set numdgt=10",
              f"let samples = {samples}",
              "let offsets = vector(samples)",
              "let worst_current_error = 0",
              "let n = 0",
              *pelgrom.seeded_loop(first_seed, seeds, "op", body),
              *pelgrom.sigma_lines("offsets", "average_offset", "sigma_offset"),
              "let sample_count = n",
              "let largest_current_error = worst_current_error",
              "print average_offset sigma_offset sample_count largest_current_error",
              ".endc", ".end", ""]
    names = ["average_offset", "sigma_offset", "sample_count", "largest_current_error"]
    values, seconds = mim.run_timed("\n".join(lines), folder, names)
    pelgrom.check_filled(values, samples, ["sigma_offset"], PairError)
    if not values["largest_current_error"] < BALANCE:
        raise PairError(f"a loop left its drain currents {values['largest_current_error']:.3g} apart, "
                        f"more than {BALANCE:g}")
    return {"samples": samples, "mean_mv": values["average_offset"], "sigma_mv": values["sigma_offset"],
            "seconds": seconds}


def main():
    folder = Path(__file__).resolve().parent
    for bench, cell in BENCHES.items():
        (folder / f"{bench}.sp").write_text(deck(cell))


if __name__ == "__main__":
    main()
