import shutil
import subprocess
import sys

import klayout.db as kdb
import pytest

from conftest import ROOT
from damage import checked, copy_cell, input_line, record, rewrite
from test_layout_probes import layer, opened, reshape
from drystac import pdk
from drystac.checks import layout_rules as rules
from drystac.checks.layout_rules import Array, Facts, Plate
from drystac.cli import main
from drystac.primitives.mim_array import STUB

PAIR = "mim_array_w4p2_l4p2_C1x1_C4x2"  # ddddd/dBABd/ddddd, C1 is A and C4 is B
BANK = "mim_array_w6_l6_BASEx20_B0x1_B1x2_B2x4_B3x8"
SMALL = "mim_array_w2_l2_C1x1_C2x1"  # doubled to 2:2
CELLS = (PAIR, BANK, SMALL)
FAULT = ROOT / "tests" / "faults" / "mim_dummy_deleted.patch"
USUAL = ROOT / "tests" / "cases" / "mim_usual" / "usual_routing.patch"


@pytest.fixture(scope="session")
def arrays(tmp_path_factory):
    folder = tmp_path_factory.mktemp("arrays")
    assert main(["build", *CELLS, "--build", str(folder)]) == 0
    return folder


# HELPERS
def copied(arrays, tmp_path, cell=PAIR):
    return copy_cell(arrays, tmp_path, cell)


def verdict(case, statement):
    lines = checked(case)
    if statement in lines:
        return lines[statement].verdict
    return "; ".join(f"{line.statement} {line.verdict}: {line.text}" for line in lines.values())


def units_of(case, capacitor):
    return [index for index, unit in enumerate(record(case)["mim_units"]) if unit["capacitor"] == capacitor]


def geometry(case, index):
    """Capm box, stub box and the footprint of plate and stub of one recorded unit, in dbu."""
    data = record(case)
    x1, y1, x2, y2 = (pdk.to_dbu(v) for v in data["mim_units"][index]["box"])
    route = pdk.to_dbu(data["route_um"])
    xc = (x1 + x2) // 2
    return (x1, y1, x2, y2), (xc - STUB // 2, y1 - route, xc + STUB // 2, y1), (x1, y1 - route, x2, y2)


def centre_text(case, index):
    centre = record(case)["mim_units"][index]["centre"]
    return f"({centre[0]:.3f}, {centre[1]:.3f})"


def moved(box, dx=0, dy=0):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def shift_unit(case, index, dx, dy=0):
    """Move a unit's capm, met4 and via3 by dx and dy, and its record with it."""
    _, _, footprint = geometry(case, index)
    window = kdb.Region(kdb.Box(*footprint))
    with opened(case) as (layout, top):
        for key in ("capm", "met4", "via3"):
            shapes = top.shapes(layer(layout, key))
            region = kdb.Region(shapes)
            piece = region & window
            assert not piece.is_empty()
            region = (region - piece) + piece.moved(dx, dy)
            shapes.clear()
            shapes.insert(region.merged())

    def change(data):
        unit = data["mim_units"][index]
        x1, y1, x2, y2 = unit["box"]
        unit["box"] = [round(x1 + dx / 1000, 3), round(y1 + dy / 1000, 3), round(x2 + dx / 1000, 3),
                       round(y2 + dy / 1000, 3)]
        unit["centre"] = [round(unit["centre"][0] + dx / 1000, 3), round(unit["centre"][1] + dy / 1000, 3)]
        if unit["capacitor"] in data["centroids"]:
            centres = [u["centre"] for u in data["mim_units"] if u["capacitor"] == unit["capacitor"]]
            data["centroids"][unit["capacitor"]] = [round(sum(c[axis] for c in centres) / len(centres), 6)
                                                    for axis in (0, 1)]
    rewrite(case, change)


def delete_unit(case, index):
    _, _, footprint = geometry(case, index)
    for key in ("capm", "met4", "via3"):
        reshape(case, key, cut=[footprint])


def stretch_stub(case, index, extra):
    """Lengthen a unit's stub at its far end by extra dbu, or shorten it for a negative extra."""
    _, stub, _ = geometry(case, index)
    if extra > 0:
        reshape(case, "met4", add=[(stub[0], stub[1] - extra, stub[2], stub[1])])
    else:
        reshape(case, "met4", cut=[(stub[0], stub[1], stub[2], stub[1] - extra)])


def redraw_stub(case, index, wider=0, longer=0, dx=0):
    """Draw a unit's stub again as one rectangle, wider on its right, longer at its far end and moved along x."""
    _, stub, _ = geometry(case, index)
    reshape(case, "met4", cut=[stub], add=[(stub[0] + dx, stub[1] - longer, stub[2] + dx + wider, stub[3])])


def stub_via(case, index):
    """The via3 that lands a unit's stub on its met3 track."""
    box, stub, _ = geometry(case, index)
    layout = kdb.Layout()
    layout.read(str(case.gds))
    vias = kdb.Region(layout.top_cell().begin_shapes_rec(layer(layout, "via3")))
    (via,) = [polygon.bbox() for polygon in (vias & kdb.Region(kdb.Box(stub[0], stub[1], stub[2], box[1]))).each()]
    return via.left, via.bottom, via.right, via.top


# BUILT CELLS
@pytest.mark.parametrize("cell", CELLS)
def test_built_array_meets_every_statement(arrays, cell):
    lines = rules.check_cell(arrays / "gds" / f"{cell}.gds", arrays / "records" / f"{cell}.json", cell)
    assert [line.statement for line in lines] == list(rules.MIM_STATEMENTS)
    verdicts = {line.statement: line.verdict for line in lines}
    assert verdicts.pop("spacing") == "N/A"
    assert set(verdicts.values()) == {"PASS"}, [line for line in lines if line.verdict != "PASS"]


def test_counts_of_the_bank_are_read_from_its_nets(arrays, tmp_path):
    lines = checked(copied(arrays, tmp_path, BANK))
    assert "BASE 20, B0 1, B1 2, B2 4, B3 8, dummy 28" in lines["units"].text
    assert "28 dummies on BOT, 28 recorded" in lines["dummies"].text


# DUMMIES
@pytest.mark.parametrize("place", [0, 2, 5, 9], ids=["corner", "top_edge", "left_edge", "right_edge"])
def test_deleted_dummy_fails_dummies(arrays, tmp_path, place):
    case = copied(arrays, tmp_path)
    assert record(case)["mim_units"][place]["capacitor"] == "dummy"
    delete_unit(case, place)
    assert verdict(case, "dummies") == "FAIL"
    assert verdict(case, "units") == "FAIL"


def test_dummy_cut_from_its_track_fails_dummies(arrays, tmp_path):
    case = copied(arrays, tmp_path)
    before, after = reshape(case, "via3", cut=[stub_via(case, 5)])
    assert before.count() - after.count() == 1
    assert verdict(case, "dummies") == "FAIL"


def patched_check(tmp_path, patch, cell):
    """Build the cell from a copy of drystac/ with the patch applied, and check it there."""
    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "drystac", tree / "drystac", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["git", "apply", str(patch)], cwd=tree, check=True)
    command = [sys.executable, "-m", "drystac"]
    subprocess.run(command + ["build", cell, "--build", "out"], cwd=tree, check=True, capture_output=True)
    found = subprocess.run(command + ["check", cell, "--build", "out"], cwd=tree, capture_output=True, text=True)
    return tree, found


def test_fault_patch_is_caught(tmp_path):
    tree, found = patched_check(tmp_path, FAULT, PAIR)
    assert "drawn = not" in (tree / "drystac" / "primitives" / "mim_array.py").read_text()
    assert found.returncode == 1
    assert f"{PAIR} dummies FAIL" in found.stdout


# ROUTES
@pytest.mark.parametrize("extra, expected", [(5, "PASS"), (10, "FAIL")])
def test_stub_lengthened_by_one_and_two_grid_steps(arrays, tmp_path, extra, expected):
    case = copied(arrays, tmp_path)
    (index, _) = units_of(case, "C4")
    stretch_stub(case, index, extra)
    lines = checked(case)
    assert lines["routes"].verdict == expected
    route = record(case)["route_um"]
    assert f"longest {route + extra / 1000:.3f} um at {centre_text(case, index)}" in lines["routes"].text
    assert lines["units"].verdict == "PASS"


@pytest.mark.parametrize("order", [1, -1])
def test_longest_and_shortest_route_in_either_order(arrays, tmp_path, order):
    case = copied(arrays, tmp_path)
    longer, shorter = units_of(case, "C4")[::order]
    stretch_stub(case, longer, 10)
    stretch_stub(case, shorter, -10)
    line = checked(case)["routes"]
    assert line.verdict == "FAIL" and "routes differ by 0.020 um" in line.text
    route = record(case)["route_um"]
    assert f"longest {route + 0.01:.3f} um at {centre_text(case, longer)}" in line.text
    assert f"shortest {route - 0.01:.3f} um at {centre_text(case, shorter)}" in line.text


@pytest.mark.parametrize("wider, expected", [(5, "PASS"), (10, "FAIL")])
def test_stub_widened_by_one_and_two_grid_steps(arrays, tmp_path, wider, expected):
    case = copied(arrays, tmp_path)
    (index, _) = units_of(case, "C4")
    redraw_stub(case, index, wider=wider)
    lines = checked(case)
    assert lines["routes"].verdict == expected
    assert f"widest {(STUB + wider) / 1000:.3f} um at {centre_text(case, index)}" in lines["routes"].text
    assert ("stubs differ in width" in lines["routes"].text) == (expected == "FAIL")
    assert lines["units"].verdict == "PASS"


@pytest.mark.parametrize("order", [1, -1])
def test_widest_and_narrowest_stub_in_either_order(arrays, tmp_path, order):
    case = copied(arrays, tmp_path)
    wider, narrower = units_of(case, "C4")[::order]
    redraw_stub(case, wider, wider=10)
    redraw_stub(case, narrower, wider=-10)
    line = checked(case)["routes"]
    assert line.verdict == "FAIL" and "stubs differ in width by 0.020 um" in line.text
    assert f"widest 0.410 um at {centre_text(case, wider)}" in line.text
    assert f"narrowest 0.390 um at {centre_text(case, narrower)}" in line.text


# A stub 5 nm wider reaches the area limit exactly, one grid step along its length. The same stub 5 nm longer
# keeps its width and its route within one grid step each, and its area is then over the limit.
@pytest.mark.parametrize("longer, expected", [(0, "PASS"), (5, "FAIL")])
def test_stub_area_at_and_past_one_grid_step_along_its_length(arrays, tmp_path, longer, expected):
    case = copied(arrays, tmp_path)
    (index,) = units_of(case, "C1")
    redraw_stub(case, index, wider=5, longer=longer)
    line = checked(case)["routes"]
    assert line.verdict == expected
    assert ("stub areas differ" in line.text) == (expected == "FAIL")
    assert "stubs differ in width" not in line.text and "routes differ" not in line.text


@pytest.mark.parametrize("order", [1, -1])
def test_largest_and_smallest_stub_area_in_either_order(arrays, tmp_path, order):
    case = copied(arrays, tmp_path)
    larger, smaller = units_of(case, "C4")[::order]
    redraw_stub(case, larger, wider=5)
    redraw_stub(case, smaller, longer=-5)
    route = pdk.to_dbu(record(case)["route_um"])
    line = checked(case)["routes"]
    assert line.verdict == "FAIL" and "stub areas differ by 0.0247 um2" in line.text
    assert f"largest {(STUB + 5) * route / 1e6:.4f} um2 at {centre_text(case, larger)}" in line.text
    assert f"smallest {STUB * (route - 5) / 1e6:.4f} um2 at {centre_text(case, smaller)}" in line.text


def test_l_shaped_stub_of_the_same_reach_fails_routes(arrays, tmp_path):
    case = copied(arrays, tmp_path)
    (index,) = units_of(case, "C1")
    _, stub, _ = geometry(case, index)
    reshape(case, "met4", add=[(stub[2], stub[1], stub[2] + 600, stub[1] + STUB)])
    lines = checked(case)
    assert lines["routes"].verdict == "FAIL" and "as one piece that is not a rectangle" in lines["routes"].text
    assert "routes differ" not in lines["routes"].text
    assert lines["units"].verdict == "PASS"


@pytest.mark.parametrize("dx, expected", [(5, "PASS"), (10, "FAIL")])
def test_stub_moved_along_its_edge_by_one_and_two_grid_steps(arrays, tmp_path, dx, expected):
    case = copied(arrays, tmp_path)
    (index,) = units_of(case, "C1")
    redraw_stub(case, index, dx=dx)
    line = checked(case)["routes"]
    assert line.verdict == expected
    if expected == "PASS":
        assert f"+0.000 to +{dx / 1000:.3f} um from the centre" in line.text
    else:
        assert f"offsets from the plate centre that differ by {dx / 1000:.3f} um" in line.text


@pytest.mark.parametrize("order", [1, -1])
def test_stub_offsets_in_either_order(arrays, tmp_path, order):
    case = copied(arrays, tmp_path)
    right, left = units_of(case, "C4")[::order]
    redraw_stub(case, right, dx=10)
    redraw_stub(case, left, dx=-10)
    line = checked(case)["routes"]
    assert line.verdict == "FAIL" and "differ by 0.020 um" in line.text
    assert f"most +0.010 um at {centre_text(case, right)}" in line.text
    assert f"least -0.010 um at {centre_text(case, left)}" in line.text


def test_stub_off_another_edge_fails_routes(arrays, tmp_path):
    case = copied(arrays, tmp_path)
    assert record(case)["mim_units"][5]["col"] == 0
    box, stub, _ = geometry(case, 5)
    middle = (box[1] + box[3]) // 2
    reshape(case, "met4", cut=[stub], add=[(box[0] - (stub[3] - stub[1]), middle - STUB // 2, box[0],
                                            middle + STUB // 2)])
    line = checked(case)["routes"]
    assert line.verdict == "FAIL"
    assert f"unit at {centre_text(case, 5)} has its stub off the left edge, 14 others off the bottom edge" in line.text


# The usual routing stops every stub on its own track, so the stubs of one row differ in length.
def test_usual_routing_fails_routes_alone(tmp_path):
    _, found = patched_check(tmp_path, USUAL, BANK)
    assert found.returncode == 1
    verdicts = {}
    for text in found.stdout.splitlines():
        if text.startswith(f"{BANK} "):
            statement, verdict = text.split(":")[0].split()[1:]
            verdicts[statement] = verdict
    assert list(verdicts) == list(rules.MIM_STATEMENTS)
    assert verdicts.pop("routes") == "FAIL" and verdicts.pop("spacing") == "N/A"
    assert set(verdicts.values()) == {"PASS"}, found.stdout


@pytest.mark.xfail(strict=True, reason="the via3 under each plate are not counted, so a plate with half of them "
                                      "passes every statement")
def test_plate_with_half_its_via3_fails_routes(arrays, tmp_path):
    case = copied(arrays, tmp_path)
    (index,) = units_of(case, "C1")
    box, _, _ = geometry(case, index)
    reshape(case, "via3", cut=[(box[0], box[1], (box[0] + box[2]) // 2, box[3])])
    assert verdict(case, "routes") == "FAIL"


def test_second_via_on_a_stub_fails_routes(arrays, tmp_path):
    case = copied(arrays, tmp_path)
    (index,) = units_of(case, "C1")
    box, stub, _ = geometry(case, index)
    xc = (stub[0] + stub[2]) // 2
    reshape(case, "via3", add=[(xc - 100, box[1] - 600, xc + 100, box[1] - 400)])
    line = checked(case)["routes"]
    assert line.verdict == "FAIL" and "2 via3 on its route, the record 1" in line.text


# CENTROID
@pytest.mark.parametrize("dx, expected", [(5, "PASS"), (10, "FAIL")])
def test_unit_moved_one_and_two_grid_steps(arrays, tmp_path, dx, expected):
    case = copied(arrays, tmp_path)
    (index,) = units_of(case, "C1")
    x, y = record(case)["mim_units"][index]["centre"]
    shift_unit(case, index, dx)
    lines = checked(case)
    assert lines["units"].verdict == "PASS" and lines["routes"].verdict == "PASS"
    assert lines["centroid"].verdict == expected
    assert f"worst C1 at ({x + dx / 1000:.3f}, {y:.3f}) um" in lines["centroid"].text


@pytest.mark.parametrize("c1, c4, group", [(10, 10, "C1"), (5, 20, "C4")])
def test_worst_capacitor_in_either_order(arrays, tmp_path, c1, c4, group):
    case = copied(arrays, tmp_path)
    shift_unit(case, units_of(case, "C1")[0], c1)
    shift_unit(case, units_of(case, "C4")[0], c4)
    line = checked(case)["centroid"]
    assert line.verdict == "FAIL" and f"worst {group}" in line.text and "0.010 um off" in line.text


# The middle row of the bank holds every unit of B0, B1 and B2, and the dummies at its ends move with it.
@pytest.mark.parametrize("dy, expected", [(5, "PASS"), (10, "FAIL")])
def test_inner_row_moved_is_held_to_the_grid(arrays, tmp_path, dy, expected):
    case = copied(arrays, tmp_path, BANK)
    row = [index for index, unit in enumerate(record(case)["mim_units"]) if unit["row"] == 3]
    assert len(row) == 9
    for index in row:
        shift_unit(case, index, 0, dy)
    lines = checked(case)
    assert lines["units"].verdict == "PASS" and lines["routes"].verdict == "PASS"
    assert lines["centroid"].verdict == expected and f"{dy / 1000:.3f} um off" in lines["centroid"].text


def plates(pattern, names, size=(1000, 2000), pitch=(2000, 4000)):
    """Hand-made units drawn exactly as the pattern says, top row first."""
    rows = pattern.split("/")
    found = []
    for row, letters in enumerate(rows):
        for col, letter in enumerate(letters):
            x, y = col * pitch[0], (len(rows) - 1 - row) * pitch[1]
            top = "BOT" if letter == "d" else names[letter]
            found.append(Plate((x, y, x + size[0], y + size[1]), True, top, "BOT", 500, 1, 1))
    rules.name_plates(found, set(names.values()))
    return found


def drawn_centroids(drawn, names):
    return {name: rules.mean([plate.centre for plate in drawn if plate.capacitor == name]) for name in names.values()}


def centroid_line(pattern, names=None):
    names = names or {"A": "C1", "B": "C4"}
    drawn = plates(pattern, names)
    array = Array(rules.array_rows(pattern), names, (1000, 2000), [], drawn_centroids(drawn, names))
    return rules.check_array_centroid(Facts([], [], [], [], plates=drawn), {"pattern": pattern}, array)


def test_pattern_on_the_centre_passes():
    line = centroid_line("ddddd/dBABd/ddddd")
    assert line.verdict == "PASS" and "0.000 um off" in line.text


@pytest.mark.parametrize("pattern, apart", [("ddddd/dABBd/ddddd", "C1 (-1.00, +0.00)"),
                                            ("ddd/dAd/dBd/dBd/ddd", "C1 (+0.00, +1.00), C4 (+0.00, -0.50)")])
def test_off_centre_pattern_drawn_as_written_fails(pattern, apart):
    line = centroid_line(pattern)
    assert line.verdict == "FAIL" and apart in line.text


def test_slot_drawn_unlike_its_pattern_fails():
    names = {"A": "C1", "B": "C4"}
    drawn = plates("ddddd/dBBAd/ddddd", names)
    array = Array(rules.array_rows("ddddd/dBABd/ddddd"), names, (1000, 2000), [], drawn_centroids(drawn, names))
    line = rules.check_array_centroid(Facts([], [], [], [], plates=drawn), {"pattern": "ddddd/dBABd/ddddd"}, array)
    assert line.verdict == "FAIL" and "row 1 column 2 holds B where the pattern gives A" in line.text


def move_claim(name, dx=0, dy=0):
    def change(data):
        x, y = data["centroids"][name]
        data["centroids"][name] = [round(x + dx / 1000, 6), round(y + dy / 1000, 6)]
    return change


@pytest.mark.parametrize("dx, dy, expected", [(5, 0, "PASS"), (10, 0, "FAIL"), (0, -5, "PASS"), (0, -10, "FAIL")])
def test_record_centroid_one_and_two_grid_steps_off(arrays, tmp_path, dx, dy, expected):
    case = copied(arrays, tmp_path, BANK)
    x, y = record(case)["centroids"]["B3"]
    rewrite(case, move_claim("B3", dx, dy))
    line = checked(case)["centroid"]
    assert line.verdict == expected
    if expected == "PASS":
        assert "the record's centroids within 0.005 um of the GDS, worst B3" in line.text
    else:
        assert (f"the record puts B3 at ({x + dx / 1000:.3f}, {y + dy / 1000:.3f}) um, the GDS at ({x:.3f}, "
                f"{y:.3f}) um, 0.010 um off") in line.text


@pytest.mark.parametrize("c1, c4, furthest", [(5, 2, "C1"), (2, 5, "C4")])
def test_worst_record_centroid_in_either_order(arrays, tmp_path, c1, c4, furthest):
    case = copied(arrays, tmp_path)
    rewrite(case, move_claim("C1", dx=c1))
    rewrite(case, move_claim("C4", dy=c4))
    line = checked(case)["centroid"]
    assert line.verdict == "PASS" and f"within 0.005 um of the GDS, worst {furthest}" in line.text


def test_record_without_a_centroid_fails_centroid(arrays, tmp_path):
    case = copied(arrays, tmp_path)
    rewrite(case, lambda data: data["centroids"].pop("C4"))
    line = checked(case)["centroid"]
    assert line.verdict == "FAIL" and "the record gives no centroid for C4" in line.text


# UNITS
@pytest.mark.parametrize("field, value", [("row", 0), ("row", 2), ("col", 1), ("col", 3)])
def test_unit_recorded_in_another_row_or_column_fails_units(arrays, tmp_path, field, value):
    case = copied(arrays, tmp_path)
    (index,) = units_of(case, "C1")
    assert (record(case)["mim_units"][index]["row"], record(case)["mim_units"][index]["col"]) == (1, 2)
    rewrite(case, set_field(("mim_units", index, field), value))
    claimed = {"row": 1, "col": 2, field: value}
    line = checked(case)["units"]
    assert line.verdict == "FAIL"
    assert (f"unit at {centre_text(case, index)} is drawn in row 1 column 2, the record says row {claimed['row']} "
            f"column {claimed['col']}") in line.text


@pytest.mark.parametrize("dx, dy, expected", [(5, 0, "PASS"), (-10, 0, "FAIL"), (0, 5, "PASS"), (0, 10, "FAIL")])
def test_recorded_unit_centre_one_and_two_grid_steps_off(arrays, tmp_path, dx, dy, expected):
    case = copied(arrays, tmp_path)
    (index, _) = units_of(case, "C4")
    drawn = centre_text(case, index)

    def change(data):
        x, y = data["mim_units"][index]["centre"]
        data["mim_units"][index]["centre"] = [round(x + dx / 1000, 3), round(y + dy / 1000, 3)]
    rewrite(case, change)
    line = checked(case)["units"]
    assert line.verdict == expected
    if expected == "FAIL":
        assert f"unit at {drawn} is recorded with its centre at {centre_text(case, index)}, 0.010 um off" in line.text


def test_extra_capm_unit_fails_units(arrays, tmp_path):
    case = copied(arrays, tmp_path)
    box, _, _ = geometry(case, 0)
    before, after = reshape(case, "capm", add=[moved(box, 40000)])
    assert after.count() == before.count() + 1
    line = checked(case)["units"]
    assert line.verdict == "FAIL" and "is not in the record" in line.text


def test_top_plate_cut_from_its_trunk_fails_units(arrays, tmp_path):
    case = copied(arrays, tmp_path)
    (index, _) = units_of(case, "C4")
    reshape(case, "via3", cut=[stub_via(case, index)])
    line = checked(case)["units"]
    assert line.verdict == "FAIL" and "neither a capacitor of the record nor its bottom plate" in line.text
    assert "the GDS has 1 C4 units, the record claims 2" in line.text


def test_two_capacitors_shorted_fail_units(arrays, tmp_path):
    case = copied(arrays, tmp_path)
    pins = record(case)["pins"]
    boxes = [[pdk.to_dbu(v) for v in pins[name]["landing"]["box"]] for name in ("C1", "C4")]
    reshape(case, "met4", add=[(min(b[0] for b in boxes), min(b[1] for b in boxes),
                                max(b[2] for b in boxes), max(b[3] for b in boxes))])
    line = checked(case)["units"]
    assert line.verdict == "FAIL" and "has its top plate on C1,C4 over BOT" in line.text


def test_unit_of_another_size_fails_units(arrays, tmp_path):
    case = copied(arrays, tmp_path)
    box, _, _ = geometry(case, 0)
    reshape(case, "capm", cut=[(box[0], box[3] - 5, box[2], box[3])])
    line = checked(case)["units"]
    assert line.verdict == "FAIL" and "4.200 by 4.195 um" in line.text


def test_record_denying_its_doubling_fails_units(arrays, tmp_path):
    case = copied(arrays, tmp_path, SMALL)
    rewrite(case, lambda data: data.update(doubled=False))
    line = checked(case)["units"]
    assert line.verdict == "FAIL" and "the cell's parameters give 1" in line.text


def test_label_on_a_floating_piece_fails_units_and_not_channels(arrays, tmp_path):
    case = copied(arrays, tmp_path)
    reshape(case, "met4", add=[(-40000, 0, -39000, 1000)])
    with opened(case) as (layout, top):
        top.shapes(layer(layout, "met4.label")).insert(kdb.Text("C1", kdb.Trans(-39500, 500)))
    lines = checked(case)
    assert lines["units"].verdict == "FAIL" and "label C1 names 2 unconnected nets" in lines["units"].text
    assert lines["channels"].verdict == "PASS"


# RING
def test_array_whose_record_lists_no_ring_fails_ring(arrays, tmp_path):
    case = copied(arrays, tmp_path)
    rewrite(case, lambda data: data.update(rings=[]))
    line = checked(case)["ring"]
    assert line.verdict == "FAIL" and "is not in the record" in line.text


# INPUTS
def set_field(path, value):
    def change(data):
        place = data
        for key in path[:-1]:
            place = place[key]
        place[path[-1]] = value
    return change


@pytest.mark.parametrize("path, value", [
    (("route_um",), "long"),
    (("mim_units", 3, "route_vias"), 1.5),
    (("mim_units", 3, "centre"), ["x", 1]),
    (("mim_units", 3, "box", 0), float("nan")),
    (("centroids", "C1"), ["x", 1]),
    (("centroids", "C4"), [float("nan"), 18.06]),
    (("route_um",), float("inf")),
    (("capacitors", 0, "letter"), "AB"),
    (("capacitors", 1, "letter"), "A"),
    (("params", "w_um"), "4.2"),
    (("params", "capacitors"), [["C1", 1], ["C4", True]]),
    (("grid",), [3, 5]),
    (("doubled",), "no"),
    (("pattern",), "ddddd/dBABd/dddd"),
    (("pattern",), "ddddd/dBA-d/ddddd"),
], ids=lambda value: str(value))
def test_wrongly_typed_mim_field_fails(arrays, tmp_path, path, value):
    case = copied(arrays, tmp_path)
    rewrite(case, set_field(path, value))
    input_line(case)
