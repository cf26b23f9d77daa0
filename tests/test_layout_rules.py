import json
import shutil

import klayout.db as kdb
import pytest

from conftest import BUILD, listed_cells
from drystac.checks import layout_rules as rules
from drystac.checks.layout_rules import Channel, Facts, Loop
from drystac import pdk
from drystac.cli import main

ABAB = "diffpair_interdigitated_abab_nfet_w2_l0p5_f3"
RING = {"net": "VSS", "kind": "substrate", "outer": [0, 0, 1.41, 1.41], "inner": [0.41, 0.41, 1.0, 1.0],
        "width_um": 0.41, "contact_pitch_um": 0.5, "group": ""}


def finger(x, y, role, orientation="source_left"):
    return Channel((x - 25, y - 50, x + 25, y + 50), True, "G" + role, ("S", "D" + role), True, role, orientation)


def verdict(line):
    return line.verdict, line.text


# CENTROID
def abba(shift_b=0, lift_b=0):
    return [finger(0, 0, "A"), finger(100 + shift_b, lift_b, "B"), finger(200, lift_b, "B"), finger(300, 0, "A")]


def centroid_line(channels, pattern, groups="AB"):
    nets = {group: ("G" + group, "S", "D" + group) for group in groups}
    return rules.check_centroid(Facts(channels, [], [], []), {"pattern": pattern}, rules.pattern_rows(pattern), nets)


def test_centroid_on_its_pattern_passes():
    assert centroid_line(abba(), "ABBA").verdict == "PASS"


def test_centroid_one_grid_step_off_passes():
    line = centroid_line(abba(shift_b=10), "ABBA")
    assert line.verdict == "PASS" and "0.005 um off" in line.text


def test_centroid_two_grid_steps_off_fails():
    line = centroid_line(abba(shift_b=20), "ABBA")
    assert line.verdict == "FAIL" and "worst B" in line.text and "0.010 um off" in line.text


# B raised by lift puts the two centroids lift apart, while each is only half of it off the row's mean.
@pytest.mark.parametrize("lift, expected", [(5, "PASS"), (10, "FAIL")])
def test_groups_apart_in_y_by_one_and_two_steps(lift, expected):
    line = centroid_line(abba(lift_b=lift), "ABBA")
    assert line.verdict == expected
    if expected == "FAIL":
        assert "A and B lie 0.010 um off the offset their pattern gives" in line.text


def abab(shift_a, shift_b):
    return [finger(0, 0, "A"), finger(100 + shift_b, 0, "B"), finger(200 + shift_a, 0, "A"), finger(300, 0, "B")]


def test_abab_expects_one_pitch_between_the_groups():
    line = centroid_line(abab(0, 0), "ABAB")
    assert line.verdict == "PASS" and "A -0.50, B +0.50" in line.text


def test_abab_judged_as_abba_fails():
    line = centroid_line(abab(0, 0), "ABBA")
    assert line.verdict == "FAIL" and "0.050 um off" in line.text


@pytest.mark.parametrize("shift_a, shift_b, group", [(20, 10, "A"), (10, 20, "B")])
def test_worst_centroid_is_the_larger_error_in_either_group(shift_a, shift_b, group):
    line = centroid_line(abab(shift_a, shift_b), "ABAB")
    assert line.verdict == "FAIL" and f"worst {group}" in line.text and "0.010 um off" in line.text


def test_common_centroid_over_two_rows():
    top = [finger(0, 1000, "A"), finger(100, 1000, "B")]
    bottom = [finger(0, 0, "B"), finger(100, 0, "A")]
    assert centroid_line(top + bottom, "ABBA/BAAB").verdict == "PASS"
    bottom = [finger(0, 0, "A"), finger(100, 0, "B")]
    assert centroid_line(top + bottom, "ABBA/BAAB").verdict == "FAIL"


def test_drawn_order_unlike_the_pattern_fails_on_the_centre():
    line = centroid_line(abba(), "BAAB")
    assert line.verdict == "FAIL" and "row 0 is drawn ABBA where its pattern gives BAAB" in line.text


@pytest.mark.parametrize("pattern", ["A", "AAAA"])
def test_pattern_naming_fewer_groups_than_the_fingers_fails(pattern):
    line = centroid_line(abba(), pattern)
    assert line.verdict == "FAIL" and "names the groups A," in line.text


def test_rows_unlike_the_pattern_fail():
    line = centroid_line(abba(), "ABBA/BAAB")
    assert line.verdict == "FAIL" and "the pattern gives 2 rows" in line.text


def test_finger_counts_unlike_the_pattern_fail():
    channels = [finger(0, 0, "A"), finger(100, 0, "A"), finger(200, 0, "A"), finger(300, 0, "B")]
    line = centroid_line(channels, "ABBA")
    assert line.verdict == "FAIL" and "where its pattern gives" in line.text


@pytest.mark.parametrize("pattern", ["AB-BA", "abba", "ABBA/", "ABCA"])
def test_unparsed_pattern_is_refused(pattern):
    with pytest.raises(rules.InputError):
        rules.pattern_rows(pattern)


def test_hand_centroid_of_an_abab_row(built):
    # ABAB, w = 2, l = 0.5, three fingers a side: each island holds one gate, so islands step by
    # 2 (0.06 + 0.085) + 0.5 + 2 (0.055) + 0.17 + 0.27 = 1.34 um. The first A channel starts at
    # 1.34 + 0.06 + 0.17 + 0.055 = 1.625 um, so A sits at 1.875, 4.555 and 7.235 um (mean 4.555)
    # and B at 3.215, 5.895 and 8.575 um (mean 5.895), every channel centred at y = 1.0 um.
    data = rules.read_record(BUILD / "records" / f"{ABAB}.json")
    facts = rules.extract(*rules.read_layout(BUILD / "gds" / f"{ABAB}.gds", ABAB))
    rules.classify(facts.channels, rules.group_nets(data))
    rows = [[(*c.centre, c.role) for c in row] for row in rules.rows_of([c for c in facts.channels if c.role in "AB"])]
    found = rules.centroids(rows, ["ABAB"])
    assert found["A"][0] == (4555, 1000)
    assert found["B"][0] == (5895, 1000)


# ORIENTATION
def test_orientation_balanced_passes_and_a_flipped_finger_fails():
    channels = [finger(0, 0, "A", "source_right"), finger(100, 0, "B", "source_left"),
                finger(200, 0, "B", "source_right"), finger(300, 0, "A", "source_left")]
    assert rules.check_orientation(Facts(channels, [], [], [])).verdict == "PASS"
    channels[3].orientation = "source_right"
    assert rules.check_orientation(Facts(channels, [], [], [])).verdict == "FAIL"


# DUMMIES
def dummy(x):
    return Channel((x - 25, -50, x + 25, 50), True, "VSS", ("VSS", "VSS"), True, "dummy", "shorted")


def dummy_record(xs):
    return {"fingers": [{"role": "dummy", "box": [(x - 25) / 1000, -0.05, (x + 25) / 1000, 0.05]} for x in xs],
            "rings": [RING]}


def dummies_line(channels, xs):
    return rules.check_dummies(Facts(channels, [], [], []), dummy_record(xs), [(RING, loop())])


def test_row_ending_in_dummies_passes():
    channels = [dummy(-100)] + abba() + [dummy(400)]
    assert dummies_line(channels, [-100, 400]).verdict == "PASS"


@pytest.mark.parametrize("kept", [[-100], [400]])
def test_row_missing_a_dummy_on_either_end_fails(kept):
    channels = [dummy(x) for x in kept] + abba()
    line = dummies_line(channels, [-100, 400])
    assert line.verdict == "FAIL" and "is not a shorted channel" in line.text


def test_dummy_off_the_ring_net_fails():
    channels = [dummy(-100)] + abba() + [dummy(400)]
    channels[0].gate, channels[0].sides = "VDD", ("VDD", "VDD")
    line = dummies_line(channels, [-100, 400])
    assert line.verdict == "FAIL" and "not on the net of a ring's tap" in line.text


# RING
HULL, HOLE = (0, 0, 1410, 1410), (410, 410, 1000, 1000)  # centre line 205 to 1205, 1000 nm a side


def ring_contacts(moved=()):
    """Contacts every 500 nm round the centre line; moved maps an index to a new (x, y)."""
    points = [(205 + k * 500, 205) for k in range(3)] + [(1205, 705)] + \
             [(1205 - k * 500, 1205) for k in range(3)] + [(205, 705)]
    for index, point in dict(moved).items():
        points[index] = point
    return points


def loop(net="VSS", contacts=None, implant="psdm", well="none", hull=HULL, hole=HOLE, strapped=("li1", "met1")):
    return Loop(hull, hole, net, ring_contacts() if contacts is None else contacts, implant, well, strapped)


def ring_check(facts, primitive="guard_ring", **ring):
    data = {"primitive": primitive, "params": {}, "rings": [dict(RING, **ring)]}
    return rules.check_ring(facts, data, *rules.pair_rings(facts, data))


def ring_line(contacts, net="VSS"):
    return ring_check(Facts([], [loop(net, contacts)], [], []))


def test_contacts_at_the_pitch_pass():
    assert ring_line(ring_contacts()).verdict == "PASS"
    assert max(rules.contact_gaps(HULL, HOLE, ring_contacts())) == 500


def test_contact_gap_one_grid_step_over_the_pitch_fails():
    line = ring_line(ring_contacts({1: (710, 205)}))
    assert line.verdict == "FAIL" and "contact gap of 0.505 um" in line.text


@pytest.mark.parametrize("moved", [{1: (715, 205), 3: (1205, 710)}, {1: (710, 205), 3: (1205, 715)}])
def test_largest_contact_gap_is_reported_from_either_side(moved):
    assert "contact gap of 0.510 um" in ring_line(ring_contacts(moved)).text


def test_contact_gap_across_a_corner_is_measured_round_it():
    gaps = rules.contact_gaps(HULL, HOLE, [c for i, c in enumerate(ring_contacts()) if i != 2])
    assert max(gaps) == 1000


def test_ring_on_another_net_fails():
    line = ring_line(ring_contacts(), net="VDD")
    assert line.verdict == "FAIL" and "on net VDD" in line.text


def test_open_ring_fails():
    line = ring_check(Facts([], [], [HULL], []))
    assert line.verdict == "FAIL" and "has no closed loop of tap" in line.text


def test_ring_around_its_group_must_hold_every_channel():
    facts = Facts([finger(700, 700, "A")], [loop()], [], [])
    assert ring_check(facts, "mos", group="device").verdict == "PASS"
    facts.channels = [finger(1400, 700, "A")]
    assert "does not surround" in ring_check(facts, "mos", group="device").text


@pytest.mark.parametrize("strapped", [("li1",), ("met1",), ()])
def test_ring_without_a_closed_strap_fails(strapped):
    line = ring_check(Facts([], [loop(strapped=strapped)], [], []))
    assert line.verdict == "FAIL" and "no closed loop of" in line.text


@pytest.mark.parametrize("kind, implant, well, passes", [
    ("substrate", "psdm", "none", True),
    ("substrate", "nsdm", "none", False),
    ("substrate", "psdm", "part", False),
    ("nwell", "nsdm", "whole", True),
    ("nwell", "nsdm", "part", False),
    ("nwell", "psdm", "whole", False),
])
def test_ring_implant_and_well_follow_its_kind(kind, implant, well, passes):
    line = ring_check(Facts([], [loop(implant=implant, well=well)], [], []), kind=kind)
    assert (line.verdict == "PASS") == passes


def test_ring_pitch_unlike_the_cell_parameters_fails():
    facts = Facts([], [loop()], [], [])
    data = {"primitive": "guard_ring", "params": {"contact_pitch_um": 0.5}, "rings": [dict(RING, contact_pitch_um=2.0)]}
    line = rules.check_ring(facts, data, *rules.pair_rings(facts, data))
    assert line.verdict == "FAIL" and "its cell asks for 0.5 um" in line.text


def test_ring_without_a_group_around_channels_fails():
    line = ring_check(Facts([finger(700, 700, "A")], [loop()], [], []), "mos")
    assert line.verdict == "FAIL" and "names no group" in line.text


@pytest.mark.parametrize("primitive, verdict", [("guard_ring", "FAIL"), ("other", "N/A")])
def test_cell_without_rings(primitive, verdict):
    data = {"primitive": primitive, "params": {}, "rings": []}
    assert rules.check_ring(Facts([], [], [], []), data, [], []).verdict == verdict


def test_cell_with_channels_and_no_ring_fails():
    data = {"primitive": "other", "params": {}, "rings": []}
    assert rules.check_ring(Facts([finger(0, 0, "A")], [], [], []), data, [], []).verdict == "FAIL"


# SPACING
def spacing_line(diffusions):
    facts = Facts([], [loop(hull=(-410, -410, 10410, 10410), hole=(0, 0, 10000, 10000))], [], diffusions)
    data = {"rings": [dict(RING, outer=[-0.41, -0.41, 10.41, 10.41], group="pair")]}
    return rules.check_spacing(facts, rules.pair_rings(facts, data)[0])


def test_spacing_at_the_matching_rule_passes():
    assert spacing_line([(540, 600, 9400, 9400)]).verdict == "PASS"


def test_spacing_one_grid_step_under_the_matching_rule_fails():
    line = spacing_line([(600, 600, 9465, 9400)])
    assert line.verdict == "FAIL" and "smallest 0.535 um" in line.text


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_spacing_is_found_in_either_order(order):
    line = spacing_line([(535, 600, 5000, 9400), (5600, 600, 9470, 9400)][::order])
    assert "smallest 0.530 um" in line.text


def test_butted_ring_fails():
    assert "smallest 0.000 um" in spacing_line([(0, 600, 9400, 9400)]).text


def test_spacing_of_an_open_ring_fails():
    facts = Facts([], [], [HULL], [(600, 600, 800, 800)])
    line = rules.check_spacing(facts, rules.pair_rings(facts, {"rings": [RING]})[0])
    assert line.verdict == "FAIL" and "can't be measured" in line.text


def test_spacing_holds_for_a_ring_without_a_group():
    facts = Facts([], [loop(hull=(-410, -410, 10410, 10410), hole=(0, 0, 10000, 10000))], [], [(535, 600, 900, 900)])
    data = {"rings": [dict(RING, outer=[-0.41, -0.41, 10.41, 10.41], group="")]}
    assert rules.check_spacing(facts, rules.pair_rings(facts, data)[0]).verdict == "FAIL"


# CHANNELS
def channel_record(params, boxes):
    fingers = [{"role": "A", "box": [v / 1000 for v in box], "gate": "GA", "orientation": "source_left"}
               for box in boxes]
    return {"params": params, "fingers": fingers}


@pytest.mark.parametrize("params, passes", [
    ({"w_um": 0.1, "l_um": 0.05}, True),
    ({"w_um": 0.1, "l_um": 0.055}, False),
    ({"w_um": 0.095, "l_um": 0.05}, False),
    ({"kind": "sub"}, True),
])
def test_channel_size_follows_the_cell_parameters(params, passes):
    channels = [finger(0, 0, "A")]
    line = rules.check_channels(Facts(channels, [], [], []), channel_record(params, [channels[0].box]))
    assert (line.verdict == "PASS") == passes


def test_label_on_two_unconnected_nets_fails():
    channels = [finger(0, 0, "A")]
    facts = Facts(channels, [], [], [], {"VSS": 2})
    line = rules.check_channels(facts, channel_record({}, [channels[0].box]))
    assert line.verdict == "FAIL" and "label VSS names 2 unconnected nets" in line.text


# INPUTS
def copied(tmp_path, cell=ABAB):
    for folder, suffix in (("gds", ".gds"), ("records", ".json")):
        (tmp_path / folder).mkdir(exist_ok=True)
        shutil.copy(BUILD / folder / f"{cell}{suffix}", tmp_path / folder / f"{cell}{suffix}")
    return tmp_path / "gds" / f"{cell}.gds", tmp_path / "records" / f"{cell}.json"


def input_line(gds, record_path, cell=ABAB):
    lines = rules.check_cell(gds, record_path, cell)
    assert len(lines) == 1 and lines[0].statement == "input" and lines[0].verdict == "FAIL"
    return lines[0].text


def test_missing_layout_fails(built, tmp_path):
    gds, record_path = copied(tmp_path)
    gds.unlink()
    assert "no such layout" in input_line(gds, record_path)


def test_missing_record_fails(built, tmp_path):
    gds, record_path = copied(tmp_path)
    record_path.unlink()
    assert "no such record" in input_line(gds, record_path)


def test_empty_record_fails(built, tmp_path):
    gds, record_path = copied(tmp_path)
    record_path.write_text("")
    assert "not a JSON record" in input_line(gds, record_path)


def test_record_naming_a_cell_the_layout_lacks_fails(built, tmp_path):
    gds, record_path = copied(tmp_path)
    other = "diffpair_interdigitated_abab_nfet_w0p42_l0p15_f1"
    data = json.loads(record_path.read_text())
    data["cell"] = other
    record_path.write_text(json.dumps(data))
    assert f"not the record's {other}" in input_line(gds, record_path, other)


def test_garbled_layout_fails(built, tmp_path):
    gds, record_path = copied(tmp_path)
    gds.write_bytes(gds.read_bytes()[:200])
    assert "not a readable GDS" in input_line(gds, record_path)


def test_unknown_layer_fails(built, tmp_path):
    gds, record_path = copied(tmp_path)
    layout = kdb.Layout()
    layout.read(str(gds))
    layout.top_cell().shapes(layout.layer(235, 4)).insert(kdb.Box(0, 0, 100, 100))
    layout.write(str(gds))
    assert "layer 235/4 is not a layer Drystac draws" in input_line(gds, record_path)


def test_other_database_unit_fails(built, tmp_path):
    gds, record_path = copied(tmp_path)
    layout = kdb.Layout()
    layout.read(str(gds))
    layout.dbu = 0.0005
    layout.write(str(gds))
    assert "database unit is 0.0005 um" in input_line(gds, record_path)


def test_layout_without_shapes_fails(built, tmp_path):
    gds, record_path = copied(tmp_path)
    layout = kdb.Layout()
    layout.create_cell(ABAB)
    layout.write(str(gds))
    assert "holds no shape" in input_line(gds, record_path)


def test_unparsed_pattern_in_a_record_fails(built, tmp_path):
    gds, record_path = copied(tmp_path)
    data = json.loads(record_path.read_text())
    data["pattern"] = "AB-AB"
    record_path.write_text(json.dumps(data))
    assert "is not rows of the letters" in input_line(gds, record_path)


def test_command_exits_non_zero_on_a_miss(built, tmp_path, capsys):
    gds, record_path = copied(tmp_path)
    assert main(["check", ABAB, "--build", str(tmp_path)]) == 0
    record_path.unlink()
    assert main(["check", ABAB, "--build", str(tmp_path)]) == 1
    assert f"{ABAB} input FAIL" in capsys.readouterr().out


# LISTED CELLS
@pytest.mark.parametrize("name", listed_cells())
def test_listed_cell_meets_the_layout_rules(built, name):
    lines = rules.check_cell(BUILD / "gds" / f"{name}.gds", BUILD / "records" / f"{name}.json", name)
    assert [line for line in lines if line.verdict == "FAIL"] == []
    expected = rules.MIM_STATEMENTS if name.startswith("mim_array_") else \
        rules.RES_STATEMENTS if name.startswith("res_array_") else \
        rules.ROUTE_STATEMENTS if name.startswith("shielded_route_") else \
        rules.COMMON_GATE_STATEMENTS if name.startswith("common_gate_") else rules.STATEMENTS
    assert [line.statement for line in lines] == list(expected)


# RING PAIRING
@pytest.mark.parametrize("order", [1, -1])
def test_each_recorded_ring_takes_the_nearest_loop_in_either_order(order):
    inner = loop(hull=(200, 200, 1210, 1210), hole=(610, 610, 800, 800))
    outer = loop()
    facts = Facts([], [inner, outer][::order], [], [])
    data = {"rings": [dict(RING, outer=[0.2, 0.2, 1.21, 1.21]), RING][::order]}
    pairs, extra = rules.pair_rings(facts, data)
    assert extra == []
    assert {(ring["outer"][0], found.hull) for ring, found in pairs} == {(0.2, inner.hull), (0, outer.hull)}


# SECOND MEASUREMENTS
@pytest.mark.parametrize("name", ["guard_ring_sub_w5_h3", "guard_ring_sub_w10_h4_p1", ABAB])
def test_reported_contact_gap_equals_the_per_side_gaps(built, name):
    # tests/test_rings.py measures gaps side by side between licon centres on the centre line
    from test_rings import regions, read
    layout, top = read(BUILD / "gds" / f"{name}.gds")
    outer = [pdk.to_dbu(v) for v in rules.read_record(BUILD / "records" / f"{name}.json")["rings"][0]["outer"]]
    centres = {(b.center().x, b.center().y) for b in (p.bbox() for p in regions(layout, top)("licon1").each())}
    half = 205
    largest = 0
    for fixed, axis in ((outer[1] + half, 1), (outer[3] - half, 1), (outer[0] + half, 0), (outer[2] - half, 0)):
        line = sorted(c[1 - axis] for c in centres if c[axis] == fixed)
        largest = max([largest] + [b - a for a, b in zip(line, line[1:])])
    ring = [line for line in rules.check_cell(BUILD / "gds" / f"{name}.gds", BUILD / "records" / f"{name}.json",
                                              name) if line.statement == "ring"][0]
    assert f"contact gap at most {largest / 1000:.3f} um" in ring.text


@pytest.mark.parametrize("name", [ABAB, "diffpair_centroid_pfet_w4_l1_f4", "mos_nfet_w1_l0p15_f3"])
def test_reported_spacing_equals_the_ring_inner_box_less_the_diffusion_box(built, name):
    layout = kdb.Layout()
    layout.read(str(BUILD / "gds" / f"{name}.gds"))
    top = layout.top_cell()
    diff = kdb.Region(top.begin_shapes_rec(layout.layer(*pdk.LAYERS["diff"]))).bbox()
    inner = [pdk.to_dbu(v) for v in rules.read_record(BUILD / "records" / f"{name}.json")["rings"][0]["inner"]]
    least = min(diff.left - inner[0], inner[2] - diff.right, diff.bottom - inner[1], inner[3] - diff.top)
    spacing = [line for line in rules.check_cell(BUILD / "gds" / f"{name}.gds", BUILD / "records" / f"{name}.json",
                                                 name) if line.statement == "spacing"][0]
    assert f"smallest {least / 1000:.3f} um" in spacing.text


# MIRRORS
MIRROR = "mirror_simple_nfet_w2_l1_r1to4"
CASCODE = "mirror_cascode_nfet_w1_l0p5_r3to5_rows2"


def unit(x, role, orientations, y=0):
    """A mirror unit of len(orientations) fingers 100 nm apart, its left finger at x."""
    nets = {"reference": ("DR", "S", "DR"), "output": ("DR", "S", "DO")}[role]
    return [Channel((x + 100 * k - 25, y - 50, x + 100 * k + 25, y + 50), True, nets[0], ("S", nets[2]), True,
                    role, orientation) for k, orientation in enumerate(orientations)]


def mirror_data(pattern, size, **extra):
    return dict({"pattern": pattern, "unit_fingers": size, "units": [], "params": {}}, **extra)


def mirror_line(channels, pattern, size=1, **extra):
    nets = {"reference": ("DR", "S", "DR"), "output": ("DR", "S", "DO")}
    return rules.check_centroid(Facts(channels, [], [], []), mirror_data(pattern, size, **extra),
                                rules.pattern_rows(pattern), nets)


def test_mirror_units_in_a_palindrome_pass():
    left = ("source_left", "source_right")
    channels = unit(0, "output", left) + unit(300, "reference", left) + unit(600, "output", left)
    assert mirror_line(channels, "ORO", size=2).verdict == "PASS"


def test_mirror_pattern_off_its_common_centroid_fails_even_when_drawn_as_written():
    channels = unit(0, "reference", ["source_left"]) + unit(300, "output", ["source_left"]) + \
        unit(600, "output", ["source_left"])
    line = mirror_line(channels, "ROO")
    assert line.verdict == "FAIL" and "only ABAB may part its groups" in line.text


@pytest.mark.parametrize("shift, verdict", [(5, "PASS"), (10, "FAIL")])
def test_mirror_reference_unit_moved_one_and_two_steps(shift, verdict):
    channels = unit(0, "output", ["source_left"]) + unit(300 + shift, "reference", ["source_left"]) + \
        unit(600, "output", ["source_left"])
    assert mirror_line(channels, "ORO").verdict == verdict


def test_slot_holding_two_groups_fails():
    channels = unit(0, "output", ["source_left"]) + unit(100, "reference", ["source_left"]) + \
        unit(400, "reference", ["source_left"]) + unit(500, "output", ["source_left"])
    line = mirror_line(channels, "OR", size=2)
    assert line.verdict == "FAIL" and "not one unit of 2" in line.text


@pytest.mark.parametrize("claimed, doubled, text", [
    ({"reference": 1, "output": 2}, False, None),
    ({"reference": 2, "output": 2}, False, "the GDS has 1 reference units, the record claims 2"),
    ({"reference": 1, "output": 2}, True, "1 reference units for a ratio of 1:2 doubled, which gives 2"),
])
def test_unit_counts_against_record_and_ratio(claimed, doubled, text):
    channels = unit(0, "output", ["source_left"]) + unit(300, "reference", ["source_left"]) + \
        unit(600, "output", ["source_left"])
    line = mirror_line(channels, "ORO", units_per_device=claimed, doubled=doubled, params={"ratio": [1, 2]})
    assert (line.verdict == "PASS") == (text is None)
    if text:
        assert text in line.text


# Shares are compared, not counts, so 1:4 passes with all fingers alike. Both orders of the unequal groups.
@pytest.mark.parametrize("few, many", [("reference", "output"), ("output", "reference")])
def test_orientation_shares_of_unequal_groups(few, many):
    same = unit(0, few, ["source_left", "source_right"]) + unit(300, many, ["source_left", "source_right"]) + \
        unit(600, many, ["source_left", "source_right"])
    assert rules.check_orientation(Facts(same, [], [], []), mirror_data("", 2)).verdict == "PASS"
    flipped = unit(0, few, ["source_left", "source_left"]) + unit(300, many, ["source_left", "source_right"]) + \
        unit(600, many, ["source_left", "source_right"])
    line = rules.check_orientation(Facts(flipped, [], [], []), mirror_data("", 2))
    assert line.verdict == "FAIL" and "share of each orientation" in line.text


def test_units_drawn_in_two_orientations_fail_with_equal_shares():
    channels = unit(0, "reference", ["source_left", "source_right"]) + \
        unit(300, "reference", ["source_right", "source_left"]) + \
        unit(600, "output", ["source_left", "source_right"]) + unit(900, "output", ["source_right", "source_left"])
    line = rules.check_orientation(Facts(channels, [], [], []), mirror_data("", 2))
    assert line.verdict == "FAIL" and "mirror units are drawn in 2 orientations" in line.text


def inner_channel(x, drain):
    return Channel((x - 25, -50, x + 25, 50), True, "DR", ("S", drain), True)


def test_inner_net_binds_to_one_unlabelled_net():
    groups = {"reference": ("DR", "S", "NR"), "output": ("DR", "S", "NO")}
    channels = [inner_channel(0, "$3"), inner_channel(100, "$4"), inner_channel(200, "$3")]
    bound = rules.classify(channels, groups, {"NR", "NO"})
    assert [c.role for c in channels] == ["reference", "output", "reference"]
    assert bound == {"NR": "$3", "NO": "$4"}


def test_inner_net_split_in_two_leaves_a_finger_unclassified():
    groups = {"reference": ("DR", "S", "NR"), "output": ("DR", "S", "NO")}
    channels = [inner_channel(0, "$3"), inner_channel(100, "$4"), inner_channel(200, "$5")]
    rules.classify(channels, groups, {"NR", "NO"})
    assert channels[2].role is None


def test_port_without_its_label_is_not_taken_for_an_inner_net():
    groups = {"reference": ("DR", "S", "DR"), "output": ("DR", "S", "DO")}
    channels = [inner_channel(0, "DR"), inner_channel(100, "$4")]
    rules.classify(channels, groups, set())
    assert [c.role for c in channels] == ["reference", None]


def moved_unit(source, target, name, shift):
    """Copy a built cell with the diffusion of its first output unit, and all it holds, moved by shift nm."""
    layout = kdb.Layout()
    layout.read(str(source / "gds" / f"{name}.gds"))
    top = layout.top_cell()
    data = json.loads((source / "records" / f"{name}.json").read_text())
    first = next(u for u in data["units"] if u["role"] == "output")
    x1, y1, x2, y2 = (pdk.to_dbu(v) for v in first["box"])
    diff = kdb.Region(top.begin_shapes_rec(layout.layer(*pdk.LAYERS["diff"]))).merged()
    window = kdb.Region(next(p.bbox() for p in diff.each() if p.bbox().contains(kdb.Point((x1 + x2) // 2, y1))))
    for key in ("diff", "poly", "licon1", "li1", "mcon", "met1"):
        index = layout.layer(*pdk.LAYERS[key])
        region = kdb.Region(top.begin_shapes_rec(index)).merged()
        moved = (region - window) + (region & window).moved(shift, 0)
        top.shapes(index).clear()
        top.shapes(index).insert(moved.merged())
    for folder in ("gds", "records"):
        (target / folder).mkdir(parents=True, exist_ok=True)
    layout.write(str(target / "gds" / f"{name}.gds"))
    shutil.copy(source / "records" / f"{name}.json", target / "records" / f"{name}.json")
    return target


@pytest.mark.parametrize("name", [MIRROR, CASCODE])
def test_mirror_with_an_output_unit_moved_fails(built, tmp_path, name):
    copy = moved_unit(BUILD, tmp_path, name, 40)
    lines = {line.statement: line for line in
             rules.check_cell(copy / "gds" / f"{name}.gds", copy / "records" / f"{name}.json", name)}
    assert lines["centroid"].verdict == "FAIL" and lines["channels"].verdict == "FAIL"
    assert "is not in the record" in lines["channels"].text
    unmoved = moved_unit(BUILD, tmp_path / "unmoved", name, 0)
    assert all(line.verdict != "FAIL" for line in
               rules.check_cell(unmoved / "gds" / f"{name}.gds", unmoved / "records" / f"{name}.json", name))


# The worse of two partner pairs is named, whichever tier carries it.
@pytest.mark.parametrize("mirror_shift, cascode_shift, named", [(10, 20, "o and r"), (20, 10, "O and R")])
def test_worst_partner_pair_in_either_tier(mirror_shift, cascode_shift, named):
    nets = {"reference": ("DR", "S", "NR"), "output": ("DR", "S", "NO"),
            "reference_cascode": ("GC", "NR", "DR"), "output_cascode": ("GC", "NO", "DO")}

    def tier(role_out, role_ref, y, shift):
        return [Channel((x - 25, y - 50, x + 25, y + 50), True, nets[role][0], ("S", nets[role][2]), True, role,
                        "source_left") for x, role in ((0, role_out), (300 + shift, role_ref), (600, role_out))]

    channels = tier("output_cascode", "reference_cascode", 1000, cascode_shift) + \
        tier("output", "reference", 0, mirror_shift)
    line = rules.check_centroid(Facts(channels, [], [], []), mirror_data("oro/ORO", 1),
                                rules.pattern_rows("oro/ORO"), nets)
    assert line.verdict == "FAIL" and f"{named} lie 0.020 um off the offset their pattern gives" in line.text
