import klayout.db as kdb
import pytest

from conftest import ROOT
from damage import checked, copy_cell, input_line, record, rewrite
from test_layout_probes import around, layer, opened, reshape
from test_mim_check import patched_check, set_field
from drystac import pdk
from drystac.checks import layout_rules as rules
from drystac.checks.layout_rules import Bank, Facts, Segment
from drystac.cli import main
from drystac.primitives.res_array import HEAD

SERIES = "res_array_w0p69_l3p2_RAx1_RBx4"  # dBBABBd, RA at index 3
DOUBLED = "res_array_w0p35_l0p51_RAx1_RBx1"  # dBAABd, drawn 2:2
TRIO = "res_array_w1p41_l16p9_R2x2_R3x2_R5x4"  # dCBACCABCd, R2 is A, R3 is B, R5 is C
PARALLEL = "res_array_w2p85_l5_RAx2_RBx2x2"
MIXED = "res_array_w0p35_l2_Ax3x2_Bx1_Cx2_p1"
TWO_DUMMIES = "res_array_w0p69_l3p2_RAx1_RBx4_d2"
CELLS = (SERIES, DOUBLED, TRIO, PARALLEL, MIXED, TWO_DUMMIES)
FAULT = ROOT / "tests" / "faults" / "res_segments_swapped.patch"
COLUMN = ("poly", "poly.res", "licon1", "li1", "mcon", "met1", "via")  # layers that move with a segment


@pytest.fixture(scope="session")
def arrays(tmp_path_factory):
    folder = tmp_path_factory.mktemp("resistors")
    assert main(["build", *CELLS, "--build", str(folder)]) == 0
    return folder


# HELPERS
def copied(arrays, tmp_path, cell=SERIES):
    return copy_cell(arrays, tmp_path, cell)


def dbu(box):
    return tuple(pdk.to_dbu(v) for v in box)


def strap(case, index, end):
    (found,) = [entry for entry in record(case)["straps"] if (entry["segment"], entry["end"]) == (index, end)]
    return found


def track(data, net, side):
    (found,) = [entry for entry in data["tracks"] if (entry["net"], entry["side"]) == (net, side)]
    return found


def centre_text(case, index):
    x, y = record(case)["segments"][index]["centre"]
    return f"({x:.3f}, {y:.3f})"


def recentre(data):
    for name in data["centroids"]:
        centres = [entry["centre"] for entry in data["segments"] if entry["resistor"] == name]
        data["centroids"][name] = [round(sum(c[axis] for c in centres) / len(centres), 6) for axis in (0, 1)]


def column(case, index):
    """Everything drawn for one segment: its strip, heads and both straps, in dbu."""
    x1, y1, x2, y2 = dbu(record(case)["segments"][index]["box"])
    boxes = [(x1, y1 - HEAD, x2, y2 + HEAD)] + [dbu(strap(case, index, end)["box"]) for end in ("top", "bottom")]
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def shift_segment(case, index, dx):
    """Move a segment with its heads, straps and vias by dx along the row, and its record with it."""
    window = kdb.Region(kdb.Box(*column(case, index)))
    with opened(case) as (layout, top):
        for key in COLUMN:
            shapes = top.shapes(layer(layout, key))
            region = kdb.Region(shapes)
            piece = region & window
            assert not piece.is_empty(), key
            region = (region - piece) + piece.moved(dx, 0)
            shapes.clear()
            shapes.insert(region.merged())

    def change(data):
        entry = data["segments"][index]
        entry["box"] = [round(v + dx / 1000, 3) if k % 2 == 0 else v for k, v in enumerate(entry["box"])]
        entry["centre"] = [round(entry["centre"][0] + dx / 1000, 3), entry["centre"][1]]
        for found in data["straps"]:
            if found["segment"] == index:
                found["box"] = [round(v + dx / 1000, 3) if k % 2 == 0 else v for k, v in enumerate(found["box"])]
        recentre(data)
    rewrite(case, change)


def delete_segment(case, index):
    for key in COLUMN:
        reshape(case, key, cut=[column(case, index)])


def stretch_strap(case, index, end, extra):
    """Lengthen a strap at its far end by extra dbu, or shorten it for a negative extra."""
    x1, y1, x2, y2 = dbu(strap(case, index, end)["box"])
    if end == "top":
        far = (x1, y2, x2, y2 + extra) if extra > 0 else (x1, y2 + extra, x2, y2)
    else:
        far = (x1, y1 - extra, x2, y1) if extra > 0 else (x1, y1, x2, y1 - extra)
    reshape(case, "met1", add=[far] if extra > 0 else [], cut=[far] if extra < 0 else [])


def widen_strap(case, index, end, extra):
    """Widen a strap on its right by extra dbu, or narrow it for a negative extra."""
    x1, y1, x2, y2 = dbu(strap(case, index, end)["box"])
    if extra > 0:
        reshape(case, "met1", add=[(x2, y1, x2 + extra, y2)])
    else:
        reshape(case, "met1", cut=[(x2 + extra, y1, x2, y2)])


def land(case, index, end, net):
    """Move the via1 of a strap onto the track of another net, stretching that track to reach it."""
    data = record(case)
    entry = strap(case, index, end)
    x1, _, x2, _ = dbu(entry["box"])
    x = (x1 + x2) // 2
    old, new = dbu(track(data, entry["net"], end)["box"]), dbu(track(data, net, end)["box"])
    reshape(case, "via", cut=[around(x, (old[1] + old[3]) // 2, 75)], add=[around(x, (new[1] + new[3]) // 2, 75)])
    reach = (min(new[0], x1), new[1], max(new[2], x2), new[3])
    if reach != new:
        reshape(case, "met2", add=[reach])

    def change(data):
        for found in data["straps"]:
            if (found["segment"], found["end"]) == (index, end):
                found["net"] = net
        track(data, net, end)["box"] = [v / 1000 for v in reach]
    rewrite(case, change)


# BUILT CELLS
@pytest.mark.parametrize("cell", CELLS)
def test_built_array_meets_every_statement(arrays, cell):
    lines = rules.check_cell(arrays / "gds" / f"{cell}.gds", arrays / "records" / f"{cell}.json", cell)
    assert [line.statement for line in lines] == list(rules.RES_STATEMENTS)
    verdicts = {line.statement: line.verdict for line in lines}
    assert verdicts.pop("spacing") == "N/A"
    assert set(verdicts.values()) == {"PASS"}, [line for line in lines if line.verdict != "PASS"]


@pytest.mark.parametrize("cell, counts", [(TRIO, "R2 2, R3 2, R5 4, dummy 2"), (PARALLEL, "RA 2, RB 4, dummy 2"),
                                          (MIXED, "A 6, B 1, C 2, dummy 2"), (DOUBLED, "RA 2, RB 2, dummy 2")])
def test_counts_are_read_from_the_nets(arrays, tmp_path, cell, counts):
    line = checked(copied(arrays, tmp_path, cell))["segments"]
    assert counts in line.text


# The poly under poly.res must not join the two heads, or every segment would read as a dummy.
def test_heads_of_a_segment_are_on_two_nets(arrays, tmp_path):
    case = copied(arrays, tmp_path)
    layout, top = rules.read_layout(case.gds, case.cell)
    segments = rules.extract(layout, top).segments
    assert [segment.resistor for segment in segments] == [None] * 7
    assert all(segment.heads["top"].net != segment.heads["bottom"].net for segment in segments[1:-1])
    assert [segment.heads["top"].net for segment in segments] == ["VSS", "RB_A", segments[2].heads["top"].net,
                                                                 "RA_A", segments[2].heads["top"].net, "RB_B", "VSS"]


# PLANTED FAULT
def test_fault_patch_is_caught(tmp_path):
    assert FAULT.read_text().startswith("Deliberate test bug:")
    tree, found = patched_check(tmp_path, FAULT, SERIES)
    assert "meant = order" in (tree / "drystac" / "primitives" / "res_array.py").read_text()
    assert found.returncode == 1
    assert f"{SERIES} centroid FAIL" in found.stdout
    assert "the row is drawn BABBB where its pattern gives BBABB" in found.stdout
    assert f"{SERIES} segments PASS" in found.stdout


# Two segments of different resistors swapped in the GDS and in the record alike: the drawn centroids sit
# where the new pattern puts them, so the line fails on the pattern's own offset and on nothing else.
def test_swapped_segments_drawn_as_recorded_fail_centroid(arrays, tmp_path):
    case = copied(arrays, tmp_path, DOUBLED)
    assert record(case)["pattern"] == "dBAABd"
    for index, end, net in ((1, "top", "RA_A"), (1, "bottom", "RA_1"), (2, "top", "RB_A"), (2, "bottom", "RB_1")):
        land(case, index, end, net)

    def follow(data):
        data["segments"][1]["resistor"], data["segments"][2]["resistor"] = "RA", "RB"
        data["pattern"] = data["rows"][0]["order"] = "dABABd"
        recentre(data)
    rewrite(case, follow)
    lines = checked(case)
    for statement in ("segments", "dummies", "straps", "ring"):
        assert lines[statement].verdict == "PASS", lines[statement]
    assert lines["centroid"].verdict == "FAIL"
    assert lines["centroid"].text == ("pattern dABABd puts RA -0.50, RB +0.50 pitch from the centre of the row, "
                                      "and no resistor may leave it")


# CENTROID
@pytest.mark.parametrize("dx, expected", [(5, "PASS"), (10, "FAIL")])
def test_segment_moved_one_and_two_grid_steps(arrays, tmp_path, dx, expected):
    case = copied(arrays, tmp_path)
    assert record(case)["segments"][3]["resistor"] == "RA"
    shift_segment(case, 3, dx)
    lines = checked(case)
    assert lines["segments"].verdict == "PASS" and lines["straps"].verdict == "PASS"
    assert lines["centroid"].verdict == expected
    assert f"worst RA at ({3.855 + dx / 1000:.3f}, 1.600) um against (3.855, 1.600) um" in lines["centroid"].text


@pytest.mark.parametrize("r2, r3, group", [(20, 10, "R2"), (10, 20, "R3")])
def test_worst_resistor_in_either_order(arrays, tmp_path, r2, r3, group):
    case = copied(arrays, tmp_path, TRIO)
    assert [record(case)["segments"][index]["resistor"] for index in (2, 3)] == ["R3", "R2"]
    shift_segment(case, 3, r2)
    shift_segment(case, 2, r3)
    line = checked(case)["centroid"]
    assert line.verdict == "FAIL" and f"worst {group}" in line.text and "0.010 um off" in line.text


def move_claim(name, dx=0, dy=0):
    def change(data):
        x, y = data["centroids"][name]
        data["centroids"][name] = [round(x + dx / 1000, 6), round(y + dy / 1000, 6)]
    return change


@pytest.mark.parametrize("dx, dy, expected", [(5, 0, "PASS"), (10, 0, "FAIL"), (0, -5, "PASS"), (0, -10, "FAIL")])
def test_record_centroid_one_and_two_grid_steps_off(arrays, tmp_path, dx, dy, expected):
    case = copied(arrays, tmp_path)
    rewrite(case, move_claim("RB", dx, dy))
    line = checked(case)["centroid"]
    assert line.verdict == expected
    if expected == "FAIL":
        assert f"the record puts RB at ({3.855 + dx / 1000:.3f}, {1.6 + dy / 1000:.3f}) um" in line.text


@pytest.mark.parametrize("ra, rb, furthest", [(5, 2, "RA"), (2, 5, "RB")])
def test_worst_record_centroid_in_either_order(arrays, tmp_path, ra, rb, furthest):
    case = copied(arrays, tmp_path)
    rewrite(case, move_claim("RA", dx=ra))
    rewrite(case, move_claim("RB", dy=rb))
    line = checked(case)["centroid"]
    assert line.verdict == "PASS" and f"within 0.005 um of the GDS, worst {furthest}" in line.text


def test_record_without_a_centroid_fails_centroid(arrays, tmp_path):
    case = copied(arrays, tmp_path)
    rewrite(case, lambda data: data["centroids"].pop("RB"))
    line = checked(case)["centroid"]
    assert line.verdict == "FAIL" and "the record gives no centroid for RB" in line.text


def segments(pattern, pitch=1170):
    """Hand-made segments drawn exactly as the pattern says."""
    names = {"A": "RA", "B": "RB", "d": rules.DUMMY}
    found = []
    for index, letter in enumerate(pattern):
        segment = Segment((index * pitch, 0, index * pitch + 690, 3200), True, True)
        segment.resistor = names[letter]
        found.append(segment)
    return found


def centroid_line(pattern, drawn=None):
    drawn = segments(drawn or pattern)
    centroids = {name: rules.mean([s.centre for s in drawn if s.resistor == name]) for name in ("RA", "RB")}
    bank = Bank(pattern, {"A": "RA", "B": "RB"}, (690, 3200), [], 1, centroids)
    return rules.check_res_centroid(Facts([], [], [], [], segments=drawn), {}, bank)


@pytest.mark.parametrize("pattern", ["dABBAd", "dBAABd", "ddBBABBdd"])
def test_pattern_on_the_centre_passes(pattern):
    line = centroid_line(pattern)
    assert line.verdict == "PASS" and "0.000 um off" in line.text


@pytest.mark.parametrize("pattern, apart", [("dABABd", "RA -0.50, RB +0.50"), ("dAABBd", "RA -1.00, RB +1.00"),
                                            ("dABBBd", "RA -1.50, RB +0.50")])
def test_off_centre_pattern_drawn_as_written_fails(pattern, apart):
    line = centroid_line(pattern)
    assert line.verdict == "FAIL" and f"pattern {pattern} puts {apart} pitch from the centre" in line.text


def test_segment_drawn_unlike_its_pattern_fails():
    line = centroid_line("dABBAd", drawn="dBABAd")
    assert line.verdict == "FAIL" and "the row is drawn BABA where its pattern gives ABBA" in line.text


# STRAPS
@pytest.mark.parametrize("extra, expected", [(5, "PASS"), (10, "FAIL")])
def test_strap_lengthened_by_one_and_two_grid_steps(arrays, tmp_path, extra, expected):
    case = copied(arrays, tmp_path)
    stretch_strap(case, 3, "top", extra)
    lines = checked(case)
    assert lines["straps"].verdict == expected
    assert f"longest {2.3 + extra / 1000:.3f} um at the top head of the segment at (3.855, 1.600)" in \
        lines["straps"].text
    assert lines["segments"].verdict == "PASS"


@pytest.mark.parametrize("order", [1, -1])
def test_longest_and_shortest_strap_in_either_order(arrays, tmp_path, order):
    case = copied(arrays, tmp_path)
    (longer, end_longer), (shorter, end_shorter) = ((1, "top"), (5, "bottom"))[::order]
    stretch_strap(case, longer, end_longer, 10)
    stretch_strap(case, shorter, end_shorter, -10)
    line = checked(case)["straps"]
    assert line.verdict == "FAIL" and "straps differ in length by 0.020 um" in line.text
    assert f"longest 2.310 um at the {end_longer} head of the segment at {centre_text(case, longer)}" in line.text
    assert f"shortest 2.290 um at the {end_shorter} head of the segment at {centre_text(case, shorter)}" in line.text


@pytest.mark.parametrize("extra, expected", [(5, "PASS"), (10, "FAIL")])
def test_strap_widened_by_one_and_two_grid_steps(arrays, tmp_path, extra, expected):
    case = copied(arrays, tmp_path)
    widen_strap(case, 2, "bottom", extra)
    line = checked(case)["straps"]
    assert line.verdict == expected
    assert f"widest {0.4 + extra / 1000:.3f} um at the bottom head of the segment at (2.685, 1.600)" in line.text


@pytest.mark.parametrize("order", [1, -1])
def test_widest_and_narrowest_strap_in_either_order(arrays, tmp_path, order):
    case = copied(arrays, tmp_path)
    wider, narrower = (0, 6)[::order]
    widen_strap(case, wider, "top", 10)
    widen_strap(case, narrower, "top", -10)
    line = checked(case)["straps"]
    assert line.verdict == "FAIL" and "straps differ in width by 0.020 um" in line.text
    assert f"widest 0.410 um at the top head of the segment at {centre_text(case, wider)}" in line.text
    assert f"narrowest 0.390 um at the top head of the segment at {centre_text(case, narrower)}" in line.text


def test_head_cut_from_its_strap_fails_straps_and_segments(arrays, tmp_path):
    case = copied(arrays, tmp_path)
    x1, y1, x2, _ = dbu(strap(case, 3, "top")["box"])
    reshape(case, "met1", cut=[(x1, y1, x2, y1 + 100)])
    lines = checked(case)
    assert lines["straps"].verdict == "FAIL"
    assert "no met1 leaves the top head of the segment at (3.855, 1.600) past its poly end" in lines["straps"].text
    assert lines["segments"].verdict == "FAIL" and "the GDS has 0 RA segments" in lines["segments"].text


def test_pad_without_its_mcons_fails_straps(arrays, tmp_path):
    case = copied(arrays, tmp_path)
    x1, _, x2, y2 = dbu(record(case)["segments"][3]["box"])
    reshape(case, "mcon", cut=[(x1, y2, x2, y2 + HEAD)])
    line = checked(case)["straps"]
    assert line.verdict == "FAIL"
    assert "the via1 on the strap of the top head of the segment at (3.855, 1.600) lands on RA_A" in line.text


def test_bent_strap_fails_straps(arrays, tmp_path):
    case = copied(arrays, tmp_path)
    x1, y1, x2, y2 = dbu(strap(case, 3, "bottom")["box"])
    reshape(case, "met1", add=[(x2, y1, x2 + 300, y1 + 400)])
    line = checked(case)["straps"]
    assert line.verdict == "FAIL" and "as one piece that is not a rectangle" in line.text


def test_second_via_on_a_strap_fails_straps(arrays, tmp_path):
    case = copied(arrays, tmp_path)
    x1, y1, x2, y2 = dbu(strap(case, 3, "top")["box"])
    reshape(case, "via", add=[around((x1 + x2) // 2, y1 + 300, 75)])
    line = checked(case)["straps"]
    assert line.verdict == "FAIL" and "has 2 via1 on its strap, not one" in line.text


# SEGMENTS
@pytest.mark.xfail(strict=True, reason="licon slots are not counted, so a head that keeps one of its two slots "
                                      "passes every statement with a higher head resistance")
def test_head_with_one_of_two_licon_slots_fails_segments(arrays, tmp_path):
    case = copied(arrays, tmp_path, TRIO)
    x1, _, x2, y2 = dbu(record(case)["segments"][3]["box"])
    before, after = reshape(case, "licon1", cut=[(x1, y2, (x1 + x2) // 2, y2 + HEAD)])
    assert before.count() - after.count() == 1
    assert checked(case)["segments"].verdict == "FAIL"


def test_marker_five_nm_short_fails_segments(arrays, tmp_path):
    case = copied(arrays, tmp_path)
    x1, _, x2, y2 = dbu(record(case)["segments"][3]["box"])
    reshape(case, "poly.res", cut=[(x1, y2 - 5, x2, y2)])
    line = checked(case)["segments"]
    assert line.verdict == "FAIL"
    assert "is 0.690 across by 3.195 um along its strip" in line.text


def test_unrecorded_extra_segment_fails_segments(arrays, tmp_path):
    case = copied(arrays, tmp_path)
    x1, y1, x2, y2 = dbu(record(case)["segments"][6]["box"])
    step = 2 * (x2 - x1) + 480
    reshape(case, "poly", add=[(x1 + step, y1 - HEAD, x2 + step, y2 + HEAD)])
    reshape(case, "poly.res", add=[(x1 + step, y1, x2 + step, y2)])
    lines = checked(case)
    assert lines["segments"].verdict == "FAIL" and "is not in the record" in lines["segments"].text
    assert "which no string of a recorded resistor carries" in lines["segments"].text


def test_junction_shorted_to_another_resistor_fails_segments(arrays, tmp_path):
    case = copied(arrays, tmp_path)
    data = record(case)
    junction, terminal = dbu(track(data, "RB_1", "bottom")["box"]), dbu(track(data, "RA_B", "bottom")["box"])
    reshape(case, "met2", add=[(junction[2], junction[1], terminal[0], junction[3])])
    line = checked(case)["segments"]
    assert line.verdict == "FAIL"
    assert ("the RB string from the top head of the segment at (1.515, 1.600) stops at the bottom head of the "
            "segment at (1.515, 1.600), on RA_B") in line.text


def test_strips_of_unequal_length(arrays, tmp_path):
    case = copied(arrays, tmp_path)
    x1, _, x2, y2 = dbu(record(case)["segments"][3]["box"])
    reshape(case, "poly", add=[(x1, y2 + HEAD, x2, y2 + HEAD + 10)])
    line = checked(case)["segments"]
    assert line.verdict == "FAIL" and "poly strips differ in length by 0.010 um" in line.text
    assert "heads differ in length by 0.010 um" in line.text


def test_record_with_a_strap_off_its_place_fails_straps(arrays, tmp_path):
    case = copied(arrays, tmp_path)
    rewrite(case, set_field(("straps", 6, "box", 0), 3.645))
    line = checked(case)["straps"]
    assert line.verdict == "FAIL"
    assert ("the strap of the top head of the segment at (3.855, 1.600) is drawn at (3.655, 5.280, 4.055, 7.580), "
            "the record puts it at (3.645, 5.280, 4.055, 7.580)") in line.text


@pytest.mark.parametrize("index, net, text", [
    (6, "RA_B", "the top head of the segment at (3.855, 1.600) is on RA_A, the record says RA_B"),
    (3, "RB_3", "the heads recorded on RB_3 lie on"),
], ids=["terminal", "junction"])
def test_record_with_a_head_on_another_net_fails_straps(arrays, tmp_path, index, net, text):
    case = copied(arrays, tmp_path)
    rewrite(case, set_field(("straps", index, "net"), net))
    line = checked(case)["straps"]
    assert line.verdict == "FAIL" and text in line.text


def test_record_with_the_wrong_a_end_fails_segments(arrays, tmp_path):
    case = copied(arrays, tmp_path)
    rewrite(case, set_field(("segments", 2, "a_end"), "top"))
    line = checked(case)["segments"]
    assert line.verdict == "FAIL"
    assert "is place 1 of its RB string with its A end at the bottom, the record says place 1 at the top" in line.text


def test_dummy_recorded_with_an_a_end_fails_segments(arrays, tmp_path):
    case = copied(arrays, tmp_path)
    rewrite(case, set_field(("segments", 0, "a_end"), "top"))
    line = checked(case)["segments"]
    assert line.verdict == "FAIL" and "is a dummy, and the record gives it an A end at the top" in line.text


def test_record_denying_its_doubling_fails_segments(arrays, tmp_path):
    case = copied(arrays, tmp_path, DOUBLED)
    rewrite(case, lambda data: data.update(doubled=False))
    line = checked(case)["segments"]
    assert line.verdict == "FAIL" and "the cell's parameters give 1 in series by 1" in line.text


# DUMMIES
@pytest.mark.parametrize("index", [0, 6], ids=["left", "right"])
def test_deleted_dummy_fails_dummies(arrays, tmp_path, index):
    case = copied(arrays, tmp_path)
    assert record(case)["segments"][index]["resistor"] == "dummy"
    delete_segment(case, index)
    lines = checked(case)
    assert lines["dummies"].verdict == "FAIL" and "in 0 dummies" in lines["dummies"].text
    assert lines["segments"].verdict == "FAIL"


def test_dummy_cut_from_its_track_fails_dummies(arrays, tmp_path):
    case = copied(arrays, tmp_path)
    x1, _, x2, _ = dbu(strap(case, 0, "top")["box"])
    vss = dbu(track(record(case), "VSS", "top")["box"])
    before, after = reshape(case, "via", cut=[around((x1 + x2) // 2, (vss[1] + vss[3]) // 2, 75)])
    assert before.count() - after.count() == 1
    line = checked(case)["dummies"]
    assert line.verdict == "FAIL" and "is not a segment with both heads on one net" in line.text


def test_second_pair_of_dummies_is_asked_for(arrays, tmp_path):
    case = copied(arrays, tmp_path)
    rewrite(case, set_field(("params", "dummies"), 2))
    line = checked(case)["dummies"]
    assert line.verdict == "FAIL" and "the row ends on the left in 1 dummies, its parameters ask for 2" in line.text


# INPUTS
@pytest.mark.parametrize("path, value", [
    (("strap_um",), "long"),
    (("straps", 0, "length_um"), float("inf")),
    (("segments", 2, "centre"), ["x", 1]),
    (("segments", 2, "box", 0), float("nan")),
    (("segments", 2, "a_end"), "left"),
    (("centroids", "RA"), ["x", 1]),
    (("centroids", "RB"), [float("nan"), 1.6]),
    (("resistors", 1, "series"), "4"),
    (("resistors", 0, "letter"), "AB"),
    (("resistors", 1, "letter"), "A"),
    (("params", "w_um"), "0.69"),
    (("params", "resistors"), [["RA", 1], ["RB", True]]),
    (("params", "dummies"), 1.5),
    (("doubled",), "no"),
    (("pattern",), "dBB/ABBd"),
    (("pattern",), "dBB-BBd"),
], ids=lambda value: str(value))
def test_wrongly_typed_resistor_field_fails(arrays, tmp_path, path, value):
    case = copied(arrays, tmp_path)
    rewrite(case, set_field(path, value))
    input_line(case)
