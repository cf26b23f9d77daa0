import klayout.db as kdb
import pytest

from drystac import pdk
from drystac.layout import Canvas, DrawError
from drystac.primitives import pinout

FRAME = (0, 0, 10000, 10000)


def canvas_with(*shapes):
    canvas = Canvas("case")
    canvas.box("nwell", *FRAME)  # only sets the cell's outline
    for layer, box in shapes:
        canvas.box(layer, *box)
    return canvas


def region(canvas, key):
    return canvas.region(key).merged()


def at_edge(box):
    return box[0] == FRAME[0] or box[1] == FRAME[1] or box[2] == FRAME[2] or box[3] == FRAME[3]


def um(box):
    return [pdk.to_dbu(v) for v in box]


# STRAIGHT OUT
def test_clear_pin_goes_to_the_nearest_edge():
    canvas = canvas_with(("met2", (8000, 4840, 9000, 5160)))
    entries = pinout.bring_out(canvas, {"X": ("met2", (8000, 4840, 9000, 5160))})
    box = um(entries["X"]["box"])
    assert entries["X"]["layer"] == "met2" and box[2] == FRAME[2]
    assert box[1] >= 4840 and box[3] <= 5160
    assert region(canvas, "met2").count() == 1


def test_pin_is_labelled_on_its_met2():
    canvas = canvas_with(("met2", (8000, 4840, 9000, 5160)))
    entries = pinout.bring_out(canvas, {"X": ("met2", (8000, 4840, 9000, 5160))})
    texts = [(s.text_string, s.text.x, s.text.y)
             for s in canvas.cell.shapes(canvas.layer("met2.label")).each() if s.is_text()]
    (name, x, y), = texts
    box = um(entries["X"]["box"])
    assert name == "X" and box[0] <= x <= box[2] and box[1] <= y <= box[3]


def test_met1_landing_gets_vias_under_its_stub():
    canvas = canvas_with(("met1", (4800, 8000, 5200, 9000)))
    entries = pinout.bring_out(canvas, {"X": ("met1", (4800, 8000, 5200, 9000))})
    vias = region(canvas, "via")
    assert vias.count() >= 1
    assert (vias - kdb.Region(kdb.Box(4800, 8000, 5200, 9000))).is_empty()
    assert at_edge(um(entries["X"]["box"]))
    assert entries["X"]["landing"] == {"layer": "met1", "box": [4.8, 8.0, 5.2, 9.0]}


# BLOCKED WAYS
def test_other_net_across_the_near_side_sends_the_stub_another_way():
    blocker = (7000, 4000, 7320, 6000)
    canvas = canvas_with(("met2", (6000, 4840, 6500, 5160)), ("met2", blocker))
    entries = pinout.bring_out(canvas, {"X": ("met2", (6000, 4840, 6500, 5160))})
    assert um(entries["X"]["box"])[2] != FRAME[2]
    assert region(canvas, "met2").count() == 2


def test_stub_keeps_met2_spacing_exactly():
    # a blocker 140 nm beside the only straight way north stays clear; one grid step nearer and it is refused
    landing = (4840, 9000, 5160, 9400)
    for gap, allowed in ((140, True), (135, False)):
        walls = [("met2", (0, 8000, 4840 - gap, 10000)), ("met2", (5160 + gap, 8000, 10000, 10000)),
                 ("met2", (4000, 8500, 6000, 8800)), ("met3", FRAME), ("met4", FRAME)]
        canvas = canvas_with(("met2", landing), *walls)
        if allowed:
            entries = pinout.bring_out(canvas, {"X": ("met2", landing)})
            assert um(entries["X"]["box"])[3] == FRAME[3]
        else:
            with pytest.raises(DrawError, match="no straight stub brings X"):
                pinout.bring_out(canvas, {"X": ("met2", landing)})


def test_boxed_in_pin_is_refused_with_its_net():
    landing = (4840, 4840, 5160, 5160)
    fence = kdb.Region(kdb.Box(4000, 4000, 6000, 6000)) - kdb.Region(kdb.Box(4700, 4700, 5300, 5300))
    canvas = canvas_with(("met2", landing), ("met3", FRAME), ("met4", FRAME))
    canvas.cell.shapes(canvas.layer("met2")).insert(fence)
    with pytest.raises(DrawError, match="no straight stub brings X from \\[4.84, 4.84, 5.16, 5.16\\] on met2"):
        pinout.bring_out(canvas, {"X": ("met2", landing)})


def test_blocked_met2_climbs_to_met3():
    landing = (4700, 4840, 5300, 5160)
    fence = kdb.Region(kdb.Box(4000, 4000, 6000, 6000)) - kdb.Region(kdb.Box(4500, 4500, 5500, 5500))
    canvas = canvas_with(("met2", landing))
    canvas.cell.shapes(canvas.layer("met2")).insert(fence)
    entries = pinout.bring_out(canvas, {"X": ("met2", landing)})
    assert not region(canvas, "via2").is_empty() and not region(canvas, "met3").is_empty()
    assert at_edge(um(entries["X"]["box"]))
    assert all(area >= pinout.AREA["met3"] for area in (p.area() for p in region(canvas, "met3").each()))


def test_met3_keeps_clear_of_a_mim_plate():
    # the only free way for met3 runs north past a capm; at 1.34 um it is taken, 5 nm nearer it is not
    landing = (4800, 4840, 5200, 5160)
    fence = kdb.Region(kdb.Box(4000, 4000, 6000, 6000)) - kdb.Region(kdb.Box(4500, 4500, 5500, 5500))
    for gap, allowed in ((1340, True), (1335, False)):
        walls = [("met3", (0, 0, 10000, 3000)), ("met3", (0, 0, 3000, 10000)), ("met3", (7000, 0, 10000, 10000)),
                 ("met4", FRAME), ("capm", (5000 + 200 + gap, 7000, 6900, 9000))]
        canvas = canvas_with(("met2", landing), *walls)
        canvas.cell.shapes(canvas.layer("met2")).insert(fence)
        if allowed:
            entries = pinout.bring_out(canvas, {"X": ("met2", landing)})
            assert um(entries["X"]["box"])[3] == FRAME[3]
        else:
            with pytest.raises(DrawError):
                pinout.bring_out(canvas, {"X": ("met2", landing)})


# SEVERAL NETS
def test_second_net_keeps_clear_of_the_first_stub():
    first, second = (4000, 9000, 6000, 9320), (4000, 8540, 6000, 8860)
    canvas = canvas_with(("met2", first), ("met2", second))
    entries = pinout.bring_out(canvas, {"A": ("met2", first), "B": ("met2", second)})
    assert um(entries["A"]["box"])[3] == FRAME[3]
    assert um(entries["B"]["box"])[3] != FRAME[3]
    stubs = region(canvas, "met2")
    assert stubs.count() == 2
    assert stubs.space_check(140).is_empty()


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_two_nets_on_one_side_both_get_out_in_either_order(order):
    boxes = {"A": (2000, 8000, 3000, 8320), "B": (7000, 8000, 8000, 8320)}
    canvas = canvas_with(*(("met2", box) for box in boxes.values()))
    entries = pinout.bring_out(canvas, {net: ("met2", boxes[net]) for net in order})
    assert list(entries) == list(order)
    assert all(um(entries[net]["box"])[3] == FRAME[3] for net in order)


# BAD INPUT
def test_nothing_drawn_is_refused():
    with pytest.raises(DrawError, match="nothing is drawn"):
        pinout.bring_out(Canvas("empty"), {})


# TURNED CELLS
def turned(box, centre):
    return centre[0] - box[2], centre[1] - box[3], centre[0] - box[0], centre[1] - box[1]


def test_partner_leaves_as_the_image_of_its_partner():
    centre = (10000, 10000)  # twice the centre of the frame
    upper = (2000, 7000, 6000, 7320)
    lower = turned(upper, centre)
    blocker = (5000, 7600, 9000, 7920)  # closes the way north from the right half of the upper landing
    canvas = canvas_with(("met2", upper), ("met2", lower), ("met2", blocker), ("met2", turned(blocker, centre)))
    entries = pinout.bring_out(canvas, {"A": ("met2", upper), "B": ("met2", lower)},
                               symmetry=(centre, {"B": "A"}, ()))
    assert um(entries["B"]["box"]) == list(turned(um(entries["A"]["box"]), centre))


def test_twin_leaves_by_two_images():
    centre = (10000, 10000)
    middle = (3000, 4840, 7000, 5160)
    canvas = canvas_with(("met2", middle))
    entries = pinout.bring_out(canvas, {"S": ("met2", middle)}, symmetry=(centre, {}, ("S",)))
    stubs = [um(shape["box"]) for shape in entries["S"]["route"] if shape["layer"] == "met2"]
    assert len(stubs) == 2 and stubs[1] == list(turned(stubs[0], centre))
    assert all(at_edge(stub) for stub in stubs)


# VIAS
def test_via_keeps_via_spacing_exactly():
    # a met1 landing whose only way out is north, and a lone via of another net beside the via the stub needs
    landing = (4840, 8000, 5160, 9000)
    walls = [("met2", (0, 7000, 10000, 7320)), ("met2", (3400, 7500, 3720, 9990)), ("met2", (6280, 7500, 6600, 9990)),
             ("met3", FRAME), ("met4", FRAME)]
    for gap, allowed in ((170, True), (165, False)):
        left = 5075 + gap  # the stub's via spans 4925 to 5075
        canvas = canvas_with(("met1", landing), *walls, ("via", (left, 8675, left + 150, 8825)))
        if allowed:
            entries = pinout.bring_out(canvas, {"X": ("met1", landing)})
            assert um(entries["X"]["box"])[3] == FRAME[3]
        else:
            with pytest.raises(DrawError, match="no straight stub brings X"):
                pinout.bring_out(canvas, {"X": ("met1", landing)})


def test_pin_never_reaches_past_its_stub():
    # a landing 20 nm from the top edge gives a stub of 300 nm, shorter than the usual pin depth
    landing = (4840, 9700, 5160, 9980)
    canvas = canvas_with(("met2", landing))
    entries = pinout.bring_out(canvas, {"X": ("met2", landing)})
    box = um(entries["X"]["box"])
    stubs = [um(shape["box"]) for shape in entries["X"]["route"] if shape["layer"] == "met2"]
    assert box[3] == FRAME[3]
    assert any(s[0] <= box[0] and s[1] <= box[1] and box[2] <= s[2] and box[3] <= s[3] for s in stubs)
