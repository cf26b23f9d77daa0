import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from drystac import pdk
from drystac.characterise import pelgrom
from drystac.characterise.mim import NOTE
from drystac.characterise.pelgrom import PelgromError
from drystac.primitives import shielded_route

NOMINAL = "()"  # the first variant of the style, which Magic extracts with unless told otherwise
TYPES = {f"met{level}": (f"allm{level}", f"metal{level}") for level in range(1, 6)}
SUBSTRATE = "nwell,pwell"  # the height line whose top is the substrate surface
FIELDS = {  # words on a line, keyword included: least and most
    "defaultareacap": (4, 6),
    "defaultperimeter": (4, 6),
    "defaultsidewall": (4, 5),
    "defaultoverlap": (6, 6),
    "defaultsideoverlap": (6, 6),
    "height": (4, 4),
}
AF_TO_FF = 1e-3


class RouteError(PelgromError):
    pass


# KIT TECH FILE
def tech_file(kit=pdk.KIT):
    try:
        pdk.check_kit(kit)
        folder = pdk.kit_tech_dir()
    except pdk.KitError as error:
        raise RouteError(str(error)) from None
    return folder / "magic" / f"{kit}.tech"


def number(text, path, index, line):
    try:
        value = float(text)
    except ValueError:
        raise RouteError(f"{path} line {index}: '{line.strip()}' has '{text}' where a number belongs") from None
    if not math.isfinite(value):
        raise RouteError(f"{path} line {index}: '{line.strip()}' has a value of {text}")
    return value


@dataclass(frozen=True)
class Extract:
    """The capacitance and height lines of one variant of the tech file's extract section, in aF and um."""
    path: Path
    variant: str
    lines: dict  # (keyword, types, plane, ...) -> value, or (cap, offset) for a sidewall, (z, thickness) for a height

    def term(self, *key):
        if key not in self.lines:
            raise RouteError(f"{self.path} has no '{' '.join(key)}' line for extract variant {self.variant}")
        return self.lines[key]

    def plane_gap(self, lower, upper):
        """Vertical distance in um from the top of height line lower to the bottom of height line upper."""
        low, thick = self.term("height", lower)
        high, _ = self.term("height", upper)
        gap = high - (low + thick)
        if not gap > 0:
            raise RouteError(f"{self.path}: {upper} starts {gap:g} um above the top of {lower}, so no dielectric "
                             "lies between them")
        return gap


def read_extract(path=None, variant=NOMINAL, kit=pdk.KIT):
    path = Path(path) if path else tech_file(kit)
    if not path.is_file():
        raise RouteError(f"Magic tech file {path} is missing")
    text = path.read_text(errors="replace").splitlines()
    start = next((index for index, line in enumerate(text) if line.strip() == "extract"), None)
    if start is None:
        raise RouteError(f"{path} has no extract section")

    lines, variants, active, microns, closed = {}, None, True, False, False
    for index, raw in enumerate(text[start + 1:], start + 2):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        keyword = words[0]
        if keyword == "end" and not raw[0].isspace():
            closed = True
            break
        if keyword == "style":
            if variants is not None:
                break  # the first style is Magic's default
            variants = words[3].split(",") if len(words) == 4 and words[2] == "variants" else [NOMINAL]
            if variant not in variants:
                raise RouteError(f"{path}: the extract style {words[1]} has no variant {variant}, only "
                                 f"{', '.join(variants)}")
            continue
        if keyword == "variants":
            listed = [name.strip() for name in " ".join(words[1:]).split(",")]
            active = "*" in listed or variant in listed
            continue
        if not active:
            continue
        if keyword == "units":
            microns = words[1:] == ["microns"]
            continue
        if keyword not in FIELDS:
            continue
        least, most = FIELDS[keyword]
        if not least <= len(words) <= most:
            raise RouteError(f"{path} line {index}: '{raw.strip()}' has {len(words) - 1} fields, not "
                             f"{least - 1}{'' if least == most else f' to {most - 1}'}")
        if keyword == "height":
            key, value = (keyword, words[1]), (number(words[2], path, index, raw), number(words[3], path, index, raw))
        elif keyword == "defaultsidewall":
            offset = number(words[4], path, index, raw) if len(words) == 5 else 0.0
            key, value = (keyword, words[1], words[2]), (number(words[3], path, index, raw), offset)
        elif keyword in ("defaultoverlap", "defaultsideoverlap"):
            key, value = (keyword, *words[1:5]), number(words[5], path, index, raw)
        else:
            key, value = (keyword, words[1], words[2]), number(words[-1], path, index, raw)
        if key in lines:
            raise RouteError(f"{path} line {index}: '{' '.join(key)}' is set twice for extract variant {variant}")
        lines[key] = value
    if variants is None:
        raise RouteError(f"{path}: the extract section names no style")
    if not closed:
        raise RouteError(f"{path}: the extract section has no end")
    if not microns:
        raise RouteError(f"{path}: the extract section is not in 'units microns', so its values are not per um")
    return Extract(path, variant, lines)


# HAND FIGURES
def fringe_share(distance, height):
    """Share of an edge's fringe that lands on a plane within distance of the edge, for an edge height above it.

    The fringe is taken to spread like the field of a line charge at that height, and what lies beyond
    distance ends on the next wire of the signal's layer instead.
    """
    return 2 / math.pi * math.atan(distance / height)


def check_route(layer, w, gap):
    if layer not in shielded_route.LAYERS:
        raise RouteError(f"a shielded route runs on {', '.join(shielded_route.LAYERS)}, not {layer!r}")
    for label, value in (("signal width", w), ("spacing", gap)):
        if not (isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                and value > 0):
            raise RouteError(f"{label} must be a positive number of um, not {value!r}")


def shielded_terms(layer, w, s, extract=None):
    """Capacitance per um in fF of a straight signal between shield wires at s, over and under shield planes."""
    check_route(layer, w, s)
    extract = extract or read_extract()
    below, above = shielded_route.neighbours(layer)
    (signal, plane), (lower, lower_plane), (upper, upper_plane) = TYPES[layer], TYPES[below], TYPES[above]
    sidewall, offset = extract.term("defaultsidewall", signal, plane)
    terms = {
        "area_below": w * extract.term("defaultoverlap", signal, plane, lower, lower_plane),
        "area_above": w * extract.term("defaultoverlap", upper, upper_plane, signal, plane),
        "fringe_below": 2 * extract.term("defaultsideoverlap", signal, plane, lower, lower_plane)
        * fringe_share(s, extract.plane_gap(lower, signal)),
        "fringe_above": 2 * extract.term("defaultsideoverlap", signal, plane, upper, upper_plane)
        * fringe_share(s, extract.plane_gap(signal, upper)),
        "sidewall": 2 * sidewall / (s + offset),
    }
    return {name: value * AF_TO_FF for name, value in terms.items()}


def bare_terms(layer, w, gap, extract=None):
    """Capacitance per um in fF of a straight signal over the substrate with one aggressor wire at gap."""
    check_route(layer, w, gap)
    extract = extract or read_extract()
    signal, plane = TYPES[layer]
    sidewall, offset = extract.term("defaultsidewall", signal, plane)
    perimeter = extract.term("defaultperimeter", signal, plane)
    terms = {
        "area_substrate": w * extract.term("defaultareacap", signal, plane),
        "fringe_open": perimeter,
        "fringe_aggressor_side": perimeter * fringe_share(gap, extract.plane_gap(SUBSTRATE, signal)),
        "sidewall": sidewall / (gap + offset),
    }
    return {name: value * AF_TO_FF for name, value in terms.items()}


def total(terms):
    return sum(terms.values())


# SIGN-OFF REPORT
def report_row(report, row):
    """A stretch row's figure and corner, and the range over its corners, from report.json."""
    path = Path(report)
    try:
        value, note = pelgrom.report_entry(path, row)
    except PelgromError as error:
        raise RouteError(str(error)) from None
    match = NOTE.search(note)
    if not match or not match.group("count"):
        raise RouteError(f"{path}: the note of row {row} can't be read: '{note}'")
    try:
        low, high = float(match.group("low")), float(match.group("high"))
    except ValueError:
        raise RouteError(f"{path}: the range in the note of row {row} is no pair of numbers: '{note}'") from None
    return {"value": value, "corner": match.group("corner"), "count": int(match.group("count")), "low": low,
            "high": high}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m drystac.characterise.route")
    parser.add_argument("--layer", default="met2")
    parser.add_argument("--w", type=float, default=0.3, help="signal width in um")
    parser.add_argument("--s", type=float, default=0.3, help="signal to shield wire in um")
    parser.add_argument("--length", type=float, default=50.0, help="route length in um")
    parser.add_argument("--variant", default=NOMINAL, help="extract variant of the tech file")
    args = parser.parse_args(argv)
    extract = read_extract(variant=args.variant)
    shield = shielded_route.shield_minimum(args.layer)
    gap = args.s + shield + args.s
    for case, terms in (("shielded", shielded_terms(args.layer, args.w, args.s, extract)),
                        ("bare", bare_terms(args.layer, args.w, gap, extract))):
        print(json.dumps({"case": case, "variant": args.variant, "layer": args.layer, "w_um": args.w,
                          "gap_um": args.s if case == "shielded" else round(gap, 6),
                          **{f"{name}_ff_per_um": value for name, value in terms.items()},
                          "total_ff_per_um": total(terms), "total_ff": total(terms) * args.length}), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
