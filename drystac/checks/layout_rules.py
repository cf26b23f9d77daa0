import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import klayout.db as kdb

from drystac import pdk, record
from drystac.record import RecordError

GRID = pdk.to_dbu(pdk.GRID_UM)
GROUPS = tuple(role for role in record.ROLES if role != "dummy")
LETTERS = {"A": "A", "B": "B", "R": "reference", "O": "output", "r": "reference_cascode", "o": "output_cascode"}
LETTERS.update({role[-1]: role for role in record.OUTPUT_ROLES})  # 1 to 9, outputs of a multi-output mirror
LETTER = {role: letter for letter, role in LETTERS.items()}
PARTNERS = {"A": "pair", "B": "pair", "reference": "mirror", "output": "mirror",
            "reference_cascode": "cascode", "output_cascode": "cascode"}
PARTNERS.update({role: "mirror" for role in record.OUTPUT_ROLES})
APART = ("ABAB",)  # the one pattern that puts its groups a pitch apart by design
STATEMENTS = ("channels", "centroid", "orientation", "dummies", "ring", "spacing")
COMMON_GATE = "common_gate"
COMMON_GATE_STATEMENTS = STATEMENTS + ("ports",)
MIM_STATEMENTS = ("channels", "units", "centroid", "dummies", "routes", "ring", "spacing")
RES_STATEMENTS = ("channels", "segments", "centroid", "dummies", "straps", "ring", "spacing")
ROUTE_STATEMENTS = ("channels", "signal", "shield", "cover", "vias")
CONDUCTORS = ("diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4",
              "via4", "met5", "capm")
DERIVED = ("sd", "head_poly", "plate_via", "metal_via")
CONNECTIONS = (("sd", "licon1"), ("tap", "licon1"), ("head_poly", "licon1"), ("licon1", "li1"), ("li1", "mcon"),
               ("mcon", "met1"), ("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3"),
               ("met3", "metal_via"), ("metal_via", "met4"), ("met4", "via4"), ("via4", "met5"),
               ("capm", "plate_via"), ("plate_via", "met4"))
LABELS = {"li1.label": "li1", "met1.label": "met1", "met2.label": "met2", "met3.label": "met3",
          "met4.label": "met4"}  # the kit gives met5 no label layer that Drystac draws
METALS = ("met1", "met2", "met3", "met4", "met5")
CUTS = {"met1": "via", "met2": "via2", "met3": "via3", "met4": "via4"}  # the cut to the metal above
ROUTE_LAYERS = ("met2", "met3", "met4")
SIGNAL = ("A", "B")
SHIELD = "SH"
DUMMY = "dummy"
SHOWN = 3  # misses printed in full on one line
ENDS = ("top", "bottom")


class InputError(ValueError):
    pass


@dataclass
class Channel:
    box: tuple  # dbu
    rectangular: bool
    gate: str | None
    sides: tuple  # nets of the diffusion on either side, left/right or bottom/top
    vertical: bool  # True when the source and drain lie left and right of the gate
    role: str | None = None
    orientation: str | None = None

    @property
    def centre(self):
        x1, y1, x2, y2 = self.box
        return (x1 + x2) / 2, (y1 + y2) / 2


@dataclass
class Loop:
    hull: tuple
    hole: tuple | None  # None unless hull and hole are both rectangles
    net: str | None
    contacts: list  # centres of the licons on the tap under li1 that reaches met1
    implant: str | None = None  # psdm or nsdm when it covers the whole tap
    well: str = "none"  # whole, part or none of the tap inside n-well
    strapped: tuple = ()  # layers of li1 and met1 that close a loop over the tap


@dataclass
class Plate:
    box: tuple  # capm, dbu
    rectangular: bool
    top: str | None  # net of the capm
    bottom: str | None  # net of the met3 under it
    route: int | None  # how far met4 reaches out of the box, None when none leaves it
    pieces: int  # separate pieces of met4 that leave the box
    vias: int  # via3 outside every capm on those pieces
    capacitor: str | None = None  # a capacitor's name or DUMMY, from the nets
    stub: tuple | None = None  # the met4 that leaves the box, when it is one rectangle

    @property
    def centre(self):
        x1, y1, x2, y2 = self.box
        return (x1 + x2) / 2, (y1 + y2) / 2


@dataclass
class Head:
    net: str | None = None  # of the poly outside the marker
    reach: int = 0  # poly past the marker
    pieces: int = 0  # pieces of met1 that leave the poly end
    strap: tuple | None = None  # that met1, when it is one rectangle
    length: int | None = None  # how far the met1 reaches past the poly end
    width: int | None = None
    landings: list = field(default_factory=list)  # net of the met2 under each via1 on the strap, None for none


@dataclass
class Segment:
    box: tuple  # poly.res marker, dbu
    rectangular: bool
    on_poly: bool  # the marker lies wholly on poly
    strips: int = 0  # poly shapes under the marker
    strip: tuple | None = None  # the poly under the marker, when there is exactly one
    strip_rectangular: bool = False
    heads: dict = field(default_factory=dict)  # top and bottom
    resistor: str | None = None  # a resistor's name or DUMMY, from the nets
    string: int | None = None  # drawn strings of one resistor, numbered left to right by their first segment
    place: int | None = None  # from terminal A along its string
    a_end: str = ""

    @property
    def centre(self):
        x1, y1, x2, y2 = self.box
        return (x1 + x2) / 2, (y1 + y2) / 2


@dataclass
class Facts:
    channels: list
    loops: list
    open_taps: list  # bounding boxes of tap shapes that close no loop
    diffusions: list  # bounding boxes of merged diffusion shapes
    split: dict = None  # label -> number of unconnected nets it names
    plates: tuple = ()  # MIM units, one per capm shape
    segments: tuple = ()  # resistor segments, one per poly.res shape, left to right
    nets: tuple = ()  # every net with its metals, cuts and labels, for routes only
    foreign: tuple = ()  # layers holding shapes that a route does not draw, for routes only
    labels: dict = None  # label text -> the net under each of its labels


@dataclass
class Net:
    name: str
    labels: list  # (text, metal, (x, y)) in dbu
    shapes: dict  # metal or cut -> merged region, via3 included when it lies outside capm

    def on(self, key):
        return self.shapes.get(key, kdb.Region())


@dataclass
class Array:
    patterns: list  # rows of the pattern, top first
    letters: dict  # pattern letter -> capacitor name
    size: tuple  # W and L of a unit in dbu
    asked: list  # [name, units] pairs of the cell's parameters
    centroids: dict  # capacitor name -> the record's centroid in dbu


@dataclass
class Bank:
    pattern: str  # one row, d for a dummy
    letters: dict  # pattern letter -> resistor name
    size: tuple  # W across and L along the strip, dbu
    asked: list  # [name, series, parallel] of the cell's parameters
    dummies: int  # per row end, from the parameters
    centroids: dict  # resistor name -> the record's centroid in dbu


@dataclass
class Line:
    statement: str
    verdict: str  # PASS, FAIL or N/A
    text: str


def um(value):
    return f"{value / 1000:.3f}"


def um_point(point):
    return f"({um(point[0])}, {um(point[1])})"


def um_box(box):
    return "(" + ", ".join(um(v) for v in box) + ")"


def um_area(value):
    return f"{value / 1e6:.4f}"


def um_offset(value):
    return f"{value / 1000:+.3f}"


def shown(misses):
    text = "; ".join(misses[:SHOWN])
    if len(misses) > SHOWN:
        text += f"; and {len(misses) - SHOWN} more"
    return text


# INPUTS
def read_layout(path, cell):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such layout")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: not a readable GDS ({str(error).splitlines()[0]})") from None
    if abs(layout.dbu - pdk.DBU_UM) > 1e-12:
        raise InputError(f"{path}: its database unit is {layout.dbu} um, and Drystac draws at {pdk.DBU_UM} um")
    names = sorted(top.name for top in layout.top_cells())
    if names != [cell]:
        raise InputError(f"{path}: its top cells are {names}, not the record's {cell}")
    top = layout.top_cell()
    known = set(pdk.LAYERS.values())
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in known and not top.begin_shapes_rec(index).at_end():
            raise InputError(f"{path}: layer {info.layer}/{info.datatype} is not a layer Drystac draws")
    if all(top.begin_shapes_rec(index).at_end() for index in layout.layer_indexes()):
        raise InputError(f"{path}: the layout holds no shape")
    return layout, top


def read_record(path):
    try:
        return record.load(path)
    except RecordError as error:
        raise InputError(str(error)) from None


def pattern_rows(pattern):
    """'ABBA/BAAB' -> ['ABBA', 'BAAB'], top row first; each row repeats to the length of its GDS row."""
    if pattern == "":
        return []
    rows = pattern.split("/")
    if any(not row or set(row) - set(LETTERS) for row in rows):
        raise InputError(f"pattern {pattern!r} is not rows of the letters {' '.join(LETTERS)} split by /")
    return rows


def unit_size(data):
    """Fingers in one slot of the pattern: 1 for the pairs, the unit's fingers for a mirror."""
    size = data.get("unit_fingers", 1)
    if not isinstance(size, int) or isinstance(size, bool) or size < 1:
        raise InputError(f"the record's unit_fingers is {size!r}, not a whole number from 1")
    return size


def group_nets(data):
    """Gate, source and drain net of each matched group, as the record names them."""
    found = {}
    for finger in data["fingers"]:
        if finger["role"] != "dummy":
            found.setdefault(finger["role"], set()).add((finger["gate"], finger["source"], finger["drain"]))
    for role, nets in found.items():
        if len(nets) != 1:
            raise InputError(f"the record gives group {role} more than one set of nets: {sorted(nets)}")
    return {role: nets.pop() for role, nets in found.items()}


def is_array(data):
    return "mim_units" in data


def size_um(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0


def whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def array_rows(pattern):
    """'ddd/dAd/ddd' -> ['ddd', 'dAd', 'ddd'], top row first; d is a dummy, upper-case letters the capacitors."""
    rows = pattern.split("/")
    if any(not row or any(not ("A" <= letter <= "Z" or letter == "d") for letter in row) for row in rows) or \
            len({len(row) for row in rows}) != 1:
        raise InputError(f"pattern {pattern!r} is not rows of equal length of d and capacitor letters split by /")
    return rows


def array_claims(data):
    """What a MIM array's record claims, with every field the check reads held to its type."""
    params = data["params"]
    size = [params.get(key) for key in ("w_um", "l_um")]
    if not all(size_um(value) for value in size):
        raise InputError(f"the record's params give W {size[0]!r} and L {size[1]!r}, not two sizes in um")
    asked = params.get("capacitors")
    if not isinstance(asked, list) or not all(
            isinstance(entry, list) and len(entry) == 2 and isinstance(entry[0], str) and whole(entry[1])
            and entry[1] >= 1 for entry in asked):
        raise InputError(f"the record's params give the capacitors {asked!r}, not [name, units] pairs")
    letters = {}
    for capacitor in data["capacitors"]:
        letter = capacitor["letter"]
        if len(letter) != 1 or not "A" <= letter <= "Z" or letter in letters:
            raise InputError(f"capacitor {capacitor['name']} has the letter {letter!r}, not an upper-case "
                             "letter of its own")
        letters[letter] = capacitor["name"]
    if not math.isfinite(data["route_um"]):
        raise InputError(f"the record's route_um is {data['route_um']!r}, not a length in um")
    for index, unit in enumerate(data["mim_units"]):
        if not is_point(unit["centre"]):
            raise InputError(f"MIM unit {index} has the centre {unit['centre']!r}, not two numbers in um")
        if not all(math.isfinite(value) for value in unit["box"] + [unit["route_um"]]):
            raise InputError(f"MIM unit {index} has the box {unit['box']!r} and route {unit['route_um']!r}, "
                             "not finite numbers in um")
    for name, point in data["centroids"].items():
        if not is_point(point):
            raise InputError(f"the record's centroid of {name} is {point!r}, not two numbers in um")
    centroids = {name: dbu_point(point) for name, point in data["centroids"].items()}
    return Array(array_rows(data["pattern"]), letters, tuple(pdk.to_dbu(v) for v in size), asked, centroids)


def is_resistors(data):
    return data["primitive"] == "res_array" or "segments" in data


def res_claims(data):
    """What a resistor array's record claims, with every field the check reads held to its type."""
    params = data["params"]
    size = [params.get(key) for key in ("w_um", "l_um")]
    if not all(size_um(value) for value in size):
        raise InputError(f"the record's params give W {size[0]!r} and L {size[1]!r}, not two sizes in um")
    asked = params.get("resistors")
    if not isinstance(asked, list) or not all(
            isinstance(entry, list) and len(entry) in (2, 3) and isinstance(entry[0], str)
            and all(whole(count) and count >= 1 for count in entry[1:]) for entry in asked):
        raise InputError(f"the record's params give the resistors {asked!r}, not [name, series] or "
                         "[name, series, parallel] lists")
    dummies = params.get("dummies")
    if not whole(dummies) or dummies < 1:
        raise InputError(f"the record's params give {dummies!r} dummies, not a whole number from 1")
    letters = {}
    for resistor in data["resistors"]:
        letter = resistor["letter"]
        if len(letter) != 1 or not "A" <= letter <= "Z" or letter in letters:
            raise InputError(f"resistor {resistor['name']} has the letter {letter!r}, not an upper-case "
                             "letter of its own")
        letters[letter] = resistor["name"]
    pattern = data["pattern"]
    if not pattern or any(not ("A" <= letter <= "Z" or letter == "d") for letter in pattern):
        raise InputError(f"pattern {pattern!r} is not one row of d and resistor letters")
    for index, segment in enumerate(data["segments"]):
        if not is_point(segment["centre"]):
            raise InputError(f"resistor segment {index} has the centre {segment['centre']!r}, not two numbers in um")
    for name, point in data["centroids"].items():
        if not is_point(point):
            raise InputError(f"the record's centroid of {name} is {point!r}, not two numbers in um")
    centroids = {name: dbu_point(point) for name, point in data["centroids"].items()}
    asked = [[entry[0], entry[1], entry[2] if len(entry) == 3 else 1] for entry in asked]
    return Bank(pattern, letters, tuple(pdk.to_dbu(v) for v in size), asked, dummies, centroids)


@dataclass
class Route:
    layer: str
    below: str
    above: str
    points: list  # dbu
    width: int  # signal, dbu
    spacing: int
    shield: int  # shield wire width
    pitch: int
    length: int  # the record's length_um
    vias: dict  # cut -> count
    asked: dict  # the cell's parameters: layer, width, spacing, shield and pitch


def is_route(data):
    return data["primitive"] == "shielded_route" or "route" in data


def route_claims(data):
    """What a shielded route's record claims, with every field the check reads held to its type."""
    route, params = data.get("route"), data["params"]
    keys = ("layer", "below", "above", "length_um", "signal_um", "spacing_um", "shield_um", "via_pitch_um", "vias")
    if not isinstance(route, dict) or any(key not in route for key in keys):
        raise InputError(f"the record's route is {route!r}, not an object with {', '.join(keys)}")
    sizes = {key: route[key] for key in keys[3:8]}
    sizes.update({f"params {key}": params.get(key) for key in ("w_um", "s_um", "shield_um", "via_pitch_um")})
    for key, value in sizes.items():
        if not size_um(value) or not math.isfinite(value):
            raise InputError(f"the record's {key} is {value!r}, not a length in um above zero")
    vias = route["vias"]
    if not isinstance(vias, dict) or not all(whole(count) and count >= 0 for count in vias.values()):
        raise InputError(f"the record's route vias are {vias!r}, not counts by cut")
    layer = route["layer"]
    if layer not in ROUTE_LAYERS:
        raise InputError(f"the record's route is on {layer!r}, and a route runs on {', '.join(ROUTE_LAYERS)}")
    if params.get("layer") != layer:
        raise InputError(f"the record's route is on {layer}, its cell's parameters on {params.get('layer')!r}")
    index = METALS.index(layer)
    if (route["below"], route["above"]) != METALS[index - 1:index + 2:2]:
        raise InputError(f"the record puts {route['below']!r} below and {route['above']!r} above {layer}, "
                         f"the stack gives {METALS[index - 1]} and {METALS[index + 1]}")
    points = params.get("points")
    if not isinstance(points, list) or len(points) < 2 or not all(is_point(point) for point in points):
        raise InputError(f"the record's points are {points!r}, not a path of two or more points in um")
    points = [tuple(pdk.to_dbu(v) for v in point) for point in points]
    steps = [(second[0] - first[0], second[1] - first[1]) for first, second in zip(points, points[1:])]
    if any((dx == 0) == (dy == 0) for dx, dy in steps) or any(
            (a[0] == 0) == (b[0] == 0) for a, b in zip(steps, steps[1:])):
        raise InputError(f"the record's points {params['points']} are not a Manhattan path that turns by 90 "
                         "degrees at every point")
    asked = {"layer": layer, "width": pdk.to_dbu(params["w_um"]), "spacing": pdk.to_dbu(params["s_um"]),
             "shield": pdk.to_dbu(params["shield_um"]), "pitch": pdk.to_dbu(params["via_pitch_um"])}
    return Route(layer, route["below"], route["above"], points, pdk.to_dbu(route["signal_um"]),
                 pdk.to_dbu(route["spacing_um"]), pdk.to_dbu(route["shield_um"]), pdk.to_dbu(route["via_pitch_um"]),
                 pdk.to_dbu(route["length_um"]), dict(vias), asked)


def is_point(value):
    """Two finite numbers; a NaN would compare as within every tolerance."""
    return isinstance(value, list) and len(value) == 2 and all(
        isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) for v in value)


def dbu_box(box):
    return tuple(pdk.to_dbu(v) for v in box)


def dbu_point(point):
    """A point in um from the record, in dbu; kept to 0.001 dbu so that 0.005 um reads as exactly one grid step."""
    return tuple(round(v / pdk.DBU_UM, 3) for v in point)


# GDS FACTS
def extract(layout, top, nets=False):
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = {key: l2n.make_layer(layout.layer(*pdk.LAYERS[key]), key) for key in CONDUCTORS + ("poly.res",)}
    layers["sd"] = layers["diff"] - layers["poly"]

    # Poly under poly.res is a resistor body, so only the heads outside the marker join a net.
    layers["head_poly"] = layers["poly"] - layers["poly.res"]

    # A via3 on capm reaches the top plate and never the met3 of the bottom plate under it.
    layers["plate_via"] = layers["via3"] & layers["capm"]
    layers["metal_via"] = layers["via3"] - layers["capm"]
    for key in DERIVED:
        l2n.register(layers[key], key)
    for key in CONDUCTORS + DERIVED:
        if key not in ("diff", "poly", "via3"):
            l2n.connect(layers[key])
    for lower, upper in CONNECTIONS:
        l2n.connect(layers[lower], layers[upper])
    texts = {}
    for text, metal in LABELS.items():
        texts[metal] = l2n.make_text_layer(layout.layer(*pdk.LAYERS[text]), text)
        l2n.connect(layers[metal], texts[metal])
    l2n.extract_netlist()

    # A label on two unconnected pieces names two nets, so each piece gets its own name.
    pieces = {}
    for found in l2n.netlist().circuit_by_name(top.name).each_net():
        pieces.setdefault(found.expanded_name(), []).append(found.cluster_id)
    names = {}
    for name, clusters in pieces.items():
        for number, cluster in enumerate(sorted(clusters), 1):
            names[cluster] = name if len(clusters) == 1 else f"{name}#{number}"
    split = {name: len(clusters) for name, clusters in pieces.items() if len(clusters) > 1 and name[0] != "$"}

    def region(key):
        return kdb.Region(top.begin_shapes_rec(layout.layer(*pdk.LAYERS[key]))).merged()

    def net(layer, x, y):
        found = l2n.probe_net(layers[layer], kdb.DPoint(x * pdk.DBU_UM, y * pdk.DBU_UM))
        return names.get(found.cluster_id, found.expanded_name()) if found is not None else None

    channels = []
    for polygon in (region("poly") & region("diff")).merged().each():
        box = polygon.bbox()
        x1, y1, x2, y2 = box.left, box.bottom, box.right, box.top
        xc, yc = (x1 + x2) // 2, (y1 + y2) // 2
        sides = (net("sd", x1 - 1, yc), net("sd", x2 + 1, yc))
        vertical = True
        if sides == (None, None):
            sides = (net("sd", xc, y1 - 1), net("sd", xc, y2 + 1))
            vertical = False
        channels.append(Channel((x1, y1, x2, y2), polygon.is_box(), net("head_poly", xc, yc), sides, vertical))

    loops, open_taps = [], []
    licons = region("licon1")
    linked = region("li1").interacting(region("mcon").inside(region("met1")))
    implants = {key: region(key) for key in ("psdm", "nsdm", "nwell")}
    straps = {key: region(key) for key in ("li1", "met1")}
    for polygon in region("tap").each():
        box = polygon.bbox()
        hull = (box.left, box.bottom, box.right, box.top)
        if polygon.holes() != 1:
            open_taps.append(hull)
            continue
        hole = None
        if polygon.num_points_hull() == 4 and polygon.num_points_hole(0) == 4:
            points = list(polygon.each_point_hole(0))
            hole = (min(p.x for p in points), min(p.y for p in points),
                    max(p.x for p in points), max(p.y for p in points))
        inner = polygon.decompose_trapezoids()[0].bbox().center()
        probe = net("tap", inner.x, inner.y)
        shape = kdb.Region(polygon)
        contacts = [(c.bbox().center().x, c.bbox().center().y) for c in licons.inside(shape).inside(linked).each()]
        implant = next((key for key in ("psdm", "nsdm") if (shape - implants[key]).is_empty()), None)
        well = "whole" if (shape - implants["nwell"]).is_empty() else \
            "part" if not (shape & implants["nwell"]).is_empty() else "none"
        strapped = tuple(key for key in ("li1", "met1") if closed(straps[key] & shape))
        loops.append(Loop(hull, hole, probe, sorted(contacts), implant, well, strapped))

    diffusions = [(b.left, b.bottom, b.right, b.top) for b in (p.bbox() for p in region("diff").each())]

    labels = {}
    for text_layer, metal in LABELS.items():
        shapes = top.begin_shapes_rec(layout.layer(*pdk.LAYERS[text_layer]))
        while not shapes.at_end():
            if shapes.shape().is_text():
                text = shapes.shape().text.transformed(shapes.trans())
                labels.setdefault(text.string, []).append(net(metal, text.x, text.y))
            shapes.next()

    # MIM units and the met4 stubs that leave them
    plates = []
    capm = region("capm")
    stubs = region("met4") - capm
    free_vias = region("via3").outside(capm)
    for polygon in capm.each():
        box = polygon.bbox()
        inner = polygon.decompose_trapezoids()[0].bbox().center()
        stub = stubs.interacting(kdb.Region(polygon))
        pieces = list(stub.each())
        reach = [max(box.bottom - b.bottom, b.top - box.top, box.left - b.left, b.right - box.right)
                 for b in (piece.bbox() for piece in pieces)]
        shape = None
        if len(pieces) == 1 and pieces[0].is_box():
            piece = pieces[0].bbox()
            shape = (piece.left, piece.bottom, piece.right, piece.top)
        plates.append(Plate((box.left, box.bottom, box.right, box.top), polygon.is_box(),
                            net("capm", inner.x, inner.y), net("met3", inner.x, inner.y),
                            max(reach) if reach else None, len(reach), free_vias.interacting(stub).count(),
                            stub=shape))
    plates.sort(key=lambda plate: (-plate.box[3], plate.box[0]))

    # resistor segments, their heads and the met1 straps that leave them
    segments = []
    poly = region("poly")
    loose = region("met1") - poly
    vias = region("via")
    for polygon in region("poly.res").each():
        segments.append(read_segment(polygon, poly, loose, vias, net))
    segments.sort(key=lambda segment: (segment.box[0], -segment.box[3]))
    facts = Facts(channels, loops, open_taps, diffusions, split, plates, segments, labels=labels)
    if nets:
        facts.nets = route_nets(l2n, layers, texts, names, top)
        facts.foreign = tuple(key for key, value in pdk.LAYERS.items()
                              if key.split(".")[0] not in METALS + tuple(CUTS.values())
                              and not top.begin_shapes_rec(layout.layer(*value)).at_end())
    return facts


def route_nets(l2n, layers, texts, names, top):
    """Every extracted net with its shapes on the metals and cuts and the labels that name it."""
    keys = {key: layers[key] for key in METALS + tuple(CUTS.values()) if key != "via3"}
    keys["via3"] = layers["metal_via"]
    found = []
    for net in l2n.netlist().circuit_by_name(top.name).each_net():
        shapes = {}
        for key, region in keys.items():
            drawn = l2n.shapes_of_net(net, region, True).merged()
            if not drawn.is_empty():
                shapes[key] = drawn
        labels = []
        for metal, text_layer in texts.items():
            for text in l2n.texts_of_net(net, l2n.layer_of(text_layer), True).each():
                labels.append((text.string, metal, (text.x, text.y)))
        if shapes or labels:
            found.append(Net(names.get(net.cluster_id, net.expanded_name()), sorted(labels), shapes))
    return tuple(found)


def read_segment(polygon, poly, loose, vias, net):
    """A poly.res marker with the poly strip under it, the net of each head and the met1 strap off each end."""
    box = polygon.bbox()
    marker = kdb.Region(polygon)
    strips = list(poly.interacting(marker).each())
    segment = Segment((box.left, box.bottom, box.right, box.top), polygon.is_box(), (marker - poly).is_empty(),
                      len(strips))
    if len(strips) != 1:
        return segment
    strip = strips[0].bbox()
    segment.strip = (strip.left, strip.bottom, strip.right, strip.top)
    segment.strip_rectangular = strips[0].is_box()
    xc = (box.left + box.right) // 2
    for end, inner, outer, sign in (("top", box.top, strip.top, 1), ("bottom", box.bottom, strip.bottom, -1)):
        head = Head(reach=sign * (outer - inner))
        if head.reach > 0:
            head.net = net("head_poly", xc, (inner + outer) // 2)

        # The strap is the met1 that touches the poly end from outside, across the strip's width.
        edge = kdb.Region(kdb.Box(strip.left, outer, strip.right, outer + sign))
        pieces = list(loose.interacting(edge).each())
        head.pieces = len(pieces)
        if pieces:
            reach = [piece.bbox().top - outer if sign > 0 else outer - piece.bbox().bottom for piece in pieces]
            head.length = max(reach)
        if len(pieces) == 1:
            piece = pieces[0].bbox()
            head.width = piece.width()
            if pieces[0].is_box():
                head.strap = (piece.left, piece.bottom, piece.right, piece.top)
            for via in vias.overlapping(kdb.Region(pieces[0])).each():
                centre = via.bbox().center()
                head.landings.append(net("met2", centre.x, centre.y))
        segment.heads[end] = head
    return segment


def closed(strap):
    """True when the strap, cut to the tap loop, still runs all round it."""
    return any(polygon.holes() for polygon in strap.merged().each())


def labelled(net):
    return net is not None and not net.startswith("$")


def classify(channels, groups, inner=()):
    """Name each channel's group and orientation from its nets: a dummy has all three on one net.

    A net in inner is no port and carries no label, so it binds to the first unlabelled net that fits, and
    from then on to that net alone. Returns the binding.
    """
    bound = {}
    for channel in channels:
        first, second = channel.sides
        names = ("source_left", "source_right") if channel.vertical else ("source_bottom", "source_top")
        channel.role = channel.orientation = None
        if channel.gate is not None and channel.gate == first == second:
            channel.role, channel.orientation = "dummy", "shorted"
            continue
        for role, (gate, source, drain) in groups.items():
            if source == drain or channel.gate != gate:
                continue
            for left, right, orientation in ((source, drain, names[0]), (drain, source, names[1])):
                trial = dict(bound)
                fits = True
                for recorded, drawn in ((left, first), (right, second)):
                    if recorded in inner and not labelled(drawn) and drawn is not None:
                        if trial.get(recorded, drawn) != drawn or any(
                                other != recorded and net == drawn for other, net in trial.items()):
                            fits = False
                        trial[recorded] = drawn
                    elif recorded != drawn:
                        fits = False
                if fits:
                    channel.role, channel.orientation = role, orientation
                    bound = trial
                    break
            if channel.role is not None:
                break
    return bound


def rows_of(channels):
    """Channels whose spans in y overlap form one row; rows top first, each sorted by x."""
    rows = []
    for channel in sorted(channels, key=lambda c: -c.box[3]):
        if rows and channel.box[3] > rows[-1][0]:
            rows[-1][1].append(channel)
            rows[-1][0] = min(rows[-1][0], channel.box[1])
        else:
            rows.append([channel.box[1], [channel]])
    return [sorted(row, key=lambda c: c.box[0]) for _, row in rows]


# MEASURES
def expand(row_pattern, count):
    return (row_pattern * (count // len(row_pattern) + 1))[:count]


def centroids(rows, patterns):
    """rows: top first, lists of (x, y, group) of matched fingers; patterns: one string per row.

    Returns {group: (actual, expected)}. Slot i of a row with N fingers is expected at
    x_first + i (x_last - x_first) / (N - 1), and a group's expected centroid is the mean of its slots.
    """
    if len(rows) != len(patterns):
        raise InputError(f"the pattern gives {len(patterns)} rows and the GDS has {len(rows)} rows of fingers")
    actual, expected = {}, {}
    for row, pattern in zip(rows, patterns):
        row = sorted(row)
        slots = expand(pattern, len(row))
        first, last = row[0][0], row[-1][0]
        pitch = (last - first) / (len(row) - 1) if len(row) > 1 else 0
        y = sum(point[1] for point in row) / len(row)
        for index, (group, point) in enumerate(zip(slots, row)):
            expected.setdefault(group, []).append((first + index * pitch, y))
            actual.setdefault(point[2], []).append(point[:2])
    result = {}
    for group in sorted(set(actual) | set(expected)):
        if group not in actual or group not in expected or len(actual[group]) != len(expected[group]):
            raise InputError(f"group {group} has {len(actual.get(group, []))} fingers where its pattern gives "
                             f"{len(expected.get(group, []))}")
        result[group] = tuple(mean(actual[group])), tuple(mean(expected[group]))
    return result


def mean(points):
    return sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points)


def centroid_error(actual, expected):
    return max(abs(actual[0] - expected[0]), abs(actual[1] - expected[1]))


def worst(errors):
    """The key of the greatest value; the first such key on a tie."""
    return max(errors, key=lambda key: errors[key])


def pattern_offsets(patterns, counts):
    """Each group's centroid in slot pitches from the centre of all slots, from the pattern alone."""
    slots = {}
    for pattern, count in zip(patterns, counts):
        for index, group in enumerate(expand(pattern, count)):
            slots.setdefault(group, []).append(index - (count - 1) / 2)
    return {group: sum(values) / len(values) for group, values in sorted(slots.items())}


def name_plates(plates, names):
    """A plate whose two plates share a net is a dummy; any other is the capacitor its top net names."""
    for plate in plates:
        plate.capacitor = None
        if plate.top is not None and plate.top == plate.bottom:
            plate.capacitor = DUMMY
        elif plate.top in names:
            plate.capacitor = plate.top


def bands(plates, axis):
    """Plates whose spans overlap on one axis (0 for x, 1 for y) share a band; bands in rising order."""
    found = []
    for plate in sorted(plates, key=lambda p: p.box[axis]):
        if found and plate.box[axis] < found[-1][0]:
            found[-1][0] = max(found[-1][0], plate.box[axis + 2])
            found[-1][1].append(plate)
        else:
            found.append([plate.box[axis + 2], [plate]])
    return [members for _, members in found]


def grid_places(plates):
    """Rows (top first) and columns of the drawn units; returns (rows, cols, {id(plate): (row, col)})."""
    rows = bands(plates, 1)[::-1]
    cols = bands(plates, 0)
    where = {}
    for index, members in enumerate(rows):
        for plate in members:
            where[id(plate)] = (index,)
    for index, members in enumerate(cols):
        for plate in members:
            where[id(plate)] += (index,)
    return len(rows), len(cols), where


def plate_grid(plates):
    """Rows (top first) and columns of the drawn units; returns (rows, cols, {(row, col): plate}, misses)."""
    count_rows, count_cols, where = grid_places(plates)
    slots, misses = {}, []
    for plate in plates:
        slot = where[id(plate)]
        if slot in slots:
            misses.append(f"units at {um_point(slots[slot].centre)} and {um_point(plate.centre)} share "
                          f"row {slot[0]} column {slot[1]} of the grid")
        slots.setdefault(slot, plate)
    return count_rows, count_cols, slots, misses


def array_offsets(patterns):
    """Each capacitor's centroid from the pattern alone, in pitches (columns, rows) from the centre of all slots."""
    count_rows, count_cols = len(patterns), len(patterns[0])
    slots = {}
    for row, pattern in enumerate(patterns):
        for col, letter in enumerate(pattern):
            if letter != "d":
                slots.setdefault(letter, []).append((col - (count_cols - 1) / 2, (count_rows - 1) / 2 - row))
    return {letter: mean(points) for letter, points in sorted(slots.items())}


def slot_places(count_rows, count_cols, slots):
    """Where the drawn grid puts each slot: evenly between its first and last column, and its top and bottom row.

    Each of these outer columns and rows stands at the mean of its units' centres.
    """
    def line(axis, index):
        values = [plate.centre[axis] for slot, plate in slots.items() if slot[1 - axis] == index]
        return sum(values) / len(values)

    left, right = line(0, 0), line(0, count_cols - 1)
    top, bottom = line(1, 0), line(1, count_rows - 1)
    step_x = (right - left) / (count_cols - 1) if count_cols > 1 else 0
    step_y = (bottom - top) / (count_rows - 1) if count_rows > 1 else 0
    return {(row, col): (left + col * step_x, top + row * step_y)
            for row in range(count_rows) for col in range(count_cols)}


def contact_gaps(hull, hole, contacts):
    """Gaps between neighbouring contacts along the centre line of a rectangular ring, in dbu."""
    x1 = (hull[0] + hole[0]) / 2
    y1 = (hull[1] + hole[1]) / 2
    x2 = (hull[2] + hole[2]) / 2
    y2 = (hull[3] + hole[3]) / 2
    width, height = x2 - x1, y2 - y1
    perimeter = 2 * (width + height)
    if not contacts:
        return [perimeter]
    places = []
    for x, y in contacts:
        distance = {"bottom": abs(y - y1), "right": abs(x - x2), "top": abs(y - y2), "left": abs(x - x1)}
        side = min(distance, key=distance.get)
        if side == "bottom":
            places.append(min(max(x - x1, 0), width))
        elif side == "right":
            places.append(width + min(max(y - y1, 0), height))
        elif side == "top":
            places.append(width + height + min(max(x2 - x, 0), width))
        else:
            places.append(2 * width + height + min(max(y2 - y, 0), height))
    places.sort()
    gaps = [b - a for a, b in zip(places, places[1:])]
    gaps.append(perimeter - places[-1] + places[0])
    return gaps


def spacings(hole, diffusions):
    """Distance of each diffusion to the inner edge of a rectangular ring; below zero where it reaches the tap."""
    result = []
    for x1, y1, x2, y2 in diffusions:
        result.append(min(x1 - hole[0], hole[2] - x2, y1 - hole[1], hole[3] - y2))
    return result


def inside(box, outer):
    return outer[0] <= box[0] and outer[1] <= box[1] and box[2] <= outer[2] and box[3] <= outer[3]


def overlaps(box, outer):
    return box[0] <= outer[2] and outer[0] <= box[2] and box[1] <= outer[3] and outer[1] <= box[3]


# STATEMENTS
def channel_size(channel):
    """(W, L) of a channel: L runs from source to drain."""
    x1, y1, x2, y2 = channel.box
    return (y2 - y1, x2 - x1) if channel.vertical else (x2 - x1, y2 - y1)


def drawn_size(params):
    """(W, L) in dbu that the cell's parameters give its fingers, or None for a cell without them."""
    values = [params.get(key) for key in ("w_um", "l_um")]
    if not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in values):
        return None
    return tuple(pdk.to_dbu(v) for v in values)


def check_channels(facts, data):
    listed = {tuple(pdk.to_dbu(v) for v in finger["box"]): finger for finger in data["fingers"]}
    found = {channel.box: channel for channel in facts.channels}
    size = drawn_size(data["params"]) if facts.channels else None
    misses = [f"label {name} names {count} unconnected nets" for name, count in sorted((facts.split or {}).items())]
    for channel in facts.channels:
        if not channel.rectangular:
            misses.append(f"channel in {um_box(channel.box)} is not a rectangle")
        if size is not None and channel_size(channel) != size:
            w, l = channel_size(channel)
            misses.append(f"channel {um_box(channel.box)} is W {um(w)} by L {um(l)} um, the cell's parameters "
                          f"give W {um(size[0])} by L {um(size[1])} um")
        if channel.box not in listed:
            misses.append(f"channel {um_box(channel.box)} (gate {channel.gate}) is not in the record")
        elif channel.role is None:
            misses.append(f"channel {um_box(channel.box)} has gate {channel.gate} between {channel.sides[0]} and "
                          f"{channel.sides[1]}, which no group of the record carries")
        else:
            finger = listed[channel.box]
            if (finger["role"], finger["orientation"]) != (channel.role, channel.orientation) or \
                    finger["gate"] != channel.gate:
                misses.append(f"channel {um_box(channel.box)} is {channel.role} {channel.orientation} on gate "
                              f"{channel.gate}, the record says {finger['role']} {finger['orientation']} "
                              f"on gate {finger['gate']}")
    for box, finger in listed.items():
        if box not in found:
            misses.append(f"recorded {finger['role']} finger {um_box(box)} has no channel")
    count = f"{len(facts.channels)} channels, {len(listed)} recorded"
    if misses:
        return Line("channels", "FAIL", f"{count}: {shown(misses)}")
    return Line("channels", "PASS", f"{count}, each with the record's group, nets, orientation and size")


def slot_rows(facts, size):
    """Matched channels by row, top first, cut into slots of size fingers left to right; misses for broken slots."""
    rows = rows_of([c for c in facts.channels if c.role in GROUPS])
    slots, misses = [], []
    for index, row in enumerate(rows):
        cut = [row[start:start + size] for start in range(0, len(row), size)]
        for number, slot in enumerate(cut):
            roles = sorted({c.role for c in slot})
            if len(slot) != size or len(roles) != 1:
                misses.append(f"row {index} slot {number} holds {len(slot)} fingers of {', '.join(roles)}, "
                              f"not one unit of {size}")
        slots.append(cut)
    return rows, slots, misses


def partner_pairs(letters):
    letters = sorted(letters)
    return [(a, b) for i, a in enumerate(letters) for b in letters[i + 1:]
            if PARTNERS[LETTERS[a]] == PARTNERS[LETTERS[b]]]


def difference(first, second):
    return first[0] - second[0], first[1] - second[1]


def check_centroid(facts, data, patterns, groups):
    letters = {letter for row in patterns for letter in row}
    if {LETTERS[letter] for letter in letters} != set(groups):
        return Line("centroid", "FAIL", f"pattern {data['pattern']!r} names the groups "
                                        f"{', '.join(sorted(LETTERS[letter] for letter in letters))}, "
                                        f"the record's fingers {', '.join(sorted(groups))}")
    size = unit_size(data)
    rows, slots, misses = slot_rows(facts, size)
    for index, (row, pattern) in enumerate(zip(rows, patterns)):
        drawn = "".join(LETTER[c.role] for c in row)
        wanted = expand("".join(letter * size for letter in pattern), len(row))
        if drawn != wanted:
            misses.append(f"row {index} is drawn {drawn} where its pattern gives {wanted}")
    misses += unit_counts(slots, data)
    points = [[(*mean([c.centre for c in slot]), LETTER[slot[0].role]) for slot in row if slot] for row in slots]
    try:
        found = centroids(points, patterns)
    except InputError as error:
        return Line("centroid", "FAIL", shown(misses + [str(error)]))
    errors = {group: centroid_error(*pair) for group, pair in found.items()}
    group = worst(errors)
    offsets = pattern_offsets(patterns, [len(row) for row in slots])
    where = ", ".join(f"{g} {offsets[g]:+.2f}" for g in offsets)
    actual, expected = found[group]
    text = (f"worst {group} at {um_point(actual)} um against {um_point(expected)} um, "
            f"{um(errors[group])} um off; pattern {data['pattern']} puts {where} pitch from the centre")
    if errors[group] > GRID:
        misses.insert(0, text)

    # partners: together unless the pattern sets them apart, and drawn as far apart as it says
    spans = {}
    for first, second in partner_pairs(found):
        drawn = difference(found[first][0], found[second][0])
        meant = difference(found[first][1], found[second][1])
        if data["pattern"] not in APART and max(abs(v) for v in meant) > GRID:
            misses.append(f"pattern {data['pattern']} puts {first} and {second} {um_point(meant)} um apart, "
                          "and only ABAB may part its groups")
        spans[(first, second)] = max(abs(drawn[0] - meant[0]), abs(drawn[1] - meant[1]))
    if spans:
        pair = worst(spans)
        text += f"; {pair[0]} to {pair[1]} {um(spans[pair])} um from the pattern's offset"
        if spans[pair] > GRID:
            misses.append(f"{pair[0]} and {pair[1]} lie {um(spans[pair])} um off the offset their pattern gives")
    if misses:
        return Line("centroid", "FAIL", shown(misses))
    return Line("centroid", "PASS", text)


def unit_counts(slots, data):
    """Units of each group in the GDS against the record's count and the ratio it was built for."""
    claimed = data.get("units_per_device")
    if claimed is None:
        return []
    found = {}
    for row in slots:
        for slot in row:
            if slot:
                found[slot[0].role] = found.get(slot[0].role, 0) + 1
    misses = []
    for role, count in sorted(found.items()):
        if claimed.get(role) != count:
            misses.append(f"the GDS has {count} {role} units, the record claims {claimed.get(role)}")
    ratio = data["params"].get("ratio")
    factor = 2 if data.get("doubled") else 1
    if isinstance(ratio, list) and len(ratio) >= 2:
        roles = ("reference", "output") if len(ratio) == 2 else ("reference",) + record.OUTPUT_ROLES
        for role, share in zip(roles, ratio):
            if role in found and found[role] != factor * share:
                misses.append(f"{found[role]} {role} units for a ratio of {':'.join(str(n) for n in ratio)}"
                              f"{' doubled' if factor == 2 else ''}, which gives {factor * share}")
    return misses


def check_orientation(facts, data=None):
    data = data or {}
    counts = {}
    for channel in facts.channels:
        if channel.role in GROUPS:
            tally = counts.setdefault(channel.role, {})
            tally[channel.orientation] = tally.get(channel.orientation, 0) + 1
    if not counts:
        return Line("orientation", "FAIL", "the GDS holds no matched finger")
    text = "; ".join(f"{group} " + ", ".join(f"{n} {o}" for o, n in sorted(tally.items()))
                     for group, tally in sorted(counts.items()))
    misses = []
    for first, second in partner_pairs(LETTER[role] for role in counts):
        one, other = counts[LETTERS[first]], counts[LETTERS[second]]
        shares = [{o: n * sum(other.values()) for o, n in one.items()},
                  {o: n * sum(one.values()) for o, n in other.items()}]
        if shares[0] != shares[1]:
            misses.append(f"{LETTERS[first]} and {LETTERS[second]} differ in their share of each orientation")
    if "units" in data:
        size = unit_size(data)
        sequences = {}
        for row in slot_rows(facts, size)[1]:
            for slot in row:
                if slot:
                    sequence = tuple(c.orientation for c in slot)
                    sequences.setdefault(PARTNERS[slot[0].role], set()).add(sequence)
        for partners, found in sorted(sequences.items()):
            if len(found) > 1:
                misses.append(f"the {partners} units are drawn in {len(found)} orientations: "
                              + " and ".join(" ".join(sequence) for sequence in sorted(found)))
    if misses:
        return Line("orientation", "FAIL", f"{text}: {shown(misses)}")
    return Line("orientation", "PASS", text)


def check_dummies(facts, data, rings):
    misses = []
    rows = rows_of([c for c in facts.channels if c.role is not None])
    for index, row in enumerate(rows):
        if not any(c.role in GROUPS for c in row):
            continue
        for end, channel in (("left", row[0]), ("right", row[-1])):
            if channel.role != "dummy":
                misses.append(f"row {index} ends on the {end} in {channel.role} at {um_box(channel.box)}")
    found = {c.box for c in facts.channels if c.role == "dummy"}
    recorded = [tuple(pdk.to_dbu(v) for v in f["box"]) for f in data["fingers"] if f["role"] == "dummy"]
    for box in recorded:
        if box not in found:
            misses.append(f"recorded dummy {um_box(box)} is not a shorted channel in the GDS")
    nets = {c.gate for c in facts.channels if c.role == "dummy"}
    ring_nets = {loop.net for _, loop in rings if loop is not None}
    if nets - ring_nets:
        misses.append(f"dummies on {', '.join(sorted(nets - ring_nets))}, not on the net of a ring's tap")
    text = f"{len(found)} dummies, {len(recorded)} recorded"
    if misses:
        return Line("dummies", "FAIL", f"{text}: {shown(misses)}")
    return Line("dummies", "PASS", f"{text}, every row of fingers ends in one on both sides")


def recorded_units(data):
    """The record's MIM units by their capm box in dbu."""
    return {tuple(pdk.to_dbu(v) for v in unit["box"]): unit for unit in data["mim_units"]}


def plate_name(plate):
    return f"unit at {um_point(plate.centre)}"


def check_units(facts, data, array):
    listed = recorded_units(data)
    names = [capacitor["name"] for capacitor in data["capacitors"]]
    misses = [f"label {name} names {count} unconnected nets" for name, count in sorted((facts.split or {}).items())]
    if len(listed) != len(data["mim_units"]):
        misses.append(f"the record lists {len(data['mim_units'])} units on {len(listed)} boxes")
    if [name for name, _ in array.asked] != names:
        misses.append(f"the record's capacitors are {', '.join(names)}, its cell's parameters "
                      f"{', '.join(name for name, _ in array.asked)}")
    misses += [f"capacitor {name} has no pin in the record" for name in names if name not in data["pins"]]

    tally = {}
    _, _, places = grid_places(facts.plates)
    for plate in facts.plates:
        where = plate_name(plate)
        width, length = plate.box[2] - plate.box[0], plate.box[3] - plate.box[1]
        if not plate.rectangular:
            misses.append(f"capm in {um_box(plate.box)} is not a rectangle")
        elif (width, length) != array.size:
            misses.append(f"{where} is {um(width)} by {um(length)} um, the cell's parameters give "
                          f"{um(array.size[0])} by {um(array.size[1])} um")
        entry = listed.get(plate.box)
        top, bottom = plate.top or "no net", plate.bottom or "no net"
        if plate.capacitor is None:
            misses.append(f"{where} has its top plate on {top} over {bottom}, which is neither a capacitor of "
                          "the record nor its bottom plate")
        elif entry is not None and entry["capacitor"] != plate.capacitor:
            misses.append(f"{where} is {plate.capacitor} (top {top}, bottom {bottom}), the record says "
                          f"{entry['capacitor']}")
        if entry is None:
            misses.append(f"capm {um_box(plate.box)} is not in the record")
        else:
            misses += place_misses(plate, entry, places[id(plate)])
        if plate.bottom != data["bottom_net"]:
            misses.append(f"{where} has its bottom plate on {bottom}, not {data['bottom_net']}")
        tally[plate.capacitor] = tally.get(plate.capacitor, 0) + 1
    drawn = {plate.box for plate in facts.plates}
    for box, entry in listed.items():
        if box not in drawn:
            misses.append(f"recorded {entry['capacitor']} unit {um_box(box)} has no capm")

    # counts against the record and the parameters
    asked = dict((name, units) for name, units in array.asked)
    odd = sum(units % 2 for units in asked.values()) > 1
    if data["doubled"] != odd:
        misses.append(f"the record says doubled is {data['doubled']}, and the counts "
                      f"{':'.join(str(n) for n in asked.values())} give {odd}")
    factor = 2 if data["doubled"] else 1
    for capacitor in data["capacitors"]:
        name = capacitor["name"]
        count = tally.get(name, 0)
        if count != capacitor["units"]:
            misses.append(f"the GDS has {count} {name} units, the record claims {capacitor['units']}")
        if name in asked and count != factor * asked[name]:
            misses.append(f"the GDS has {count} {name} units, the cell's parameters give {asked[name]}"
                          f"{' doubled' if factor == 2 else ''}")
    counts = ", ".join(f"{name} {tally.get(name, 0)}" for name in names + [DUMMY])
    text = f"{len(facts.plates)} units, {len(listed)} recorded"
    if misses:
        return Line("units", "FAIL", f"{text}: {shown(misses)}")
    return Line("units", "PASS", f"{text}, each {um(array.size[0])} by {um(array.size[1])} um, on its recorded "
                                 f"net and at its recorded row, column and centre: {counts}")


def place_misses(plate, entry, slot):
    """The record's row, column and centre of a unit against the drawn grid and capm."""
    misses = []
    where = plate_name(plate)
    if (entry["row"], entry["col"]) != slot:
        misses.append(f"{where} is drawn in row {slot[0]} column {slot[1]}, the record says row {entry['row']} "
                      f"column {entry['col']}")
    claimed = dbu_point(entry["centre"])
    if centroid_error(plate.centre, claimed) > GRID:
        misses.append(f"{where} is recorded with its centre at {um_point(claimed)}, "
                      f"{um(centroid_error(plate.centre, claimed))} um off")
    return misses


def check_array_centroid(facts, data, array):
    named = {letter for row in array.patterns for letter in row} - {"d"}
    if named != set(array.letters):
        return Line("centroid", "FAIL", f"pattern {data['pattern']!r} names the letters {', '.join(sorted(named))}, "
                                        f"the record's capacitors {', '.join(sorted(array.letters))}")
    count_rows, count_cols, slots, misses = plate_grid(facts.plates)
    shape = (len(array.patterns), len(array.patterns[0]))
    if (count_rows, count_cols) != shape:
        return Line("centroid", "FAIL", shown([f"the GDS grid is {count_rows} by {count_cols}, the pattern "
                                               f"{data['pattern']} gives {shape[0]} by {shape[1]}"] + misses))
    letter_of = {name: letter for letter, name in array.letters.items()}
    for row in range(count_rows):
        for col in range(count_cols):
            plate = slots.get((row, col))
            drawn = "-" if plate is None else "d" if plate.capacitor == DUMMY else letter_of.get(plate.capacitor, "?")
            wanted = array.patterns[row][col]
            if drawn != wanted and (drawn in array.letters or wanted in array.letters):
                misses.append(f"row {row} column {col} holds {drawn} where the pattern gives {wanted}")

    # expected places from the pattern and the drawn grid
    places = slot_places(count_rows, count_cols, slots)
    found, errors = {}, {}
    for letter, name in sorted(array.letters.items()):
        wanted = [(row, col) for row in range(count_rows) for col in range(count_cols)
                  if array.patterns[row][col] == letter]
        units = [plate.centre for plate in facts.plates if plate.capacitor == name]
        if not units:
            misses.append(f"capacitor {name} has no unit in the GDS")
            continue
        found[name] = mean(units), mean([places[slot] for slot in wanted])
        errors[name] = centroid_error(*found[name])
    offsets = array_offsets(array.patterns)
    apart = [f"{array.letters[letter]} ({x:+.2f}, {y:+.2f})" for letter, (x, y) in offsets.items()
             if abs(x) > 1e-9 or abs(y) > 1e-9]
    if apart:
        misses.append(f"pattern {data['pattern']} puts {', '.join(apart)} pitch from the centre of the array")

    # the record's centroids against the drawn ones
    claims = {}
    for name, (actual, _) in found.items():
        if name not in array.centroids:
            misses.append(f"the record gives no centroid for {name}")
            continue
        claims[name] = centroid_error(actual, array.centroids[name])
        if claims[name] > GRID:
            misses.append(f"the record puts {name} at {um_point(array.centroids[name])} um, the GDS at "
                          f"{um_point(actual)} um, {um(claims[name])} um off")

    if not errors and not misses:
        misses.append("the GDS holds no unit of a capacitor")
    return centroid_verdict(found, errors, claims, misses, apart,
                            f"pattern {data['pattern']} puts every capacitor on the centre")


def centroid_verdict(found, errors, claims, misses, apart, centred):
    """The centroid line of an array: its worst group, the pattern's own offsets and the record's claims."""
    if not errors:
        return Line("centroid", "FAIL", shown(misses))
    name = worst(errors)
    actual, expected = found[name]
    text = f"worst {name} at {um_point(actual)} um against {um_point(expected)} um, {um(errors[name])} um off"
    if not apart:
        text += f"; {centred}"
    if claims:
        furthest = worst(claims)
        text += f"; the record's centroids within {um(claims[furthest])} um of the GDS, worst {furthest}"
    if errors[name] > GRID:
        misses.insert(0, text)
    if misses:
        return Line("centroid", "FAIL", shown(misses))
    return Line("centroid", "PASS", text)


def check_array_dummies(facts, data):
    count_rows, count_cols, slots, misses = plate_grid(facts.plates)
    grid = data["grid"]
    if (count_rows, count_cols) != (grid["rows"], grid["cols"]):
        misses.append(f"the GDS grid is {count_rows} by {count_cols}, the record's {grid['rows']} by {grid['cols']}")
    for row in range(count_rows):
        for col in range(count_cols):
            if row not in (0, count_rows - 1) and col not in (0, count_cols - 1):
                continue
            plate = slots.get((row, col))
            if plate is None:
                misses.append(f"edge slot row {row} column {col} holds no unit")
            elif plate.capacitor != DUMMY:
                misses.append(f"edge slot row {row} column {col} holds a unit with its top plate on "
                              f"{plate.top or 'no net'} over {plate.bottom or 'no net'}")
    dummies = {plate.box: plate for plate in facts.plates if plate.capacitor == DUMMY}
    recorded = [box for box, unit in recorded_units(data).items() if unit["capacitor"] == DUMMY]
    for box in recorded:
        if box not in dummies:
            misses.append(f"recorded dummy {um_box(box)} is not a unit with both plates on one net")
    nets = sorted({plate.top for plate in dummies.values()})
    if len(nets) > 1:
        misses.append(f"dummies on {', '.join(nets)}, not on one net")
    text = f"{len(dummies)} dummies on {', '.join(nets) or 'no net'}, {len(recorded)} recorded"
    if misses:
        return Line("dummies", "FAIL", f"{text}: {shown(misses)}")
    return Line("dummies", "PASS", f"{text}, every edge slot of the {count_rows} by {count_cols} grid holds one")


@dataclass
class Stub:
    edge: str  # side of the plate it leaves
    width: int
    length: int
    offset: float  # from the plate's centre along that side, dbu

    @property
    def area(self):
        return self.width * self.length


def stub_shape(plate):
    """Where and how a rectangular stub leaves its plate; None when it meets the plate at a corner only."""
    x1, y1, x2, y2 = plate.stub
    left, bottom, right, top = plate.box
    edges = [edge for edge, beyond in (("bottom", y2 <= bottom), ("top", y1 >= top), ("left", x2 <= left),
                                       ("right", x1 >= right)) if beyond]
    if len(edges) != 1:
        return None
    if edges[0] in ("bottom", "top"):
        return Stub(edges[0], x2 - x1, y2 - y1, (x1 + x2 - left - right) / 2)
    return Stub(edges[0], y2 - y1, x2 - x1, (y1 + y2 - bottom - top) / 2)


def spread(values, name, show=um, unit="um", where=None):
    """The largest and the smallest value with the unit of each, by box; returns (text, difference)."""
    where = where or (lambda key: f"at {um_point(centre_of(key))}")
    high = worst(values)
    low = min(values, key=lambda key: values[key])
    return (f"{name[0]} {show(values[high])} {unit} {where(high)}, {name[1]} {show(values[low])} "
            f"{unit} {where(low)}"), values[high] - values[low]


def check_routes(facts, data):
    if not facts.plates:
        return Line("routes", "FAIL", "the GDS holds no MIM unit")
    listed = recorded_units(data)
    claimed = pdk.to_dbu(data["route_um"])
    shared = {unit["route_vias"] for unit in data["mim_units"]}
    found, stubs, misses = {}, {}, []
    for plate in facts.plates:
        where = plate_name(plate)
        if plate.route is None:
            misses.append(f"{where} has no met4 leaving its plate")
            continue
        found[plate.box] = plate.route
        if plate.pieces > 1:
            misses.append(f"met4 leaves the {where} in {plate.pieces} pieces")
        elif plate.stub is None:
            misses.append(f"met4 leaves the {where} as one piece that is not a rectangle")
        elif stub_shape(plate) is None:
            misses.append(f"met4 leaves the {where} at a corner of its plate")
        else:
            stubs[plate.box] = stub_shape(plate)
        entry = listed.get(plate.box)
        lengths = {claimed} | ({pdk.to_dbu(entry["route_um"])} if entry else set())
        for length in sorted(lengths):
            if abs(plate.route - length) > GRID:
                misses.append(f"{where} has a route of {um(plate.route)} um, the record {um(length)} um")
        vias = entry["route_vias"] if entry else next(iter(shared)) if len(shared) == 1 else None
        if plate.vias != vias:
            misses.append(f"{where} has {plate.vias} via3 on its route, the record {vias}")
    if not found:
        return Line("routes", "FAIL", shown(misses))
    lengths, difference = spread(found, ("longest", "shortest"))
    text = f"{lengths}, the record {um(claimed)} um"
    apart = []
    if difference > GRID:
        apart.append(f"routes differ by {um(difference)} um: {text}")

    # every rectangular stub against the others: width, area, edge and offset
    shape = ""
    if stubs:
        widths, difference = spread({box: stub.width for box, stub in stubs.items()}, ("widest", "narrowest"))
        if difference > GRID:
            apart.append(f"stubs differ in width by {um(difference)} um: {widths}")
        shortest = min(stub.length for stub in stubs.values())
        areas, difference = spread({box: stub.area for box, stub in stubs.items()}, ("largest", "smallest"),
                                   um_area, "um2")
        if difference > GRID * shortest:
            apart.append(f"stub areas differ by {um_area(difference)} um2, more than one grid step along the "
                         f"shortest stub: {areas}")
        counts = {}
        for stub in stubs.values():
            counts[stub.edge] = counts.get(stub.edge, 0) + 1
        edge = worst(counts)
        for box, stub in stubs.items():
            if stub.edge != edge:
                apart.append(f"unit at {um_point(centre_of(box))} has its stub off the {stub.edge} edge, "
                             f"{counts[edge]} others off the {edge} edge")
        offsets, difference = spread({box: stub.offset for box, stub in stubs.items() if stub.edge == edge},
                                     ("most", "least"), um_offset)
        if difference > GRID:
            apart.append(f"stubs leave the {edge} edge at offsets from the plate centre that differ by "
                         f"{um(difference)} um: {offsets}")
        places = sorted({stub.offset for stub in stubs.values()})
        at = um_offset(places[0]) if len(places) == 1 else f"{um_offset(places[0])} to {um_offset(places[-1])}"
        shape = f"; {widths}; each one rectangle off the {edge} edge of its plate, {at} um from the centre,"
    misses = apart + misses
    if misses:
        return Line("routes", "FAIL", shown(misses))
    vias = sorted({plate.vias for plate in facts.plates})
    return Line("routes", "PASS", f"{text}{shape} with {' or '.join(str(v) for v in vias)} via3")

# RESISTOR ARRAYS
def segment_name(segment):
    return f"segment at {um_point(segment.centre)}"


def head_place(key):
    box, end = key
    return f"at the {end} head of the segment at {um_point(centre_of(box))}"


def other_end(end):
    return "bottom" if end == "top" else "top"


def span_text(values):
    low, high = min(values), max(values)
    return um(low) if low == high else f"{um(low)} to {um(high)}"


def name_segments(segments, names, ring_nets):
    """Each segment's resistor, string, place and A end from the nets of its heads; returns misses.

    A segment with both heads on one net is a dummy. Every string is walked from a head on NAME_A through
    junctions that exactly two heads share, one on each of two segments, to a head on NAME_B.
    """
    terminals = {f"{name}_{end}" for name in names for end in "AB"}
    carriers = {}
    for segment in segments:
        segment.resistor = segment.string = segment.place = None
        segment.a_end = ""
        for end, head in segment.heads.items():
            carriers.setdefault(head.net, []).append((segment, end))
        nets = {head.net for head in segment.heads.values()}
        if len(segment.heads) == 2 and len(nets) == 1 and None not in nets:
            segment.resistor = DUMMY

    misses, seen = [], {id(segment) for segment in segments if segment.resistor == DUMMY}
    for name in names:
        starts = sorted((item for item in carriers.get(f"{name}_A", []) if item[0].resistor != DUMMY),
                        key=lambda item: item[0].box[0])
        strings = 0
        for first, end in starts:
            chain = [(first, end)]
            while chain:
                current, entry = chain[-1]
                leaving = other_end(entry)
                net = current.heads[leaving].net
                if net == f"{name}_B":
                    break
                partners = [item for item in carriers.get(net, []) if item[0] is not current]
                if net is None or net in terminals or net in ring_nets or len(carriers[net]) != 2 or \
                        len(partners) != 1 or partners[0][0].resistor == DUMMY or \
                        any(partners[0][0] is segment for segment, _ in chain):
                    misses.append(f"the {name} string from the {end} head of the {segment_name(first)} stops at "
                                  f"the {leaving} head of the {segment_name(current)}, on {net or 'no net'}")
                    seen.update(id(segment) for segment, _ in chain)
                    chain = []
                    break
                chain.append(partners[0])
            for place, (segment, entry) in enumerate(chain):
                seen.add(id(segment))
                if segment.resistor is not None:
                    misses.append(f"the {segment_name(segment)} lies on a string of {segment.resistor} and of {name}")
                    continue
                segment.resistor, segment.string, segment.place, segment.a_end = name, strings, place, entry
            strings += bool(chain)

    for segment in segments:
        if id(segment) not in seen and len(segment.heads) == 2:
            misses.append(f"the {segment_name(segment)} joins {segment.heads['top'].net or 'no net'} and "
                          f"{segment.heads['bottom'].net or 'no net'}, which no string of a recorded resistor "
                          "carries")
    return misses


def marker_misses(segment, size):
    where = segment_name(segment)
    width, length = segment.box[2] - segment.box[0], segment.box[3] - segment.box[1]
    misses = []
    if not segment.rectangular:
        misses.append(f"poly.res in {um_box(segment.box)} is not a rectangle")
    elif (width, length) != size:
        misses.append(f"the {where} is {um(width)} across by {um(length)} um along its strip, the cell's "
                      f"parameters give {um(size[0])} by {um(size[1])} um")
    if not segment.on_poly:
        misses.append(f"the poly.res of the {where} does not lie wholly on poly")
    if segment.strip is None:
        misses.append(f"the poly.res of the {where} lies over {segment.strips} poly shapes, not one strip")
    elif not segment.strip_rectangular or (segment.strip[0], segment.strip[2]) != (segment.box[0], segment.box[2]):
        misses.append(f"the poly.res of the {where} does not span the width of its poly strip "
                      f"{um_box(segment.strip)}, or the strip is not a rectangle")
    return misses


def check_segments(facts, data, bank, rings, strings):
    listed = {tuple(pdk.to_dbu(v) for v in entry["box"]): entry for entry in data["segments"]}
    names = [resistor["name"] for resistor in data["resistors"]]
    ring_nets = {loop.net for _, loop in rings if loop is not None}
    misses = [f"label {name} names {count} unconnected nets" for name, count in sorted((facts.split or {}).items())]
    misses += strings
    if len(listed) != len(data["segments"]):
        misses.append(f"the record lists {len(data['segments'])} segments on {len(listed)} boxes")
    if [entry[0] for entry in bank.asked] != names:
        misses.append(f"the record's resistors are {', '.join(names)}, its cell's parameters "
                      f"{', '.join(entry[0] for entry in bank.asked)}")
    rows = bands(facts.segments, 1)
    if len(rows) > 1:
        misses.append(f"the segments stand in {len(rows)} rows, and an array is one row")

    # each marker against the parameters and the record
    for position, segment in enumerate(facts.segments):
        where = segment_name(segment)
        misses += marker_misses(segment, bank.size)
        net = segment.heads["top"].net if segment.heads else None
        if segment.resistor == DUMMY and net not in ring_nets:
            misses.append(f"the {where} has both heads on {net}, not on the ring's net")
        entry = listed.get(segment.box)
        if entry is None:
            misses.append(f"poly.res {um_box(segment.box)} is not in the record")
            continue
        if entry["index"] != position:
            misses.append(f"the {where} is segment {position} of the row, the record says {entry['index']}")
        claimed = dbu_point(entry["centre"])
        if centroid_error(segment.centre, claimed) > GRID:
            misses.append(f"the {where} is recorded with its centre at {um_point(claimed)}, "
                          f"{um(centroid_error(segment.centre, claimed))} um off")
        if entry["resistor"] != segment.resistor:
            heads = " and ".join(segment.heads[end].net or "no net" for end in ENDS) if segment.heads else "no net"
            misses.append(f"the {where} is {segment.resistor or 'no resistor'} with its heads on {heads}, "
                          f"the record says {entry['resistor']}")
        elif segment.resistor != DUMMY and (entry["a_end"], entry["place"]) != (segment.a_end, segment.place):
            misses.append(f"the {where} is place {segment.place} of its {segment.resistor} string with its A end "
                          f"at the {segment.a_end}, the record says place {entry['place']} at the {entry['a_end']}")
        elif segment.resistor == DUMMY and entry["a_end"]:
            misses.append(f"the {where} is a dummy, and the record gives it an A end at the {entry['a_end']}")
    drawn = {segment.box for segment in facts.segments}
    for box, entry in listed.items():
        if box not in drawn:
            misses.append(f"recorded {entry['resistor']} segment {um_box(box)} has no poly.res")

    # strings, counts and doubling against the record and the parameters
    factor = 2 if data["doubled"] else 1
    odd = sum(series * parallel % 2 for _, series, parallel in bank.asked) > 1
    if data["doubled"] != odd:
        misses.append(f"the record says doubled is {data['doubled']}, and the counts "
                      f"{':'.join(str(series * parallel) for _, series, parallel in bank.asked)} give {odd}")
    asked = {name: (series, parallel) for name, series, parallel in bank.asked}
    tally = {}
    for segment in facts.segments:
        tally[segment.resistor] = tally.get(segment.resistor, 0) + 1
    for resistor in data["resistors"]:
        name = resistor["name"]
        mine = [segment for segment in facts.segments if segment.resistor == name]
        lengths = [sum(segment.string == string for segment in mine) for string in sorted({s.string for s in mine})]
        if len(mine) != resistor["segments"]:
            misses.append(f"the GDS has {len(mine)} {name} segments, the record claims {resistor['segments']}")
        if name in asked:
            series, parallel = asked[name]
            if len(mine) != factor * series * parallel:
                misses.append(f"the GDS has {len(mine)} {name} segments, the cell's parameters give {series} in "
                              f"series by {parallel}{' doubled' if factor == 2 else ''}")
            if (resistor["series"], resistor["parallel"]) != (factor * series, parallel):
                misses.append(f"the record gives {name} {resistor['series']} in series by {resistor['parallel']}, "
                              f"its parameters {series} by {parallel}{' doubled' if factor == 2 else ''}")
        if lengths != [resistor["series"]] * resistor["parallel"]:
            misses.append(f"{name} is drawn as strings of {', '.join(map(str, lengths)) or 'no'} segments, the "
                          f"record gives {resistor['parallel']} of {resistor['series']}")
        recorded = {}
        for segment in mine:
            entry = listed.get(segment.box)
            if entry is not None:
                recorded.setdefault(segment.string, set()).add(entry["string"])
        numbers = [number for found in recorded.values() for number in found]
        if any(len(found) > 1 for found in recorded.values()) or len(set(numbers)) != len(numbers):
            misses.append(f"the strings of {name} in the GDS are not the strings of its record")

    # every poly strip and every head of the same length
    strips = {segment.box: segment.strip[3] - segment.strip[1] for segment in facts.segments if segment.strip}
    heads = {(segment.box, end): head.reach for segment in facts.segments for end, head in segment.heads.items()}
    text = ""
    if strips:
        found, difference = spread(strips, ("longest", "shortest"))
        if difference > GRID:
            misses.append(f"poly strips differ in length by {um(difference)} um: {found}")
        found, difference = spread(heads, ("longest", "shortest"), where=head_place)
        if difference > GRID:
            misses.append(f"heads differ in length by {um(difference)} um: {found}")
        text = f"; poly strips {span_text(strips.values())} um long, heads {span_text(heads.values())} um"
    counts = ", ".join(f"{name} {tally.get(name, 0)}" for name in names + [DUMMY])
    count = f"{len(facts.segments)} segments, {len(listed)} recorded"
    if not facts.segments:
        misses.append("the GDS holds no poly.res")
    if misses:
        return Line("segments", "FAIL", f"{count}: {shown(misses)}")
    return Line("segments", "PASS", f"{count}, each {um(bank.size[0])} by {um(bank.size[1])} um on its own poly "
                                    f"strip, at its recorded place and on the nets of its recorded string: "
                                    f"{counts}{text}")


def check_res_centroid(facts, data, bank):
    named = set(bank.pattern) - {"d"}
    if named != set(bank.letters):
        return Line("centroid", "FAIL", f"pattern {bank.pattern!r} names the letters {', '.join(sorted(named))}, "
                                        f"the record's resistors {', '.join(sorted(bank.letters))}")
    letter_of = {name: letter for letter, name in bank.letters.items()}
    wanted = bank.pattern.replace("d", "")
    drawn = [segment for segment in facts.segments if segment.resistor in letter_of]
    order = "".join(letter_of[segment.resistor] for segment in drawn)
    if len(drawn) != len(wanted):
        return Line("centroid", "FAIL", f"pattern {bank.pattern} gives {len(wanted)} resistor segments, the GDS "
                                        f"has {len(drawn)} ({order or 'none'})")
    misses = []
    if order != wanted:
        misses.append(f"the row is drawn {order} where its pattern gives {wanted}")

    # expected places from the pattern and the row's first and last segment
    first, last = drawn[0].centre[0], drawn[-1].centre[0]
    pitch = (last - first) / (len(drawn) - 1) if len(drawn) > 1 else 0
    y = mean([segment.centre for segment in drawn])[1]
    found, errors, offsets = {}, {}, {}
    for letter, name in sorted(bank.letters.items()):
        slots = [index for index, found_letter in enumerate(wanted) if found_letter == letter]
        offsets[name] = sum(slots) / len(slots) - (len(wanted) - 1) / 2
        mine = [segment.centre for segment in drawn if segment.resistor == name]
        if not mine:
            misses.append(f"resistor {name} has no segment in the GDS")
            continue
        found[name] = mean(mine), mean([(first + index * pitch, y) for index in slots])
        errors[name] = centroid_error(*found[name])
    apart = [f"{name} {offset:+.2f}" for name, offset in offsets.items() if abs(offset) > 1e-9]
    if apart:
        misses.append(f"pattern {bank.pattern} puts {', '.join(apart)} pitch from the centre of the row, and no "
                      "resistor may leave it")

    # the record's centroids against the drawn ones
    claims = {}
    for name, (actual, _) in found.items():
        if name not in bank.centroids:
            misses.append(f"the record gives no centroid for {name}")
            continue
        claims[name] = centroid_error(actual, bank.centroids[name])
        if claims[name] > GRID:
            misses.append(f"the record puts {name} at {um_point(bank.centroids[name])} um, the GDS at "
                          f"{um_point(actual)} um, {um(claims[name])} um off")

    return centroid_verdict(found, errors, claims, misses, apart,
                            f"pattern {bank.pattern} puts every resistor on the centre")


def check_res_dummies(facts, data, bank, rings):
    kinds = [segment.resistor == DUMMY for segment in facts.segments]
    left = next((index for index, dummy in enumerate(kinds) if not dummy), len(kinds))
    right = next((index for index, dummy in enumerate(kinds[::-1]) if not dummy), len(kinds))
    misses = []
    for end, count in (("left", left), ("right", right)):
        if count < bank.dummies:
            misses.append(f"the row ends on the {end} in {count} dummies, its parameters ask for {bank.dummies}")
    dummies = {segment.box for segment in facts.segments if segment.resistor == DUMMY}
    recorded = [tuple(pdk.to_dbu(v) for v in entry["box"]) for entry in data["segments"]
                if entry["resistor"] == DUMMY]
    for box in recorded:
        if box not in dummies:
            misses.append(f"recorded dummy {um_box(box)} is not a segment with both heads on one net")
    nets = sorted({segment.heads["top"].net for segment in facts.segments if segment.resistor == DUMMY})
    ring_nets = {loop.net for _, loop in rings if loop is not None}
    if len(nets) > 1 or set(nets) - ring_nets:
        misses.append(f"dummies on {', '.join(nets)}, not all on the net of the ring's tap "
                      f"({', '.join(sorted(str(net) for net in ring_nets)) or 'no ring'})")
    text = f"{len(dummies)} dummies on {', '.join(nets) or 'no net'}, {len(recorded)} recorded"
    if misses:
        return Line("dummies", "FAIL", f"{text}: {shown(misses)}")
    return Line("dummies", "PASS", f"{text}, {left} at the left end of the row and {right} at the right, at least "
                                   f"{bank.dummies} each")


def check_straps(facts, data):
    if not facts.segments:
        return Line("straps", "FAIL", "the GDS holds no resistor segment")
    claimed = pdk.to_dbu(data["strap_um"])
    index = {tuple(pdk.to_dbu(v) for v in entry["box"]): entry["index"] for entry in data["segments"]}
    entries = {(strap["segment"], strap["end"]): strap for strap in data["straps"]}
    lengths, widths, misses = {}, {}, []
    recorded, drawn = {}, {}  # the record's net names against the GDS nets, both ways
    for segment in facts.segments:
        if segment.strip is None:
            misses.append(f"the {segment_name(segment)} has no poly strip of its own, so its straps can't be found")
            continue
        for end in ENDS:
            head = segment.heads[end]
            where = f"{end} head of the {segment_name(segment)}"
            if not head.pieces:
                misses.append(f"no met1 leaves the {where} past its poly end")
                continue
            lengths[segment.box, end] = head.length
            if head.pieces > 1:
                misses.append(f"met1 leaves the {where} in {head.pieces} pieces")
            elif head.strap is None:
                misses.append(f"met1 leaves the {where} as one piece that is not a rectangle")
            else:
                widths[segment.box, end] = head.width
            entry = entries.get((index.get(segment.box), end))
            wanted = {claimed} | ({pdk.to_dbu(entry["length_um"])} if entry else set())
            for length in sorted(wanted):
                if abs(head.length - length) > GRID:
                    misses.append(f"the {where} has a strap of {um(head.length)} um, the record {um(length)} um")

            # A segment missing from the record is a segments miss, so only a recorded one needs its strap listed.
            if entry is None:
                if segment.box in index:
                    misses.append(f"the {where} has no strap in the record")
            else:
                if entry["vias"] != 1:
                    misses.append(f"the record gives the strap of the {where} {entry['vias']} via1, not one")
                if head.strap is not None and max(abs(a - b) for a, b in zip(dbu_box(entry["box"]), head.strap)) > GRID:
                    misses.append(f"the strap of the {where} is drawn at {um_box(head.strap)}, the record puts it at "
                                  f"{um_box(dbu_box(entry['box']))}")
                if labelled(head.net) and entry["net"] != head.net:
                    misses.append(f"the {where} is on {head.net}, the record says {entry['net']}")
                recorded.setdefault(head.net, set()).add(entry["net"])
                drawn.setdefault(entry["net"], set()).add(head.net)
            if head.pieces == 1 and len(head.landings) != 1:
                misses.append(f"the {where} has {len(head.landings)} via1 on its strap, not one")
            for landing in head.landings:
                if landing != head.net:
                    misses.append(f"the via1 on the strap of the {where} lands on {landing or 'no met2'}, and the "
                                  f"head is on {head.net or 'no net'}")
    for net, names in sorted(recorded.items(), key=lambda item: str(item[0])):
        if len(names) > 1:
            misses.append(f"the heads on {net or 'no net'} are recorded on {', '.join(sorted(names))}")
    for name, nets in sorted(drawn.items()):
        if len(nets) > 1:
            misses.append(f"the heads recorded on {name} lie on {', '.join(sorted(str(net) for net in nets))}")
    if not lengths:
        return Line("straps", "FAIL", shown(misses))
    found, difference = spread(lengths, ("longest", "shortest"), where=head_place)
    text = f"{found}, the record {um(claimed)} um"
    apart = []
    if difference > GRID:
        apart.append(f"straps differ in length by {um(difference)} um: {text}")
    if widths:
        across, difference = spread(widths, ("widest", "narrowest"), where=head_place)
        if difference > GRID:
            apart.append(f"straps differ in width by {um(difference)} um: {across}")
        text += f"; {across}"
    misses = apart + misses
    if misses:
        return Line("straps", "FAIL", shown(misses))
    return Line("straps", "PASS", f"{text}; each one rectangle straight out of its head with one via1 on met2 of "
                                  "the head's net")


# SHIELDED ROUTES
def sign(value):
    return (value > 0) - (value < 0)


def path_region(route):
    path = kdb.Path([kdb.Point(*point) for point in route.points], route.width)
    return kdb.Region(path.polygon())


def end_caps(route, trim):
    """Boxes beyond both ends of the path, their inner faces trim dbu inside the ends (outside for trim < 0)."""
    reach = route.width // 2 + route.spacing + route.shield + 2 * GRID
    caps = kdb.Region()
    for end, inner in ((route.points[0], route.points[1]), (route.points[-1], route.points[-2])):
        dx, dy = sign(end[0] - inner[0]), sign(end[1] - inner[1])
        x, y = end[0] - dx * trim, end[1] - dy * trim
        if dx:
            caps.insert(kdb.Box(min(x, x + dx * reach), y - reach, max(x, x + dx * reach), y + reach))
        else:
            caps.insert(kdb.Box(x - reach, min(y, y + dy * reach), x + reach, max(y, y + dy * reach)))
    return caps


def around(signal, distance):
    return signal.sized(distance, distance, 2)


def offset_line(points, distance):
    """The path moved sideways by distance (left of travel is positive), corner by corner, in dbu."""
    normals = []
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        normals.append((-sign(y2 - y1), sign(x2 - x1)))
    line = []
    for index, (x, y) in enumerate(points):
        moves = normals[max(index - 1, 0):index + 1]
        line.append((x + distance * sum(n[0] for n in moves), y + distance * sum(n[1] for n in moves)))
    return line


def along(line, point):
    """How far along the line its nearest point to point lies."""
    best, walked = None, 0.0
    for (x1, y1), (x2, y2) in zip(line, line[1:]):
        length = abs(x2 - x1) + abs(y2 - y1)
        if x1 == x2:
            step = min(max((point[1] - y1) * sign(y2 - y1), 0), length)
            near = (x1, y1 + step * sign(y2 - y1))
        else:
            step = min(max((point[0] - x1) * sign(x2 - x1), 0), length)
            near = (x1 + step * sign(x2 - x1), y1)
        distance = math.hypot(point[0] - near[0], point[1] - near[1])
        if best is None or distance < best[0]:
            best = (distance, walked + step)
        walked += length
    return best[1]


def line_length(line):
    return sum(abs(x2 - x1) + abs(y2 - y1) for (x1, y1), (x2, y2) in zip(line, line[1:]))


def sides(route):
    """Where each shield wire belongs, left and right of travel from A to B, flush with the ends."""
    signal = path_region(route)
    band = (around(signal, route.spacing + route.shield) - around(signal, route.spacing) - end_caps(route, 0)).merged()
    found = {}
    for side, sign_of in (("left", 1), ("right", -1)):
        centre = offset_line(route.points, sign_of * (route.width / 2 + route.spacing + route.shield / 2))
        x, y = (round(v) for v in centre[0])
        found[side] = band.interacting(kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))), centre
    return found


def side_of(box, wires):
    names = [side for side, (region, _) in wires.items()
             if not region.interacting(kdb.Region(kdb.Box(*box))).is_empty()]
    return " and ".join(names) or "route's"


def boxes(region):
    return [(b.left, b.bottom, b.right, b.top) for b in (p.bbox() for p in region.merged().each())]


def pieces(region):
    return [um_box(box) for box in boxes(region)]


def route_pin(facts, name):
    """The nets a label lands on and the places it is drawn."""
    places = [(net, metal, point) for net in facts.nets for text, metal, point in net.labels if text == name]
    nets = []
    for net, _, _ in places:
        if all(net is not other for other in nets):
            nets.append(net)
    return nets, places


def pin_misses(data, route, name, places, end=None):
    """The record's pin against the drawn label, and its place at an end of the path."""
    entry = data["pins"].get(name)
    misses = [f"label {name} at {um_point(point)} is on {metal}, not on the signal's {route.layer}"
              for _, metal, point in places if metal != route.layer]
    if entry is None:
        return misses + [f"the record has no pin {name}"]
    box = dbu_box(entry["box"])
    if entry["layer"] != route.layer:
        misses.append(f"the record puts pin {name} on {entry['layer']}, not on {route.layer}")
    for _, _, (x, y) in places:
        if not (box[0] <= x <= box[2] and box[1] <= y <= box[3]):
            misses.append(f"label {name} at {um_point((x, y))} lies outside its recorded pin {um_box(box)}")
    if end is not None and not (box[0] <= end[0] <= box[2] and box[1] <= end[1] <= box[3]):
        misses.append(f"pin {name} {um_box(box)} does not reach the end of the path at {um_point(end)}")
    return misses


def label_misses(name, nets, places):
    if not places:
        return [f"no label {name} lies on a drawn metal"]
    if len(nets) > 1:
        return [f"label {name} names {len(nets)} unconnected nets"]
    return []


def route_parts(facts):
    """The signal's nets (A's, and B's where it differs) and the one net of SH, or None."""
    signal, _ = route_pin(facts, "A")
    other, _ = route_pin(facts, "B")
    for net in other:
        if all(net is not found for found in signal):
            signal.append(net)
    shield, _ = route_pin(facts, SHIELD)
    return signal, shield[0] if len(shield) == 1 else None


def union(nets, key):
    region = kdb.Region()
    for net in nets:
        region += net.on(key)
    return region.merged()


def check_signal(facts, data, route):
    misses = []
    if route.width != route.asked["width"]:
        misses.append(f"the record's route gives a {um(route.width)} um signal, its cell's parameters "
                      f"{um(route.asked['width'])} um")
    length = line_length(route.points)
    if abs(length - route.length) > GRID:
        misses.append(f"the record's route is {um(route.length)} um long, its points {um(length)} um")
    drawn = {}
    for name in SIGNAL:
        nets, places = route_pin(facts, name)
        misses += label_misses(name, nets, places)
        end = route.points[0] if name == "A" else route.points[-1]
        misses += pin_misses(data, route, name, places, end)
        if nets:
            drawn[name] = nets[0], places[0][2]
    if "A" in drawn and "B" in drawn and drawn["A"][0] is not drawn["B"][0]:
        misses.append(f"A and B lie on two nets, {drawn['A'][0].name} and {drawn['B'][0].name}, so the signal is "
                      "open between them")

    # one piece from pin to pin
    piece = drawn["A"][0].on(route.layer) if "A" in drawn else kdb.Region()
    if piece.count() != 1:
        misses.append(f"the {route.layer} on the net of A is {piece.count()} pieces, not one")
    else:
        for name in SIGNAL:
            entry = data["pins"].get(name)
            pin = kdb.Region(kdb.Box(*dbu_box(entry["box"]))) if entry is not None else kdb.Region()
            if not (around(pin, -GRID) - piece).is_empty():
                misses.append(f"the signal's {route.layer} does not hold pin {name} {um_box(dbu_box(entry['box']))} "
                              "within one grid step")

    # outline against a path of the recorded points and width
    expected = path_region(route)
    signal = union([net for net, _ in drawn.values()], route.layer)
    beyond = signal - around(expected, GRID)
    short = around(expected, -GRID) - signal
    if not beyond.is_empty():
        misses.append(f"the signal's {route.layer} reaches more than one grid step past a {um(route.width)} um path "
                      f"along the recorded points at {shown(pieces(beyond))}")
    if not short.is_empty():
        misses.append(f"the signal's {route.layer} falls more than one grid step short of a {um(route.width)} um "
                      f"path along the recorded points at {shown(pieces(short))}")
    if misses:
        return Line("signal", "FAIL", shown(misses))
    fit = "exactly" if (signal ^ expected).is_empty() else "within one grid step of"
    return Line("signal", "PASS", f"one piece of {route.layer} from A at {um_point(drawn['A'][1])} to B at "
                                  f"{um_point(drawn['B'][1])}, {fit} a {um(route.width)} um path along the "
                                  f"{len(route.points)} recorded points, {um(length)} um long")


def nearest(signal, shield, limit):
    """The least distance from the signal to the shield metal on its layer, or None beyond limit."""
    pairs = signal.separation_check(shield, limit)
    return min((pair.distance() for pair in pairs.each()), default=None)


def check_shield(facts, data, route):
    signal_nets, shield = route_parts(facts)
    nets, places = route_pin(facts, SHIELD)
    misses = label_misses(SHIELD, nets, places) + pin_misses(data, route, SHIELD, places)
    misses += [f"the GDS holds {key}, which a route does not draw" for key in facts.foreign]
    misses += [f"label {text} at {um_point(point)} on {metal} names no port of a route"
               for net in facts.nets for text, metal, point in net.labels if text not in SIGNAL + (SHIELD,)]
    if shield is not None and any(shield is net for net in signal_nets):
        misses.append(f"the shield and the signal are one net, {shield.name}")

    # everything but the signal on the net of SH
    expected = around(path_region(route), GRID)
    stray = []
    for net in facts.nets:
        if net is shield:
            continue
        for key, region in net.shapes.items():
            if key == route.layer:
                if any(net is found for found in signal_nets):
                    continue
                region = region - expected
            stray += [f"{key} {box} on {net.name}" for box in pieces(region)]
    if stray:
        misses.append(f"shapes off the shield's net: {', '.join(stray[:SHOWN])}"
                      + (f" and {len(stray) - SHOWN} more" if len(stray) > SHOWN else ""))

    # the shield kept at its spacing from the signal
    text = ""
    signal = union(signal_nets, route.layer)
    if not signal_nets:
        misses.append("no label A or B lies on a drawn metal, so the signal's spacing to the shield can't be "
                      "measured")
    elif shield is not None and all(shield is not net for net in signal_nets):
        metal = shield.on(route.layer)
        close = metal & around(signal, route.spacing - GRID)
        if not close.is_empty():
            misses.append(f"shield {route.layer} comes within {um(route.spacing - GRID)} um of the signal at "
                          f"{shown(pieces(close))}")
        gap = nearest(signal, metal, route.spacing + route.shield)
        text = (f"nearest shield {route.layer} {um(gap)} um from the signal" if gap is not None else
                f"no shield {route.layer} within {um(route.spacing + route.shield)} um of the signal")
        text += f", the record's spacing {um(route.spacing)} um"
    if misses:
        return Line("shield", "FAIL", f"{shown(misses)}; {text}" if text else shown(misses))
    cuts = sum(shield.on(CUTS[metal]).count() for metal in (route.below, route.layer))
    return Line("shield", "PASS", f"every {route.below}, {route.layer} and {route.above} shape off the signal and "
                                  f"{cuts} vias on {SHIELD}, a net of its own; {text}")


def check_cover(facts, data, route):
    _, shield = route_parts(facts)
    if shield is None:
        return Line("cover", "FAIL", f"no one net carries the label {SHIELD}, so the shield can't be told apart")
    signal = path_region(route)
    reach = route.spacing + route.shield
    wires = sides(route)
    misses = []
    for key, name in (("spacing", "spacing"), ("shield", "shield width")):
        if getattr(route, key) != route.asked[key]:
            misses.append(f"the record's route gives a {name} of {um(getattr(route, key))} um, its cell's "
                          f"parameters {um(route.asked[key])} um")

    # wires at the spacing along both sides, and planes over the whole route, each one grid step inside
    wanted = around(signal, reach - GRID) - around(signal, route.spacing + GRID) - end_caps(route, GRID)
    for box in boxes(wanted - shield.on(route.layer)):
        misses.append(f"the {side_of(box, wires)} shield wire leaves {um_box(box)} undrawn")
    plane = around(signal, reach - GRID) - end_caps(route, GRID)
    for metal in (route.below, route.above):
        missing = plane - shield.on(metal)
        if not missing.is_empty():
            misses.append(f"the {metal} plane leaves {shown(pieces(missing))} of the route uncovered")

    # nothing of the shield past the route's outline or the signal's ends
    outline = around(signal, reach + GRID) - end_caps(route, -GRID)
    for metal in (route.below, route.layer, route.above):
        beyond = shield.on(metal) - outline
        if not beyond.is_empty():
            misses.append(f"shield {metal} reaches more than one grid step past the route at {shown(pieces(beyond))}")
    if misses:
        return Line("cover", "FAIL", shown(misses))
    return Line("cover", "PASS", f"shield wires {um(route.shield)} um wide at {um(route.spacing)} um on both sides "
                                 f"and {route.below} and {route.above} planes {um(route.width + 2 * reach)} um wide "
                                 f"along the whole {um(line_length(route.points))} um, within one grid step and "
                                 "flush with the signal's ends")


def gap_place(centres, index):
    """Where gap index of a row lies: before the first via, between two, or after the last."""
    first = "the start of the wire" if index == 0 else um_point(centres[index - 1])
    last = "the end of the wire" if index == len(centres) else um_point(centres[index])
    return f"from {first} to {last}"


def check_vias(facts, data, route):
    _, shield = route_parts(facts)
    if shield is None:
        return Line("vias", "FAIL", f"no one net carries the label {SHIELD}, so the shield vias can't be found")
    misses, largest = [], []
    if route.pitch != route.asked["pitch"]:
        misses.append(f"the record's route gives a via pitch of {um(route.pitch)} um, its cell's parameters "
                      f"{um(route.asked['pitch'])} um")
    for side, (band, line) in sides(route).items():
        wire = band & shield.on(route.layer)
        total = line_length(line)
        for metal in (route.below, route.above):
            cut = CUTS[route.below] if metal == route.below else CUTS[route.layer]
            centres = []
            for via in shield.on(cut).each():
                centre = via.bbox().center()
                centres.append((centre.x, centre.y))
            probes = kdb.Region([kdb.Box(x - 1, y - 1, x + 1, y + 1) for x, y in centres])
            tied = probes.inside(wire & shield.on(metal))
            centres = sorted(((b.center().x, b.center().y) for b in (p.bbox() for p in tied.each())),
                             key=lambda point: along(line, point))
            places = [0.0] + [along(line, point) for point in centres] + [total]
            gaps = [b - a for a, b in zip(places, places[1:])]
            index = max(range(len(gaps)), key=lambda i: gaps[i])
            where = gap_place(centres, index)
            largest.append(f"{side} {cut} {um(gaps[index])} um")
            if gaps[index] > route.pitch:
                misses.append(f"the {side} wire's {cut} row to the {metal} plane has a gap of {um(gaps[index])} um "
                              f"{where}, over the pitch of {um(route.pitch)} um")

    # counts against the record
    cuts = [CUTS[route.below], CUTS[route.layer]]
    drawn = {cut: union(facts.nets, cut).count() for cut in cuts}
    for cut in cuts + sorted(set(route.vias) - set(cuts)):
        if drawn.get(cut, 0) != route.vias.get(cut):
            misses.append(f"the GDS has {drawn.get(cut, 0)} {cut}, the record {route.vias.get(cut, 'none')}")
    text = f"largest gap {', '.join(largest)}, the record's pitch {um(route.pitch)} um"
    if misses:
        return Line("vias", "FAIL", f"{shown(misses)}; {text}")
    return Line("vias", "PASS", f"{text}; {' and '.join(f'{drawn[cut]} {cut}' for cut in cuts)} as recorded")


def centre_of(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def pair_rings(facts, data):
    """Match each recorded ring with the closed tap loop nearest its recorded outer box."""
    free = list(facts.loops)
    pairs = []
    for ring in data["rings"]:
        outer = [pdk.to_dbu(v) for v in ring["outer"]]
        loop = None
        if free:
            loop = min(free, key=lambda l: sum(abs(a - b) for a, b in zip(l.hull, outer)))
            free.remove(loop)
        pairs.append((ring, loop))
    return pairs, free


RING_LAYERS = {"substrate": ("psdm", ("none",)), "nwell": ("nsdm", ("whole",))}


def ring_misses(ring, loop, facts, params):
    name = f"ring on {ring['net']}"
    if loop is None:
        return [f"{name} has no closed loop of tap"]
    if loop.hole is None:
        return [f"{name} {um_box(loop.hull)} is not a rectangle, and gaps are measured on rectangles only"]
    misses = []
    if loop.net != ring["net"]:
        misses.append(f"{name} {um_box(loop.hull)} is on net {loop.net}")
    for layer in ("li1", "met1"):
        if layer not in loop.strapped:
            misses.append(f"{name} has no closed loop of {layer} over its tap")
    implant, wells = RING_LAYERS[ring["kind"]]
    if loop.implant != implant or loop.well not in wells:
        misses.append(f"{ring['kind']} {name} has its tap under {loop.implant or 'no single implant'} "
                      f"with {loop.well} of it in n-well")
    pitch = pdk.to_dbu(ring["contact_pitch_um"])
    asked = params.get("contact_pitch_um")
    if asked is not None and asked != ring["contact_pitch_um"]:
        misses.append(f"{name} records a contact pitch of {ring['contact_pitch_um']} um, its cell asks for {asked} um")
    largest = max(contact_gaps(loop.hull, loop.hole, loop.contacts))
    if largest > pitch:
        misses.append(f"{name} has a contact gap of {um(largest)} um, over its pitch of {um(pitch)} um")
    if not ring["group"] and facts.channels:
        misses.append(f"{name} names no group, but the cell holds {len(facts.channels)} channels")
    if not ring["group"] and facts.plates:
        misses.append(f"{name} names no group, but the cell holds {len(facts.plates)} MIM units")
    if not ring["group"] and facts.segments:
        misses.append(f"{name} names no group, but the cell holds {len(facts.segments)} resistor segments")
    if ring["group"]:
        for channel in facts.channels:
            if not inside(channel.box, loop.hole):
                misses.append(f"{name} does not surround the channel {um_box(channel.box)}")
        for plate in facts.plates:
            if not inside(plate.box, loop.hole):
                misses.append(f"{name} does not surround the MIM unit {um_box(plate.box)}")
        for segment in facts.segments:
            if not inside(segment.strip or segment.box, loop.hole):
                misses.append(f"{name} does not surround the resistor segment {um_box(segment.strip or segment.box)}")
    return misses


def check_ring(facts, data, rings, extra):
    needed = bool(facts.channels) or bool(facts.plates) or bool(facts.segments) or data["primitive"] == "guard_ring"
    if not data["rings"] and not needed and not facts.loops and not facts.open_taps:
        return Line("ring", "N/A", "the cell has no guard ring")
    misses = [f"tap {um_box(box)} is open, not a closed loop" for box in facts.open_taps]
    misses += [f"closed tap loop {um_box(loop.hull)} is not in the record" for loop in extra]
    if not data["rings"] and needed:
        misses.append("the record lists no ring, and every cell with devices and every ring cell needs one")
    largest = []
    for ring, loop in rings:
        found = ring_misses(ring, loop, facts, data["params"])
        misses += found
        if not found:
            largest.append(f"ring on {ring['net']} contact gap at most "
                           f"{um(max(contact_gaps(loop.hull, loop.hole, loop.contacts)))} um")
    if misses:
        return Line("ring", "FAIL", shown(misses))
    return Line("ring", "PASS", f"one closed loop each on its net and implant, {', '.join(largest)}")


def check_spacing(facts, rings):
    least = pdk.to_dbu(pdk.PAIR_TO_RING_UM)
    found, misses = {}, []
    for ring, loop in rings:
        if loop is None or loop.hole is None:
            if facts.diffusions:
                misses.append(f"the spacing to the ring on {ring['net']} can't be measured without a "
                              "rectangular closed loop")
            continue
        near = [box for box in facts.diffusions if overlaps(box, loop.hull)]
        for box, spacing in zip(near, spacings(loop.hole, near)):
            found[box] = min(spacing, found.get(box, spacing))
    if not found and not misses:
        return Line("spacing", "N/A", "no ring around diffusion")
    text = ""
    if found:
        box = min(found, key=lambda key: found[key])
        text = (f"smallest {um(found[box])} um from diffusion {um_box(box)} to its ring, "
                f"the matching rule {pdk.PAIR_TO_RING_UM} um")
        if found[box] < least:
            misses.insert(0, text)
    if misses:
        return Line("spacing", "FAIL", shown(misses))
    return Line("spacing", "PASS", text)


def check_ports(facts, data, groups):
    """A common-gate pair: every net of its groups and its ring on a net of its own, and no finger on a diode."""
    gate = {nets[0] for nets in groups.values()}
    wanted = sorted({net for nets in groups.values() for net in nets})
    wanted += sorted({ring["net"] for ring in data["rings"]} - set(wanted))
    misses = []
    if len(gate) != 1:
        misses.append(f"the record gives the groups {len(gate)} gate nets, a common-gate pair has one")
    for role, (gate_net, source, drain) in sorted(groups.items()):
        if gate_net in (source, drain):
            misses.append(f"the record joins the {role} gate to its {'source' if gate_net == source else 'drain'}")
    found = {}
    for name in wanted:
        under = sorted(set((facts.labels or {}).get(name, [])), key=str)
        if not under:
            misses.append(f"no label {name} in the GDS")
        elif None in under:
            misses.append(f"a label {name} lies on no metal of its layer")
        elif len(under) > 1:
            misses.append(f"the labels {name} lie on {len(under)} nets: {', '.join(under)}")
        else:
            found[name] = under[0]
    shared = {}
    for name, net in found.items():
        shared.setdefault(net, []).append(name)
    for net, names in sorted(shared.items()):
        if len(names) > 1:
            misses.append(f"{' and '.join(names)} are one net ({net})")
    for channel in facts.channels:
        if channel.gate is not None and channel.role != "dummy" and channel.gate in channel.sides:
            misses.append(f"channel {um_box(channel.box)} has its gate net {channel.gate} on its diffusion too")
    if misses:
        return Line("ports", "FAIL", shown(misses))
    return Line("ports", "PASS", f"{', '.join(wanted[:-1])} and {wanted[-1]} on {len(wanted)} separate nets, "
                                 "and no matched finger has its drain or source on its gate")


def check_cell(gds, record_path, cell):
    """One line per statement; a missing or unreadable input is one failed 'input' line."""
    try:
        data = read_record(record_path)
        if data["cell"] != cell:
            raise InputError(f"{record_path}: the record is for {data['cell']}, not {cell}")
        layout, top = read_layout(gds, cell)
        if is_array(data):
            array = array_claims(data)
        elif is_resistors(data):
            bank = res_claims(data)
        elif is_route(data):
            route = route_claims(data)
        else:
            patterns = pattern_rows(data["pattern"])
            unit_size(data)
            groups = group_nets(data)
        facts = extract(layout, top, nets=is_route(data))
    except InputError as error:
        return [Line("input", "FAIL", str(error))]
    if is_array(data):
        return check_array(facts, data, array)
    if is_resistors(data):
        return check_resistors(facts, data, bank)
    if is_route(data):
        return check_route(facts, data, route)
    ports = set(data["pins"])
    inner = {net for nets in groups.values() for net in nets} - ports
    classify(facts.channels, groups, inner)
    rings, extra = pair_rings(facts, data)
    lines = [check_channels(facts, data)]
    if len(groups) < 2 and len({letter for row in patterns for letter in row}) < 2:
        why = "no channel" if not facts.channels else "one device, no matched group"
        lines += [Line(name, "N/A", why) for name in ("centroid", "orientation", "dummies")]
    else:
        lines += [check_centroid(facts, data, patterns, groups), check_orientation(facts, data),
                  check_dummies(facts, data, rings)]
    lines += [check_ring(facts, data, rings, extra), check_spacing(facts, rings)]
    if data["primitive"] == COMMON_GATE:
        lines.append(check_ports(facts, data, groups))
    return lines


def check_array(facts, data, array):
    name_plates(facts.plates, set(array.letters.values()))
    classify(facts.channels, {})
    rings, extra = pair_rings(facts, data)

    # A label on two unconnected pieces is a units miss here, so the channels line stays about channels.
    return [check_channels(replace(facts, split=None), data), check_units(facts, data, array),
            check_array_centroid(facts, data, array),
            check_array_dummies(facts, data), check_routes(facts, data), check_ring(facts, data, rings, extra),
            check_spacing(facts, rings)]


def check_resistors(facts, data, bank):
    classify(facts.channels, {})
    rings, extra = pair_rings(facts, data)
    ring_nets = {loop.net for _, loop in rings if loop is not None}
    strings = name_segments(facts.segments, [resistor["name"] for resistor in data["resistors"]], ring_nets)

    # A label on two unconnected pieces is a segments miss here, so the channels line stays about channels.
    return [check_channels(replace(facts, split=None), data), check_segments(facts, data, bank, rings, strings),
            check_res_centroid(facts, data, bank), check_res_dummies(facts, data, bank, rings),
            check_straps(facts, data), check_ring(facts, data, rings, extra), check_spacing(facts, rings)]


def check_route(facts, data, route):
    classify(facts.channels, {})

    # A label on two unconnected pieces is a signal or shield miss here, so the channels line stays about channels.
    return [check_channels(replace(facts, split=None), data), check_signal(facts, data, route),
            check_shield(facts, data, route), check_cover(facts, data, route), check_vias(facts, data, route)]


def run(cells, build="build"):
    """Print one line per statement and cell; returns the number of failed lines."""
    build = Path(build)
    failed = 0
    for cell in cells:
        for line in check_cell(build / "gds" / f"{cell}.gds", build / "records" / f"{cell}.json", cell):
            print(f"{cell} {line.statement} {line.verdict}: {line.text}")
            failed += line.verdict == "FAIL"
    return failed
