import json
import shutil
from collections import namedtuple
from contextlib import contextmanager

import klayout.db as kdb
import pytest

from conftest import BUILD
from drystac import pdk
from drystac.checks import layout_rules as rules

ABBA = "diffpair_interdigitated_abba_nfet_w2_l0p5_f4"
ABAB = "diffpair_interdigitated_abab_nfet_w2_l0p5_f3"
CENTROID = "diffpair_centroid_nfet_w2_l0p5_f4"
CENTROID_PFET = "diffpair_centroid_pfet_w2_l0p5_f4"
MOS = "mos_nfet_w1_l0p15_f3"
RING = "guard_ring_sub_w5_h3"

EVERYWHERE = (-100000, -100000, 100000, 100000)
STRIP = {ABBA: (3965, -130, 4465, 2340), MOS: (715, -130, 865, 1340)}  # A index 4, middle finger
ACROSS = {ABBA: (4530, -130, 4680, 2130), MOS: (1370, -130, 1500, 1130)}  # poly over a drain
INNER_EDGE = (-540, -1275, -535, 3295)  # ABBA left side, 0.535 um from the diffusion

Case = namedtuple("Case", "gds record cell")


# HELPERS
def copied(tmp_path, cell):
    for folder, suffix in (("gds", ".gds"), ("records", ".json")):
        (tmp_path / folder).mkdir(exist_ok=True)
        shutil.copy(BUILD / folder / f"{cell}{suffix}", tmp_path / folder / f"{cell}{suffix}")
    return Case(tmp_path / "gds" / f"{cell}.gds", tmp_path / "records" / f"{cell}.json", cell)


def layer(layout, key):
    return layout.layer(*(pdk.LAYERS[key] if isinstance(key, str) else key))


@contextmanager
def opened(case):
    layout = kdb.Layout()
    layout.read(str(case.gds))
    yield layout, layout.top_cell()
    layout.write(str(case.gds))


def reshape(case, key, cut=(), add=()):
    """Cut and add boxes in dbu on one layer; returns its merged shapes before and after."""
    with opened(case) as (layout, top):
        shapes = top.shapes(layer(layout, key))
        before = kdb.Region(shapes).merged()
        after = before.dup()
        for box in cut:
            after -= kdb.Region(kdb.Box(*box))
        for box in add:
            after += kdb.Region(kdb.Box(*box))
        after.merge()
        shapes.clear()
        shapes.insert(after)
    assert not (after ^ before).is_empty(), f"{key} is unchanged"
    return before, after


def label(case, key, text, x, y):
    with opened(case) as (layout, top):
        top.shapes(layer(layout, key)).insert(kdb.Text(text, kdb.Trans(x, y)))


def rewrite(case, change):
    data = json.loads(case.record.read_text())
    before = json.dumps(data)
    change(data)
    assert json.dumps(data) != before, "the record is unchanged"
    case.record.write_text(json.dumps(data, indent=1) + "\n")


def finger(data, x1):
    (found,) = [f for f in data["fingers"] if abs(f["box"][0] - x1) < 1e-6]
    return found


def checked(case):
    return {line.statement: line for line in rules.check_cell(case.gds, case.record, case.cell)}


def verdict(case, statement):
    lines = checked(case)
    if statement in lines:
        return lines[statement].verdict
    return "; ".join(f"{line.statement} {line.verdict}: {line.text}" for line in lines.values())


def failed(case):
    return "FAIL" in {line.verdict for line in checked(case).values()}


def moved(box, dx=0, dy=0):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def around(x, y, half=100):
    return (x - half, y - half, x + half, y + half)


def shape_free(case):
    layout = kdb.Layout()
    layout.dbu = pdk.DBU_UM
    layout.create_cell(case.cell)
    layout.write(str(case.gds))


def cut_contact(case, x, y):
    before, after = reshape(case, "licon1", cut=[around(x, y)])
    assert before.count() - after.count() == 1
    reshape(case, "mcon", cut=[around(x, y)])


# FINGER PLACE
def test_finger_moved_off_its_record_fails_channels(built, tmp_path):
    case = copied(tmp_path, ABBA)
    before, after = reshape(case, "poly", cut=[STRIP[ABBA]], add=[moved(STRIP[ABBA], 10)])
    assert before.area() == after.area()
    assert verdict(case, "channels") == "FAIL"


@pytest.mark.parametrize("dx, expected", [(10, "PASS"), (25, "FAIL")])
def test_finger_moved_with_its_record_is_held_to_the_centroid(built, tmp_path, dx, expected):
    case = copied(tmp_path, ABBA)
    reshape(case, "poly", cut=[STRIP[ABBA]], add=[moved(STRIP[ABBA], dx)])
    box = [3.965 + dx / 1000, 0.0, 4.465 + dx / 1000, 2.0]
    rewrite(case, lambda data: finger(data, 3.965).update(box=[round(v, 3) for v in box]))
    assert verdict(case, "channels") == "PASS"
    assert verdict(case, "centroid") == expected


# FINGER COUNT
@pytest.mark.parametrize("cell", [ABBA, MOS])
def test_matched_finger_deleted_fails_channels(built, tmp_path, cell):
    case = copied(tmp_path, cell)
    reshape(case, "poly", cut=[STRIP[cell]])
    assert verdict(case, "channels") == "FAIL"


@pytest.mark.parametrize("cell", [ABBA, MOS])
def test_extra_poly_across_a_diffusion_fails_channels(built, tmp_path, cell):
    case = copied(tmp_path, cell)
    before, after = reshape(case, "poly", add=[ACROSS[cell]])
    assert after.count() == before.count() + 1
    assert verdict(case, "channels") == "FAIL"


# RING CONTACTS
@pytest.mark.parametrize("cell, x, y", [(ABBA, 9985, 1010), (ABBA, 9985, 3500), (RING, 2270, -205),
                                        (RING, 5240, 3215)], ids=["abba_side", "abba_corner", "ring_side",
                                                                  "ring_corner"])
def test_ring_contact_deleted_fails_ring(built, tmp_path, cell, x, y):
    case = copied(tmp_path, cell)
    cut_contact(case, x, y)
    assert verdict(case, "ring") == "FAIL"


# RING NET
@pytest.mark.parametrize("cell", [ABBA, RING])
def test_ring_label_renamed_fails_ring(built, tmp_path, cell):
    case = copied(tmp_path, cell)
    with opened(case) as (layout, top):
        (shape,) = [s for s in top.shapes(layer(layout, "met2.label")).each()
                    if s.is_text() and s.text_string == "VSS"]
        shape.text_string = "VDD"
    assert verdict(case, "ring") == "FAIL"


@pytest.mark.parametrize("cell, x1, x2, low, high, mcons", [(RING, 5075, 5405, 350, 2700, 6),
                                                              (ABBA, 9820, 10150, 2100, 3200, 3)], ids=["ring", "abba"])
def test_ring_li1_segment_cut_off_fails_ring(built, tmp_path, cell, x1, x2, low, high, mcons):
    case = copied(tmp_path, cell)
    before, after = reshape(case, "li1", cut=[(x1, low - 50, x2, low), (x1, high, x2, high + 50)])
    assert after.count() == before.count() + 1
    before, after = reshape(case, "mcon", cut=[(x1, low, x2, high)])
    assert before.count() - after.count() == mcons
    assert verdict(case, "ring") == "FAIL"


def test_ring_without_mcons_but_a_li1_label_fails_ring(built, tmp_path):
    case = copied(tmp_path, RING)
    before, after = reshape(case, "mcon", cut=[EVERYWHERE])
    assert before.count() > 4 and after.is_empty()
    label(case, "li1.label", "VSS", -205, 1500)
    assert verdict(case, "ring") == "FAIL"


# DUMMY TIE
def test_dummy_tie_cut_fails_dummies(built, tmp_path):
    case = copied(tmp_path, ABBA)
    before, after = reshape(case, "li1", cut=[(-500, -20, -450, 2020)])
    assert after.count() == before.count() + 1
    assert verdict(case, "dummies") == "FAIL"


def test_dummy_tie_cut_under_a_ring_net_label_fails_dummies(built, tmp_path):
    case = copied(tmp_path, ABBA)
    before, after = reshape(case, "li1", cut=[(-500, -20, -450, 2020)])
    assert after.count() == before.count() + 1
    label(case, "li1.label", "VSS", 145, 1000)
    assert verdict(case, "dummies") == "FAIL"


# RING SPACING
def test_ring_inner_edge_grown_fails_spacing(built, tmp_path):
    case = copied(tmp_path, ABBA)
    reshape(case, "tap", add=[INNER_EDGE])
    assert verdict(case, "spacing") == "FAIL"


def test_tap_bump_on_the_inner_edge_fails_spacing(built, tmp_path):
    case = copied(tmp_path, ABBA)
    reshape(case, "tap", add=[(-540, 900, -535, 1100)])
    assert verdict(case, "spacing") == "FAIL"
    assert verdict(case, "dummies") == "PASS"


# INPUTS
def unknown_layer(case):
    reshape(case, (235, 4), add=[(0, 0, 100, 100)])


def second_top_cell(case):
    with opened(case) as (layout, _):
        layout.create_cell("stray").shapes(layer(layout, "met1")).insert(kdb.Box(0, 0, 200, 200))


def truncated(keep):
    return lambda case: case.gds.write_bytes(keep(case.gds.read_bytes()))


def pattern(text):
    return lambda case: rewrite(case, lambda data: data.update(pattern=text))


INPUT_DAMAGE = {
    "unknown_layer": unknown_layer,
    "zero_bytes": truncated(lambda raw: b""),
    "truncated_half": truncated(lambda raw: raw[:len(raw) // 2]),
    "truncated_tail": truncated(lambda raw: raw[:-4]),
    "second_top_cell": second_top_cell,
    "empty_record": lambda case: case.record.write_text(""),
    "null_record": lambda case: case.record.write_text("null\n"),
    "record_of_another_cell": lambda case: rewrite(case, lambda data: data.update(cell=CENTROID)),
    "pattern_dash": pattern("AB-BA"),
    "pattern_lower": pattern("abba"),
    "pattern_slash": pattern("ABBA/"),
}


@pytest.mark.parametrize("damage", INPUT_DAMAGE)
def test_unreadable_or_foreign_input_fails_input(built, tmp_path, damage):
    case = copied(tmp_path, ABBA)
    INPUT_DAMAGE[damage](case)
    assert verdict(case, "input") == "FAIL"


def test_shape_free_layout_fails(built, tmp_path):
    case = copied(tmp_path, ABBA)
    shape_free(case)
    assert failed(case)


# GATE AND ORIENTATION
def test_a_finger_gate_on_gb_fails_channels(built, tmp_path):
    case = copied(tmp_path, ABBA)
    reshape(case, "poly", cut=[(3965, 2200, 4465, 2340)], add=[(3965, -340, 4465, -130)])
    assert verdict(case, "channels") == "FAIL"


def test_source_and_drain_swapped_fails_orientation(built, tmp_path):
    case = copied(tmp_path, ABAB)
    before, after = reshape(case, "via", cut=[(4080, -1020, 4250, -850), (4080, 2850, 4250, 3020),
                                              (4860, 2390, 5030, 2560)],
                            add=[(4090, 2400, 4240, 2550), (4870, 2860, 5020, 3010)])
    assert after.count() == before.count() - 1
    reshape(case, "met1", add=[(4815, 2635, 5075, 3095)])
    rewrite(case, lambda data: finger(data, 4.305).update(orientation="source_right"))
    assert verdict(case, "channels") == "PASS"
    assert verdict(case, "orientation") == "FAIL"


# RECORD CLAIMS
@pytest.mark.parametrize("text", ["A", ""])
def test_pattern_short_of_the_drawn_groups_fails_centroid(built, tmp_path, text):
    case = copied(tmp_path, ABBA)
    pattern(text)(case)
    assert verdict(case, "centroid") == "FAIL"


@pytest.mark.parametrize("cell, text", [(ABBA, "BAAB"), (CENTROID, "ABBA/ABBA")])
def test_pattern_unlike_the_drawn_order_fails_centroid(built, tmp_path, cell, text):
    case = copied(tmp_path, cell)
    pattern(text)(case)
    assert verdict(case, "centroid") == "FAIL"


def test_ring_without_a_group_is_held_to_the_spacing(built, tmp_path):
    case = copied(tmp_path, ABBA)
    rewrite(case, lambda data: data["rings"][0].update(group=""))
    reshape(case, "tap", add=[INNER_EDGE])
    assert verdict(case, "spacing") == "FAIL"


def test_recorded_pitch_over_the_params_fails_ring(built, tmp_path):
    case = copied(tmp_path, ABBA)
    rewrite(case, lambda data: data["rings"][0].update(contact_pitch_um=2.0))
    cut_contact(case, 9985, 1010)
    assert verdict(case, "ring") == "FAIL"


def test_pitch_as_a_string_fails_input(built, tmp_path):
    case = copied(tmp_path, ABBA)
    rewrite(case, lambda data: data["rings"][0].update(contact_pitch_um="0.5"))
    assert verdict(case, "input") == "FAIL"


def test_gate_as_a_number_fails_input(built, tmp_path):
    case = copied(tmp_path, ABBA)
    rewrite(case, lambda data: finger(data, 3.965).update(gate=5))
    assert verdict(case, "input") == "FAIL"


def test_shape_free_ring_without_rings_recorded_fails(built, tmp_path):
    case = copied(tmp_path, RING)
    shape_free(case)
    rewrite(case, lambda data: data.update(rings=[]))
    assert failed(case)


# MATCHED SIZES
def narrow_w(case):
    reshape(case, "diff", cut=[(4020, 0, 5090, 50), (4020, 1950, 5090, 2000)])
    rewrite(case, lambda data: finger(data, 4.305).update(box=[4.305, 0.05, 4.805, 1.95]))


def wide_l(case):
    reshape(case, "poly", add=[(3940, -130, 4490, 2340)])
    rewrite(case, lambda data: finger(data, 3.965).update(box=[3.94, 0.0, 4.49, 2.0]))


def short_dummy(case):
    reshape(case, "poly", cut=[(435, -300, 785, 2130)])
    rewrite(case, lambda data: finger(data, 0.285).update(box=[0.285, 0.0, 0.435, 2.0]))


@pytest.mark.parametrize("cell, damage", [(ABAB, narrow_w), (ABBA, wide_l), (ABBA, short_dummy)],
                         ids=["w_1p9", "l_0p55", "dummy_l_0p15"])
def test_finger_size_off_the_cell_fails_channels(built, tmp_path, cell, damage):
    case = copied(tmp_path, cell)
    damage(case)
    assert verdict(case, "channels") == "FAIL"


# KIT LAYERS
def test_pfet_pair_without_its_nwell_fails_ring(built, tmp_path):
    case = copied(tmp_path, CENTROID_PFET)
    _, after = reshape(case, "nwell", cut=[EVERYWHERE])
    assert after.is_empty()
    assert verdict(case, "ring") == "FAIL"


def test_ring_implants_swapped_fails_ring(built, tmp_path):
    case = copied(tmp_path, RING)
    with opened(case) as (layout, top):
        nsdm, psdm = (top.shapes(layer(layout, key)) for key in ("nsdm", "psdm"))
        before = kdb.Region(psdm)
        assert kdb.Region(nsdm).is_empty() and not before.is_empty()
        psdm.clear()
        nsdm.insert(before)
    assert verdict(case, "ring") == "FAIL"


# DATABASE UNIT
def test_finer_database_unit_is_refused(built, tmp_path):
    case = copied(tmp_path, ABBA)
    with opened(case) as (layout, top):
        extent = top.dbbox()
        layout.transform(kdb.ICplxTrans(2.0))
        layout.dbu = 0.0005
    layout = kdb.Layout()
    layout.read(str(case.gds))
    assert layout.dbu == 0.0005 and layout.top_cell().dbbox() == extent
    lines = checked(case)
    assert list(lines) == ["input"] and lines["input"].verdict == "FAIL"
    assert "database unit" in lines["input"].text


# MIRRORS
MIRROR = "mirror_simple_nfet_w2_l1_r1to4"
DOUBLED = "mirror_simple_nfet_w0p42_l0p15_r1to1"
CASCODE = "mirror_cascode_nfet_w2_l1_r1to4"


def drain_column(data, role):
    """x in dbu of the drain (or inner node) contact right of the first unit of a one-finger role."""
    unit = next(u for u in data["units"] if u["role"] == role)
    return pdk.to_dbu(unit["box"][2]) + 55 + 85


@pytest.mark.parametrize("change, statement", [
    (lambda data: data.update(doubled=False), "centroid"),
    (lambda data: data["units_per_device"].update(reference=1), "centroid"),
    (lambda data: data.update(pattern="OORR"), "centroid"),
])
def test_doubled_mirror_record_unlike_its_drawing_fails(built, tmp_path, change, statement):
    case = copied(tmp_path, DOUBLED)
    rewrite(case, change)
    assert verdict(case, statement) == "FAIL"


@pytest.mark.parametrize("size", ["1", 0, True, 2])
def test_mirror_unit_size_garbled_or_wrong_fails(built, tmp_path, size):
    case = copied(tmp_path, MIRROR)
    rewrite(case, lambda data: data.update(unit_fingers=size))
    assert failed(case)


def test_mirror_inner_node_cut_from_its_rail_fails_channels(built, tmp_path):
    case = copied(tmp_path, CASCODE)
    x = drain_column(json.loads(case.record.read_text()), "reference")
    reshape(case, "met1", cut=[(x - 200, 2100, x + 200, 2250)])
    assert verdict(case, "channels") == "FAIL"


def test_mirror_dummy_deleted_fails(built, tmp_path):
    case = copied(tmp_path, MIRROR)
    dummy = next(f for f in json.loads(case.record.read_text())["fingers"] if f["role"] == "dummy")
    reshape(case, "poly", cut=[tuple(pdk.to_dbu(v) for v in dummy["box"])])
    assert verdict(case, "dummies") == "FAIL"


@pytest.mark.parametrize("key", ["li1", "met1"])
def test_mirror_ring_strap_cut_fails_the_ring(built, tmp_path, key):
    case = copied(tmp_path, MIRROR)
    x1, y1, x2, y2 = (pdk.to_dbu(v) for v in json.loads(case.record.read_text())["rings"][0]["outer"])
    middle = (x1 + x2) // 2 // 5 * 5
    reshape(case, key, cut=[(middle - 100, y1 - 10, middle + 100, y1 + 420)])
    line = checked(case)["ring"]
    assert line.verdict == "FAIL" and f"no closed loop of {key} over its tap" in line.text


def test_mirror_drawn_as_written_passes(built, tmp_path):
    for cell in (MIRROR, DOUBLED, CASCODE):
        assert not failed(copied(tmp_path, cell))
