import re
import shutil
import subprocess
import sys

import klayout.db as kdb
import pytest

from conftest import ROOT
from mirror_cases import SHAPE_LIMITS, drawn_centres
from drystac import cli, pdk, record
from drystac.checks import layout_rules as rules
from drystac.devices import ParameterError
from drystac.primitives import multi_mirror

SMALL = dict(device="nfet", w=0.42, l=0.15, ratio=(1, 1, 1))
MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
BODY = {"nfet": "VSS", "pfet": "VDD"}
SIGNED = ["mirror_multi_nfet_w10_l2_r2to13to1_rows2", "mirror_multi_pfet_w8_l4_r1to12to12",
          "mirror_multi_nfet_w0p42_l0p15_r1to1to1"]
FAULT = ROOT / "tests" / "faults" / "multi_mirror_unit_swapped.patch"
FAULT_CELL = "mirror_multi_nfet_w0p42_l0p15_r1to1to1"


def doubling(counts, rows):
    """Factor on every count, from the doubling rule rather than from the record."""
    odd = sum(1 for count in counts if count % 2)
    if rows == 1:
        return 2 if odd > 1 else 1
    return 2 if odd else 1


def roles(counts):
    return ["reference"] + [f"output_{index}" for index in range(1, len(counts))]


# LIMITS
# (inside, outside, words of the message)
LIMITS = [
    (dict(ratio=(1, 1, 1)), dict(ratio=(0, 1, 1)), "ratio reference units 0 is below 1"),
    (dict(ratio=(1, 1, 1)), dict(ratio=(1, 0, 1)), "ratio output 1 units 0 is below 1"),
    (dict(ratio=(1, 1, 1)), dict(ratio=(1, 1, 0)), "ratio output 2 units 0 is below 1"),
    (dict(ratio=(2, 13, 1)), dict(ratio=(2, 13, -1)), "ratio output 2 units"),
    (dict(ratio=(2, 13, 1)), dict(ratio=(2, 13.0, 1)), "ratio output 1 units must be a whole number"),
    (dict(ratio=(2, 13, 1)), dict(ratio=(True, 13, 1)), "ratio reference units must be a whole number"),
    (dict(ratio=(2, 13, 1)), dict(ratio=(2, "13", 1)), "ratio output 1 units must be a whole number"),
    (dict(ratio=(1, 1, 1)), dict(ratio=(1, 1)), "two or more output units"),
    (dict(ratio=(1, 1, 1)), dict(ratio=(1,)), "two or more output units"),
    (dict(ratio=(1, 1, 1)), dict(ratio=()), "two or more output units"),
    (dict(ratio=(1,) * 10), dict(ratio=(1,) * 11), "at most 9 outputs, not 10"),
    (dict(ratio=[1, 2, 2]), dict(ratio=3), "ratio"),
    (dict(ratio=(1, 2, 2)), dict(ratio="1:2:2"), "ratio"),
] + SHAPE_LIMITS


@pytest.mark.parametrize("inside, outside, says", LIMITS)
def test_limit_just_past_is_refused(inside, outside, says):
    assert multi_mirror.build(**dict(SMALL, **inside)).record["cell"]
    with pytest.raises((ParameterError, pdk.KitError), match=says):
        multi_mirror.build(**dict(SMALL, **outside))


def test_rows_must_be_a_whole_number():
    with pytest.raises(ParameterError, match="rows"):
        multi_mirror.build(**dict(SMALL, rows=2.0))


@pytest.mark.parametrize("text, says", [("2", "two or more output units"), ("2:13", "two or more output units"),
                                        ("2:13:", "R:N1:N2"), ("2,13,1", "R:N1:N2"), ("", "R:N1:N2")])
def test_primitive_option_refuses_a_short_ratio(tmp_path, capsys, text, says):
    argv = ["build", "--build", str(tmp_path), "--primitive", "mirror_multi", "--w", "1", "--l", "0.5",
            "--ratio", text]
    assert cli.main(argv) == 2
    assert says in capsys.readouterr().err


# NAMES
@pytest.mark.parametrize("name", [
    "mirror_multi_nfet_w10_l2_r2to13to1",
    "mirror_multi_nfet_w10_l2_r2to13to1_rows2",
    "mirror_multi_pfet_w8_l4_r1to12to12",
    "mirror_multi_nfet_w0p42_l0p15_r1to1to1",
    "mirror_multi_pfet_w1_l0p5_r3to2to2to4_f2_rows2_d2_p1",
    "mirror_multi_nfet_w2_l1_r1to1to1to1to1to1to1to1to1to1",
])
def test_name_builds_the_cell_it_names(name):
    cell = cli.from_name(name)
    assert cell.name == name
    assert cell.record["cell"] == name
    assert cell.record["primitive"] == "mirror_multi"


@pytest.mark.parametrize("name", [
    "mirror_multi_nfet_w10_l2_r02to13to1",
    "mirror_multi_nfet_w10_l2_r2to13to01",
    "mirror_multi_nfet_w10_l2_r2to13to1_f1",
    "mirror_multi_nfet_w10_l2_r2to13to1_rows1",
    "mirror_multi_nfet_w10_l2_r2to13to1_d1",
    "mirror_multi_nfet_w10_l2_r2to13to1_p0p5",
    "mirror_multi_nfet_w10p0_l2_r2to13to1",
])
def test_non_canonical_name_is_refused(name):
    with pytest.raises(ParameterError, match="not a canonical cell name"):
        cli.from_name(name)


@pytest.mark.parametrize("name, says", [
    ("mirror_multi_nfet_w2_l1_r1to4", "two or more output units"),
    ("mirror_multi_nfet_w2_l1_r1to1to1to1to1to1to1to1to1to1to1", "at most 9 outputs"),
    ("mirror_multi_nfet_w2_l1_r1to0to1", "ratio output 1 units 0"),
    ("mirror_multi_nfet_w2_l1_r1", "names no primitive"),
    ("mirror_multi_nfet_w2_l1_r1to2to2_rows2_f2", "names no primitive"),
    ("mirror_multis_nfet_w2_l1_r1to2to2", "names no primitive"),
])
def test_wrong_name_is_refused(name, says):
    with pytest.raises(ParameterError, match=says):
        cli.from_name(name)


def test_primitive_option_builds_the_named_cell(tmp_path):
    argv = ["build", "--build", str(tmp_path), "--primitive", "mirror_multi", "--device", "nfet", "--w", "10",
            "--l", "2", "--ratio", "2:13:1", "--rows", "2"]
    assert cli.main(argv) == 0
    name = "mirror_multi_nfet_w10_l2_r2to13to1_rows2"
    for folder, suffix in (("gds", ".gds"), ("spice", ".spice"), ("records", ".json")):
        assert (tmp_path / folder / f"{name}{suffix}").is_file()
    assert (tmp_path / "spice" / f"{name}.spice").read_text() == cli.from_name(name).spice


# CENTROIDS OF THE DRAWN CHANNELS
# (counts, device, fingers, rows)
DRAWN = [
    ((2, 13, 1), "nfet", 1, 1),
    ((13, 2, 1), "nfet", 1, 1),
    ((2, 13, 1), "nfet", 1, 2),
    ((13, 2, 1), "pfet", 2, 2),
    ((1, 12, 12), "pfet", 1, 1),
    ((1, 1, 1), "nfet", 1, 1),
    ((1, 2, 2), "nfet", 3, 1),
    ((3, 1, 4, 2), "pfet", 2, 2),
]


@pytest.mark.parametrize("counts, device, fingers, rows", DRAWN)
def test_centroids_of_the_drawn_channels(tmp_path, counts, device, fingers, rows):
    name = multi_mirror.cell_name(device, 1, 0.5, counts, fingers, rows)
    data, centres, drawn = drawn_centres(tmp_path, name)

    assert sorted(drawn) == sorted(roles(counts)) == sorted(data["centroids"])
    for role, point in drawn.items():
        assert point == pytest.approx(data["centroids"][role], abs=0.001), f"{name}: {role} centroid"
        assert point == pytest.approx(drawn["reference"], abs=0.005), f"{name}: {role} off the reference"
    factor = doubling(counts, rows)
    for role, count in zip(roles(counts), counts):
        assert len(centres[role]) == count * factor * fingers


# DOUBLING
@pytest.mark.parametrize("counts, rows, doubled", [
    ((1, 1, 1), 1, True),
    ((1, 2, 2), 1, False),
    ((2, 1, 2), 1, False),
    ((2, 13, 1), 1, True),
    ((13, 2, 1), 1, True),
    ((1, 12, 12), 1, False),
    ((2, 2, 2), 2, False),
    ((1, 12, 12), 2, True),
    ((2, 13, 1), 2, True),
    ((2, 4, 6, 8), 2, False),
    ((2, 4, 6, 1), 2, True),
])
def test_doubling(counts, rows, doubled):
    data = multi_mirror.build("nfet", 1, 0.5, counts, rows=rows).record
    assert data["doubled"] is doubled
    factor = doubling(counts, rows)
    assert factor == (2 if doubled else 1)
    if doubled:
        assert ":".join(map(str, counts)) in data["doubling"]
        assert ":".join(str(2 * count) for count in counts) in data["doubling"]
    else:
        assert not data["doubling"]
    expected = {role: count * factor for role, count in zip(roles(counts), counts)}
    assert data["units_per_device"] == expected
    for role, count in expected.items():
        assert sum(1 for f in data["fingers"] if f["role"] == role) == count


# NETLISTS
NETLISTS = [
    ("nfet", (2, 13, 1), 1, 1),
    ("nfet", (2, 13, 1), 2, 2),
    ("pfet", (1, 12, 12), 1, 1),
    ("nfet", (1, 1, 1), 1, 3),
    ("pfet", (3, 1, 4, 2), 2, 1),
]


@pytest.mark.parametrize("device, counts, rows, fingers", NETLISTS)
def test_netlist(device, counts, rows, fingers):
    cell = multi_mirror.build(device, 1, 0.5, counts, fingers=fingers, rows=rows)
    spice = cell.spice
    body = BODY[device]
    assert not re.search(r"\b(m|mult)\s*=", spice, re.IGNORECASE)

    outputs = [f"DO{index}" for index in range(1, len(counts))]
    (subckt,) = [line.split() for line in spice.splitlines() if line.lower().startswith(".subckt")]
    assert subckt == [".subckt", cell.name, "DR"] + outputs + ["S", body]

    lines = [line.split() for line in spice.splitlines() if line[:1].upper() == "X"]
    factor = doubling(counts, rows)
    assert len(lines) == sum(counts) * factor * fingers
    assert len({line[0] for line in lines}) == len(lines)
    for _, _, _, _, bulk, model, width, length in lines:
        assert (bulk, model, width, length) == (body, MODELS[device], "W=1", "L=0.5")

    # drain, gate, source of each finger
    expected = [("DR", "DR", "S")] * (counts[0] * factor * fingers)
    for net, count in zip(outputs, counts[1:]):
        expected += [(net, "DR", "S")] * (count * factor * fingers)
    assert sorted(tuple(line[1:4]) for line in lines) == sorted(expected)


# PLACEMENT
PLACED = [((2, 13, 1), 1, 1, 1), ((13, 2, 1), 2, 2, 2), ((1, 12, 12), 1, 1, 3), ((3, 1, 4, 2), 2, 3, 1),
          ((1, 2, 2), 1, 2, 2)]


def row_fingers(data):
    rows = {}
    for finger in data["fingers"]:
        rows.setdefault(finger["row"], []).append(finger)
    return [sorted(fingers, key=lambda f: f["box"][0]) for _, fingers in sorted(rows.items())]


@pytest.mark.parametrize("counts, rows, fingers, dummies", PLACED)
def test_rows_are_symmetric_and_end_in_dummies(counts, rows, fingers, dummies):
    data = multi_mirror.build("nfet", 1, 0.5, counts, fingers=fingers, rows=rows, dummies=dummies).record
    placed = []
    for fingers_in_row in row_fingers(data):
        found = [f["role"] for f in fingers_in_row]
        assert found[:dummies] == found[-dummies:] == ["dummy"] * dummies
        assert "dummy" not in (found[dummies], found[-dummies - 1])
        placed.append([role for role in found if role != "dummy"])
    assert len(placed) == rows
    if rows == 1:
        assert placed[0] == placed[0][::-1]
    else:
        assert placed[1] == placed[0][::-1]


@pytest.mark.parametrize("counts, rows, fingers, dummies", PLACED)
def test_units_share_one_orientation(counts, rows, fingers, dummies):
    data = multi_mirror.build("pfet", 1, 0.5, counts, fingers=fingers, rows=rows, dummies=dummies).record
    by_place = {(f["row"], f["index"]): f for f in data["fingers"]}
    sequences = set()
    for unit in data["units"]:
        members = sorted((by_place[(unit["row"], index)] for index in unit["fingers"]), key=lambda f: f["box"][0])
        assert {f["role"] for f in members} == {unit["role"]}
        sequences.add(tuple(f["orientation"] for f in members))
    assert len(sequences) == 1, f"{data['cell']}: units differ in orientation: {sorted(sequences)}"


def test_outputs_have_their_own_pins():
    cell = multi_mirror.build("nfet", 10, 2, (2, 13, 1), rows=2)
    assert list(cell.record["pins"]) == ["DR", "DO1", "DO2", "S", "VSS"]
    boxes = [tuple(pin["box"]) for pin in cell.record["pins"].values()]
    assert len(set(boxes)) == len(boxes)


# LAYOUT RULE CHECK
@pytest.fixture(scope="module")
def signed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("multi_mirror")
    assert cli.main(["build", "--build", str(folder)] + SIGNED) == 0
    return folder


@pytest.mark.parametrize("cell", SIGNED)
def test_signed_cells_pass_every_statement(signed, cell):
    lines = rules.check_cell(signed / "gds" / f"{cell}.gds", signed / "records" / f"{cell}.json", cell)
    assert [line.statement for line in lines] == list(rules.STATEMENTS)
    failed = [f"{line.statement}: {line.text}" for line in lines if line.verdict != "PASS"]
    assert not failed


def copied(source, tmp_path, cell):
    for folder, suffix in (("gds", ".gds"), ("records", ".json")):
        (tmp_path / folder).mkdir()
        shutil.copy(source / folder / f"{cell}{suffix}", tmp_path / folder / f"{cell}{suffix}")
    return tmp_path / "gds" / f"{cell}.gds", tmp_path / "records" / f"{cell}.json"


@pytest.mark.parametrize("cell", SIGNED)
def test_outputs_bridged_in_met2_fail(signed, tmp_path, cell):
    gds, path = copied(signed, tmp_path, cell)
    pins = record.load(path)["pins"]
    first, second = pins["DO1"]["landing"]["box"], pins["DO2"]["landing"]["box"]
    layout = kdb.Layout()
    layout.read(str(gds))
    x = max(first[0], second[0]) + 0.1
    bridge = kdb.DBox(x, min(first[1], second[1]), x + 0.3, max(first[3], second[3]))
    layout.top_cell().shapes(layout.layer(69, 20)).insert(bridge)
    layout.write(str(gds))
    lines = {line.statement: line for line in rules.check_cell(gds, path, cell)}
    assert lines["channels"].verdict == "FAIL"
    assert "between S and DO1,DO2" in lines["channels"].text or "between DO1,DO2 and S" in lines["channels"].text


@pytest.mark.parametrize("cell", SIGNED)
def test_record_that_denies_its_doubling_fails(signed, tmp_path, cell):
    gds, path = copied(signed, tmp_path, cell)
    data = record.load(path)
    data["doubled"] = not data["doubled"]
    record.save(path, data)
    lines = {line.statement: line for line in rules.check_cell(gds, path, cell)}
    assert lines["centroid"].verdict == "FAIL"
    assert "units for a ratio of " + ":".join(str(n) for n in data["params"]["ratio"]) in lines["centroid"].text


@pytest.mark.parametrize("cell", SIGNED)
def test_fault_patch_is_caught(tmp_path, cell):
    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "drystac", tree / "drystac", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["git", "apply", str(FAULT)], cwd=tree, check=True)
    assert 'letters.find("R")' in (tree / "drystac" / "primitives" / "mirror.py").read_text()
    command = [sys.executable, "-m", "drystac"]
    subprocess.run(command + ["build", cell, "--build", "out"], cwd=tree, check=True, capture_output=True)
    found = subprocess.run(command + ["check", cell, "--build", "out"], cwd=tree, capture_output=True, text=True)
    assert found.returncode == 1
    assert f"{cell} centroid FAIL" in found.stdout
    if cell == FAULT_CELL:
        assert "row 0 is drawn 2R1R12 where its pattern gives 21RR12" in found.stdout
