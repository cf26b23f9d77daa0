import argparse
import re
import sys
import tomllib
from pathlib import Path

from drystac import pdk
from drystac.checks import layout_rules
from drystac.devices import ParameterError
from drystac.layout import DrawError
from drystac.primitives import (common_gate, diffpair_centroid, diffpair_interdigitated, guard_ring, mim_array,
                                mirror_cascode, mirror_simple, mos, multi_mirror, parse_number, res_array,
                                shielded_route)
from drystac.record import RecordError

NAME_PATTERNS = (
    (diffpair_interdigitated, re.compile(
        r"diffpair_interdigitated_(?P<pattern>abba|abab)_(?P<device>[a-z]+)_w(?P<w>[0-9p]+)_l(?P<l>[0-9p]+)"
        r"_f(?P<fingers>\d+)(?:_d(?P<dummies>\d+))?(?:_p(?P<pitch>[0-9p]+))?")),
    (diffpair_centroid, re.compile(
        r"diffpair_centroid_(?P<device>[a-z]+)_w(?P<w>[0-9p]+)_l(?P<l>[0-9p]+)"
        r"_f(?P<fingers>\d+)(?:_d(?P<dummies>\d+))?(?:_p(?P<pitch>[0-9p]+))?")),
    (mos, re.compile(
        r"mos_(?P<device>[a-z]+)_w(?P<w>[0-9p]+)_l(?P<l>[0-9p]+)_f(?P<fingers>\d+)(?:_p(?P<pitch>[0-9p]+))?")),
    (mirror_simple, re.compile(
        r"mirror_simple_(?P<device>[a-z]+)_w(?P<w>[0-9p]+)_l(?P<l>[0-9p]+)_r(?P<reference>\d+)to(?P<output>\d+)"
        r"(?:_f(?P<fingers>\d+))?(?:_rows(?P<rows>\d+))?(?:_d(?P<dummies>\d+))?(?:_p(?P<pitch>[0-9p]+))?")),
    (mirror_cascode, re.compile(
        r"mirror_cascode_(?P<device>[a-z]+)_w(?P<w>[0-9p]+)_l(?P<l>[0-9p]+)_r(?P<reference>\d+)to(?P<output>\d+)"
        r"(?:_f(?P<fingers>\d+))?(?:_rows(?P<rows>\d+))?(?:_d(?P<dummies>\d+))?(?:_p(?P<pitch>[0-9p]+))?")),
    (multi_mirror, re.compile(
        r"mirror_multi_(?P<device>[a-z]+)_w(?P<w>[0-9p]+)_l(?P<l>[0-9p]+)_r(?P<counts>\d+(?:to\d+)+)"
        r"(?:_f(?P<fingers>\d+))?(?:_rows(?P<rows>\d+))?(?:_d(?P<dummies>\d+))?(?:_p(?P<pitch>[0-9p]+))?")),
    (common_gate, re.compile(
        r"common_gate_(?P<device>[a-z]+)_w(?P<w>[0-9p]+)_l(?P<l>[0-9p]+)_r(?P<reference>\d+)to(?P<output>\d+)"
        r"(?:_f(?P<fingers>\d+))?(?:_rows(?P<rows>\d+))?(?:_d(?P<dummies>\d+))?(?:_p(?P<pitch>[0-9p]+))?")),
    (guard_ring, re.compile(
        r"guard_ring_(?P<kind>[a-z]+)_w(?P<w>[0-9p]+)_h(?P<h>[0-9p]+)(?:_p(?P<pitch>[0-9p]+))?")),
    (mim_array, re.compile(
        r"mim_array_w(?P<w>[0-9p]+)_l(?P<l>[0-9p]+)(?P<capacitors>(?:_[A-Z][A-Z0-9]*x\d+)+)"
        r"(?:_p(?P<pitch>[0-9p]+))?")),
    (res_array, re.compile(
        r"res_array_w(?P<w>[0-9p]+)_l(?P<l>[0-9p]+)(?P<resistors>(?:_[A-Z][A-Z0-9]*x\d+(?:x\d+)?)+)"
        r"(?:_d(?P<dummies>\d+))?(?:_p(?P<pitch>[0-9p]+))?")),
    (shielded_route, re.compile(
        r"shielded_route_(?P<layer>met\d)_w(?P<w>[0-9p]+)_s(?P<s>[0-9p]+)(?:_h(?P<shield>[0-9p]+))?"
        r"(?:_v(?P<pitch>[0-9p]+))?(?P<path>(?:_[nsew][0-9p]+)+)")),
)
CAPACITOR = re.compile(r"_([A-Z][A-Z0-9]*)x(\d+)")
RESISTOR = re.compile(r"_([A-Z][A-Z0-9]*)x(\d+)(?:x(\d+))?")


def size(text):
    value = parse_number(text)
    return int(value) if value == int(value) else value


def from_name(name, kit=pdk.KIT):
    """Build the cell a name describes; the name must be the one the cell's parameters give."""
    for module, pattern in NAME_PATTERNS:
        match = pattern.fullmatch(name)
        if not match:
            continue
        fields = {key: value for key, value in match.groupdict().items() if value is not None}
        kwargs = {"kit": kit}
        for key, value in fields.items():
            if key in ("w", "l", "h", "pitch", "s", "shield"):
                kwargs[key] = size(value)
            elif key in ("fingers", "dummies", "rows"):
                kwargs[key] = int(value)
            elif key in ("reference", "output"):
                kwargs["ratio"] = (int(fields["reference"]), int(fields["output"]))
            elif key == "counts":
                kwargs["ratio"] = tuple(int(count) for count in value.split("to"))
            elif key == "pattern":
                kwargs[key] = value.upper()
            elif key == "capacitors":
                kwargs[key] = [(cap, int(units)) for cap, units in CAPACITOR.findall(value)]
            elif key == "path":
                kwargs["points"] = shielded_route.points_of(value)
            elif key == "resistors":
                kwargs[key] = [(res, int(series), int(parallel)) if parallel else (res, int(series))
                               for res, series, parallel in RESISTOR.findall(value)]
            else:
                kwargs[key] = value
        cell = module.build(**kwargs)
        if cell.name != name:
            raise ParameterError(f"'{name}' is not a canonical cell name; its parameters name it '{cell.name}'")
        return cell
    raise ParameterError(f"'{name}' names no primitive: a cell name begins with diffpair_interdigitated_, "
                         "diffpair_centroid_, mirror_simple_, mirror_cascode_, mirror_multi_, common_gate_, "
                         "mim_array_, res_array_, shielded_route_, guard_ring_ or mos_")


def from_arguments(args):
    if args.primitive == "diffpair_interdigitated":
        return diffpair_interdigitated.build(args.device, args.w, args.l, args.fingers, args.pattern,
                                             args.dummies, args.pitch, args.kit)
    if args.primitive == "diffpair_centroid":
        return diffpair_centroid.build(args.device, args.w, args.l, args.fingers, args.dummies, args.pitch, args.kit)
    if args.primitive == "mos":
        return mos.build(args.device, args.w, args.l, args.fingers, args.pitch, args.kit)
    if args.primitive in ("mirror_simple", "mirror_cascode", "common_gate"):
        module = {"mirror_simple": mirror_simple, "mirror_cascode": mirror_cascode,
                  "common_gate": common_gate}[args.primitive]
        return module.build(args.device, args.w, args.l, ratio(args.ratio),
                            1 if args.fingers is None else args.fingers, args.rows,
                            args.dummies, args.pitch, args.kit)
    if args.primitive == "mirror_multi":
        return multi_mirror.build(args.device, args.w, args.l, ratio_list(args.ratio),
                                  1 if args.fingers is None else args.fingers, args.rows, args.dummies, args.pitch,
                                  args.kit)
    if args.primitive == "guard_ring":
        return guard_ring.build(args.kind, args.w, args.h, args.pitch, args.kit)
    if args.primitive == "mim_array":
        return mim_array.build(args.w, args.l, capacitor_list(args.capacitors), args.pitch, args.kit)
    if args.primitive == "res_array":
        return res_array.build(args.w, args.l, resistor_list(args.resistors), args.dummies, args.pitch, args.kit)
    raise ParameterError(f"unknown primitive '{args.primitive}'")


def ratio(text):
    match = re.fullmatch(r"(\d+):(\d+)", text or "")
    if not match:
        raise ParameterError(f"a ratio of units is written M:N in whole numbers, such as 1:4, not {text!r}")
    return int(match[1]), int(match[2])


def ratio_list(text):
    if not re.fullmatch(r"\d+(?::\d+)*", text or ""):
        raise ParameterError(f"a multi-output ratio is written R:N1:N2 in whole numbers, reference units first, "
                             f"such as 2:13:1, not {text!r}")
    return tuple(int(count) for count in text.split(":"))


def capacitor_list(text):
    entries = (text or "").split(",")
    found = [re.fullmatch(r"([A-Z][A-Z0-9]*):(\d+)", entry.strip()) for entry in entries]
    if not text or not all(found):
        raise ParameterError(f"capacitors are written NAME:UNITS,NAME:UNITS in upper case and whole numbers, "
                             f"such as C1:1,C4:2, not {text!r}")
    return [(match[1], int(match[2])) for match in found]


def resistor_list(text):
    entries = (text or "").split(",")
    found = [re.fullmatch(r"([A-Z][A-Z0-9]*):(\d+)(?:x(\d+))?", entry.strip()) for entry in entries]
    if not text or not all(found):
        raise ParameterError(f"resistors are written NAME:SERIES or NAME:SERIESxPARALLEL, split by commas, in upper "
                             f"case and whole numbers, such as R2:2,R3:2,R5:4, not {text!r}")
    return [(m[1], int(m[2]), int(m[3])) if m[3] else (m[1], int(m[2])) for m in found]


def config_cells(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such configuration")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ParameterError(f"{path}: not TOML ({error})") from error
    cells = config.get("library", {}).get("cells")
    if not isinstance(cells, list) or not cells:
        raise ParameterError(f"{path}: [library] lists no cells")
    return cells


def number(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None
    return int(value) if value == int(value) else value


def parser():
    top = argparse.ArgumentParser(prog="python -m drystac")
    commands = top.add_subparsers(dest="command", required=True)

    build = commands.add_parser("build", help="write build/gds, build/spice and build/records for cells")
    build.add_argument("names", nargs="*", help="cell names such as diffpair_centroid_nfet_w4_l1_f4")
    build.add_argument("--config", help="build every cell that this sign-off configuration lists")
    build.add_argument("--primitive", choices=["diffpair_interdigitated", "diffpair_centroid", "mirror_simple",
                                               "mirror_cascode", "mirror_multi", "common_gate", "mim_array",
                                               "res_array", "guard_ring", "mos"])
    build.add_argument("--device", default="nfet", help="nfet or pfet")
    build.add_argument("--w", type=number, help="finger or MIM unit width, or the ring's inner width, in um")
    build.add_argument("--l", type=number, help="finger or MIM unit length in um")
    build.add_argument("--h", type=number, help="the ring's inner height in um")
    build.add_argument("--fingers", type=int, help="fingers per device, or per unit of a mirror or common-gate pair")
    build.add_argument("--ratio", help="reference to output units, or A to B units, M:N (R:N1:N2... for mirror_multi)")
    build.add_argument("--capacitors", help="a MIM array's capacitors and their units, NAME:UNITS,NAME:UNITS")
    build.add_argument("--resistors", help="a resistor array's resistors, NAME:SERIES[xPARALLEL],...")
    build.add_argument("--rows", type=int, default=1, help="rows of a mirror or common-gate pair, 1 or 2")
    build.add_argument("--pattern", default="ABBA", help="ABBA or ABAB")
    build.add_argument("--dummies", type=int, default=1, help="dummy fingers at each row end")
    build.add_argument("--kind", default="sub", help="ring kind, sub or nwell")
    build.add_argument("--pitch", type=number, default=0.5, help="ring contact pitch in um")
    build.add_argument("--kit", default=pdk.KIT)
    build.add_argument("--build", default="build", help="output folder")

    check = commands.add_parser("check", help="hold built cells to the layout rules of their records")
    check.add_argument("names", nargs="*", help="cell names")
    check.add_argument("--config", help="check every cell that this sign-off configuration lists")
    check.add_argument("--build", default="build", help="folder holding gds and records")
    return top


def check(args):
    cells = (config_cells(args.config) if args.config else []) + args.names
    if not cells:
        raise ParameterError("name a cell or a --config to check")
    failed = layout_rules.run(cells, args.build)
    print(f"layout rules: {failed} failed lines in {len(cells)} cells")
    return 1 if failed else 0


def run(argv):
    args = parser().parse_args(argv)
    if args.command == "check":
        return check(args)
    cells = []
    if args.config:
        cells += [from_name(name, args.kit) for name in config_cells(args.config)]
    cells += [from_name(name, args.kit) for name in args.names]
    if args.primitive:
        cells.append(from_arguments(args))
    if not cells:
        raise ParameterError("name a cell, a --config or a --primitive to build")
    for cell in cells:
        cell.write(args.build)
        print(f"{cell.name}: gds, spice and record in {args.build}")
    return 0


def main(argv=None):
    try:
        return run(sys.argv[1:] if argv is None else argv)
    except (ParameterError, DrawError, RecordError, pdk.KitError) as error:
        print(f"drystac: error: {error}", file=sys.stderr)
        return 2
