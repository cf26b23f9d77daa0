"""Draws the two test cells that sign-off extracts for the shielded route's coupling: an aggressor beside it."""

import argparse
import copy
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

import klayout.db as kdb  # noqa: E402

from drystac import devices as dv  # noqa: E402
from drystac import pdk, record  # noqa: E402
from drystac.layout import Canvas, DrawError, down, up  # noqa: E402
from drystac.primitives import Cell, subckt  # noqa: E402
from drystac.primitives import shielded_route as route  # noqa: E402
from drystac.primitives.pair import ring_entry  # noqa: E402

LAYER = "met2"
WIDTH = 0.3  # um, signal and aggressor
SPACING = 0.3
POINTS = [(0, 0), (50, 0)]
SHIELDED = "shield_case_shielded"
BARE = "shield_case_bare"
AGGRESSOR = "AGG"
BODY = "VSS"
RING_GAP = 1000  # nm from everything drawn to the ring's inner tap edge
RING_PITCH = 0.5
DRAWN = ("met1", "met2", "met3", "via", "via2", "met2.pin")


# GEOMETRY
def aggressor_points(points, width, spacing, shield):
    """The aggressor's centre line in um, spacing beyond the outer edge of the shield wire left of travel."""
    half = pdk.to_dbu(width) // 2
    offset = half + pdk.to_dbu(spacing) + pdk.to_dbu(shield) + pdk.to_dbu(spacing) + half
    return [(x * pdk.DBU_UM, y * pdk.DBU_UM) for x, y in route.offset_line(points, offset)]


def start_pin(points, width):
    """A square of the wire's width at its first point, as the generator draws A."""
    half = pdk.to_dbu(width) // 2
    (x, y), (x2, _) = [tuple(pdk.to_dbu(v) for v in point) for point in points[:2]]
    step = 1 if x2 > x else -1
    return (min(x, x + step * 2 * half), y - half, max(x, x + step * 2 * half), y + half)


def drop_pin(canvas, net, box):
    """Take one pin's box and label off the signal layer."""
    removed = 0
    for key, wanted in ((f"{LAYER}.pin", kdb.Box(*box)), (f"{LAYER}.label", None)):
        shapes = canvas.cell.shapes(canvas.layer(key))
        doomed = [shape for shape in shapes.each()
                  if (wanted is None and shape.is_text() and shape.text_string == net)
                  or (wanted is not None and shape.is_box() and shape.box == wanted)]
        for shape in doomed:
            shapes.erase(shape)
        removed += len(doomed)
    if removed != 2:
        raise DrawError(f"expected one pin box and one label of {net} on {LAYER}, removed {removed} shapes")


def drop_marker(canvas):
    """Take the resistor marker off the signal, so that the signal is one net of wire as in the bare case."""
    shapes = canvas.cell.shapes(canvas.layer(f"{LAYER}.res"))
    if shapes.size() != 1:
        raise DrawError(f"expected one resistor marker on {LAYER}, found {shapes.size()}")
    shapes.clear()


def ring_box(canvas):
    box = kdb.Box()
    for key in DRAWN:
        box += canvas.region(key).bbox()
    return (down(box.left - RING_GAP), down(box.bottom - RING_GAP), up(box.right + RING_GAP),
            up(box.top + RING_GAP))


def add_ring(canvas, inner):
    # the body stays a met1 pin on the ring's top left corner: these cells exist only to be extracted
    ring = dv.tap_ring(canvas, "substrate", inner, pdk.to_dbu(RING_PITCH), BODY)
    x1, _, _, y2 = ring.outer
    edge = (dv.TAP - dv.TAP_LI) // 2
    box = (x1 + edge, y2 - dv.TAP + edge, x1 + edge + 2 * dv.TAP_LI, y2 - edge)
    canvas.pin("met1", BODY, *box)
    return ring, {"layer": "met1", "box": record.um_box(box)}


def case_record(name, source, pins, ring, body, shielded):
    data = copy.deepcopy(source)
    data.update(cell=name, primitive="shield_case", rings=[ring_entry(ring, "route")])
    data["pins"] = {net: {"layer": LAYER, "box": record.um_box(box)} for net, box in pins.items()}
    data["pins"][BODY] = body
    data["params"]["shielded"] = shielded
    data["params"]["route_cell"] = source["cell"]
    if not shielded:
        data["route"] = {key: data["route"][key] for key in ("layer", "length_um", "signal_um")}
    return data


# CELLS
def build():
    routed = route.build(LAYER, WIDTH, SPACING, POINTS)
    shield = routed.record["route"]["shield_um"]
    pins = {net: [pdk.to_dbu(v) for v in entry["box"]] for net, entry in routed.record["pins"].items()}
    line = aggressor_points(POINTS, WIDTH, SPACING, shield)
    aggressor = route.path_region(line, WIDTH)
    aggressor_pin = start_pin(line, WIDTH)

    # shielded: the generator's drawing with B's pin and the resistor marker taken off
    shielded = routed.canvas
    shielded.cell.name = SHIELDED
    shielded.name = SHIELDED
    drop_pin(shielded, "B", pins["B"])
    drop_marker(shielded)
    shielded.cell.shapes(shielded.layer(LAYER)).insert(aggressor)
    shielded.pin(LAYER, AGGRESSOR, *aggressor_pin)
    inner = ring_box(shielded)
    ring, body = add_ring(shielded, inner)
    shielded_pins = {"A": pins["A"], "SH": pins["SH"], AGGRESSOR: aggressor_pin}
    data = case_record(SHIELDED, routed.record, shielded_pins, ring, body, True)
    box = aggressor.bbox()
    data["aggressor"] = {"layer": LAYER, "box": record.um_box((box.left, box.bottom, box.right, box.top)),
                         "gap_um": record.um(box.bottom - pins["A"][3])}
    cells = [Cell(SHIELDED, shielded, subckt(SHIELDED, ["A", "SH", AGGRESSOR, BODY], []), data)]

    # bare: the same signal and aggressor in the same ring, with no shield wires, planes or vias
    bare = Canvas(BARE)
    bare.cell.shapes(bare.layer(LAYER)).insert(route.path_region(POINTS, WIDTH))
    bare.cell.shapes(bare.layer(LAYER)).insert(aggressor)
    bare.pin(LAYER, "A", *pins["A"])
    bare.pin(LAYER, AGGRESSOR, *aggressor_pin)
    ring, body = add_ring(bare, inner)
    data = case_record(BARE, routed.record, {"A": pins["A"], AGGRESSOR: aggressor_pin}, ring, body, False)
    data["aggressor"] = cells[0].record["aggressor"]
    cells.append(Cell(BARE, bare, subckt(BARE, ["A", AGGRESSOR, BODY], []), data))
    return cells


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=str(ROOT / "build" / "cases"),
                        help="output folder, which gets gds, spice and records (default build/cases)")
    folder = Path(parser.parse_args(argv).folder)
    for cell in build():
        for path in cell.write(folder):
            print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
