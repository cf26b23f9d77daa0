"""Every pin carried to a met2 shape on the cell's edge, with its vias inside the cell."""

import itertools
from dataclasses import dataclass

import klayout.db as kdb

from drystac import pdk, record
from drystac import devices as dv
from drystac.layout import DrawError

STACK = ("met1", "met2", "met3", "met4")
TARGET = "met2"


@dataclass(frozen=True)
class Cut:
    name: str
    size: int  # nm
    space: int
    below: tuple  # least enclosure all round, and along one axis on both ends
    above: tuple


# KIT RULES
# via.1a/2/4a/5a with m2.4/5, via2.1a/2/4/4a with m3.4, via3.1/2/4/5 with m4.3; m3.3cd and m4.5ab space wide
# metal 0.4 um, which every new met3 and met4 shape keeps from everything; capm.11 keeps met3 of another net
# 1.34 um from a MIM plate
CUTS = {
    ("met1", "met2"): Cut("via", 150, 170, (55, 85), (55, 85)),
    ("met2", "met3"): Cut("via2", 200, 200, (40, 85), (65, 65)),
    ("met3", "met4"): Cut("via3", 200, 200, (60, 90), (65, 65)),
}
CUT_NAMES = tuple(cut.name for cut in CUTS.values())
CUT_PAIRS = {cut.name: pair for pair, cut in CUTS.items()}
SPACE = {"met1": 140, "met2": 140, "met3": 400, "met4": 400}
RULE_SPACE = {"met1": 140, "met2": 140, "met3": 300, "met4": 300}  # m1.2, m2.2, m3.2, m4.2
AREA = {"met1": 83000, "met2": 67600, "met3": 240000, "met4": 240000}  # nm2, m1.6, m2.6, m3.6, m4.4a
WIDTH = {"met2": 320, "met3": 400, "met4": 400}
CAPM_TO_MET3 = pdk.to_dbu(pdk.rule("capm_to_m3"))
PIN_DEPTH = 400  # the met2 pin at the end of a stub, measured from the edge
GRIP = 500  # how far a stub reaches back over its landing
LEVEL_COST = 2000  # a via level weighs as much as this length of stub
STEP = 50  # between tried stub positions along a landing
DIRECTIONS = ("N", "S", "E", "W")


OPPOSITE = {"N": "S", "S": "N", "E": "W", "W": "E"}


@dataclass
class Landing:
    """Where a net's stub starts: a box of this layer that the net owns, and the ways out allowed from it."""
    net: str
    layer: str
    box: tuple
    directions: tuple = DIRECTIONS
    width: int = 0  # 0 takes the travel layer's own width


@dataclass
class Choice:
    landing: Landing
    travel: str
    direction: str
    position: int  # left or bottom edge of the stub
    axis: str  # the axis along which a pad takes the larger enclosure


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy


def region(*boxes):
    out = kdb.Region()
    for box in boxes:
        out.insert(kdb.Box(*box))
    return out


def inside(outer, inner):
    return outer[0] <= inner[0] and outer[1] <= inner[1] and inner[2] <= outer[2] and inner[3] <= outer[3]


def encloses(box, cut, enclosure):
    """The box holds the cut with the least enclosure round it and the larger one at both ends of one axis."""
    least, along = enclosure
    return inside(box, grow(cut, least)) and (inside(box, grow(cut, along, least)) or
                                              inside(box, grow(cut, least, along)))


def cut_array(area, cut, along):
    """Cut boxes filling an area with the given enclosure all round, centred; None where not one fits."""
    pitch = cut.size + cut.space
    counts = []
    for low, high in ((area[0], area[2]), (area[1], area[3])):
        room = high - low - 2 * along
        if room < cut.size:
            return None
        counts.append(1 + (room - cut.size) // pitch)
    step = pdk.to_dbu(pdk.GRID_UM)
    boxes = []
    for i in range(counts[0]):
        for j in range(counts[1]):
            span_x = counts[0] * cut.size + (counts[0] - 1) * cut.space
            span_y = counts[1] * cut.size + (counts[1] - 1) * cut.space
            x = (area[0] + area[2] - span_x) // 2 // step * step + i * pitch
            y = (area[1] + area[3] - span_y) // 2 // step * step + j * pitch
            boxes.append((x, y, x + cut.size, y + cut.size))
    return boxes


def fill_area(box, layer, axis):
    """Lengthen a pad along an axis until it meets the layer's least area."""
    step = pdk.to_dbu(pdk.GRID_UM)
    x1, y1, x2, y2 = box
    while (x2 - x1) * (y2 - y1) < AREA[layer]:
        if axis == "x":
            x1, x2 = x1 - step, x2 + step
        else:
            y1, y2 = y1 - step, y2 + step
    return x1, y1, x2, y2


def levels(low, high):
    first, last = sorted((STACK.index(low), STACK.index(high)))
    return [(STACK[index], STACK[index + 1]) for index in range(first, last)]


def frame_of(canvas):
    """The cell's outline over every drawn layer."""
    box = canvas.cell.bbox()
    if box.empty():
        raise DrawError("nothing is drawn to bring pins out of")
    return box.left, box.bottom, box.right, box.top


class Router:
    def __init__(self, canvas, centre=None):
        self.canvas = canvas
        self.frame = frame_of(canvas)
        if centre is not None:
            # a cell that turns onto itself gets an outline that turns too, so images reach their edges
            x1, y1, x2, y2 = self.frame
            cx2, cy2 = centre
            self.frame = min(x1, cx2 - x2), min(y1, cy2 - y2), max(x2, cx2 - x1), max(y2, cy2 - y1)
        self.shapes = {layer: canvas.region(layer).merged() for layer in STACK}
        self.cuts = {pair: canvas.region(cut.name).merged() for pair, cut in CUTS.items()}
        self.capm = canvas.region("capm").merged()
        self.added = {layer: kdb.Region() for layer in STACK + CUT_NAMES}

    # NETS
    def own(self, landing):
        """The shapes of each layer joined to the landing through its layer and the cuts over or under it."""
        owned = {layer: kdb.Region() for layer in STACK}
        seed = self.shapes[landing.layer].interacting(region(landing.box))
        owned[landing.layer] = seed
        start = STACK.index(landing.layer)
        for direction in (1, -1):
            current = seed
            index = start
            while 0 <= index + direction < len(STACK):
                other = STACK[index + direction]
                pair = tuple(sorted((STACK[index], other), key=STACK.index))
                linking = self.cuts[pair] & current
                if linking.is_empty():
                    break
                current = self.shapes[other].interacting(linking)
                owned[other] += current
                index += direction
        return owned

    # CANDIDATES
    def positions(self, landing, direction, width):
        """Where a stub may stand along the landing, nearest its middle first."""
        x1, y1, x2, y2 = landing.box
        low, high = (x1, x2) if direction in ("N", "S") else (y1, y2)
        step = pdk.to_dbu(pdk.GRID_UM)
        middle = low + (high - low - width) // 2 // step * step
        if high - low <= width:
            return [middle]
        offsets = sorted(range(low, high - width + 1, STEP), key=lambda p: (abs(p - middle), p))
        return [middle] + [p for p in offsets if p != middle]

    def stub(self, landing, direction, width, position):
        x1, y1, x2, y2 = landing.box
        fx1, fy1, fx2, fy2 = self.frame
        if direction == "N":
            return position, max(y1, y2 - GRIP), position + width, fy2
        if direction == "S":
            return position, fy1, position + width, min(y2, y1 + GRIP)
        if direction == "E":
            return max(x1, x2 - GRIP), position, fx2, position + width
        return fx1, position, min(x2, x1 + GRIP), position + width

    def stack(self, area, low, high, held, axis):
        """Cuts joining two layers inside an area, with pads where a held box doesn't enclose them.

        Cuts fill the area where they fit with the larger enclosure round them; otherwise one stacked cut sits at
        its middle, and each pad takes the larger enclosure along the given axis.
        """
        shapes = []
        step = pdk.to_dbu(pdk.GRID_UM)
        for lower, upper in levels(low, high):
            cut = CUTS[(lower, upper)]
            boxes = cut_array(area, cut, max(cut.below[1], cut.above[1]))
            if boxes is None:
                left = ((area[0] + area[2]) // 2 - cut.size // 2) // step * step
                bottom = ((area[1] + area[3]) // 2 - cut.size // 2) // step * step
                boxes = [(left, bottom, left + cut.size, bottom + cut.size)]
            shapes += [(cut.name, box) for box in boxes]
            for layer, (least, along) in ((lower, cut.below), (upper, cut.above)):
                if layer in held and all(encloses(held[layer], box, (least, along)) for box in boxes):
                    continue
                pads = region(*(grow(box, along, least) if axis == "x" else grow(box, least, along)
                                for box in boxes)).bbox()
                shapes.append((layer, fill_area((pads.left, pads.bottom, pads.right, pads.top), layer, axis)))
        return shapes

    def choices(self, options):
        """Every way out for a net's landings, cheapest first: fewest via levels, then the shortest stub."""
        ranked = []
        for landing in options:
            for travel in ("met2", "met3", "met4"):
                cost = LEVEL_COST * (len(levels(landing.layer, travel)) + len(levels(travel, TARGET)))
                for direction in landing.directions:
                    ranked.append((cost + self.reach(landing, direction), len(ranked), landing, travel, direction))
        for _, _, landing, travel, direction in sorted(ranked, key=lambda item: item[:2]):
            width = landing.width or WIDTH[travel]
            for position in self.positions(landing, direction, width):
                for axis in ("x", "y"):
                    yield Choice(landing, travel, direction, position, axis)

    def build(self, choice):
        """The shapes of one way out and its pin, or None where the stub misses its landing."""
        landing, travel = choice.landing, choice.travel
        width = landing.width or WIDTH[travel]
        stub = self.stub(landing, choice.direction, width, choice.position)
        grip = (max(stub[0], landing.box[0]), max(stub[1], landing.box[1]),
                min(stub[2], landing.box[2]), min(stub[3], landing.box[3]))
        if grip[0] >= grip[2] or grip[1] >= grip[3]:
            return None
        held = {landing.layer: landing.box, travel: stub}
        shapes = [(travel, stub)] + self.stack(grip, landing.layer, travel, held, choice.axis)
        pin, extra = self.end(stub, choice.direction, travel)
        return shapes + extra, pin

    def end(self, stub, direction, travel):
        """The met2 pin on the frame at the far end of a stub, and the cuts and pads that reach it."""
        x1, y1, x2, y2 = stub
        if travel == TARGET:
            depth = PIN_DEPTH
            pin = {"N": (x1, max(y1, y2 - depth), x2, y2), "S": (x1, y1, x2, min(y2, y1 + depth)),
                   "E": (max(x1, x2 - depth), y1, x2, y2), "W": (x1, y1, min(x2, x1 + depth), y2)}[direction]
            return pin, []
        size = max(cut.size + 2 * max(cut.below[1], cut.above[1]) for pair, cut in CUTS.items()
                   if pair in levels(TARGET, travel))
        step = pdk.to_dbu(pdk.GRID_UM)
        cx = ((x1 + x2) // 2 - size // 2) // step * step
        cy = ((y1 + y2) // 2 - size // 2) // step * step
        square = {"N": (cx, y2 - size, cx + size, y2), "S": (cx, y1, cx + size, y1 + size),
                  "E": (x2 - size, cy, x2, cy + size), "W": (x1, cy, x1 + size, cy + size)}[direction]
        shapes = self.stack(square, TARGET, travel, {travel: stub, TARGET: square}, "x")
        return square, shapes + [(TARGET, square)]

    # CHECKS
    def clear(self, shapes, owned):
        by_layer = {}
        for layer, box in shapes:
            by_layer.setdefault(layer, []).append(box)
        for layer, boxes in by_layer.items():
            drawn = region(*boxes)
            bbox = drawn.bbox()
            if not inside(self.frame, (bbox.left, bbox.bottom, bbox.right, bbox.top)):
                return False
            if layer in CUT_NAMES:
                pair = CUT_PAIRS[layer]
                space = CUTS[pair].space
                if drawn.merged().count() != len(boxes) or not drawn.space_check(space).is_empty():
                    return False
                others = self.cuts[pair] + self.added[layer]
            else:
                # the net's own shapes may be joined, never merely approached
                joined = owned[layer].interacting(drawn)
                if not (drawn + joined).merged().space_check(RULE_SPACE[layer]).is_empty():
                    return False
                others = (self.shapes[layer] - joined) + self.added[layer]
                if layer == "met3" and not (drawn & self.capm.sized(CAPM_TO_MET3)).is_empty():
                    return False
                space = SPACE[layer]
            if not (drawn.sized(space) & others).is_empty():
                return False
        return True

    def route_net(self, net, options, symmetry=None, twin=False, partner=None):
        """Draw the first clear way out of a net; returns its choice, pin and shapes.

        With a symmetry (twice the centre of a 180 degree turn, in dbu), a twin net is drawn together with the
        turned image of its way out, and a net with a partner's choice tries that choice's image first.
        """
        owned_of = {}

        def owned(landing):
            if id(landing) not in owned_of:
                owned_of[id(landing)] = self.own(landing)
            return owned_of[id(landing)]

        first = [self.image(partner, options, symmetry)] if partner is not None else []
        for choice in itertools.chain(first, self.choices(options)):
            built = self.build(choice) if choice is not None else None
            if built is None:
                continue
            shapes, pin = built
            mine = owned(choice.landing)
            if twin:
                image = self.image(choice, options, symmetry)
                mirrored = self.build(image) if image is not None else None
                if mirrored is None:
                    continue
                shapes = shapes + mirrored[0]
                mine = {layer: mine[layer] + owned(image.landing)[layer] for layer in STACK}
            if self.clear(shapes, mine):
                self.draw(shapes)
                return choice, pin, shapes
        raise DrawError(f"no straight stub brings {net} from {record.um_box(options[0].box)} on "
                        f"{options[0].layer} to the cell's edge clear of other nets")

    def image(self, choice, options, symmetry):
        """The choice turned through 180 degrees onto the net's landing that covers most of the turned one."""
        cx2, cy2 = symmetry
        x1, y1, x2, y2 = choice.landing.box
        turned = (cx2 - x2, cy2 - y2, cx2 - x1, cy2 - y1)

        def overlap(landing):
            a, b, c, d = landing.box
            return max(0, min(c, turned[2]) - max(a, turned[0])) * max(0, min(d, turned[3]) - max(b, turned[1]))

        landing = max(options, key=overlap)
        if overlap(landing) == 0:
            return None
        width = choice.landing.width or WIDTH[choice.travel]
        along = cx2 if choice.direction in ("N", "S") else cy2
        return Choice(landing, choice.travel, OPPOSITE[choice.direction], along - choice.position - width,
                      choice.axis)

    def reach(self, landing, direction):
        x1, y1, x2, y2 = landing.box
        fx1, fy1, fx2, fy2 = self.frame
        return {"N": fy2 - y2, "S": y1 - fy1, "E": fx2 - x2, "W": x1 - fx1}[direction]

    def draw(self, shapes):
        for layer, box in shapes:
            self.canvas.box(layer, *box)
            self.added[layer] += region(box)


def ring_sides(ring):
    """The met1 sides of a tap ring, each with the way out from it."""
    x1, y1, x2, y2 = ring.outer
    edge = (dv.TAP - dv.TAP_LI) // 2
    return [
        ((x1 + edge, y2 - dv.TAP + edge, x2 - edge, y2 - edge), ("N",)),
        ((x1 + edge, y1 + edge, x2 - edge, y1 + dv.TAP - edge), ("S",)),
        ((x1 + edge, y1 + edge, x1 + dv.TAP - edge, y2 - edge), ("W",)),
        ((x2 - dv.TAP + edge, y1 + edge, x2 - edge, y2 - edge), ("E",)),
    ]


BODY_WIDTH = 2 * dv.TAP_LI  # room for two vias side by side on the ring


def bring_out(canvas, pins, body=None, ring=None, symmetry=None):
    """Stub every pin to a met2 pin on the cell's edge and label it there; returns the record's pin entries.

    pins maps a net to (layer, box in dbu), or to a list of them, where its stub may start; the body, if given,
    starts from the met1 of its tap ring. symmetry, for a cell that turns onto itself through 180 degrees, is
    (twice the centre in dbu, partners, twins): each partner net takes the turned image of its partner's way
    out, and each twin net, the body among them, leaves by two stubs that are images of each other.
    """
    centre, partners, twins = symmetry if symmetry is not None else (None, {}, ())
    router = Router(canvas, centre)
    landings = []
    for net, places in pins.items():
        places = places if isinstance(places, list) else [places]
        landings += [Landing(net, layer, tuple(box)) for layer, box in places]
    if body is not None:
        landings += [Landing(body, "met1", box, directions, BODY_WIDTH) for box, directions in ring_sides(ring)]
    entries, chosen = {}, {}
    for net in dict.fromkeys(landing.net for landing in landings):
        options = [item for item in landings if item.net == net]
        partner = chosen.get(partners.get(net))
        choice, pin, shapes = router.route_net(net, options, centre, net in twins, partner)
        chosen[net] = choice
        canvas.pin(TARGET, net, *pin)
        entries[net] = {"layer": TARGET, "box": record.um_box(pin),
                        "landing": {"layer": choice.landing.layer, "box": record.um_box(choice.landing.box)},
                        "route": [{"layer": layer, "box": record.um_box(box)} for layer, box in shapes]}
    return entries
