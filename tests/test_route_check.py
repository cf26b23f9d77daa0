import klayout.db as kdb
import pytest

from damage import checked, copy_cell, input_line, record, rewrite
from test_layout_probes import around, label, layer, opened, reshape
from test_mim_check import set_field
from drystac import pdk
from drystac.checks import layout_rules as rules
from drystac.cli import main

STRAIGHT = "shielded_route_met2_w0p3_s0p3_e50"  # left wire y 0.45 to 0.82, right wire y -0.82 to -0.45
BENT = "shielded_route_met3_w0p4_s0p4_e20_n10_e20"
SHORTEST = "shielded_route_met2_w0p14_s0p14_e1p57"
FOLDED = "shielded_route_met2_w0p3_s0p3_v2_e10_n10_w10"
TOP_METAL = "shielded_route_met4_w0p4_s0p4_n10_e10"
SPARSE = "shielded_route_met2_w0p3_s0p3_v0p82_e10p1"
CELLS = (STRAIGHT, BENT, SHORTEST, FOLDED, TOP_METAL, SPARSE)
HALF_CUT = {"via": 75, "via2": 100}  # half the side of each cut on STRAIGHT
WIRE = (450, 820)  # left shield wire of STRAIGHT across y, dbu


@pytest.fixture(scope="session")
def routes(tmp_path_factory):
    folder = tmp_path_factory.mktemp("routes")
    assert main(["build", *CELLS, "--build", str(folder)]) == 0
    return folder


# HELPERS
def copied(routes, tmp_path, cell=STRAIGHT):
    return copy_cell(routes, tmp_path, cell)


def text(value):
    return f"{value / 1000:.3f}"


def point(x, y):
    return f"({text(x)}, {text(y)})"


def row(case, cut, above=True):
    """Via centres of one row of STRAIGHT in dbu, left to right; the left wire lies above the signal."""
    layout = kdb.Layout()
    layout.read(str(case.gds))
    region = kdb.Region(layout.top_cell().begin_shapes_rec(layer(layout, cut)))
    centres = [(b.center().x, b.center().y) for b in (p.bbox() for p in region.each())]
    return sorted(c for c in centres if (c[1] > 0) == above)


def clear_vias(case, cut, centres, first, last):
    """Delete the vias of one row of the left wire from index first to last of centres, both included."""
    half = HALF_CUT[cut]
    before, after = reshape(case, cut, cut=[(centres[first][0] - half, 0, centres[last][0] + half, WIRE[1])])
    assert before.count() - after.count() == last - first + 1


def move_via(case, cut, index, x):
    y = row(case, cut)[index][1]
    reshape(case, cut, cut=[around(row(case, cut)[index][0], y, HALF_CUT[cut])], add=[around(x, y, HALF_CUT[cut])])


def move_left_wire(case, dy):
    """Move the left shield wire of STRAIGHT across the route by dy, its vias staying where they are."""
    with opened(case) as (layout, top):
        shapes = top.shapes(layer(layout, "met2"))
        region = kdb.Region(shapes)
        wire = region & kdb.Region(kdb.Box(0, 300, 50000, 1000))
        assert wire.count() == 1
        shapes.clear()
        shapes.insert(((region - wire) + wire.moved(0, dy)).merged())


def clear_slit(case):
    """A 0.1 um stretch of the left wire of STRAIGHT that no via of either row touches, near its middle."""
    boxes = [(x - HALF_CUT[cut], x + HALF_CUT[cut]) for cut in HALF_CUT for x, _ in row(case, cut)]
    for x in range(25000, 27000, 5):
        if all(x + 100 <= left or right <= x for left, right in boxes):
            return x, x + 100
    raise AssertionError("no clear stretch on the left wire")


# BUILT CELLS
@pytest.mark.parametrize("cell", [STRAIGHT, BENT, SHORTEST, FOLDED])
def test_built_route_meets_every_statement(routes, cell):
    lines = rules.check_cell(routes / "gds" / f"{cell}.gds", routes / "records" / f"{cell}.json", cell)
    assert [line.statement for line in lines] == list(rules.ROUTE_STATEMENTS)
    assert {line.verdict for line in lines} == {"PASS"}, [line for line in lines if line.verdict != "PASS"]


def test_pass_lines_name_the_measures(routes, tmp_path):
    lines = checked(copied(routes, tmp_path, BENT))
    assert "from A at (0.200, 0.000) to B at (39.800, 10.000), exactly a 0.400 um path" in lines["signal"].text
    assert "nearest shield met3 0.400 um from the signal" in lines["shield"].text
    assert "met2 and met4 planes 1.960 um wide along the whole 50.000 um" in lines["cover"].text
    assert "104 via2 and 104 via3 as recorded" in lines["vias"].text


# The met5 plane and the via4 rows join the shield's net only since via4 and met5 are extracted.
def test_top_metal_route_extracts_met5_and_via4(routes, tmp_path):
    lines = checked(copied(routes, tmp_path, TOP_METAL))
    assert lines["shield"].verdict == "PASS" and "every met3, met4 and met5 shape" in lines["shield"].text
    assert lines["cover"].verdict == "PASS" and "met3 and met5 planes" in lines["cover"].text
    assert lines["signal"].verdict == "PASS"


def test_shield_pin_lies_on_its_wire(routes, tmp_path):
    case = copied(routes, tmp_path)
    pin = kdb.Region(kdb.Box(*(pdk.to_dbu(v) for v in record(case)["pins"]["SH"]["box"])))
    layout = kdb.Layout()
    layout.read(str(case.gds))
    assert (pin - kdb.Region(layout.top_cell().begin_shapes_rec(layer(layout, "met2")))).is_empty()


# PITCH NEAR THE VIA STEP
# A first generator dropped every via nearer than the cut's size and space to the one before and left gaps over
# the pitch on these two routes. Every leg is now split into whole steps between the two.
@pytest.mark.parametrize("cell", [TOP_METAL, SPARSE])
def test_route_with_a_pitch_near_the_via_step_meets_vias(routes, tmp_path, cell):
    lines = checked(copied(routes, tmp_path, cell))
    assert {line.verdict for line in lines.values()} == {"PASS"}


# VIAS
def test_via_row_cleared_over_a_stretch_fails_vias(routes, tmp_path):
    case = copied(routes, tmp_path)
    centres = row(case, "via2")
    clear_vias(case, "via2", centres, 10, 12)
    lines = checked(case)
    gap = centres[13][0] - centres[9][0]
    assert gap > 1000
    assert lines["vias"].verdict == "FAIL"
    assert (f"the left wire's via2 row to the met3 plane has a gap of {text(gap)} um from "
            f"{point(*centres[9])} to {point(*centres[13])}, over the pitch of 1.000 um") in lines["vias"].text
    assert "the GDS has 99 via2, the record 102" in lines["vias"].text
    assert {lines[name].verdict for name in ("signal", "shield", "cover")} == {"PASS"}


# A gap of exactly the pitch is allowed, and one grid step more is not.
@pytest.mark.parametrize("extra, expected", [(0, "PASS"), (5, "FAIL")])
def test_via_gap_at_the_pitch_and_one_step_past(routes, tmp_path, extra, expected):
    case = copied(routes, tmp_path)
    centres = row(case, "via")
    move_via(case, "via", 20, centres[19][0] + 1000 + extra)
    line = checked(case)["vias"]
    assert line.verdict == expected
    assert f"left via {text(1000 + extra)} um" in line.text


def test_via_row_cleared_at_the_end_counts_from_the_end(routes, tmp_path):
    case = copied(routes, tmp_path)
    centres = row(case, "via")
    clear_vias(case, "via", centres, 0, 0)
    line = checked(case)["vias"]
    assert line.verdict == "FAIL"
    assert (f"has a gap of {text(centres[1][0])} um from the start of the wire to {point(*centres[1])}"
            in line.text)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_gap_in_either_order(routes, tmp_path, order):
    case = copied(routes, tmp_path)
    centres = row(case, "via2")
    (one, two) = ((10, 30), (30, 10))[order == -1]
    clear_vias(case, "via2", centres, two, two + 1)
    clear_vias(case, "via2", centres, one, one)
    line = checked(case)["vias"]
    gap = centres[two + 2][0] - centres[two - 1][0]
    assert gap > centres[one + 1][0] - centres[one - 1][0]
    assert line.verdict == "FAIL" and f"left via2 {text(gap)} um" in line.text
    assert f"a gap of {text(gap)} um from {point(*centres[two - 1])} to {point(*centres[two + 2])}" in line.text


def test_record_with_another_via_count_fails_vias(routes, tmp_path):
    case = copied(routes, tmp_path)
    rewrite(case, set_field(("route", "vias", "via"), 101))
    line = checked(case)["vias"]
    assert line.verdict == "FAIL" and "the GDS has 102 via, the record 101" in line.text


# SHIELD AND COVER
# The two halves of a cut wire stay on SH through their vias to both planes, so the shield line still passes.
# Only cover, which asks for the whole band beside the signal, sees the slit.
def test_shield_wire_cut_fails_cover(routes, tmp_path):
    case = copied(routes, tmp_path)
    x1, x2 = clear_slit(case)
    reshape(case, "met2", cut=[(x1, WIRE[0], x2, WIRE[1])])
    lines = checked(case)
    assert lines["cover"].verdict == "FAIL"
    assert f"the left shield wire leaves ({text(x1)}, 0.455, {text(x2)}, 0.815) undrawn" in lines["cover"].text
    assert {lines[name].verdict for name in ("signal", "shield", "vias")} == {"PASS"}


def test_outer_corner_cut_from_a_shield_wire_fails_cover(routes, tmp_path):
    case = copied(routes, tmp_path, BENT)
    reshape(case, "met3", cut=[(20880, -980, 20980, -880)])
    lines = checked(case)
    assert lines["cover"].verdict == "FAIL"
    assert "the right shield wire leaves (20.880, -0.975, 20.975, -0.880) undrawn" in lines["cover"].text
    assert lines["vias"].verdict == "PASS"


# The signal's net then holds the shield wires and planes as well, so the signal line fails with it.
def test_signal_shorted_to_the_shield_fails_shield(routes, tmp_path):
    case = copied(routes, tmp_path)
    reshape(case, "met2", add=[(25000, 150, 25200, WIRE[0])])
    lines = checked(case)
    assert lines["shield"].verdict == "FAIL" and "the shield and the signal are one net" in lines["shield"].text
    assert lines["signal"].verdict == "FAIL"


def test_signal_shorted_to_a_plane_by_a_via_fails_shield(routes, tmp_path):
    case = copied(routes, tmp_path)
    reshape(case, "via", add=[around(25000, 0, 75)])
    assert "the shield and the signal are one net" in checked(case)["shield"].text


@pytest.mark.parametrize("dy, shield, cover", [(-5, "PASS", "PASS"), (-10, "FAIL", "FAIL"),
                                               (5, "PASS", "PASS"), (10, "PASS", "FAIL")],
                         ids=["5 nm closer", "10 nm closer", "5 nm farther", "10 nm farther"])
def test_shield_wire_moved_one_and_two_grid_steps(routes, tmp_path, dy, shield, cover):
    case = copied(routes, tmp_path)
    move_left_wire(case, dy)
    lines = checked(case)
    assert (lines["shield"].verdict, lines["cover"].verdict) == (shield, cover)
    if dy < 0:
        assert f"nearest shield met2 {text(300 + dy)} um from the signal" in lines["shield"].text
    if dy == -10:
        assert "shield met2 comes within 0.295 um of the signal at (0.000, 0.440, 50.000, 0.445)" in \
            lines["shield"].text
        assert "the left shield wire leaves (0.005, 0.810, 49.995, 0.815) undrawn" in lines["cover"].text
    if dy == 10:
        assert "shield met2 reaches more than one grid step past the route at (0.000, 0.825, 50.000, 0.830)" in \
            lines["cover"].text
    assert lines["vias"].verdict == "PASS"


@pytest.mark.parametrize("short, expected", [(5, "PASS"), (10, "FAIL"), (500, "FAIL")])
def test_plane_cut_short_at_an_end(routes, tmp_path, short, expected):
    case = copied(routes, tmp_path)
    reshape(case, "met3", cut=[(50000 - short, -820, 50000, 820)])
    line = checked(case)["cover"]
    assert line.verdict == expected
    if expected == "FAIL":
        assert f"the met3 plane leaves ({text(50000 - short)}, -0.815, 49.995, 0.815) of the route uncovered" in \
            line.text


def test_plane_past_the_signal_end_fails_cover(routes, tmp_path):
    case = copied(routes, tmp_path)
    reshape(case, "met1", add=[(50000, -820, 50010, 820)])
    line = checked(case)["cover"]
    assert line.verdict == "FAIL" and "shield met1 reaches more than one grid step past the route" in line.text


def test_floating_piece_fails_shield(routes, tmp_path):
    case = copied(routes, tmp_path)
    reshape(case, "met3", add=[(60000, 0, 61000, 1000)])
    line = checked(case)["shield"]
    assert line.verdict == "FAIL" and "shapes off the shield's net: met3 (60.000, 0.000, 61.000, 1.000) on $" in \
        line.text


def test_layer_a_route_does_not_draw_fails_shield(routes, tmp_path):
    case = copied(routes, tmp_path)
    reshape(case, "li1", add=[(0, 0, 1000, 1000)])
    line = checked(case)["shield"]
    assert line.verdict == "FAIL" and "the GDS holds li1, which a route does not draw" in line.text


def test_label_of_no_port_fails_shield(routes, tmp_path):
    case = copied(routes, tmp_path)
    label(case, "met1.label", "X", 25000, 0)
    line = checked(case)["shield"]
    assert line.verdict == "FAIL" and "label X at (25.000, 0.000) on met1 names no port of a route" in line.text


def test_record_with_another_spacing_fails_cover(routes, tmp_path):
    case = copied(routes, tmp_path)
    rewrite(case, set_field(("route", "spacing_um"), 0.4))
    lines = checked(case)
    assert lines["cover"].verdict == "FAIL"
    assert "the record's route gives a spacing of 0.400 um, its cell's parameters 0.300 um" in lines["cover"].text


# SIGNAL
def test_signal_cut_in_two_fails_signal(routes, tmp_path):
    case = copied(routes, tmp_path)
    reshape(case, "met2", cut=[(25000, -150, 25200, 150)])
    lines = checked(case)
    assert lines["signal"].verdict == "FAIL"
    assert "A and B lie on two nets, A and B, so the signal is open between them" in lines["signal"].text
    assert "falls more than one grid step short of a 0.300 um path along the recorded points at " \
           "(25.000, -0.145, 25.200, 0.145)" in lines["signal"].text
    assert {lines[name].verdict for name in ("shield", "cover", "vias")} == {"PASS"}


@pytest.mark.parametrize("narrower, expected", [(5, "PASS"), (10, "FAIL")])
def test_signal_narrowed_by_one_and_two_grid_steps(routes, tmp_path, narrower, expected):
    case = copied(routes, tmp_path)
    reshape(case, "met2", cut=[(0, 150 - narrower, 50000, 150)])
    line = checked(case)["signal"]
    assert line.verdict == expected
    if expected == "PASS":
        assert "within one grid step of a 0.300 um path" in line.text


def test_signal_widened_by_two_grid_steps_fails_signal(routes, tmp_path):
    case = copied(routes, tmp_path)
    reshape(case, "met2", add=[(0, 150, 50000, 160)])
    line = checked(case)["signal"]
    assert line.verdict == "FAIL"
    assert "reaches more than one grid step past a 0.300 um path along the recorded points at " \
           "(0.000, 0.155, 50.000, 0.160)" in line.text


def test_record_with_another_length_fails_signal(routes, tmp_path):
    case = copied(routes, tmp_path)
    rewrite(case, set_field(("route", "length_um"), 50.01))
    line = checked(case)["signal"]
    assert line.verdict == "FAIL" and "the record's route is 50.010 um long, its points 50.000 um" in line.text


def test_record_with_another_path_fails_signal(routes, tmp_path):
    case = copied(routes, tmp_path, BENT)
    rewrite(case, set_field(("params", "points", 2), [20.0, 10.5]))
    rewrite(case, set_field(("params", "points", 3), [40.0, 10.5]))
    line = checked(case)["signal"]
    assert line.verdict == "FAIL" and "pin B (39.600, 9.800, 40.000, 10.200) does not reach the end" in line.text


def test_missing_label_fails_signal(routes, tmp_path):
    case = copied(routes, tmp_path)
    with opened(case) as (layout, top):
        shapes = top.shapes(layer(layout, "met2.label"))
        for shape in list(shapes.each()):
            if shape.text_string == "B":
                shapes.erase(shape)
    line = checked(case)["signal"]
    assert line.verdict == "FAIL" and "no label B lies on a drawn metal" in line.text


# INPUTS
def test_record_without_a_route_fails(routes, tmp_path):
    case = copied(routes, tmp_path)
    rewrite(case, lambda data: data.pop("route"))
    assert "the record's route is None" in input_line(case)


def test_route_without_a_pitch_fails(routes, tmp_path):
    case = copied(routes, tmp_path)
    rewrite(case, lambda data: data["route"].pop("via_pitch_um"))
    assert "not an object with layer, below, above" in input_line(case)


@pytest.mark.parametrize("path, value", [
    (("route",), "met2"),
    (("route", "layer"), "met5"),
    (("route", "layer"), "met1"),
    (("route", "layer"), "poly"),
    (("route", "layer"), 2),
    (("route", "below"), "met3"),
    (("route", "signal_um"), "0.3"),
    (("route", "spacing_um"), float("nan")),
    (("route", "length_um"), float("inf")),
    (("route", "shield_um"), 0),
    (("route", "via_pitch_um"), True),
    (("route", "vias"), [102, 102]),
    (("route", "vias", "via2"), 1.5),
    (("params", "layer"), "met3"),
    (("params", "w_um"), "0.3"),
    (("params", "points"), [[0, 0]]),
    (("params", "points", 1), [50, 1]),
    (("params", "points", 1), ["50", 0]),
    (("params", "points"), [[0, 0], [20, 0], [50, 0]]),
    (("params", "points"), [[0, 0], [20, 0], [10, 0]]),
], ids=lambda value: str(value))
def test_wrongly_typed_route_field_fails(routes, tmp_path, path, value):
    case = copied(routes, tmp_path)
    rewrite(case, set_field(path, value))
    input_line(case)
