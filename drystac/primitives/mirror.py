"""Current mirrors of whole units in common centroid, one or two rows, with an optional cascode tier."""

from dataclasses import dataclass, field

from drystac import devices as dv
from drystac import pdk, record
from drystac.layout import DrawError
from drystac.primitives import Cell, ParameterError, check_pitch, mos_line, number, subckt
from drystac.primitives.pair import (BOTTOM, TOP, PairDrawing, RowPlan, label_pins, name_suffix,
                                     ring_entry)

ROLES = {"R": "reference", "O": "output", "r": "reference_cascode", "o": "output_cascode"}
ROLES.update({str(number): f"output_{number}" for number in range(1, 10)})  # outputs of mirror_multi
ROWS = (1, 2)
ROW_GAP = 950  # a shared gate bar between two rows, as in the centroid pair
TIER_GAP = 1590  # two gate bars whose npc keeps npc.2 apart, and the NR and NO rails over them
SLOT = dv.PAD + dv.RAIL_GAP  # pitch of the vertical straps beyond the end dummies


@dataclass(frozen=True)
class Wiring:
    """Nets of the mirror tier: the mirror's own, or a common-gate pair's with the diode strap left out."""
    gate: str
    drains: dict = field(default_factory=lambda: {"R": "DR", "O": "DO"})
    instances: dict = field(default_factory=lambda: {"R": "R", "O": "O"})  # SPICE name of each unit letter
    diode: bool = True
    counts: tuple = ("reference units", "output units")  # the ratio's two numbers, as messages name them

    @property
    def outputs(self):
        return [letter for letter in self.drains if letter != "R"]


DIODE = Wiring("DR")


# PLACEMENT
def spread(first, second, letters="RO"):
    """first letters[0] among first + second slots, as evenly as whole slots allow."""
    total = first + second
    order = []
    for index in range(total):
        before = int(index * first / total + 0.5) if total else 0
        after = int((index + 1) * first / total + 0.5) if total else 0
        order.append(letters[0] if after > before else letters[1])
    return "".join(order)


def doubled(reference, output, rows):
    """True when the ratio has no exact common centroid in the rows asked for."""
    if rows == 1:
        return reference % 2 == 1 and output % 2 == 1
    return reference % 2 == 1 or output % 2 == 1


def unit_rows(reference, output, rows):
    """Unit letters of each row, top first: a palindrome in one row, point symmetry over two."""
    if doubled(reference, output, rows):
        reference, output = 2 * reference, 2 * output
    if rows == 1:
        half = spread(reference // 2, output // 2)
        middle = "R" if reference % 2 else "O" if output % 2 else ""
        left = half if half and middle and half[-1] != middle else half[::-1]
        return [left + middle + left[::-1]]
    top = spread(reference // 2, output // 2)
    return [top, top[::-1]]


def doubling_note(reference, output, rows):
    if not doubled(reference, output, rows):
        return ""
    where = "one row" if rows == 1 else "two rows"
    return (f"{reference}:{output} has no exact common centroid in {where}, so each device has twice its units "
            f"({2 * reference}:{2 * output})")


# PARAMETERS
def check(device, w, l, ratio, fingers, rows, dummies, pitch, kit, counts=DIODE.counts):
    pdk.check_kit(kit)
    dv.check_size(device, w, l)
    if not isinstance(ratio, (tuple, list)) or len(ratio) != 2:
        raise ParameterError(f"a ratio is two whole numbers m:n, not {ratio!r}")
    for name, value in zip(counts, ratio):
        dv.check_count(f"ratio {name}", value)
    dv.check_count("fingers per unit", fingers)
    if not isinstance(rows, int) or isinstance(rows, bool) or rows not in ROWS:
        raise ParameterError(f"rows must be 1 or 2, not {rows!r}")
    dv.check_count("dummies per row end", dummies)
    check_pitch(pitch)


def cell_name(primitive, device, w, l, ratio, fingers=1, rows=1, dummies=1, pitch=0.5):
    counts = "to".join(str(count) for count in ratio)
    name = f"{primitive}_{device}_w{number(w)}_l{number(l)}_r{counts}"
    if fingers != 1:
        name += f"_f{fingers}"
    if rows != 1:
        name += f"_rows{rows}"
    return name + name_suffix(dummies, pitch)


# DRAWING
class MirrorDrawing(PairDrawing):
    def bar_key(self, gate, place):
        if gate.device == "dummy":
            return place
        return "GC" if gate.device.islower() else "G"

    def slot_x(self, side, slot):
        """x of a vertical strap: slot 0 over the end dummy, each further slot outwards."""
        x = dv.down(self.island_x(side))
        return x - slot * SLOT if side == "left" else x + slot * SLOT


@dataclass
class Tier:
    letters: str  # unit letters left to right
    y0: int
    gate_side: str  # TOP or BOTTOM, where the matched gate bar lies
    cascode: bool


def unit_islands(letters, fingers, cascode, mirror_drains):
    """Each unit on its own diffusion, identical in every row so that every unit sees the same neighbours."""
    islands = []
    for letter in letters:
        device = letter.lower() if cascode else letter
        inner = mirror_drains[letter]
        if cascode:
            # drain first, so the inner nodes line up over the mirror drains below
            outer = "D" + letter
            nets = [outer if index % 2 == 0 else inner for index in range(fingers + 1)]
        else:
            nets = ["S" if index % 2 == 0 else inner for index in range(fingers + 1)]
        islands.append((nets, [device] * fingers))
    return islands


def tiers(rows_letters, width, cascode):
    """Rows top first with their y and gate side; cascode rows lie outside their mirror rows."""
    if len(rows_letters) == 1:
        letters = rows_letters[0]
        if not cascode:
            return [Tier(letters, 0, TOP, False)]
        return [Tier(letters, width + TIER_GAP, BOTTOM, True), Tier(letters, 0, TOP, False)]
    top, bottom = rows_letters
    if not cascode:
        return [Tier(top, width + ROW_GAP, BOTTOM, False), Tier(bottom, 0, TOP, False)]
    upper = width + TIER_GAP
    return [Tier(top, upper + width + TIER_GAP, BOTTOM, True), Tier(top, upper, TOP, False),
            Tier(bottom, 0, BOTTOM, False), Tier(bottom, -width - TIER_GAP, TOP, True)]


def bar_centre(tier, width):
    if tier.gate_side == TOP:
        return tier.y0 + width + dv.BAR_GAP + dv.BAR // 2
    return tier.y0 - dv.BAR_GAP - dv.BAR // 2


def outer_centre(tier, width):
    """Centre of the first rail on the dummies' side of a row."""
    if tier.gate_side == TOP:
        return tier.y0 - dv.BAR_GAP - dv.BAR // 2
    return tier.y0 + width + dv.BAR_GAP + dv.BAR // 2


def rail(net, centre):
    half = dv.RAIL // 2
    return (net, centre - half, centre + half)


def away(tier, width, centre, steps):
    """A rail centre moved steps rail pitches further from the row."""
    step = dv.RAIL + dv.RAIL_GAP
    return centre + steps * step if centre > tier.y0 + width // 2 else centre - steps * step


def layout_plan(rows_letters, width, fingers, cascode, wiring=DIODE):
    """Row plans, rails and the cell's straps for the simple or cascode mirror."""
    drains = {"R": "NR", "O": "NO"} if cascode else wiring.drains
    rows = tiers(rows_letters, width, cascode)
    plans, rails = [], {}
    for index, tier in enumerate(rows):
        islands = unit_islands(tier.letters, fingers, tier.cascode, drains)
        dummy_side = BOTTOM if tier.gate_side == TOP else TOP
        sides = {"G": tier.gate_side, "GC": tier.gate_side, "left": dummy_side, "right": dummy_side}
        plans.append(RowPlan(tier.y0, islands, sides, {}))

    if not cascode and len(rows) == 1:
        tier = rows[0]
        gate = bar_centre(tier, width)
        rails = {"dr": rail(drains["R"], gate), "s": rail("S", away(tier, width, gate, 1))}
        plans[0].rails.update({drains["R"]: ["dr"], "S": ["s"]})
        for step, letter in enumerate(wiring.outputs):
            key = output_key(letter)
            rails[key] = rail(drains[letter], away(tier, width, outer_centre(tier, width), step))
            plans[0].rails[drains[letter]] = [key]
    elif not cascode:
        top, bottom = rows
        middle = width + 220
        rails = {"dr": (drains["R"], middle, middle + dv.RAIL),
                 "s": ("S", middle + dv.RAIL + dv.RAIL_GAP, middle + 2 * dv.RAIL + dv.RAIL_GAP)}
        plans[0].rails.update({drains["R"]: ["dr"], "S": ["s"]})
        plans[1].rails.update({drains["R"]: ["dr"], "S": ["s"]})
        for step, letter in enumerate(wiring.outputs):
            key = output_key(letter)
            for plan, tier, where in ((plans[0], top, "_top"), (plans[1], bottom, "_bottom")):
                rails[key + where] = rail(drains[letter], away(tier, width, outer_centre(tier, width), step))
                plan.rails[drains[letter]] = [key + where]
    else:
        stacks = [(rows[0], rows[1], "top")] + ([(rows[3], rows[2], "bottom")] if len(rows) == 4 else [])
        for cascode_tier, mirror_tier, where in stacks:
            c_index, m_index = rows.index(cascode_tier), rows.index(mirror_tier)
            mirror_bar = bar_centre(mirror_tier, width)
            cascode_bar = bar_centre(cascode_tier, width)
            outer = outer_centre(cascode_tier, width)
            rails[f"nr_{where}"] = rail("NR", mirror_bar)
            rails[f"no_{where}"] = rail("NO", cascode_bar)
            rails[f"dr_{where}"] = rail("DR", outer)
            rails[f"do_{where}"] = rail("DO", away(cascode_tier, width, outer, 1))
            plans[c_index].rails.update({"NR": [f"nr_{where}"], "NO": [f"no_{where}"], "DR": [f"dr_{where}"],
                                         "DO": [f"do_{where}"]})
            plans[m_index].rails.update({"NR": [f"nr_{where}"], "NO": [f"no_{where}"]})
        if len(rows) == 2:
            rails["s"] = rail("S", outer_centre(rows[1], width))
            plans[1].rails["S"] = ["s"]
        else:
            middle = (rows[1].y0 + rows[2].y0 + width) // 2
            rails["s"] = rail("S", dv.down(middle))
            plans[1].rails["S"] = ["s"]
            plans[2].rails["S"] = ["s"]
    return plans, rails


def output_key(letter):
    """Rail key of an output: do for the mirror's one output, do1, do2 ... for a multi-output mirror."""
    return "do" if letter == "O" else "do" + letter


def extend(canvas, box, x):
    """Carry a horizontal met2 rail out to a vertical strap at x."""
    half = dv.RAIL // 2
    x1, y1, x2, y2 = box
    canvas.box("met2", min(x1, x - half), y1, max(x2, x + half), y2)


def vertical(canvas, x, boxes):
    half = dv.RAIL // 2
    canvas.box("met2", x - half, min(b[1] for b in boxes), x + half, max(b[3] for b in boxes))


def route(drawing, boxes, cascode, two_rows, wiring=DIODE):
    """Diode straps, cascode gate landings and the met2 straps that join split rails; returns the pins."""
    canvas = drawing.canvas
    if not cascode:
        left = drawing.slot_x("left", 0)
        gate_pads = drawing.strap_gate("G", left)
        if wiring.diode:
            extend(canvas, boxes["dr"], left)
        pins = {wiring.drains["R"]: boxes["dr"]}
        for slot, letter in enumerate(wiring.outputs):
            key = output_key(letter)
            if not two_rows:
                pins[wiring.drains[letter]] = boxes[key]
                continue

            # outer rails take outer straps, so that no strap crosses another output's rail
            right = drawing.slot_x("right", slot)
            for where in ("_top", "_bottom"):
                extend(canvas, boxes[key + where], right)
            vertical(canvas, right, [boxes[key + "_top"], boxes[key + "_bottom"]])
            pins[wiring.drains[letter]] = boxes[key + "_top"]
        if not wiring.diode:
            pins[wiring.gate] = gate_pads[0]
        pins["S"] = boxes["s"]
        return pins

    # cascode: GC innermost on the right, then DR, then DO; NR and NO on the left
    gc_x, dr_x, do_x = (drawing.slot_x("right", slot) for slot in (0, 1, 2))
    gate_pads = drawing.strap_gate("G", dr_x)
    cascode_pads = drawing.strap_gate("GC", gc_x)
    stacks = ["top"] + (["bottom"] if two_rows else [])
    for where in stacks:
        extend(canvas, boxes[f"dr_{where}"], dr_x)
    vertical(canvas, dr_x, gate_pads + [boxes[f"dr_{where}"] for where in stacks])
    if two_rows:
        vertical(canvas, gc_x, cascode_pads)
        for where in stacks:
            extend(canvas, boxes[f"do_{where}"], do_x)
        vertical(canvas, do_x, [boxes["do_top"], boxes["do_bottom"]])
        for net, slot in (("nr", 0), ("no", 1)):
            x = drawing.slot_x("left", slot)
            for where in stacks:
                extend(canvas, boxes[f"{net}_{where}"], x)
            vertical(canvas, x, [boxes[f"{net}_top"], boxes[f"{net}_bottom"]])
    return {"DR": boxes["dr_top"], "DO": boxes["do_top"], "GC": cascode_pads[0], "S": boxes["s"]}


# RECORD AND NETLIST
def nets_of(gate, cascode, wiring=DIODE):
    """(gate, source, drain) of a matched finger from its role and the nets of its contacts."""
    letter = gate.device
    if letter.islower():
        inner = "N" + letter.upper()
        return "GC", inner, "D" + letter.upper()
    drain = "N" + letter if cascode else wiring.drains[letter]
    return wiring.gate, "S", drain


def mirror_record(drawing, name, primitive, params, rows_letters, cascode, fingers, pins, note, wiring=DIODE,
                  group="mirror"):
    body = drawing.body
    entries, units = [], []
    position = {}
    for row, gate in drawing.fingers():
        index = position.get(row, 0)
        position[row] = index + 1
        box = record.um_box((gate.x1, gate.y1, gate.x2, gate.y2))
        if gate.device == "dummy":
            entries.append({"row": row, "index": index, "role": "dummy", "box": box, "gate": body,
                            "source": body, "drain": body, "orientation": "shorted"})
            continue
        net_gate, source, drain = nets_of(gate, cascode, wiring)
        if source not in (gate.left, gate.right) or drain not in (gate.left, gate.right):
            raise DrawError(f"finger at {box} lies between {gate.left} and {gate.right}, not {source} and {drain}")
        entries.append({"row": row, "index": index, "role": ROLES[gate.device], "box": box, "gate": net_gate,
                        "source": source, "drain": drain,
                        "orientation": "source_left" if gate.left == source else "source_right"})

    for row in range(len(drawing.rows)):
        matched = [f for f in entries if f["row"] == row and f["role"] != "dummy"]
        for unit in range(len(matched) // fingers):
            chunk = matched[unit * fingers:(unit + 1) * fingers]
            x1 = min(f["box"][0] for f in chunk)
            x2 = max(f["box"][2] for f in chunk)
            units.append({"row": row, "index": unit, "role": chunk[0]["role"],
                          "fingers": [f["index"] for f in chunk], "box": [x1, chunk[0]["box"][1], x2,
                                                                         chunk[0]["box"][3]],
                          "centre": record.centroid(chunk, chunk[0]["role"])})

    pattern = "/".join(tier_letters(rows_letters, cascode))
    roles = sorted({f["role"] for f in entries if f["role"] != "dummy"})
    rows = []
    for row, plan in enumerate(drawing.rows):
        order = "".join("d" if f["role"] == "dummy" else LETTER[f["role"]] for f in entries if f["row"] == row)
        rows.append({"row": row, "y_um": record.um(plan.y0), "order": order})
    count = {role: sum(1 for u in units if u["role"] == role) for role in roles}
    return {
        "cell": name,
        "primitive": primitive,
        "kit": pdk.KIT,
        "params": params,
        "pattern": pattern,
        "unit_fingers": fingers,
        "units": units,
        "units_per_device": count,
        "doubled": bool(note),
        "doubling": note,
        "rows": rows,
        "fingers": entries,
        "centroids": {role: record.centroid(entries, role) for role in roles},
        "rings": [ring_entry(drawing.ring, group)],
        "pins": drawing.pin_entries,
        "pair_to_ring_um": pdk.PAIR_TO_RING_UM,
    }


LETTER = {role: letter for letter, role in ROLES.items()}


def tier_letters(rows_letters, cascode):
    if not cascode:
        return list(rows_letters)
    if len(rows_letters) == 1:
        return [rows_letters[0].lower(), rows_letters[0]]
    top, bottom = rows_letters
    return [top.lower(), top, bottom, bottom.lower()]


def mirror_spice(name, device, w, l, units, fingers, cascode, wiring=DIODE):
    """One kit device per finger, so each finger draws its own mismatch as it does once extracted."""
    body = dv.body_net(device)
    lines = []
    for letter in wiring.drains:
        count = units[letter] * fingers
        drain = "N" + letter if cascode else wiring.drains[letter]
        for index in range(1, count + 1):
            lines.append(mos_line(f"{wiring.instances[letter]}{index}", drain, wiring.gate, "S", body, device, w, l))
        if cascode:
            for index in range(1, count + 1):
                lines.append(mos_line(f"{letter}C{index}", "D" + letter, "GC", "N" + letter, body, device, w, l))
    if cascode:
        ports = ["DR", "DO", "GC", "S", body]
    else:
        ports = list(wiring.drains.values()) + ([] if wiring.diode else [wiring.gate]) + ["S", body]
    return subckt(name, ports, lines)


def build_mirror(primitive, cascode, device, w, l, ratio, fingers=1, rows=1, dummies=1, pitch=0.5, kit=pdk.KIT,
                 wiring=DIODE, group="mirror"):
    if cascode and wiring != DIODE:
        raise DrawError("the cascode mirror is drawn with its diode strap only")
    check(device, w, l, ratio, fingers, rows, dummies, pitch, kit, wiring.counts)
    ratio = tuple(ratio)
    name = cell_name(primitive, device, w, l, ratio, fingers, rows, dummies, pitch)
    return draw_mirror(name, primitive, cascode, device, w, l, ratio, unit_rows(*ratio, rows),
                       doubling_note(*ratio, rows), fingers, rows, dummies, pitch, wiring, group)


def draw_mirror(name, primitive, cascode, device, w, l, ratio, rows_letters, note, fingers, rows, dummies, pitch,
                wiring=DIODE, group="mirror"):
    """Draw units already placed in rows_letters, top row first, and write their netlist and record."""
    width = pdk.to_dbu(w)
    drawing = MirrorDrawing(name, device, w, l, dummies)
    plans, rails = layout_plan(rows_letters, width, fingers, cascode, wiring)
    for index, plan in enumerate(plans):
        drawing.draw_row(index, plan)
    drawing.draw_gates()
    drawing.tie_dummies()
    boxes = drawing.draw_rails(rails)
    pins = route(drawing, boxes, cascode, rows == 2, wiring)
    drawing.enclose(pitch)
    label_pins(drawing, pins)

    units = {letter: sum(row.count(letter) for row in rows_letters) for letter in wiring.drains}
    params = {"device": device, "w_um": w, "l_um": l, "ratio": list(ratio), "fingers": fingers, "rows": rows,
              "dummies": dummies, "contact_pitch_um": pitch}
    data = mirror_record(drawing, name, primitive, params, rows_letters, cascode, fingers, pins, note, wiring, group)
    return Cell(name, drawing.canvas, mirror_spice(name, device, w, l, units, fingers, cascode, wiring), data)
