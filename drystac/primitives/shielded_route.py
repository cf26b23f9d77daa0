"""A signal wire along a Manhattan path between shield wires on its own layer and shield planes above and below.

The kit's metal-resistor marker lies across the signal for two squares mid-way along its longest step, so that
the route's netlist holds one res_generic_m2 (m3, m4) from A to B, which Magic extracts and netgen matches.
"""

import re
from dataclasses import dataclass

import klayout.db as kdb

from drystac import pdk, record
from drystac.devices import ParameterError, check_um
from drystac.layout import Canvas, DrawError, snap
from drystac.primitives import Cell, number, subckt

PRIMITIVE = "shielded_route"
SIGNAL = ("A", "B")
SHIELD = "SH"
MOVES = {"e": (1, 0), "w": (-1, 0), "n": (0, 1), "s": (0, -1)}
MOVE = re.compile(r"_([nsew])([0-9p]+)")


@dataclass(frozen=True)
class Metal:
    name: str
    width: float  # um, the kit's minimum
    space: float


@dataclass(frozen=True)
class Cut:
    name: str
    size: float  # um
    space: float
    below: float  # enclosure by the metal below, both adjacent edges
    above: float


# KIT RULES
# m1.1/2, m2.1/2, m3.1/2, m4.1/2, m5.1/2; via.1a/2/4a/5a with m2.4/5, via2.1a/2/4/5, via3.1/2/4/5 with m4.3,
# via4.1/2/4 with m5.3
METALS = {
    "met1": Metal("met1", 0.14, 0.14),
    "met2": Metal("met2", 0.14, 0.14),
    "met3": Metal("met3", 0.3, 0.3),
    "met4": Metal("met4", 0.3, 0.3),
    "met5": Metal("met5", 1.6, 1.6),
}
CUTS = {
    "met1": Cut("via", 0.15, 0.17, 0.085, 0.085),
    "met2": Cut("via2", 0.2, 0.2, 0.085, 0.085),
    "met3": Cut("via3", 0.2, 0.2, 0.09, 0.09),
    "met4": Cut("via4", 0.8, 0.8, 0.19, 0.31),
}
STACK = ("met1", "met2", "met3", "met4", "met5")
LAYERS = ("met2", "met3", "met4")  # a signal layer needs a metal layer on either side
RESISTOR_SQUARES = 2  # the marker's length in signal widths
CLEAR_SQUARES = 1  # signal widths kept unmarked between the marker and each end of its step (a pin or a corner)


def neighbours(layer):
    index = STACK.index(layer)
    return STACK[index - 1], STACK[index + 1]


def shield_minimum(layer):
    """The narrowest shield wire that encloses each via on its own layer and on the plane, whose edge it shares."""
    below, _ = neighbours(layer)
    down, up = CUTS[below], CUTS[layer]
    return max(METALS[layer].width, down.size + 2 * max(down.below, down.above),
               up.size + 2 * max(up.below, up.above))


def via_step(layer):
    """The least distance between via centres in a row of either plane, a grid step to spare each side."""
    below, _ = neighbours(layer)
    return round(max(CUTS[below].size + CUTS[below].space, CUTS[layer].size + CUTS[layer].space)
                 + 2 * pdk.GRID_UM, 3)


def pitch_minimum(layer):
    """Twice the via step, so that every leg of a row takes whole steps between the two."""
    return round(2 * via_step(layer), 3)


def pitch_default(layer):
    return max(1.0, pitch_minimum(layer))


def check_layer(layer):
    if layer not in LAYERS:
        why = "no metal layer below it" if layer == "met1" else "no metal layer above it" if layer == "met5" else \
            "not a metal layer of the kit"
        raise ParameterError(f"signal layer {layer!r} has {why} for the shield planes: choose one of "
                             f"{', '.join(LAYERS)}")


# PARAMETERS
def check(layer, w, s, points, shield, pitch, kit):
    pdk.check_kit(kit)
    check_layer(layer)
    metal = METALS[layer]
    check_um("signal width", w, metal.width, f"the kit's minimum {layer} width of {metal.width} um")
    if pdk.to_dbu(w) % (2 * pdk.to_dbu(pdk.GRID_UM)):
        raise ParameterError(f"signal width {w} um is an odd number of grid steps, so its edges would leave the grid")
    check_um("shield spacing", s, metal.space, f"the kit's minimum {layer} spacing of {metal.space} um")
    least = shield_minimum(layer)
    check_um("shield width", shield, least, f"{least:g} um, the least {layer} that encloses the plane vias")
    least = pitch_minimum(layer)
    check_um("via pitch", pitch, least, f"{least:g} um, the least via pitch on {layer}")
    if not isinstance(points, (list, tuple)) or len(points) < 2:
        raise ParameterError(f"a path is a list of at least two points, not {points!r}")
    for point in points:
        if not (isinstance(point, (list, tuple)) and len(point) == 2 and
                all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in point)):
            raise ParameterError(f"a path point is (x, y) in um, not {point!r}")
        for value in point:
            if not pdk.on_grid(value):
                raise ParameterError(f"path point {tuple(point)} is off the {pdk.GRID_UM} um grid")
    # A step must outrun the route's width by a via step, so the inner shield wire keeps a via step per leg.
    reach = round(w + 2 * (s + shield) + via_step(layer), 3)
    directions = []
    for first, second in zip(points, points[1:]):
        dx, dy = second[0] - first[0], second[1] - first[1]
        if (dx == 0) == (dy == 0):
            raise ParameterError(f"the step from {tuple(first)} to {tuple(second)} is "
                                 f"{'empty' if dx == dy == 0 else 'diagonal'}: a route is Manhattan")
        length = abs(dx) + abs(dy)
        if length < reach - 1e-9:
            raise ParameterError(f"the step from {tuple(first)} to {tuple(second)} is {length:g} um, shorter than "
                                 f"the route's width and a via step, {reach:g} um")
        directions.append((dx > 0) - (dx < 0) if dx else 2 * ((dy > 0) - (dy < 0)))
    for first, second in zip(directions, directions[1:]):
        if first == second or first == -second:
            raise ParameterError("consecutive steps of a path must turn by 90 degrees: join straight steps and "
                                 "never turn back")
    longest = max(abs(b[0] - a[0]) + abs(b[1] - a[1]) for a, b in zip(points, points[1:]))
    least = round((RESISTOR_SQUARES + 2 * CLEAR_SQUARES) * w, 3)
    if longest < least - 1e-9:
        raise ParameterError(f"the longest step of the path is {longest:g} um, shorter than {least:g} um: the "
                             f"resistor marker takes {RESISTOR_SQUARES} squares of the signal with "
                             f"{CLEAR_SQUARES} clear at each end of its step")


def moves(points):
    """'_e20_n10_e20' from the points, each step a direction and a length in um."""
    text = ""
    for first, second in zip(points, points[1:]):
        dx, dy = second[0] - first[0], second[1] - first[1]
        direction = "e" if dx > 0 else "w" if dx < 0 else "n" if dy > 0 else "s"
        text += f"_{direction}{number(abs(dx) + abs(dy))}"
    return text


def points_of(text):
    """The points of a '_e20_n10_e20' path, from the origin."""
    points = [(0, 0)]
    for direction, length in MOVE.findall(text):
        value = float(length.replace("p", "."))
        dx, dy = MOVES[direction]
        x, y = points[-1]
        points.append((round(x + dx * value, 3), round(y + dy * value, 3)))
    return points


def cell_name(layer, w, s, points, shield=None, pitch=None):
    check_layer(layer)
    shield = shield_minimum(layer) if shield is None else shield
    pitch = pitch_default(layer) if pitch is None else pitch
    name = f"{PRIMITIVE}_{layer}_w{number(w)}_s{number(s)}"
    if abs(shield - shield_minimum(layer)) > 1e-9:
        name += f"_h{number(shield)}"
    if abs(pitch - pitch_default(layer)) > 1e-9:
        name += f"_v{number(pitch)}"
    return name + moves(points)


# GEOMETRY
def path_region(points, width):
    path = kdb.Path([kdb.Point(pdk.to_dbu(x), pdk.to_dbu(y)) for x, y in points], pdk.to_dbu(width))
    return kdb.Region(path.polygon())


def grown(region, distance):
    return region.sized(distance, distance, 2)


def end_caps(points, reach):
    """Boxes beyond both ends of the path, across its whole width, to cut the shields flush with the signal."""
    caps = kdb.Region()
    for end, inner in ((points[0], points[1]), (points[-1], points[-2])):
        x, y = (pdk.to_dbu(v) for v in end)
        dx = (end[0] > inner[0]) - (end[0] < inner[0])
        dy = (end[1] > inner[1]) - (end[1] < inner[1])
        if dx:
            x2 = x + dx * reach
            caps.insert(kdb.Box(min(x, x2), y - reach, max(x, x2), y + reach))
        else:
            y2 = y + dy * reach
            caps.insert(kdb.Box(x - reach, min(y, y2), x + reach, max(y, y2)))
    return caps


def offset_line(points, distance):
    """The path moved sideways by distance (left of travel is positive), corner by corner, in dbu."""
    dbu = [(pdk.to_dbu(x), pdk.to_dbu(y)) for x, y in points]
    normals = []
    for (x1, y1), (x2, y2) in zip(dbu, dbu[1:]):
        ux, uy = (x2 > x1) - (x2 < x1), (y2 > y1) - (y2 < y1)
        normals.append((-uy, ux))
    line = [(dbu[0][0] + distance * normals[0][0], dbu[0][1] + distance * normals[0][1])]
    for index in range(1, len(dbu) - 1):
        (ax, ay), (bx, by) = normals[index - 1], normals[index]
        line.append((dbu[index][0] + distance * (ax + bx), dbu[index][1] + distance * (ay + by)))
    line.append((dbu[-1][0] + distance * normals[-1][0], dbu[-1][1] + distance * normals[-1][1]))
    return line


def via_places(line, pitch, cut, margin):
    """Via centres along a shield wire's centre line: at every corner and end, and evenly between.

    Every leg is split into whole steps of at least cut and at most pitch. margin keeps the end vias inside the
    wire, which ends flush with the signal.
    """
    places = []
    for index, ((x1, y1), (x2, y2)) in enumerate(zip(line, line[1:])):
        ux, uy = (x2 > x1) - (x2 < x1), (y2 > y1) - (y2 < y1)
        start = margin if index == 0 else 0
        stop = margin if index == len(line) - 2 else 0
        length = abs(x2 - x1) + abs(y2 - y1) - start - stop
        steps = max(1, -(-length // pitch))
        if length < cut or length / steps < cut:
            raise DrawError(f"a shield wire leg of {length} nm takes no via step between {cut} and {pitch} nm")
        for step in range(steps + 1):
            if step == 0 and index > 0:
                continue  # the corner is the last via of the leg before
            along = start + step * length / steps
            places.append((snap(x1 + ux * along), snap(y1 + uy * along)))
    return places


def marker_box(points, w):
    """The resistor marker in dbu: the signal's width across, two squares along, mid-way on the longest step."""
    dbu = [(pdk.to_dbu(x), pdk.to_dbu(y)) for x, y in points]
    legs = [(abs(b[0] - a[0]) + abs(b[1] - a[1]), index) for index, (a, b) in enumerate(zip(dbu, dbu[1:]))]
    length, index = max(legs, key=lambda leg: (leg[0], -leg[1]))
    (x1, y1), (x2, y2) = dbu[index], dbu[index + 1]
    ux, uy = (x2 > x1) - (x2 < x1), (y2 > y1) - (y2 < y1)
    width, step = pdk.to_dbu(w), pdk.to_dbu(pdk.GRID_UM)
    along = RESISTOR_SQUARES * width
    start = (length - along) // 2 // step * step
    ax, ay = x1 + ux * start, y1 + uy * start
    bx, by = ax + ux * along, ay + uy * along
    half = width // 2
    if ux:
        return min(ax, bx), y1 - half, max(ax, bx), y1 + half
    return x1 - half, min(ay, by), x1 + half, max(ay, by)


def resistor_line(layer, w):
    model = f"sky130_fd_pr__res_generic_m{layer[-1]}"
    return (f"R0 {SIGNAL[0]} {SIGNAL[1]} {model} W={number(w).replace('p', '.')} "
            f"L={number(RESISTOR_SQUARES * w).replace('p', '.')}")


# DRAWING
def build(layer, w, s, points, shield=None, pitch=None, kit=pdk.KIT):
    pdk.check_kit(kit)
    check_layer(layer)
    shield = shield_minimum(layer) if shield is None else shield
    pitch = pitch_default(layer) if pitch is None else pitch
    check(layer, w, s, points, shield, pitch, kit)
    points = [tuple(point) for point in points]
    name = cell_name(layer, w, s, points, shield, pitch)
    canvas = Canvas(name)
    below, above = neighbours(layer)

    signal = path_region(points, w)
    half = pdk.to_dbu(w) // 2
    gap, wire = pdk.to_dbu(s), pdk.to_dbu(shield)
    outer = grown(signal, gap + wire)
    caps = end_caps(points, 4 * (half + gap + wire))
    shields = (outer - grown(signal, gap)) - caps
    footprint = outer - caps
    for region, key in ((signal, layer), (shields, layer), (footprint, below), (footprint, above)):
        canvas.cell.shapes(canvas.layer(key)).insert(region)
    canvas.box(f"{layer}.res", *marker_box(points, w))

    # vias along both shield wires, down to the plane below and up to the one above
    rows = {}
    for side in (1, -1):
        line = offset_line(points, side * (half + gap + wire // 2))
        for metal in (below, layer):
            cut = CUTS[metal]
            size = pdk.to_dbu(cut.size)
            margin = pdk.to_dbu(max(cut.below, cut.above)) + size // 2
            places = via_places(line, pdk.to_dbu(pitch), size + pdk.to_dbu(cut.space) + pdk.to_dbu(pdk.GRID_UM),
                                margin)
            for x, y in places:
                canvas.box(cut.name, x - size // 2, y - size // 2, x + size // 2, y + size // 2)
            rows.setdefault(cut.name, []).extend(places)

    # pins: the signal's two ends and the shield wire beside the start
    pins = {}
    for net, (end, inner) in zip(SIGNAL, ((points[0], points[1]), (points[-1], points[-2]))):
        x, y = (pdk.to_dbu(v) for v in end)
        dx = (end[0] > inner[0]) - (end[0] < inner[0])
        dy = (end[1] > inner[1]) - (end[1] < inner[1])
        depth = 2 * half
        box = (min(x, x - dx * depth) if dx else x - half, min(y, y - dy * depth) if dy else y - half,
               max(x, x - dx * depth) if dx else x + half, max(y, y - dy * depth) if dy else y + half)
        pins[net] = box
    # the shield pin is a square of the wire's width at its start, wholly on the wire
    x, y = offset_line(points, half + gap + wire // 2)[0]
    dx = (points[1][0] > points[0][0]) - (points[1][0] < points[0][0])
    dy = (points[1][1] > points[0][1]) - (points[1][1] < points[0][1])
    x2, y2 = x + dx * wire, y + dy * wire
    if dx:
        pins[SHIELD] = (min(x, x2), y - wire // 2, max(x, x2), y + wire // 2)
    else:
        pins[SHIELD] = (x - wire // 2, min(y, y2), x + wire // 2, max(y, y2))
    for net, box in pins.items():
        canvas.pin(layer, net, *box)
    if signal.merged().count() != 1 or shields.merged().count() != 2:
        raise DrawError(f"{name}: the path folds onto itself")

    length = sum(abs(b[0] - a[0]) + abs(b[1] - a[1]) for a, b in zip(points, points[1:]))
    data = {
        "cell": name,
        "primitive": PRIMITIVE,
        "kit": pdk.KIT,
        "params": {"layer": layer, "w_um": w, "s_um": s, "shield_um": shield, "via_pitch_um": pitch,
                   "points": [list(point) for point in points]},
        "pattern": "",
        "rows": [],
        "fingers": [],
        "centroids": {},
        "rings": [],
        "pins": {net: {"layer": layer, "box": record.um_box(box)} for net, box in pins.items()},
        "pair_to_ring_um": pdk.PAIR_TO_RING_UM,
        "route": {"layer": layer, "below": below, "above": above, "length_um": round(length, 3),
                  "signal_um": w, "spacing_um": s, "shield_um": shield, "via_pitch_um": pitch,
                  "vias": {cut: len(places) for cut, places in rows.items()}},
    }
    return Cell(name, canvas, subckt(name, list(SIGNAL) + [SHIELD], [resistor_line(layer, w)]), data)
