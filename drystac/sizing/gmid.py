import argparse
import json
import math
import os
import sys
from functools import lru_cache
from pathlib import Path

import numpy

from drystac import pdk
from drystac.characterise import mim, res
from drystac.characterise.pelgrom import PelgromError

ROOT = Path(__file__).resolve().parents[2]
FOLDER = ROOT / "build" / "gmid"
DEVICES = ("nfet", "pfet")
CORNERS = ("tt", "ss", "ff")
LENGTHS_UM = (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.2, 1.5, 2, 3, 4)
WIDTH_UM = 10  # one finger, mult = 1
VDD = 1.8
TEMP = 27
# 0.9 V is mid-supply. 0.2 V is close to the drain voltage of the reference sizing's tail M12, which sits
# 0.14 V over a VDSAT of 0.085 V at gm/ID near 19 /V, so the low tables show a device at the edge of saturation.
DRAIN_VOLTAGES = (0.9, 0.2)
VGS_STEP = 0.01
VGS_POINTS = round(VDD / VGS_STEP) + 1
PARAMETERS = ("gm", "id", "gds", "cgg", "vth", "vdsat")
COLUMNS = ("vds_v", "vgs_v", "gm_id_per_v", "id_w_ua_per_um", "gds_id_per_v", "cgg_w_ff_per_um", "vt_v", "vdsat_v")
HEADER = ",".join(COLUMNS)
FIGURES = {
    "vgs": "vgs_v",
    "gm_id": "gm_id_per_v",
    "id_w": "id_w_ua_per_um",
    "gds_id": "gds_id_per_v",
    "cgg_w": "cgg_w_ff_per_um",
    "vt": "vt_v",
    "vdsat": "vdsat_v",
}
MATCH = 1e-9  # V or um within which a value counts as tabulated
# The long pfets' gm/ID has a hump of under 0.3 % just below threshold, which the lookup rides over.
HUMP = 0.01


class GmidError(PelgromError):
    pass


class NoTableError(GmidError):
    """A device, corner, kit, drain voltage or figure that the tables do not hold."""


class OutOfRangeError(GmidError):
    """A length, gm/ID or VGS beyond what a table spans."""


class TableFileError(GmidError):
    """A table file that is missing or can't be read."""


# NAMES
def length_tag(length):
    return f"{length:g}".replace(".", "p")


def table_name(device, corner, length):
    return f"{device}_{corner}_l{length_tag(length)}.csv"


def instance_name(length_index, vds_index):
    return f"xl{length_index}v{vds_index}"


def probe(device, instance, parameter):
    return f"@m.{instance}.m{pdk.MOS_MODELS[device]}[{parameter}]"


def check_choice(value, choices, label):
    if value not in choices:
        raise NoTableError(f"no gm/ID table for {label} '{value}': the tables hold {', '.join(choices)}")


def check_kit(kit):
    try:
        pdk.check_kit(kit)
    except pdk.KitError as error:
        raise NoTableError(f"no gm/ID table for kit '{kit}': {error}") from None


def check_number(value, label):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise OutOfRangeError(f"{label} must be a finite number, not {value!r}")
    return float(value)


def check_drain(vds):
    vds = check_number(vds, "VDS")
    for tabulated in DRAIN_VOLTAGES:
        if abs(vds - tabulated) < MATCH:
            return tabulated
    raise NoTableError(f"no gm/ID table at VDS = {vds:g} V: the tables hold "
                       f"{', '.join(f'{value:g}' for value in DRAIN_VOLTAGES)} V")


# SWEEP DECK
def sweep_deck(device, corner, models):
    """One deck with every length at both drain voltages on one swept gate, and the files it writes."""
    model = pdk.MOS_MODELS[device]
    lines = [f"gm/ID sweep of {model} W = {WIDTH_UM:g} um at {corner}, {TEMP} C, VDD = {VDD:g} V",
             *res.header(corner, models), f".temp {TEMP}"]

    # The pfet's source and body sit on VDD and the swept source sets VDD - V(g), so both sweeps run upwards.
    if device == "nfet":
        lines += ["vgs g 0 dc 0"]
        lines += [f"vds{index} d{index} 0 dc {vds:g}" for index, vds in enumerate(DRAIN_VOLTAGES)]
        source = "0"
    else:
        lines += [f"vdd vdd 0 dc {VDD:g}", "vgs vdd g dc 0"]
        lines += [f"vds{index} vdd d{index} dc {vds:g}" for index, vds in enumerate(DRAIN_VOLTAGES)]
        source = "vdd"

    outputs = {}
    for length_index, length in enumerate(LENGTHS_UM):
        for vds_index, vds in enumerate(DRAIN_VOLTAGES):
            instance = instance_name(length_index, vds_index)
            lines.append(f"{instance} d{vds_index} g {source} {source} {model} w={WIDTH_UM:g} l={length:g} "
                         "nf=1 mult=1")
            outputs[(length, vds)] = (instance, f"{instance}.txt")

    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=9"]
    for instance, _ in outputs.values():
        lines.append("save " + " ".join(probe(device, instance, name) for name in PARAMETERS))
    lines.append(f"dc vgs 0 {VDD:g} {VGS_STEP:g}")
    for instance, name in outputs.values():
        lines.append(f"wrdata {name} " + " ".join(probe(device, instance, parameter) for parameter in PARAMETERS))
    first = outputs[(LENGTHS_UM[0], DRAIN_VOLTAGES[0])][0]
    lines += [f"let sweep_points = length({probe(device, first, 'id')})", "print sweep_points", ".endc", ".end", ""]
    return "\n".join(lines), outputs


def read_sweep(path, device, instance):
    """VGS and the operating-point values of one instance from its wrdata file, as magnitudes."""
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"ngspice wrote no {path}")
    lines = path.read_text().splitlines()
    expected = ["v-sweep"] + [probe(device, instance, name) for name in PARAMETERS]
    if not lines or lines[0].split() != expected:
        raise GmidError(f"{path} does not start with the columns {' '.join(expected)}")
    try:
        data = numpy.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise GmidError(f"{path} holds a line that is no row of numbers") from None
    if data.shape != (VGS_POINTS, len(expected)) or not numpy.isfinite(data).all():
        raise GmidError(f"{path} holds {data.shape[0]} rows, not {VGS_POINTS} rows of {len(expected)} finite values")
    if not numpy.allclose(data[:, 0], numpy.linspace(0, VDD, VGS_POINTS), atol=1e-9):
        raise GmidError(f"{path} does not sweep from 0 to {VDD:g} V in {VGS_STEP:g} V steps")
    values = {name: numpy.abs(data[:, index + 1]) for index, name in enumerate(PARAMETERS)}
    for name in ("gm", "id", "cgg"):
        if not (values[name] > 0).all():
            raise GmidError(f"{path}: {name} of {instance} is not positive everywhere")
    return data[:, 0], values


def table_rows(vds, vgs, values):
    return numpy.column_stack([
        numpy.full_like(vgs, vds),
        vgs,
        values["gm"] / values["id"],
        values["id"] / WIDTH_UM * 1e6,
        values["gds"] / values["id"],
        values["cgg"] / WIDTH_UM * 1e15,
        values["vth"],
        values["vdsat"],
    ])


def write_table(path, rows):
    text = [HEADER] + [",".join(f"{value:.7g}" for value in row) for row in rows]
    path.write_text("\n".join(text) + "\n")


def write_tables(folder=FOLDER, devices=DEVICES, corners=CORNERS, kit=pdk.KIT):
    """Every table of the devices and corners, one ngspice process each, and its core-seconds."""
    check_kit(kit)
    for device in devices:
        check_choice(device, DEVICES, "device")
    for corner in corners:
        check_choice(corner, CORNERS, "corner")
    try:
        models = mim.kit_folder(kit)
    except PelgromError as error:
        raise GmidError(str(error)) from None
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    runs = []
    for device in devices:
        for corner in corners:
            run_folder = folder / "runs" / f"{device}_{corner}"
            text, outputs = sweep_deck(device, corner, models)
            for stale in run_folder.glob("*.txt"):
                stale.unlink()
            try:
                printed, seconds = mim.run_timed(text, run_folder, ["sweep_points"])
            except PelgromError as error:
                raise GmidError(str(error)) from None
            if round(printed["sweep_points"]) != VGS_POINTS:
                raise GmidError(f"the {device} sweep at {corner} ran {printed['sweep_points']:g} points, "
                                f"not {VGS_POINTS}")

            tables = []
            for length in LENGTHS_UM:
                blocks = []
                for vds in DRAIN_VOLTAGES:
                    instance, name = outputs[(length, vds)]
                    vgs, values = read_sweep(run_folder / name, device, instance)
                    blocks.append(table_rows(vds, vgs, values))
                path = folder / table_name(device, corner, length)
                write_table(path, numpy.vstack(blocks))
                tables.append(path)
            runs.append({"device": device, "corner": corner, "seconds": seconds, "tables": tables})
    return runs


# TABLES
@lru_cache(maxsize=256)
def parsed_table(path, stamp):
    """Rows of one table file by drain voltage, each a dict of columns; stamp keys the cache on a rewrite."""
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].strip() != HEADER:
        raise TableFileError(f"{path} does not start with the header line {HEADER}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(word) for word in line.split(",")]
        except ValueError:
            row = []
        if len(row) != len(COLUMNS) or not all(math.isfinite(value) for value in row):
            raise TableFileError(f"{path} line {number} is no row of {len(COLUMNS)} finite numbers: '{line}'")
        rows.append(row)
    data = numpy.array(rows).reshape(-1, len(COLUMNS))

    blocks = {}
    for vds in DRAIN_VOLTAGES:
        block = data[numpy.abs(data[:, 0] - vds) < MATCH]
        if len(block) < 2 or not (numpy.diff(block[:, 1]) > 0).all():
            raise TableFileError(f"{path} has no rising VGS column of at least two rows at VDS = {vds:g} V")
        if not (block[:, 3] > 0).all() or not (block[:, 2] > 0).all():
            raise TableFileError(f"{path} has a gm/ID or ID/W that is not positive at VDS = {vds:g} V")
        blocks[vds] = {name: block[:, index] for index, name in enumerate(COLUMNS)}
    if sum(len(block["vgs_v"]) for block in blocks.values()) != len(data):
        raise TableFileError(f"{path} holds rows at a VDS other than "
                             f"{', '.join(f'{value:g}' for value in DRAIN_VOLTAGES)} V")
    return blocks


def read_table(folder, device, corner, length, vds):
    path = Path(folder) / table_name(device, corner, length)
    try:
        status = os.stat(path)
    except OSError:
        raise TableFileError(f"gm/ID table {path} is missing: run python3 -m drystac.sizing.gmid") from None
    return parsed_table(str(path), (status.st_mtime_ns, status.st_size))[vds]


def neighbours(length):
    """The tabulated lengths around length and their weights, linear in 1/L.

    ID/W at a fixed inversion level goes as 1/L, and the kit's binned parameters are linear in 1/Leff inside a
    bin. Every bin edge from 0.15 to 4 um (0.15, 0.18, 0.25, 0.5, 1, 2, 4) is a tabulated length, where the
    bins meet without a step, so two neighbours never straddle an edge.
    """
    length = check_number(length, "L")
    for tabulated in LENGTHS_UM:
        if abs(length - tabulated) < MATCH:
            return [(tabulated, 1.0)]
    if not LENGTHS_UM[0] < length < LENGTHS_UM[-1]:
        raise OutOfRangeError(f"L = {length:g} um is outside the gm/ID tables, which span "
                              f"{LENGTHS_UM[0]:g} to {LENGTHS_UM[-1]:g} um")
    upper = next(index for index, tabulated in enumerate(LENGTHS_UM) if tabulated > length)
    short, long = LENGTHS_UM[upper - 1], LENGTHS_UM[upper]
    weight = (1 / length - 1 / long) / (1 / short - 1 / long)
    return [(short, weight), (long, 1 - weight)]


def falling_branch(block):
    """The rows from the highest VGS below which gm/ID falls away by more than HUMP, up to VDD.

    Below that VGS the short pfets' gm/ID dips and rises again towards VGS = 0, so a gm/ID there would have a
    second VGS far below threshold. A gm/ID above the branch is refused.
    """
    gm_id = block["gm_id_per_v"]
    start, highest = len(gm_id) - 1, gm_id[-1]
    while start > 0 and gm_id[start - 1] > highest * (1 - HUMP):
        start -= 1
        highest = max(highest, gm_id[start])
    return slice(start + int(numpy.argmax(gm_id[start:])), None)


def gm_id_range(block):
    branch = block["gm_id_per_v"][falling_branch(block)]
    return float(branch[-1]), float(branch[0])


def vgs_at(block, gm_id):
    """The highest VGS of the falling branch at which gm/ID reaches gm_id, interpolated between two rows."""
    branch = falling_branch(block)
    values, vgs = block["gm_id_per_v"][branch], block["vgs_v"][branch]
    envelope = numpy.maximum.accumulate(values[::-1])[::-1]
    index = int(numpy.flatnonzero(envelope >= gm_id)[-1])
    if index == len(values) - 1:
        return float(vgs[index])
    low, high = values[index + 1], values[index]
    return float(vgs[index] + (vgs[index + 1] - vgs[index]) * (high - gm_id) / (high - low))


def at_length(block, column, gm_id, vgs, where):
    if gm_id is not None:
        low, high = gm_id_range(block)
        if not low <= gm_id <= high:
            raise OutOfRangeError(f"gm/ID = {gm_id:g} /V is beyond the {where} table, which spans {low:.3f} to "
                                  f"{high:.3f} /V")
        vgs = vgs_at(block, gm_id)
    else:
        low, high = block["vgs_v"][0], block["vgs_v"][-1]
        if not low - MATCH <= vgs <= high + MATCH:
            raise OutOfRangeError(f"VGS = {vgs:g} V is beyond the {where} table, which spans {low:g} to {high:g} V")
    return float(numpy.interp(vgs, block["vgs_v"], block[column]))


def lookup(device, corner, length, figure, gm_id=None, vgs=None, vds=0.9, folder=None, kit=pdk.KIT):
    """A figure of one device at a gm/ID or a VGS and a length in um, in the units of its table column.

    Figures are vgs (V), gm_id and gds_id (1/V), id_w (uA/um), cgg_w (fF/um), vt and vdsat (V), all magnitudes.
    Between two tabulated lengths the figure at the same gm/ID (or VGS) is interpolated linearly in 1/L.
    """
    check_kit(kit)
    check_choice(device, DEVICES, "device")
    check_choice(corner, CORNERS, "corner")
    check_choice(figure, tuple(FIGURES), "figure")
    vds = check_drain(vds)
    if (gm_id is None) == (vgs is None):
        raise GmidError("a lookup takes exactly one of gm_id and vgs")
    gm_id = None if gm_id is None else check_number(gm_id, "gm/ID")
    vgs = None if vgs is None else check_number(vgs, "VGS")
    folder = Path(folder) if folder else FOLDER

    value = 0.0
    for tabulated, weight in neighbours(length):
        block = read_table(folder, device, corner, tabulated, vds)
        where = f"{device} {corner} L = {tabulated:g} um, VDS = {vds:g} V"
        value += weight * at_length(block, FIGURES[figure], gm_id, vgs, where)
    return value


def curve(device, corner, length, vds=0.9, folder=None, kit=pdk.KIT):
    """Every column against VGS at a length, interpolated at equal VGS linearly in 1/L."""
    check_kit(kit)
    check_choice(device, DEVICES, "device")
    check_choice(corner, CORNERS, "corner")
    vds = check_drain(vds)
    folder = Path(folder) if folder else FOLDER
    parts = [(read_table(folder, device, corner, tabulated, vds), weight) for tabulated, weight in neighbours(length)]
    grid = parts[0][0]["vgs_v"]
    for block, _ in parts[1:]:
        if len(block["vgs_v"]) != len(grid) or not numpy.allclose(block["vgs_v"], grid, atol=MATCH):
            raise TableFileError(f"the {device} {corner} tables around L = {length:g} um have different VGS steps")
    return {column: sum(weight * block[column] for block, weight in parts) for column in COLUMNS}


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m drystac.sizing.gmid")
    parser.add_argument("--folder", default=str(FOLDER), help="where the tables go")
    args = parser.parse_args(argv)
    try:
        runs = write_tables(args.folder)
    except GmidError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    for run in runs:
        print(json.dumps({"device": run["device"], "corner": run["corner"], "tables": len(run["tables"]),
                          "core_seconds": round(run["seconds"], 2)}), flush=True)
    print(json.dumps({"tables": sum(len(run["tables"]) for run in runs),
                      "core_seconds": round(sum(run["seconds"] for run in runs), 2)}))
    return 0


if __name__ == "__main__":
    sys.exit(main())
