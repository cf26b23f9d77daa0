"""res_xhigh_po segment arrays: interleaved resistors in one row, dummies at both ends, equal straps per head."""

import re
from dataclasses import dataclass, field

from drystac import devices as dv
from drystac import pdk, record
from drystac.layout import Canvas, DrawError, down, up
from drystac.primitives import Cell, ParameterError, check_pitch, number, pinout, subckt
from drystac.primitives.pair import name_suffix, ring_entry

PRIMITIVE = "res_array"
BODY = "VSS"
NAME = re.compile(r"[A-Z][A-Z0-9]*")
MOST = 26  # one pattern letter each, A to Z
DUMMY = "dummy"


def nm(rule_name):
    return pdk.to_dbu(pdk.rule(rule_name))


# SEGMENT
# The head geometry is the kit's own for res_xhigh_po: poly runs 2.08 um past the poly.res marker, and each
# contact is a licon slot 0.19 um by 2.0 um from the marker's edge, 0.08 um inside the poly. Magic takes the
# head as a contact 2.16 um long (licon.1c with li.5) and extracts L as the marker's length.
HEAD = 2080
SLOT = 190
SLOT_LENGTH = 2000
SLOT_BORDER = 80
SLOT_SPACE = 520  # between slot columns across the head
SLOT_SPACE_LONG = 350  # between slots along their length
WIDE_HEAD = 2014  # from this width on the slots lie across the segment
SPACE = 480  # between segments, as the kit's own generator draws them
NPC_GROW = 95
PSDM_GROW = 110
URPM_GROW = 200

# STRAPS AND TRACKS
STRAP = 400  # met1, a via1 with 0.125 um each side
TRACK = 400  # met2
TRACK_PITCH = TRACK + 300
CHANNEL_GAP = 500  # from the head's met1 to the first track
RISER = 400  # met1 column that joins a terminal's tracks
RISER_PITCH = RISER + 300
SIDE_GAP = 1000  # from the outer segment to the first riser
RING_GAP = 1000


# PARAMETERS
def widths():
    return pdk.RES_XHIGH_WIDTHS_UM


def check(w, l, resistors, dummies, pitch, kit):
    pdk.check_kit(kit)
    if not isinstance(w, (int, float)) or isinstance(w, bool) or not any(abs(w - k) < 1e-9 for k in widths()):
        raise ParameterError(f"segment width {w!r} um is not one of the kit's res_xhigh_po widths "
                             f"({', '.join(str(k) for k in widths())} um)")
    dv.check_um("segment length", l, pdk.RES_MIN_L_UM,
                f"the kit's minimum of {pdk.RES_MIN_L_UM} um for {pdk.RES_XHIGH_MODEL}")
    if not isinstance(resistors, (list, tuple)):
        raise ParameterError(f"resistors are a list of (name, series) or (name, series, parallel), not {resistors!r}")
    if len(resistors) < 2:
        raise ParameterError(f"an array needs at least two resistors to match, not {len(resistors)}")
    if len(resistors) > MOST:
        raise ParameterError(f"an array holds at most {MOST} resistors, one pattern letter each, not {len(resistors)}")
    names = []
    for entry in resistors:
        if not isinstance(entry, (list, tuple)) or len(entry) not in (2, 3):
            raise ParameterError(f"a resistor is (name, series) or (name, series, parallel), not {entry!r}")
        name = entry[0]
        if not isinstance(name, str) or not NAME.fullmatch(name):
            raise ParameterError(f"resistor name {name!r} is not an upper-case letter followed by upper-case "
                                 "letters and digits")
        if name == BODY:
            raise ParameterError(f"resistor name {name} is taken by the body port")
        if name in names:
            raise ParameterError(f"resistor name {name} is given twice")
        names.append(name)
        dv.check_count(f"series segments of {name}", entry[1])
        if len(entry) == 3:
            dv.check_count(f"parallel strings of {name}", entry[2])
    dv.check_count("dummies per row end", dummies)
    check_pitch(pitch)


def normal(resistors):
    return [(entry[0], entry[1], entry[2] if len(entry) == 3 else 1) for entry in resistors]


def cell_name(w, l, resistors, dummies=1, pitch=0.5):
    parts = []
    for name, series, parallel in normal(resistors):
        parts.append(f"{name}x{series}" + (f"x{parallel}" if parallel != 1 else ""))
    return f"{PRIMITIVE}_w{number(w)}_l{number(l)}_" + "_".join(parts) + name_suffix(dummies, pitch)


def ports(names):
    return [f"{name}_{end}" for name in names for end in ("A", "B")] + [BODY]


# PLACEMENT
def doubled(counts):
    """True when more than one resistor has an odd segment count: only one can hold the centre slot."""
    return sum(n % 2 for n in counts) > 1


def row_order(counts):
    """Resistor index of each slot left to right, a palindrome, each resistor spread from the centre outwards."""
    odd = [k for k, n in enumerate(counts) if n % 2]
    if len(odd) > 1:
        raise DrawError(f"counts {counts} have no palindromic row")
    halves = [n // 2 for n in counts]
    total = sum(halves)
    given = [0] * len(counts)
    half = []
    for index in range(total):
        lag = [halves[k] * (index + 1) / total - given[k] if given[k] < halves[k] else None
               for k in range(len(counts))]
        choice = max((k for k in range(len(counts)) if lag[k] is not None), key=lambda k: (lag[k], -k))
        given[choice] += 1
        half.append(choice)
    left = half[::-1]  # the first choices sit next to the centre
    return left + odd + left[::-1]


def doubling_note(resistors):
    counts = [s * p for _, s, p in resistors]
    if not doubled(counts):
        return ""
    return (f"segment counts {':'.join(map(str, counts))} hold more than one odd count, and only one resistor can "
            f"take the centre slot, so each resistor has twice its segments in series "
            f"({':'.join(str(2 * n) for n in counts)}), which doubles every value and keeps the ratios")


# DRAWING
@dataclass
class Head:
    segment: int
    end: str  # top or bottom
    x: int  # centre
    net: str
    strap: tuple = None  # met1 from the head's pad across the channel
    via: tuple = None  # (x, y) of its via1 on a track


@dataclass
class Segment:
    index: int
    resistor: int | None
    body: tuple  # poly.res box
    a_end: str = ""  # the head nearer terminal A along the string, top or bottom; empty for a dummy
    string: int = 0
    place: int = 0  # position in its string, from terminal A
    heads: dict = field(default_factory=dict)


def slots(canvas, x1, x2, y1, y2):
    """licon slots of a head from y1 (the marker's edge) to y2 (the poly end)."""
    width = x2 - x1
    low, high = (y1, y2 - SLOT_BORDER) if y2 > y1 else (y2 + SLOT_BORDER, y1)
    if width < WIDE_HEAD:
        count = (width - 2 * SLOT_BORDER + SLOT_SPACE) // (SLOT + SLOT_SPACE)
        span = count * SLOT + (count - 1) * SLOT_SPACE
        start = x1 + down((width - span) // 2)
        for k in range(count):
            left = start + k * (SLOT + SLOT_SPACE)
            canvas.box("licon1", left, low, left + SLOT, high)
        return count
    columns = (width - 2 * SLOT_BORDER + SLOT_SPACE_LONG) // (SLOT_LENGTH + SLOT_SPACE_LONG)
    rows = (high - low + SLOT_SPACE) // (SLOT + SLOT_SPACE)
    span_x = columns * SLOT_LENGTH + (columns - 1) * SLOT_SPACE_LONG
    span_y = rows * SLOT + (rows - 1) * SLOT_SPACE
    start_x = x1 + down((width - span_x) // 2)
    start_y = low + down((high - low - span_y) // 2)
    for column in range(columns):
        for row in range(rows):
            left = start_x + column * (SLOT_LENGTH + SLOT_SPACE_LONG)
            bottom = start_y + row * (SLOT + SLOT_SPACE)
            canvas.box("licon1", left, bottom, left + SLOT_LENGTH, bottom + SLOT)
    return columns * rows


def head_pad(canvas, x1, x2, y1, y2):
    """li1 over the whole head, mcon columns and a met1 pad; returns the pad's outer edge."""
    canvas.box("li1", x1, min(y1, y2), x2, max(y1, y2))
    width = x2 - x1
    columns = max(1, (width - 2 * 90 + dv.MCON_PITCH - dv.MCON) // dv.MCON_PITCH)
    span = columns * dv.MCON_PITCH - (dv.MCON_PITCH - dv.MCON)
    start = x1 + down((width - span) // 2)
    low, high = min(y1, y2) + 100, max(y1, y2) - 100
    for column in range(columns):
        left = start + column * dv.MCON_PITCH
        for bottom in dv.mcon_stack(low, high):
            canvas.box("mcon", left, bottom, left + dv.MCON, bottom + dv.MCON)
    canvas.box("met1", x1, min(y1, y2), x2, max(y1, y2))


def strings_of(order, resistors):
    """Segment indices of each parallel string of each resistor, left to right within the resistor."""
    found = {}
    for k, (_, series, parallel) in enumerate(resistors):
        mine = [index for index, slot in enumerate(order) if slot == k]
        found[k] = [mine[j * series:(j + 1) * series] for j in range(parallel)]
    return found


def nets(resistors, strings):
    """Net of each head: A and B at a string's ends, inner junctions numbered along the resistor."""
    heads = {}
    for k, (name, series, _) in enumerate(resistors):
        junction = 0
        for string in strings[k]:
            end = "top"
            for place, index in enumerate(string):
                other = "bottom" if end == "top" else "top"
                heads[index, end] = f"{name}_A" if place == 0 else heads[index, end]
                if place == len(string) - 1:
                    heads[index, other] = f"{name}_B"
                else:
                    junction += 1
                    net = f"{name}_{junction}"
                    heads[index, other] = net
                    heads[string[place + 1], other] = net
                end = other
    return heads


def assign_tracks(bars):
    """Tracks for horizontal bars (net, x1, x2): the first track whose last bar ends a space before."""
    ends, placed = [], []
    for net, x1, x2 in sorted(bars, key=lambda bar: (bar[1], bar[2], bar[0])):
        for track, end in enumerate(ends):
            if end + (TRACK_PITCH - TRACK) <= x1:
                ends[track] = x2
                break
        else:
            track = len(ends)
            ends.append(x2)
        placed.append((net, x1, x2, track))
    return placed, len(ends)


def draw(canvas, width, length, order, resistors):
    """Segments, heads, straps, tracks and terminal risers; returns segments, heads, tracks, risers and straps."""
    pitch = width + SPACE
    count = len(order)
    strings = strings_of(order, resistors)
    head_nets = nets(resistors, strings)
    segments = []
    for index, slot in enumerate(order):
        x1 = index * pitch
        body = (x1, 0, x1 + width, length)
        canvas.box("poly", x1, -HEAD, x1 + width, length + HEAD)
        canvas.box("poly.res", *body)
        segment = Segment(index, slot, body)
        for end, (inner, outer) in (("top", (length, length + HEAD)), ("bottom", (0, -HEAD))):
            slots(canvas, x1, x1 + width, inner, outer)
            head_pad(canvas, x1, x1 + width, inner - SLOT_BORDER if end == "top" else inner + SLOT_BORDER, outer)
            net = BODY if slot is None else head_nets[index, end]
            segment.heads[end] = Head(index, end, down(x1 + width // 2), net)
        segments.append(segment)
    for k, (name, _, _) in enumerate(resistors):
        for string_index, string in enumerate(strings[k]):
            for place, index in enumerate(string):
                segments[index].string, segments[index].place = string_index, place
                segments[index].a_end = "top" if place % 2 == 0 else "bottom"

    # bars: junctions between their heads, terminals out to a riser at the side, dummies to the ring
    names = [name for name, _, _ in resistors]
    left_edge = -SIDE_GAP
    right_edge = (count - 1) * pitch + width + SIDE_GAP
    risers = {}
    for k, name in enumerate(names):
        risers[f"{name}_A"] = left_edge - k * RISER_PITCH - RISER // 2
        risers[f"{name}_B"] = right_edge + k * RISER_PITCH + RISER // 2
    outer_left = left_edge - len(names) * RISER_PITCH
    outer_right = right_edge + len(names) * RISER_PITCH
    half = STRAP // 2
    bars = {"top": [], "bottom": []}
    for end in bars:
        by_net = {}
        for segment in segments:
            head = segment.heads[end]
            by_net.setdefault(head.net, []).append(head.x)
        for net, xs in by_net.items():
            if net == BODY:
                bars[end].append((net, outer_left, outer_right))
            elif net in risers:
                bars[end].append((net, min(xs + [risers[net]]) - half, max(xs + [risers[net]]) + half))
            else:
                bars[end].append((net, min(xs) - half, max(xs) + half))
    placed = {end: assign_tracks(found) for end, found in bars.items()}
    tracks = max(placed["top"][1], placed["bottom"][1])
    reach = CHANNEL_GAP + tracks * TRACK_PITCH - (TRACK_PITCH - TRACK)

    # tracks and straps; the same strap for every head, across every track of its channel
    channel = {"top": length + HEAD, "bottom": -HEAD}
    track_boxes = []
    for end, (found, _) in placed.items():
        sign = 1 if end == "top" else -1
        for net, x1, x2, track in found:
            near = channel[end] + sign * (CHANNEL_GAP + track * TRACK_PITCH)
            y1, y2 = sorted((near, near + sign * TRACK))
            canvas.box("met2", x1, y1, x2, y2)
            track_boxes.append((net, end, track, (x1, y1, x2, y2)))
    straps = []
    for segment in segments:
        for end, head in segment.heads.items():
            sign = 1 if end == "top" else -1
            y1, y2 = sorted((channel[end], channel[end] + sign * reach))
            head.strap = (head.x - half, y1, head.x + half, y2)
            canvas.box("met1", *head.strap)
            box = next(b for net, side, _, b in track_boxes if net == head.net and side == end)
            head.via = (head.x, (box[1] + box[3]) // 2)
            dv.via_at(canvas, *head.via)
            straps.append(head)

    # terminal risers join a terminal's tracks on both sides of the row
    riser_boxes = {}
    for net, x in risers.items():
        ys = [(b[1] + b[3]) // 2 for n, _, _, b in track_boxes if n == net]
        top = length + HEAD + reach
        y1, y2 = min(ys + [top]) - TRACK // 2, top
        riser_boxes[net] = (x - RISER // 2, y1, x + RISER // 2, y2)
        canvas.box("met1", *riser_boxes[net])
        for y in ys:
            dv.via_at(canvas, x, y)
    return segments, straps, track_boxes, riser_boxes, reach, (outer_left, outer_right)


# RECORD AND NETLIST
def res_record(name, params, resistors, order, segments, straps, track_boxes, pins, ring, reach, note):
    names = [entry[0] for entry in resistors]
    entries = []
    for segment in segments:
        entries.append({
            "index": segment.index,
            "resistor": DUMMY if segment.resistor is None else names[segment.resistor],
            "box": record.um_box(segment.body),
            "centre": [record.um((segment.body[0] + segment.body[2]) / 2),
                       record.um((segment.body[1] + segment.body[3]) / 2)],
            "a_end": segment.a_end,
            "string": segment.string,
            "place": segment.place,
        })
    centroids = {}
    for resistor in names:
        chosen = [e["centre"] for e in entries if e["resistor"] == resistor]
        centroids[resistor] = [round(sum(p[0] for p in chosen) / len(chosen), 6),
                               round(sum(p[1] for p in chosen) / len(chosen), 6)]
    pattern = "".join("d" if slot is None else chr(ord("A") + slot) for slot in order)
    return {
        "cell": name,
        "primitive": PRIMITIVE,
        "kit": pdk.KIT,
        "params": params,
        "pattern": pattern,
        "rows": [{"row": 0, "y_um": record.um(segments[0].body[3] / 2), "order": pattern}],
        "fingers": [],
        "centroids": centroids,
        "resistors": [{"name": resistor, "letter": chr(ord("A") + k), "series": series, "parallel": parallel,
                       "segments": series * parallel} for k, (resistor, series, parallel) in enumerate(resistors)],
        "doubled": bool(note),
        "doubling": note,
        "strap_um": record.um(reach),
        "segments": entries,
        "straps": [{"segment": head.segment, "end": head.end, "net": head.net, "box": record.um_box(head.strap),
                    "length_um": record.um(head.strap[3] - head.strap[1]), "vias": 1} for head in straps],
        "tracks": [{"net": net, "side": side, "track": track, "box": record.um_box(box)}
                   for net, side, track, box in track_boxes],
        "rings": [ring_entry(ring, "array")],
        "pins": pins,
        "pair_to_ring_um": pdk.PAIR_TO_RING_UM,
    }


def res_spice(name, w, l, resistors, segments):
    model = pdk.RES_XHIGH_MODEL + "_" + number(w)
    size = f"L={number(l).replace('p', '.')}"
    lines = []
    tally = 0
    for segment in segments:
        top, bottom = segment.heads["top"].net, segment.heads["bottom"].net
        if segment.resistor is None:
            tally += 1
            lines.append(f"XD{tally} {BODY} {BODY} {BODY} {model} {size}")
            continue
        resistor = resistors[segment.resistor][0]
        first, second = (top, bottom) if segment.a_end == "top" else (bottom, top)
        lines.append(f"X{resistor}_{segment.string + 1}_{segment.place + 1} {first} {second} {BODY} {model} {size}")
    return subckt(name, ports([entry[0] for entry in resistors]), lines)


def build(w, l, resistors, dummies=1, pitch=0.5, kit=pdk.KIT):
    check(w, l, resistors, dummies, pitch, kit)
    resistors = normal(resistors)
    name = cell_name(w, l, resistors, dummies, pitch)
    note = doubling_note(resistors)
    drawn = [(n, 2 * s, p) for n, s, p in resistors] if note else resistors
    order = [None] * dummies + row_order([s * p for _, s, p in drawn]) + [None] * dummies

    canvas = Canvas(name)
    segments, straps, track_boxes, risers, reach, _ = draw(canvas, pdk.to_dbu(w), pdk.to_dbu(l), order, drawn)
    poly = canvas.region("poly").bbox()
    for layer, grow in (("npc", NPC_GROW), ("psdm", PSDM_GROW), ("urpm", URPM_GROW)):
        canvas.box(layer, poly.left - grow, poly.bottom - grow, poly.right + grow, poly.top + grow)

    # ring around everything, and the dummies' tracks carried onto its met1
    bbox = canvas.region("met1").bbox() + canvas.region("met2").bbox() + canvas.region("urpm").bbox()
    inner = (down(bbox.left - RING_GAP), down(bbox.bottom - RING_GAP), up(bbox.right + RING_GAP),
             up(bbox.top + RING_GAP))
    ring = dv.tap_ring(canvas, "substrate", inner, pdk.to_dbu(pitch), BODY)
    centre_left = (ring.outer[0] + ring.inner[0]) // 2
    centre_right = (ring.outer[2] + ring.inner[2]) // 2
    for net, _, _, box in track_boxes:
        if net != BODY:
            continue
        canvas.box("met2", centre_left - dv.PAD // 2, box[1], centre_right + dv.PAD // 2, box[3])
        for x in (centre_left, centre_right):
            dv.via_at(canvas, x, (box[1] + box[3]) // 2)

    landings = {net: [("met1", box)] + [("met2", track) for owner, _, _, track in track_boxes if owner == net]
                for net, box in risers.items()}
    pins = pinout.bring_out(canvas, landings, BODY, ring)

    params = {"w_um": w, "l_um": l, "resistors": [list(entry) for entry in resistors], "dummies": dummies,
              "contact_pitch_um": pitch}
    data = res_record(name, params, drawn, order, segments, straps, track_boxes, pins, ring, reach, note)
    return Cell(name, canvas, res_spice(name, w, l, drawn, segments), data)
