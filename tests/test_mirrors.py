import re

import pytest

from mirror_cases import SHAPE_LIMITS, drawn_centres
from drystac import cli, pdk, record
from drystac.devices import ParameterError
from drystac.primitives import mirror_cascode, mirror_simple

STYLES = [mirror_simple, mirror_cascode]
SMALL = dict(device="nfet", w=0.42, l=0.15, ratio=(1, 1))
MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
BODY = {"nfet": "VSS", "pfet": "VDD"}


def style_id(style):
    return style.PRIMITIVE


def cascode(style):
    return style is mirror_cascode


def doubling(ratio, rows):
    """Factor on the ratio's units, from the doubling rule rather than from the record."""
    reference, output = ratio
    if rows == 1:
        return 2 if reference % 2 and output % 2 else 1
    return 2 if reference % 2 or output % 2 else 1


# LIMITS
# (inside, outside, words of the message)
LIMITS = [
    (dict(ratio=(1, 1)), dict(ratio=(0, 1)), "ratio reference"),
    (dict(ratio=(1, 1)), dict(ratio=(1, 0)), "ratio output"),
    (dict(ratio=(1, 2)), dict(ratio=(-1, 2)), "ratio reference"),
    (dict(ratio=(2, 1)), dict(ratio=(2, -1)), "ratio output"),
    (dict(ratio=(1, 2)), dict(ratio=(1.5, 2)), "ratio reference"),
    (dict(ratio=(1, 2)), dict(ratio=(1, "2")), "ratio output"),
    (dict(ratio=(1, 2)), dict(ratio=(True, 2)), "ratio reference"),
    (dict(ratio=(2, 1)), dict(ratio=(2, True)), "ratio output"),
    (dict(ratio=(1, 2)), dict(ratio=(1, 2, 3)), "ratio"),
    (dict(ratio=(1, 2)), dict(ratio=(1,)), "ratio"),
    (dict(ratio=[1, 2]), dict(ratio=3), "ratio"),
    (dict(ratio=(1, 2)), dict(ratio="1:2"), "ratio"),
] + SHAPE_LIMITS


@pytest.mark.parametrize("style", STYLES, ids=style_id)
@pytest.mark.parametrize("inside, outside, says", LIMITS)
def test_limit_just_past_is_refused(style, inside, outside, says):
    assert style.build(**dict(SMALL, **inside)).record["cell"]
    with pytest.raises((ParameterError, pdk.KitError), match=says):
        style.build(**dict(SMALL, **outside))


@pytest.mark.parametrize("style", STYLES, ids=style_id)
def test_rows_must_be_a_whole_number(style):
    with pytest.raises(ParameterError, match="rows"):
        style.build(**dict(SMALL, rows=2.0))


# NAMES
@pytest.mark.parametrize("name", [
    "mirror_simple_nfet_w2_l1_r1to4",
    "mirror_simple_pfet_w0p42_l0p15_r3to5_f3",
    "mirror_simple_nfet_w1_l0p5_r2to3_rows2_d2",
    "mirror_simple_nfet_w2_l1_r4to1_f2_rows2_d3_p1",
    "mirror_cascode_pfet_w1_l0p5_r2to3_f2_rows2",
    "mirror_cascode_nfet_w0p42_l0p15_r1to1_p0p36",
    "mirror_cascode_nfet_w5_l2_r3to2_d2",
])
def test_name_builds_the_cell_it_names(name):
    cell = cli.from_name(name)
    assert cell.name == name
    assert cell.record["cell"] == name


@pytest.mark.parametrize("name", [
    "mirror_simple_nfet_w2_l1_r1to4_f1",
    "mirror_simple_nfet_w2_l1_r01to4",
    "mirror_simple_nfet_w2_l1_r1to04",
    "mirror_simple_nfet_w2_l1_r1to4_rows1",
    "mirror_simple_nfet_w2_l1_r1to4_d1",
    "mirror_simple_nfet_w2_l1_r1to4_p0p5",
    "mirror_simple_nfet_w2p0_l1_r1to4",
    "mirror_cascode_pfet_w1_l0p50_r2to3_f2_rows2",
    "mirror_cascode_pfet_w1_l0p5_r2to3_f02_rows2",
    "mirror_cascode_pfet_w1_l0p5_r2to3_f2_rows02",
])
def test_non_canonical_name_is_refused(name):
    with pytest.raises(ParameterError, match="not a canonical cell name"):
        cli.from_name(name)


@pytest.mark.parametrize("name", [
    "mirror_nfet_w2_l1_r1to4",
    "mirror_basic_nfet_w2_l1_r1to4",
    "mirrors_simple_nfet_w2_l1_r1to4",
    "diffpair_centroid_nfet_w2_l1_r1to4",
    "mirror_cascode_pfet_w1_l0p5_r2to3_rows2_f2",
])
def test_wrong_primitive_is_refused(name):
    with pytest.raises(ParameterError, match="names no primitive"):
        cli.from_name(name)


# CENTROIDS OF THE DRAWN CHANNELS
# (ratio, device, fingers), each drawn in both styles and in one and two rows
DRAWN = [
    ((1, 1), "nfet", 1),
    ((1, 3), "pfet", 1),
    ((3, 5), "nfet", 2),
    ((2, 3), "pfet", 1),
    ((3, 2), "nfet", 3),
    ((1, 4), "nfet", 1),
    ((4, 1), "pfet", 2),
]
DRAWN_NAMES = [style.cell_name(device, 1, 0.5, ratio, fingers, rows)
               for style in STYLES for rows in (1, 2) for ratio, device, fingers in DRAWN]
PAIRS = [("reference", "output"), ("reference_cascode", "output_cascode")]


@pytest.mark.parametrize("name", DRAWN_NAMES)
def test_centroids_of_the_drawn_channels(tmp_path, name):
    data, _, drawn = drawn_centres(tmp_path, name)

    assert sorted(drawn) == sorted(data["centroids"])
    for role, point in drawn.items():
        assert point == pytest.approx(data["centroids"][role], abs=0.001), f"{name}: {role} centroid"
    pairs = PAIRS if name.startswith("mirror_cascode") else PAIRS[:1]
    for first, second in pairs:
        assert drawn[first] == pytest.approx(drawn[second], abs=0.005), f"{name}: {first} and {second} apart"


# DOUBLING
@pytest.mark.parametrize("style", STYLES, ids=style_id)
@pytest.mark.parametrize("ratio, rows, doubled", [
    ((1, 1), 1, True),
    ((1, 3), 1, True),
    ((3, 5), 1, True),
    ((2, 3), 1, False),
    ((3, 2), 1, False),
    ((1, 4), 1, False),
    ((1, 4), 2, True),
    ((2, 3), 2, True),
    ((3, 5), 2, True),
    ((2, 4), 2, False),
    ((4, 2), 2, False),
])
def test_doubling(style, ratio, rows, doubled):
    data = style.build("nfet", 1, 0.5, ratio, rows=rows).record
    assert data["doubled"] is doubled
    if doubled:
        assert f"{ratio[0]}:{ratio[1]}" in data["doubling"]
    else:
        assert not data["doubling"]

    factor = 2 if doubled else 1
    expected = {"reference": ratio[0] * factor, "output": ratio[1] * factor}
    if cascode(style):
        expected.update(reference_cascode=expected["reference"], output_cascode=expected["output"])
    assert data["units_per_device"] == expected
    for role, count in expected.items():
        assert sum(1 for f in data["fingers"] if f["role"] == role) == count


# NETLISTS
NETLISTS = [
    ("nfet", (1, 1), 1, 1),
    ("nfet", (1, 4), 1, 2),
    ("pfet", (4, 1), 1, 1),
    ("pfet", (2, 3), 1, 3),
    ("nfet", (3, 5), 2, 1),
    ("pfet", (1, 4), 2, 2),
    ("nfet", (2, 4), 2, 1),
]


def device_lines(spice):
    return [line.split() for line in spice.splitlines() if line[:1].upper() == "X"]


@pytest.mark.parametrize("style", STYLES, ids=style_id)
@pytest.mark.parametrize("device, ratio, rows, fingers", NETLISTS)
def test_netlist(style, device, ratio, rows, fingers):
    cell = style.build(device, 1, 0.5, ratio, fingers=fingers, rows=rows)
    spice = cell.spice
    body = BODY[device]
    assert not re.search(r"\bm\s*=", spice, re.IGNORECASE)

    (subckt,) = [line.split() for line in spice.splitlines() if line.lower().startswith(".subckt")]
    ports = ["DR", "DO", "GC", "S", body] if cascode(style) else ["DR", "DO", "S", body]
    assert subckt == [".subckt", cell.name] + ports

    lines = device_lines(spice)
    factor = doubling(ratio, rows)
    reference, output = (count * factor * fingers for count in ratio)
    tiers = 2 if cascode(style) else 1
    assert len(lines) == (reference + output) * tiers
    for _, _, _, _, bulk, model, width, length in lines:
        assert (bulk, model, width, length) == (body, MODELS[device], "W=1", "L=0.5")

    # drain, gate, source of each finger
    terminals = sorted(tuple(line[1:4]) for line in lines)
    if cascode(style):
        expected = ([("NR", "DR", "S")] * reference + [("NO", "DR", "S")] * output
                    + [("DR", "GC", "NR")] * reference + [("DO", "GC", "NO")] * output)
    else:
        expected = [("DR", "DR", "S")] * reference + [("DO", "DR", "S")] * output
    assert terminals == sorted(expected)


# PLACEMENT
PLACED = [
    ((1, 1), 1, 1, 1),
    ((1, 3), 1, 2, 2),
    ((2, 3), 1, 3, 1),
    ((4, 1), 1, 2, 3),
    ((3, 5), 2, 1, 2),
    ((2, 3), 2, 2, 1),
    ((1, 4), 2, 3, 3),
]


def tier(role):
    return "cascode" if role.endswith("_cascode") else "mirror"


def row_fingers(data):
    rows = {}
    for finger in data["fingers"]:
        rows.setdefault(finger["row"], []).append(finger)
    return {row: sorted(fingers, key=lambda f: f["box"][0]) for row, fingers in rows.items()}


@pytest.mark.parametrize("style", STYLES, ids=style_id)
@pytest.mark.parametrize("ratio, rows, fingers, dummies", PLACED)
def test_units_share_one_orientation(style, ratio, rows, fingers, dummies):
    data = style.build("nfet", 1, 0.5, ratio, fingers=fingers, rows=rows, dummies=dummies).record
    by_place = {(f["row"], f["index"]): f for f in data["fingers"]}
    sequences = {}
    for unit in data["units"]:
        members = sorted((by_place[(unit["row"], index)] for index in unit["fingers"]), key=lambda f: f["box"][0])
        assert len(members) == fingers
        assert {f["role"] for f in members} == {unit["role"]}
        sequences.setdefault(tier(unit["role"]), set()).add(tuple(f["orientation"] for f in members))

    assert sorted(sequences) == (["cascode", "mirror"] if cascode(style) else ["mirror"])
    for name, found in sequences.items():
        assert len(found) == 1, f"{data['cell']}: {name} units differ in orientation: {sorted(found)}"


@pytest.mark.parametrize("style", STYLES, ids=style_id)
@pytest.mark.parametrize("ratio, rows, fingers, dummies", PLACED)
def test_rows_end_in_dummies(style, ratio, rows, fingers, dummies):
    data = style.build("pfet", 1, 0.5, ratio, fingers=fingers, rows=rows, dummies=dummies).record
    for row, fingers_in_row in row_fingers(data).items():
        roles = [f["role"] for f in fingers_in_row]
        assert roles[:dummies] == ["dummy"] * dummies and roles[dummies] != "dummy", f"row {row}: {roles}"
        assert roles[-dummies:] == ["dummy"] * dummies and roles[-dummies - 1] != "dummy", f"row {row}: {roles}"


@pytest.mark.parametrize("style", STYLES, ids=style_id)
@pytest.mark.parametrize("ratio, rows, fingers, dummies", PLACED)
def test_rows_are_symmetric(style, ratio, rows, fingers, dummies):
    data = style.build("nfet", 1, 0.5, ratio, fingers=fingers, rows=rows, dummies=dummies).record
    tiers = {"mirror": [], "cascode": []}
    for _, fingers_in_row in sorted(row_fingers(data).items()):
        matched = [f["role"] for f in fingers_in_row if f["role"] != "dummy"]
        tiers[tier(matched[0])].append([role.removesuffix("_cascode") for role in matched])

    mirror_rows = tiers["mirror"]
    assert len(mirror_rows) == rows
    if cascode(style):
        assert tiers["cascode"] == mirror_rows
    if rows == 1:
        assert mirror_rows[0] == mirror_rows[0][::-1]
    else:
        assert mirror_rows[1] == mirror_rows[0][::-1]
