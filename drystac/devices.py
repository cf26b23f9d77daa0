"""MOS fingers, contact columns, gate bars, landings and tap rings, in nm on the 5 nm grid."""

from dataclasses import dataclass, field

from drystac import pdk
from drystac.layout import DrawError, down, up


class ParameterError(ValueError):
    pass


def nm(rule_name):
    return pdk.to_dbu(pdk.rule(rule_name))


# CONTACT COLUMN
LICON = nm("licon_size")
LICON_PITCH = nm("licon_size") + nm("licon_space")
DIFF_END = nm("diff_enc_licon_dir")
GATE_GAP = nm("licon_to_gate")
LI_END = nm("li_enc_licon_dir")
LI_MIN_LENGTH = 350  # li1 strip of one licon, above li.6 area
MCON = nm("mcon_size")
MCON_PITCH = 360  # ct.2 spacing, rounded up so ring mcons and licons share centres
M1_STRIP = 260
M1_END = nm("m1_enc_mcon_dir")
ISLAND_GAP = nm("diff_space")

# GATE BARS AND LANDINGS
POLY_END = nm("poly_ext_gate")
BAR_GAP = nm("poly_ext_gate") + nm("poly_space")  # a finger of the other device ends below the bar
BAR = LICON + 2 * nm("poly_enc_licon")
BAR_MIN_LENGTH = LICON + 2 * nm("poly_enc_licon_dir") + 10  # 330, a pad of one licon
NPC_GROW = nm("npc_enc_polycon")
VIA = nm("via_size")
PAD = 320
RAIL = 320
RAIL_GAP = 140

# TAP RING
TAP = 410
TAP_LI = 330
IMPLANT = nm("implant_enc_diff")
NWELL_ENC_TAP = nm("nwell_enc_ntap")
MIN_RING_PITCH_UM = 0.36

FINGER_EXTRA = 2 * GATE_GAP + LICON


def finger_pitch(length):
    return length + FINGER_EXTRA


def island_width(gates, length):
    return 2 * (DIFF_END + LICON // 2) + gates * finger_pitch(length)


def check_um(name, value, least, floor):
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise ParameterError(f"{name} must be a number in um, not {value!r}")
    if value < least - 1e-9:
        raise ParameterError(f"{name} {value} um is below {floor}")
    if not pdk.on_grid(value):
        raise ParameterError(f"{name} {value} um is off the {pdk.GRID_UM} um grid")


def check_size(device, w_um, l_um):
    if device not in pdk.MOS_MODELS:
        raise ParameterError(f"unknown device '{device}': choose one of {', '.join(sorted(pdk.MOS_MODELS))}")
    for name, value, least in (("width", w_um, pdk.MOS_MIN_W_UM), ("length", l_um, pdk.MOS_MIN_L_UM)):
        check_um(name, value, least, f"the kit's minimum of {least} um for {pdk.MOS_MODELS[device]}")


def check_count(name, value, least=1, even=False, why=""):
    if not isinstance(value, int) or isinstance(value, bool):
        raise ParameterError(f"{name} must be a whole number, not {value!r}")
    if value < least:
        raise ParameterError(f"{name} {value} is below {least}")
    if even and value % 2:
        raise ParameterError(f"{name} {value} is odd, and {why} needs an even count")


# CONTACT STACKS
def licon_stack(y1, y2):
    """Bottom edges of the licons centred in a diffusion from y1 to y2."""
    count = max(1, (y2 - y1 - 2 * DIFF_END + nm("licon_space")) // LICON_PITCH)
    height = count * LICON_PITCH - nm("licon_space")
    start = y1 + down((y2 - y1 - height) // 2)
    if start - y1 < DIFF_END or y2 - (start + height) < DIFF_END:
        if y2 - y1 < LICON + 2 * nm("diff_enc_licon"):
            raise DrawError(f"diffusion of {y2 - y1} nm is too narrow for a licon")
    return [start + k * LICON_PITCH for k in range(count)]


def mcon_stack(y1, y2):
    count = max(1, (y2 - y1 + MCON_PITCH - MCON) // MCON_PITCH)
    height = count * MCON_PITCH - (MCON_PITCH - MCON)
    start = y1 + down((y2 - y1 - height) // 2)
    return [start + k * MCON_PITCH for k in range(count)]


@dataclass
class Column:
    x: int  # centre
    net: str
    li: tuple  # (y1, y2)
    mcons: list = field(default_factory=list)  # bottom edges

    @property
    def m1_span(self):
        return self.mcons[0] - M1_END, self.mcons[-1] + MCON + M1_END


@dataclass
class Gate:
    x1: int
    x2: int
    device: str  # A, B or dummy
    row: int
    y1: int
    y2: int
    left: str  # net of the contact on its left
    right: str


@dataclass
class Island:
    x1: int
    x2: int
    y1: int
    y2: int
    columns: list
    gates: list


def contact_column(canvas, x, y1, y2, net, with_mcon=True):
    half = LICON // 2
    bottoms = licon_stack(y1, y2)
    for bottom in bottoms:
        canvas.box("licon1", x - half, bottom, x + half, bottom + LICON)
    li1 = bottoms[0] - LI_END
    li2 = bottoms[-1] + LICON + LI_END
    if li2 - li1 < LI_MIN_LENGTH:
        grow = up((LI_MIN_LENGTH - (li2 - li1) + 1) // 2)
        li1, li2 = li1 - grow, li2 + grow
    canvas.box("li1", x - half, li1, x + half, li2)
    column = Column(x, net, (li1, li2))
    if with_mcon:
        for bottom in mcon_stack(li1, li2):
            canvas.box("mcon", x - MCON // 2, bottom, x + MCON // 2, bottom + MCON)
            column.mcons.append(bottom)
    return column


def draw_island(canvas, x0, y0, width, length, nets, devices, row, with_mcon=True):
    """One diffusion with len(devices) gates; nets names each contact column from left to right."""
    if len(nets) != len(devices) + 1:
        raise DrawError("an island needs one more contact than gates")
    pitch = finger_pitch(length)
    x_end = x0 + island_width(len(devices), length)
    canvas.box("diff", x0, y0, x_end, y0 + width)
    first = x0 + DIFF_END + LICON // 2
    columns = []
    gates = []
    for index, net in enumerate(nets):
        x = first + index * pitch
        columns.append(contact_column(canvas, x, y0, y0 + width, net, with_mcon and devices[0] != "dummy"))
    for index, device in enumerate(devices):
        gx1 = columns[index].x + LICON // 2 + GATE_GAP
        gates.append(Gate(gx1, gx1 + length, device, row, y0, y0 + width, nets[index], nets[index + 1]))
    return Island(x0, x_end, y0, y0 + width, columns, gates)


# GATE BARS
def bar_licons(x1, x2):
    """Left edges of the licons spread along a poly bar from x1 to x2."""
    end = nm("poly_enc_licon_dir")
    count = max(1, (x2 - x1 - 2 * end + nm("licon_space")) // LICON_PITCH)
    span = count * LICON_PITCH - nm("licon_space")
    start = x1 + down((x2 - x1 - span) // 2)
    return [start + k * LICON_PITCH for k in range(count)]


def gate_bar(canvas, x1, x2, y1):
    """Poly bar from x1 to x2 with its bottom at y1, contacted to li1; returns the licon row span."""
    if x2 - x1 < BAR_MIN_LENGTH:
        middle = (x1 + x2) // 2
        x1 = down(middle - BAR_MIN_LENGTH // 2)
        x2 = x1 + BAR_MIN_LENGTH
    canvas.box("poly", x1, y1, x2, y1 + BAR)
    lefts = bar_licons(x1, x2)
    ly1 = y1 + nm("poly_enc_licon")
    for left in lefts:
        canvas.box("licon1", left, ly1, left + LICON, ly1 + LICON)
    canvas.box("npc", lefts[0] - NPC_GROW, ly1 - NPC_GROW, lefts[-1] + LICON + NPC_GROW, ly1 + LICON + NPC_GROW)
    return lefts[0], lefts[-1] + LICON, ly1, ly1 + LICON


def landing(canvas, x, y):
    """mcon, met1, via and met2 pad centred at (x, y) over a li1 strap."""
    half = PAD // 2
    canvas.box("mcon", x - MCON // 2, y - MCON // 2, x + MCON // 2, y + MCON // 2)
    canvas.box("met1", x - half, y - half, x + half, y + half)
    canvas.box("via", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)
    canvas.box("met2", x - half, y - half, x + half, y + half)
    return (x - half, y - half, x + half, y + half)


def via_at(canvas, x, y):
    canvas.box("via", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)


# TAP RING
def _spread(span, pitch):
    """Grow a side until equal gaps of whole grid steps fit between min and max pitch."""
    step = pdk.to_dbu(pdk.GRID_UM)
    for grow in range(0, 100 * step, step):
        length = span + grow
        for count in range(max(1, length // pitch), length // MCON_PITCH + 1):
            gap = length // count
            if gap * count == length and gap % step == 0 and MCON_PITCH <= gap <= pitch:
                return grow, count
    raise DrawError(f"no contact spacing fits a ring side of {span} nm at a pitch of {pitch} nm")


@dataclass
class Ring:
    net: str
    kind: str  # substrate or nwell
    outer: tuple
    inner: tuple
    pitch: int
    contacts: list


def tap_ring(canvas, kind, inner, pitch, net):
    """A closed tap ring whose inner tap edge is at least the box inner; grows to fit whole contact gaps."""
    if kind not in ("substrate", "nwell"):
        raise ParameterError(f"unknown ring kind '{kind}': choose substrate or nwell")
    x1, y1, x2, y2 = inner
    half = TAP // 2
    grow_x, count_x = _spread(x2 - x1 + TAP, pitch)
    grow_y, count_y = _spread(y2 - y1 + TAP, pitch)
    x2 += grow_x
    y2 += grow_y
    cx1, cy1, cx2, cy2 = x1 - half, y1 - half, x2 + half, y2 + half
    ox1, oy1, ox2, oy2 = x1 - TAP, y1 - TAP, x2 + TAP, y2 + TAP

    sides = [(ox1, oy1, ox2, y1), (ox1, y2, ox2, oy2), (ox1, oy1, x1, oy2), (x2, oy1, ox2, oy2)]
    for box in sides:
        canvas.box("tap", *box)
    implant = "psdm" if kind == "substrate" else "nsdm"
    for bx1, by1, bx2, by2 in sides:
        canvas.box(implant, bx1 - IMPLANT, by1 - IMPLANT, bx2 + IMPLANT, by2 + IMPLANT)
    if kind == "nwell":
        canvas.box("nwell", ox1 - NWELL_ENC_TAP, oy1 - NWELL_ENC_TAP, ox2 + NWELL_ENC_TAP, oy2 + NWELL_ENC_TAP)

    edge = (TAP - TAP_LI) // 2
    for layer in ("li1", "met1"):
        for bx1, by1, bx2, by2 in sides:
            canvas.box(layer, bx1 + edge, by1 + edge, bx2 - edge, by2 - edge)

    gap_x = (cx2 - cx1) // count_x
    gap_y = (cy2 - cy1) // count_y
    centres = [(cx1 + k * gap_x, cy) for k in range(count_x + 1) for cy in (cy1, cy2)]
    centres += [(cx, cy1 + k * gap_y) for k in range(1, count_y) for cx in (cx1, cx2)]
    for cx, cy in centres:
        for layer, size in (("licon1", LICON), ("mcon", MCON)):
            canvas.box(layer, cx - size // 2, cy - size // 2, cx + size // 2, cy + size // 2)
    return Ring(net, kind, (ox1, oy1, ox2, oy2), (x1, y1, x2, y2), pitch, sorted(centres))


def ring_inner(canvas, spacing):
    """Inner tap box around everything drawn so far, kept clear by the given diffusion spacing."""
    rules = (
        ("diff", spacing),
        ("poly", nm("poly_to_diff")),
        ("li1", nm("li_space") + (TAP - TAP_LI) // 2),
        ("met1", nm("m1_space") + (TAP - TAP_LI) // 2),
        ("met2", 0),
    )
    box = None
    for layer, clearance in rules:
        bbox = canvas.region(layer).bbox()
        if bbox.empty():
            continue
        grown = (bbox.left - clearance, bbox.bottom - clearance, bbox.right + clearance, bbox.top + clearance)
        if box is None:
            box = grown
        else:
            box = (min(box[0], grown[0]), min(box[1], grown[1]), max(box[2], grown[2]), max(box[3], grown[3]))
    if box is None:
        raise DrawError("nothing is drawn to put a ring around")
    return down(box[0]), down(box[1]), up(box[2]), up(box[3])


def implant_over(canvas, device, box):
    layer = "nsdm" if device == "nfet" else "psdm"
    x1, y1, x2, y2 = box
    canvas.box(layer, x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)


def body_net(device):
    return "VSS" if device == "nfet" else "VDD"


def ring_kind(device):
    return "substrate" if device == "nfet" else "nwell"


# ONE TRANSISTOR
@dataclass
class Mos:
    island: Island
    pins: dict  # net -> met2 box
    ring: Ring


def draw_mos(canvas, device, w_um, l_um, fingers, pitch):
    """One device of alternating drain and source contacts, its gate bar above, rails and a body tap ring."""
    check_size(device, w_um, l_um)
    check_count("fingers", fingers)
    width, length = pdk.to_dbu(w_um), pdk.to_dbu(l_um)
    nets = ["D" if index % 2 == 0 else "S" for index in range(fingers + 1)]
    island = draw_island(canvas, 0, 0, width, length, nets, ["A"] * fingers, 0)

    # gate
    bar_y = width + BAR_GAP
    for gate in island.gates:
        canvas.box("poly", gate.x1, -POLY_END, gate.x2, bar_y + BAR)
    lx1, lx2, ly1, ly2 = gate_bar(canvas, island.gates[0].x1, island.gates[-1].x2, bar_y)
    first = island.columns[0].x
    landing_x = first - RAIL // 2 - RAIL_GAP - PAD // 2
    canvas.box("li1", landing_x - LICON // 2, ly1, lx2 + LI_END, ly2)
    pins = {"G": landing(canvas, landing_x, (ly1 + ly2) // 2)}

    # rails: drain above, source below
    half = RAIL // 2
    top = bar_y + BAR // 2
    rails = {"D": (top - half, top + half), "S": (-top - half, -top + half)}
    for net, (y1, y2) in rails.items():
        xs = [column.x for column in island.columns if column.net == net]
        if not xs:
            continue
        for column in island.columns:
            if column.net != net:
                continue
            m1 = column.m1_span
            canvas.box("met1", column.x - M1_STRIP // 2, min(m1[0], y1), column.x + M1_STRIP // 2, max(m1[1], y2))
            via_at(canvas, column.x, (y1 + y2) // 2)
        pins[net] = (min(xs) - half, y1, max(xs) + half, y2)
        canvas.box("met2", *pins[net])

    implant_over(canvas, device, (island.x1, island.y1, island.x2, island.y2))
    inner = ring_inner(canvas, pdk.to_dbu(pdk.PAIR_TO_RING_UM))
    ring = tap_ring(canvas, ring_kind(device), inner, pdk.to_dbu(pitch), body_net(device))
    return Mos(island, pins, ring)
