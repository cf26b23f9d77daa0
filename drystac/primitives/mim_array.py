"""MIM capacitor unit arrays in common centroid, a ring of dummy units, equal top-plate routes per unit."""

import re
from dataclasses import dataclass

from drystac import devices as dv
from drystac import pdk, record
from drystac.layout import Canvas, DrawError, down
from drystac.primitives import Cell, ParameterError, check_pitch, number, pinout, subckt
from drystac.primitives.pair import ring_entry

PRIMITIVE = "mim_array"
BOTTOM = "BOT"
BODY = "VSS"
RESERVED = (BOTTOM, BODY)
MOST = 26  # one pattern letter each, A to Z
NAME = re.compile(r"[A-Z][A-Z0-9]*")
DUMMY = "dummy"


def nm(rule_name):
    return pdk.to_dbu(pdk.rule(rule_name))


# DRAWING RULES
CAPM_SPACE = nm("capm_space")
M3_ENC_CAPM = nm("m3_enc_capm")
CAPM_ENC_VIA = nm("capm_enc_via3")
VIA = nm("via3_size")
VIA_PITCH = nm("via3_size") + nm("via3_space")
CLEAR = nm("capm_to_m3")  # every met3 of a top plate keeps this from each plate
TRACK = 400  # met3 trunk, a via3 with 0.1 um all round (via3.4, via3.5)
TRACK_PITCH = TRACK + 1000  # wider than m3.2 to cut the coupling between trunks
STUB = 400  # met4 stub, a via3 with 0.1 um all round (m4.3)
BUS = 400
BUS_PITCH = BUS + 1000
SIDE_GAP = 1400  # spine and first bus from the plates, above capm.11 and m4.2
TOP_GAP = 1000
PIN = 800
RING_GAP = 1000


# PARAMETERS
def check(w, l, capacitors, pitch, kit):
    pdk.check_kit(kit)
    for label, value in (("unit width", w), ("unit length", l)):
        dv.check_um(label, value, pdk.MIM_MIN_UM,
                    f"the kit's minimum of {pdk.MIM_MIN_UM} um for {pdk.MIM_MODEL}")
        if value > pdk.MIM_MAX_UM + 1e-9:
            raise ParameterError(f"{label} {value} um is above the kit's maximum of {pdk.MIM_MAX_UM} um "
                                 f"for {pdk.MIM_MODEL}")
    if not isinstance(capacitors, (list, tuple)):
        raise ParameterError(f"capacitors are a list of (name, units), not {capacitors!r}")
    if len(capacitors) < 2:
        raise ParameterError(f"an array needs at least two capacitors to match, not {len(capacitors)}")
    if len(capacitors) > MOST:
        raise ParameterError(f"an array holds at most {MOST} capacitors, one pattern letter each, not {len(capacitors)}")
    names = []
    for entry in capacitors:
        if not isinstance(entry, (list, tuple)) or len(entry) != 2:
            raise ParameterError(f"a capacitor is (name, units), not {entry!r}")
        name, units = entry
        if not isinstance(name, str) or not NAME.fullmatch(name):
            raise ParameterError(f"capacitor name {name!r} is not an upper-case letter followed by upper-case "
                                 "letters and digits")
        if name in RESERVED:
            raise ParameterError(f"capacitor name {name} is taken by a port of the array")
        if name in names:
            raise ParameterError(f"capacitor name {name} is given twice")
        names.append(name)
        dv.check_count(f"units of {name}", units)
    check_pitch(pitch)


def cell_name(w, l, capacitors, pitch=0.5):
    name = f"{PRIMITIVE}_w{number(w)}_l{number(l)}_" + "_".join(f"{c}x{n}" for c, n in capacitors)
    if pitch != 0.5:
        name += f"_p{number(pitch)}"
    return name


# PLACEMENT
def doubled(counts):
    """True when more than one count is odd: only one capacitor can hold the centre slot."""
    return sum(n % 2 for n in counts) > 1


def grid_shape(total):
    """Rows and columns of the inner grid: few spare slots, near square, with a centre slot for an odd total."""
    best = None
    for rows in range(1, total + 1):
        cols = -(-total // rows)
        if total % 2:
            if rows % 2 == 0:
                continue
            cols += 1 - cols % 2
        spare = rows * cols - total
        score = (2 * spare + abs(rows - cols), rows)
        if best is None or score < best[0]:
            best = (score, rows, cols)
    return best[1], best[2]


def place(counts):
    """Capacitor index of each inner slot, None for a filler dummy; every capacitor point-symmetric about the centre."""
    total = sum(counts)
    rows, cols = grid_shape(total)
    grid = [[None] * cols for _ in range(rows)]
    centre = rows % 2 == 1 and cols % 2 == 1
    odd = [index for index, n in enumerate(counts) if n % 2]
    if len(odd) > 1 or (odd and not centre):
        raise DrawError(f"counts {counts} have no point-symmetric placement in {rows} by {cols}")
    if centre:
        grid[rows // 2][cols // 2] = odd[0] if odd else None

    # Pairs are filled from the centre row outwards, smallest capacitor first. A capacitor then spans few rows,
    # so it needs few trunks, and the shared wiring that does not scale with its units stays short.
    def order(slot):
        r, c = slot
        return abs(2 * r - rows + 1), abs(2 * c - cols + 1), r, c

    pairs = sorted(((r, c) for r in range(rows) for c in range(cols)
                    if (r, c) < (rows - 1 - r, cols - 1 - c)), key=order)
    queue = [k for k in sorted(range(len(counts)), key=lambda k: (counts[k], k)) for _ in range(counts[k] // 2)]
    for k, (r, c) in zip(queue, pairs):
        grid[r][c] = grid[rows - 1 - r][cols - 1 - c] = k
    return grid


def full_grid(counts):
    """Inner placement inside one ring of dummy slots."""
    inner = place(counts)
    cols = len(inner[0]) + 2
    return [[None] * cols] + [[None] + row + [None] for row in inner] + [[None] * cols]


def pattern_text(grid):
    return "/".join("".join("d" if slot is None else chr(ord("A") + slot) for slot in row) for row in grid)


def doubling_note(counts):
    if not doubled(counts):
        return ""
    return (f"counts {':'.join(map(str, counts))} hold more than one odd count, and only one capacitor can take "
            f"the centre slot, so each capacitor has twice its units ({':'.join(str(2 * n) for n in counts)})")


# DRAWING
@dataclass
class Unit:
    row: int
    col: int
    capacitor: int | None
    box: tuple  # capm
    stub: tuple  # met4 from the plate's lower edge across the channel
    via: tuple  # (x, y) of the via3 on its track


def plate_vias(canvas, x1, y1, x2, y2):
    """A centred array of via3 under the top plate, CAPM_ENC_VIA inside the capm."""
    spans = []
    for low, high in ((x1, x2), (y1, y2)):
        count = (high - low - 2 * CAPM_ENC_VIA + VIA_PITCH - VIA) // VIA_PITCH
        if count < 1:
            raise DrawError(f"a plate of {high - low} nm holds no via3")
        start = low + down((high - low - (count * VIA_PITCH - (VIA_PITCH - VIA))) // 2)
        spans.append([start + k * VIA_PITCH for k in range(count)])
    for x in spans[0]:
        for y in spans[1]:
            canvas.box("via3", x, y, x + VIA, y + VIA)
    return len(spans[0]) * len(spans[1])


def via3(canvas, x, y):
    canvas.box("via3", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)


def draw(canvas, width, length, grid, count):
    """Plates, bottom-plate strips, stubs, trunks, buses and the BOT spine; returns units, trunks, pins, band."""
    rows, cols = len(grid), len(grid[0])
    tracks = count + 1  # one per capacitor, then the BOT track for the dummies
    band = tracks * TRACK_PITCH - (TRACK_PITCH - TRACK)
    channel = 2 * CLEAR + band
    pitch_x = width + CAPM_SPACE
    pitch_y = length + channel
    stub_length = CLEAR + band

    # The trunks present in a channel are spread over its tracks, the BOT track last, to keep them apart.
    slots = {}
    for row in range(rows):
        present = sorted({k for k in grid[row] if k is not None}) + [None]
        for place, index in enumerate(present):
            slots[row, index] = tracks - 1 if index is None else round(place * (tracks - 1) / (len(present) - 1))

    def track(row, index):
        top = (rows - 1 - row) * pitch_y + channel - CLEAR - slots[row, index] * TRACK_PITCH
        return top - TRACK, top

    units = []
    for row in range(rows):
        y1 = (rows - 1 - row) * pitch_y + channel
        for col in range(cols):
            x1 = col * pitch_x
            box = (x1, y1, x1 + width, y1 + length)
            canvas.box("capm", *box)
            canvas.box("met4", *box)
            plate_vias(canvas, *box)
            xc = down(x1 + width // 2)
            index = grid[row][col]
            low, high = track(row, index)
            stub = (xc - STUB // 2, y1 - stub_length, xc + STUB // 2, y1)
            canvas.box("met4", *stub)
            via3(canvas, xc, (low + high) // 2)
            units.append(Unit(row, col, index, box, stub, (xc, (low + high) // 2)))

    # bottom plate: one met3 strip per row, all joined by the spine on the left
    right = (cols - 1) * pitch_x + width
    spine = (-SIDE_GAP - BUS, 0, -SIDE_GAP, rows * pitch_y + TOP_GAP)
    for row in range(rows):
        y1 = (rows - 1 - row) * pitch_y + channel
        canvas.box("met3", spine[0], y1 - M3_ENC_CAPM, right + M3_ENC_CAPM, y1 + length + M3_ENC_CAPM)
    canvas.box("met3", *spine)

    # trunks: a capacitor's runs from its leftmost stub in the row to its bus, the BOT track from the spine
    buses = [right + SIDE_GAP + k * BUS_PITCH + BUS // 2 for k in range(count)]
    trunks = []
    reach = {}
    for row in range(rows):
        for index in list(range(count)) + [None]:
            xs = [u.via[0] for u in units if u.row == row and u.capacitor == index]
            if not xs:
                continue
            low, high = track(row, index)
            if index is None:
                box = (spine[0], low, max(xs) + STUB // 2, high)
            else:
                box = (min(xs) - STUB // 2, low, buses[index] + BUS // 2, high)
                via3(canvas, buses[index], (low + high) // 2)
                reach.setdefault(index, []).extend((low, high))
            canvas.box("met3", *box)
            trunks.append((row, index, box))

    # each bus spans only the channels of its capacitor, so no top plate carries more shared wire than it needs
    pins = {}
    for index, x in enumerate(buses):
        if index not in reach:
            raise DrawError(f"capacitor {index} has no unit to route")
        low, high = min(reach[index]), max(max(reach[index]), min(reach[index]) + PIN)
        canvas.box("met4", x - BUS // 2, low, x + BUS // 2, high)
        pins[index] = (x - BUS // 2, high - PIN, x + BUS // 2, high)
    top = spine[3]
    pins[BOTTOM] = (spine[0], top - PIN, spine[2], top)
    return units, trunks, pins, stub_length, (pitch_x, pitch_y)


# RECORD AND NETLIST
def unit_centre(box):
    return [record.um((box[0] + box[2]) / 2), record.um((box[1] + box[3]) / 2)]


def array_record(name, params, names, counts, grid, units, trunks, pins, ring, stub_length, pitches, note):
    entries = []
    for unit in units:
        entries.append({
            "row": unit.row,
            "col": unit.col,
            "capacitor": DUMMY if unit.capacitor is None else names[unit.capacitor],
            "box": record.um_box(unit.box),
            "centre": unit_centre(unit.box),
            "route_um": record.um(unit.stub[3] - unit.stub[1]),
            "route_vias": 1,
        })
    centroids = {}
    for index, cap in enumerate(names):
        chosen = [e["centre"] for e in entries if e["capacitor"] == cap]
        centroids[cap] = [round(sum(p[0] for p in chosen) / len(chosen), 6),
                          round(sum(p[1] for p in chosen) / len(chosen), 6)]
    pattern = pattern_text(grid)
    return {
        "cell": name,
        "primitive": PRIMITIVE,
        "kit": pdk.KIT,
        "params": params,
        "pattern": pattern,
        "rows": [{"row": index, "y_um": unit_centre(units[index * len(grid[0])].box)[1], "order": order}
                 for index, order in enumerate(pattern.split("/"))],
        "fingers": [],
        "centroids": centroids,
        "capacitors": [{"name": cap, "letter": chr(ord("A") + index), "units": counts[index]}
                       for index, cap in enumerate(names)],
        "doubled": bool(note),
        "doubling": note,
        "bottom_net": BOTTOM,
        "grid": {"rows": len(grid), "cols": len(grid[0]), "pitch_x_um": record.um(pitches[0]),
                 "pitch_y_um": record.um(pitches[1])},
        "route_um": record.um(stub_length),
        "mim_units": entries,
        "trunks": [{"capacitor": BOTTOM if index is None else names[index], "row": row, "box": record.um_box(box)}
                   for row, index, box in trunks],
        "rings": [ring_entry(ring, "array")],
        "pins": pins,
        "pair_to_ring_um": pdk.PAIR_TO_RING_UM,
    }


def mim_spice(name, w, l, names, units):
    """One kit capacitor per unit, top plate first; dummies have both plates on BOT."""
    size = f"W={number(w).replace('p', '.')} L={number(l).replace('p', '.')}"
    lines = []
    tally = {}
    for unit in units:
        cap = DUMMY if unit.capacitor is None else names[unit.capacitor]
        tally[cap] = tally.get(cap, 0) + 1
        if unit.capacitor is None:
            lines.append(f"XD{tally[cap]} {BOTTOM} {BOTTOM} {pdk.MIM_MODEL} {size}")
        else:
            lines.append(f"X{cap}_{tally[cap]} {cap} {BOTTOM} {pdk.MIM_MODEL} {size}")
    return subckt(name, list(names) + [BOTTOM, BODY], lines)


def build(w, l, capacitors, pitch=0.5, kit=pdk.KIT):
    check(w, l, capacitors, pitch, kit)
    capacitors = [tuple(entry) for entry in capacitors]
    name = cell_name(w, l, capacitors, pitch)
    names = [cap for cap, _ in capacitors]
    asked = [n for _, n in capacitors]
    note = doubling_note(asked)
    counts = [2 * n for n in asked] if note else asked
    grid = full_grid(counts)

    canvas = Canvas(name)
    units, trunks, pins, stub_length, pitches = draw(canvas, pdk.to_dbu(w), pdk.to_dbu(l), grid, len(names))
    bbox = canvas.region("met3").bbox() + canvas.region("met4").bbox()
    inner = (down(bbox.left - RING_GAP), down(bbox.bottom - RING_GAP), -down(-(bbox.right + RING_GAP)),
             -down(-(bbox.top + RING_GAP)))
    ring = dv.tap_ring(canvas, "substrate", inner, pdk.to_dbu(pitch), BODY)
    landings = {BOTTOM if key == BOTTOM else names[key]: ("met3" if key == BOTTOM else "met4", box)
                for key, box in pins.items()}
    pins = pinout.bring_out(canvas, landings, BODY, ring)

    params = {"w_um": w, "l_um": l, "capacitors": [[cap, n] for cap, n in capacitors], "contact_pitch_um": pitch}
    data = array_record(name, params, names, counts, grid, units, trunks, pins, ring, stub_length, pitches, note)
    return Cell(name, canvas, mim_spice(name, w, l, names, units), data)
