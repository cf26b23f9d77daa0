"""Rows of matched fingers with end dummies, gate bars, drain and source rails, inside a guard ring."""

from dataclasses import dataclass

from drystac import devices as dv
from drystac import pdk, record
from drystac.layout import Canvas, DrawError
from drystac.primitives import mos_line, number, pinout, subckt

TOP = "top"
BOTTOM = "bottom"
SLOT = dv.PAD + dv.RAIL_GAP  # pitch of the vertical straps beyond the end dummies


@dataclass
class RowPlan:
    y0: int
    islands: list  # (nets, devices) for each matched island, left to right
    sides: dict  # A, B, left, right -> TOP or BOTTOM, where its gate bar lies
    rails: dict  # net -> list of rail keys


def name_suffix(dummies, pitch):
    suffix = ""
    if dummies != 1:
        suffix += f"_d{dummies}"
    if pitch != 0.5:
        suffix += f"_p{number(pitch)}"
    return suffix


def continuous_nets(sequence):
    """Contact nets of one shared diffusion: drains at even contacts, the common source at odd ones."""
    if not sequence:
        raise DrawError("empty finger sequence")
    for index in range(1, len(sequence) - 1, 2):
        if sequence[index] != sequence[index + 1]:
            raise DrawError(f"fingers {index} and {index + 1} of {sequence} share a drain but belong to different devices")
    nets = []
    for index in range(len(sequence) + 1):
        if index % 2:
            nets.append("S")
        else:
            nets.append("D" + sequence[min(index, len(sequence) - 1)])
    return nets


def separate_islands(sequence):
    return [(["S", "D" + device], [device]) for device in sequence]


def orientation(gate):
    if gate.device == "dummy":
        return "shorted"
    if gate.left == "S":
        return "source_left"
    if gate.right == "S":
        return "source_right"
    raise DrawError("a matched finger without a source contact")


class PairDrawing:
    def __init__(self, name, device, w_um, l_um, dummies):
        self.canvas = Canvas(name)
        self.device = device
        self.w = pdk.to_dbu(w_um)
        self.l = pdk.to_dbu(l_um)
        self.dummies = dummies
        self.body = dv.body_net(device)
        self.islands = []  # (row, island, place) with place left, right or None
        self.rows = []

    # ROWS
    def draw_row(self, index, plan):
        canvas = self.canvas
        body = [self.body] * (self.dummies + 1)
        dummy = ["dummy"] * self.dummies
        x = 0
        placed = []
        left = dv.draw_island(canvas, x, plan.y0, self.w, self.l, body, dummy, index)
        placed.append((left, "left"))
        x = left.x2 + dv.ISLAND_GAP
        for nets, devices in plan.islands:
            island = dv.draw_island(canvas, x, plan.y0, self.w, self.l, nets, devices, index)
            placed.append((island, None))
            x = island.x2 + dv.ISLAND_GAP
        right = dv.draw_island(canvas, x, plan.y0, self.w, self.l, body, dummy, index)
        placed.append((right, "right"))
        for island, place in placed:
            self.islands.append((index, island, place))
        self.rows.append(plan)

    def bar_key(self, gate, place):
        """Fingers with the same key share one gate bar in a row."""
        return place if gate.device == "dummy" else gate.device

    def bar_y(self, plan, side):
        if side == TOP:
            return plan.y0 + self.w + dv.BAR_GAP
        return plan.y0 - dv.BAR_GAP - dv.BAR

    def island_x(self, place, row=0):
        for index, island, where in self.islands:
            if where == place and index == row:
                return (island.x1 + island.x2) // 2
        raise DrawError(f"no {place} dummy in row {row}")

    # POLY
    def draw_gates(self):
        bars = {}
        for row, island, place in self.islands:
            plan = self.rows[row]
            for gate in island.gates:
                key = self.bar_key(gate, place)
                side = plan.sides[key]
                y_bar = self.bar_y(plan, side)
                if side == TOP:
                    self.canvas.box("poly", gate.x1, plan.y0 - dv.POLY_END, gate.x2, y_bar + dv.BAR)
                else:
                    self.canvas.box("poly", gate.x1, y_bar, gate.x2, plan.y0 + self.w + dv.POLY_END)
                span = bars.setdefault((key, y_bar), [gate.x1, gate.x2])
                span[0] = min(span[0], gate.x1)
                span[1] = max(span[1], gate.x2)
        self.bars = {}
        for (key, y_bar), (x1, x2) in bars.items():
            x1, x2 = self.bar_span(key, x1, x2)
            self.bars[(key, y_bar)] = dv.gate_bar(self.canvas, x1, x2, y_bar)

    def bar_span(self, key, x1, x2):
        return x1, x2

    def tie_dummies(self):
        """li1 joins each dummy's contacts to its gate pad, so every terminal sits on the body net."""
        for row, island, place in self.islands:
            if place is None:
                continue
            plan = self.rows[row]
            y_bar = self.bar_y(plan, plan.sides[place])
            lx1, lx2, ly1, ly2 = self.bars[(place, y_bar)]
            half = dv.LICON // 2
            x1 = island.columns[0].x - half
            x2 = island.columns[-1].x + half
            self.canvas.box("li1", min(x1, lx1), ly1, max(x2, lx2), ly2)
            for column in island.columns:
                self.canvas.box("li1", column.x - half, min(column.li[0], ly1), column.x + half, max(column.li[1], ly2))

    def strap_gate(self, device, landing_x):
        """li1 from each bar of a device to a landing at landing_x; returns the landing pads."""
        pads = []
        for (key, y_bar), (lx1, lx2, ly1, ly2) in sorted(self.bars.items()):
            if key != device:
                continue
            half = dv.LICON // 2
            self.canvas.box("li1", min(lx1 - dv.LI_END, landing_x - half), ly1, max(lx2 + dv.LI_END, landing_x + half), ly2)
            pads.append(dv.landing(self.canvas, landing_x, (ly1 + ly2) // 2))
        return pads

    # METAL
    def draw_rails(self, rails):
        """rails maps a key to (net, y1, y2); every column reaches the rails its row names for its net."""
        spans = {}
        for row, island, place in self.islands:
            if place is not None:
                continue
            plan = self.rows[row]
            for column in island.columns:
                keys = plan.rails[column.net]
                y1, y2 = column.m1_span
                for key in keys:
                    net, ry1, ry2 = rails[key]
                    if net != column.net:
                        raise DrawError(f"rail {key} carries {net}, not {column.net}")
                    y1, y2 = min(y1, ry1), max(y2, ry2)
                    dv.via_at(self.canvas, column.x, (ry1 + ry2) // 2)
                    span = spans.setdefault(key, [column.x, column.x])
                    span[0] = min(span[0], column.x)
                    span[1] = max(span[1], column.x)
                half = dv.M1_STRIP // 2
                self.canvas.box("met1", column.x - half, y1, column.x + half, y2)
        boxes = {}
        half = dv.RAIL // 2
        for key, (x1, x2) in spans.items():
            net, y1, y2 = rails[key]
            boxes[key] = (x1 - half, y1, x2 + half, y2)
            self.canvas.box("met2", *boxes[key])
        return boxes

    # FINISH
    def diffusion_box(self):
        box = self.canvas.region("diff").bbox()
        return box.left, box.bottom, box.right, box.top

    def enclose(self, pitch_um):
        dv.implant_over(self.canvas, self.device, self.diffusion_box())
        inner = dv.ring_inner(self.canvas, pdk.to_dbu(pdk.PAIR_TO_RING_UM))
        ring = dv.tap_ring(self.canvas, dv.ring_kind(self.device), inner, pdk.to_dbu(pitch_um), self.body)
        x1, y1, x2, y2 = ring.inner
        edge = (dv.TAP - dv.TAP_LI) // 2
        half = dv.LICON // 2
        for row, island, place in self.islands:
            if place is None:
                continue
            column = island.columns[0] if place == "left" else island.columns[-1]
            if place == "left":
                self.canvas.box("li1", x1 - edge, column.li[0], column.x + half, column.li[1])
            else:
                self.canvas.box("li1", column.x - half, column.li[0], x2 + edge, column.li[1])
        self.ring = ring
        return ring

    def fingers(self):
        result = []
        for row, island, place in self.islands:
            for gate in island.gates:
                result.append((row, gate))
        result.sort(key=lambda item: (item[0], item[1].x1))
        return result


class DiffPairDrawing(PairDrawing):
    """A differential pair, wired so that the A side and the B side see the same metal."""

    def matched_span(self):
        """x of the first and last contact column of the matched fingers."""
        xs = [column.x for _, island, place in self.islands if place is None for column in island.columns]
        return min(xs), max(xs)

    def bar_span(self, key, x1, x2):
        # Every matched bar runs over all matched fingers of its row, so that each gate carries the same
        # poly and li1 whichever fingers of the pattern it owns.
        if key in ("left", "right"):
            return x1, x2
        gates = [gate for _, island, place in self.islands if place is None for gate in island.gates]
        return min(gate.x1 for gate in gates), max(gate.x2 for gate in gates)

    def slot_x(self, side, slot):
        """x of a vertical strap: slot 0 over the end dummy, further slots outwards, the right mirroring the left."""
        left = [island for row, island, place in self.islands if place == "left" and row == 0][0]
        right = [island for row, island, place in self.islands if place == "right" and row == 0][0]
        x = dv.down(self.island_x("left")) - slot * SLOT
        return x if side == "left" else left.x1 + right.x2 - x

    def widen(self, box, x1, x2):
        """Carry a horizontal met2 rail over x1 to x2; returns the whole rail."""
        bx1, by1, bx2, by2 = box
        box = (min(bx1, x1), by1, max(bx2, x2), by2)
        self.canvas.box("met2", *box)
        return box

    def vertical(self, x, boxes):
        half = dv.RAIL // 2
        box = (x - half, min(b[1] for b in boxes), x + half, max(b[3] for b in boxes))
        self.canvas.box("met2", *box)
        return box


def build_pair(name, device, w_um, l_um, dummies, pitch_um, plans, rails, straps):
    """Draw rows, gates, rails and the ring; straps(drawing, rail_boxes) adds the cell's own m2 straps and landings."""
    drawing = DiffPairDrawing(name, device, w_um, l_um, dummies)
    for index, plan in enumerate(plans):
        drawing.draw_row(index, plan)
    drawing.draw_gates()
    drawing.tie_dummies()
    rail_boxes = drawing.draw_rails(rails)
    pins = straps(drawing, rail_boxes)
    ring = drawing.enclose(pitch_um)
    return drawing, pins, ring


# RECORD
def ring_entry(ring, group):
    return {
        "net": ring.net,
        "kind": ring.kind,
        "outer": record.um_box(ring.outer),
        "inner": record.um_box(ring.inner),
        "width_um": record.um(dv.TAP),
        "contact_pitch_um": record.um(ring.pitch),
        "group": group,
    }


def label_pins(drawing, pins, symmetry=None):
    """Bring every pin and the body out to met2 on the cell's edge, and keep the record's entries."""
    landings = {net: [("met2", box) for box in boxes] if isinstance(boxes, list) else ("met2", boxes)
                for net, boxes in pins.items()}
    drawing.pin_entries = pinout.bring_out(drawing.canvas, landings, drawing.body, drawing.ring, symmetry)
    return drawing.pin_entries


def turn_centre(pins, pairs):
    """Twice the centre about which each pair's landings are images through 180 degrees, in dbu."""
    first, second = pairs[0]
    centre = (pins[first][0] + pins[second][2], pins[first][1] + pins[second][3])
    for one, other in pairs:
        a, b = pins[one], pins[other]
        if {a[0] + b[2], a[2] + b[0]} != {centre[0]} or {a[1] + b[3], a[3] + b[1]} != {centre[1]}:
            raise DrawError(f"the landings of {one} and {other} are not images of each other through 180 degrees")
    return centre


def pair_record(drawing, name, primitive, params, pattern, pins):
    fingers = []
    position = {}
    for row, gate in drawing.fingers():
        index = position.get(row, 0)
        position[row] = index + 1
        dummy = gate.device == "dummy"
        fingers.append({
            "row": row,
            "index": index,
            "role": gate.device,
            "box": record.um_box((gate.x1, gate.y1, gate.x2, gate.y2)),
            "gate": drawing.body if dummy else "G" + gate.device,
            "source": drawing.body if dummy else "S",
            "drain": drawing.body if dummy else "D" + gate.device,
            "orientation": orientation(gate),
        })
    rows = []
    for row, plan in enumerate(drawing.rows):
        order = "".join(f["role"] if f["role"] != "dummy" else "d" for f in fingers if f["row"] == row)
        rows.append({"row": row, "y_um": record.um(plan.y0), "order": order})
    return {
        "cell": name,
        "primitive": primitive,
        "kit": pdk.KIT,
        "params": params,
        "pattern": pattern,
        "rows": rows,
        "fingers": fingers,
        "centroids": {role: record.centroid(fingers, role) for role in ("A", "B")},
        "rings": [ring_entry(drawing.ring, "pair")],
        "pins": drawing.pin_entries,
        "pair_to_ring_um": pdk.PAIR_TO_RING_UM,
    }


def pair_spice(name, device, w_um, l_um, fingers):
    """One kit device per finger, because the kit's mismatch terms divide by sqrt(l w mult) and ignore m."""
    body = dv.body_net(device)
    lines = []
    for side in "AB":
        for index in range(1, fingers + 1):
            lines.append(mos_line(f"{side}{index}", "D" + side, "G" + side, "S", body, device, w_um, l_um))
    return subckt(name, ["DA", "DB", "GA", "GB", "S", body], lines)
