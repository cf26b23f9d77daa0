import json
import re

import klayout.db as kdb
import pytest

from drystac import cli, pdk
from drystac.devices import ParameterError
from drystac.primitives import res_array

SMALL = dict(w=0.35, l=0.51, resistors=[("RA", 1), ("RB", 1)])
POLY_RES = (66, 13)
GRID = pdk.to_dbu(pdk.GRID_UM)
MODEL = "sky130_fd_pr__res_xhigh_po"


def segments_drawn(resistors):
    """Segments per resistor from the doubling rule rather than from the record."""
    counts = [entry[1] * (entry[2] if len(entry) == 3 else 1) for entry in resistors]
    factor = 2 if sum(n % 2 for n in counts) > 1 else 1
    return [factor * n for n in counts]


# LIMITS
# (inside, outside, words of the message)
LIMITS = [
    (dict(w=0.35), dict(w=0.34), "width"),
    (dict(w=0.69), dict(w=0.7), "width"),
    (dict(w=5.73), dict(w=5.74), "width"),
    (dict(w=1.41), dict(w=1.4), "width"),
    (dict(w=2.85), dict(w="2.85"), "width"),
    (dict(l=0.51), dict(l=0.505), "length"),
    (dict(l=0.515), dict(l=0.512), "length .* grid"),
    (dict(resistors=[("RA", 1), ("RB", 1)]), dict(resistors=[("RA", 0), ("RB", 1)]), "series segments of RA"),
    (dict(resistors=[("RA", 1), ("RB", 1)]), dict(resistors=[("RA", 1), ("RB", -1)]), "series segments of RB"),
    (dict(resistors=[("RA", 1, 1), ("RB", 1)]), dict(resistors=[("RA", 1, 0), ("RB", 1)]), "parallel strings of RA"),
    (dict(resistors=[("RA", 2), ("RB", 1)]), dict(resistors=[("RA", 1.5), ("RB", 1)]), "series segments of RA"),
    (dict(resistors=[("RA", 1), ("RB", 1)]), dict(resistors=[("RA", True), ("RB", 1)]), "series segments of RA"),
    (dict(resistors=[("RA", 1), ("RB", 1)]), dict(resistors=[("RA", 1)]), "at least two"),
    (dict(resistors=[("RA", 1), ("RB", 1)]), dict(resistors=[("RA", 1), ("RB", 1, 1, 1)]), "name, series"),
    (dict(resistors=[("RA", 1), ("RB", 1)]), dict(resistors=[("RA", 1), ("RA", 1)]), "twice"),
    (dict(resistors=[("RA", 1), ("RB", 1)]), dict(resistors=[("ra", 1), ("RB", 1)]), "upper-case"),
    (dict(resistors=[("RA", 1), ("RB", 1)]), dict(resistors=[("RA", 1), ("VSS", 1)]), "body port"),
    (dict(resistors=[("RA", 1), ("RB", 1)]), dict(resistors="RA:1,RB:1"), "list"),
    (dict(resistors=[(f"K{k}", 2) for k in range(26)]), dict(resistors=[(f"K{k}", 2) for k in range(27)]),
     "at most 26"),
    (dict(dummies=1), dict(dummies=0), "dummies"),
    (dict(kit="sky130A"), dict(kit="nokit"), "kit 'nokit'"),
    (dict(pitch=0.36), dict(pitch=0.355), "pitch"),
]


@pytest.mark.parametrize("inside, outside, says", LIMITS)
def test_limit_just_past_is_refused(inside, outside, says):
    assert res_array.build(**dict(SMALL, **inside)).record["cell"]
    with pytest.raises((ParameterError, pdk.KitError), match=says):
        res_array.build(**dict(SMALL, **outside))


# NAMES
@pytest.mark.parametrize("name", [
    "res_array_w0p35_l0p51_RAx1_RBx1",
    "res_array_w1p41_l16p9_R2x2_R3x2_R5x4",
    "res_array_w0p69_l3p2_RAx1_RBx4",
    "res_array_w2p85_l5_RAx2_RBx2x2",
    "res_array_w5p73_l3_RAx1_RBx2_d2",
    "res_array_w0p35_l2_Ax3x2_Bx1_Cx2_p1",
])
def test_name_builds_the_cell_it_names(name):
    cell = cli.from_name(name)
    assert cell.name == name
    assert cell.record["cell"] == name


@pytest.mark.parametrize("name", [
    "res_array_w0p350_l1_RAx1_RBx1",
    "res_array_w0p35_l1_RAx1x1_RBx1",
    "res_array_w0p35_l1_RAx01_RBx1",
    "res_array_w0p35_l1_RAx1_RBx1_d1",
    "res_array_w0p35_l1_RAx1_RBx1_p0p5",
])
def test_non_canonical_name_is_refused(name):
    with pytest.raises(ParameterError, match="not a canonical cell name"):
        cli.from_name(name)


def test_command_line_builds_an_array(tmp_path):
    status = cli.main(["build", "--primitive", "res_array", "--w", "0.69", "--l", "2", "--resistors",
                       "RA:1,RB:2x2", "--build", str(tmp_path)])
    assert status == 0
    assert (tmp_path / "gds" / "res_array_w0p69_l2_RAx1_RBx2x2.gds").is_file()


@pytest.mark.parametrize("text", ["RA=1,RB=2", "RA:1;RB:2", "RA:1,", "ra:1,RB:2", "RA:x,RB:2", "RA:1x,RB:2", ""])
def test_command_line_refuses_a_garbled_list(tmp_path, text, capsys):
    status = cli.main(["build", "--primitive", "res_array", "--w", "0.69", "--l", "2", "--resistors", text,
                       "--build", str(tmp_path)])
    assert status == 2
    assert "resistors are written" in capsys.readouterr().err
    assert not (tmp_path / "gds").exists()


# PLACEMENT
ARRAYS = [
    [("RA", 1), ("RB", 4)],
    [("RB", 4), ("RA", 1)],
    [("R2", 2), ("R3", 2), ("R5", 4)],
    [("R5", 4), ("R3", 2), ("R2", 2)],
    [("A", 3), ("B", 5)],
    [("B", 5), ("A", 3)],
    [("A", 3, 2), ("B", 1), ("C", 2)],
    [("A", 1), ("B", 1)],
    [("A", 2, 3), ("B", 7)],
]
ARRAY_IDS = ["_".join("".join(map(str, entry)) for entry in array) for array in ARRAYS]


def drawn_markers(path):
    """poly.res boxes of the written GDS, in dbu."""
    layout = kdb.Layout()
    layout.read(str(path))
    region = kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*POLY_RES))).merged()
    boxes = []
    for polygon in region.each():
        assert polygon.is_box()
        box = polygon.bbox()
        boxes.append((box.left, box.bottom, box.right, box.top))
    return boxes


@pytest.mark.parametrize("resistors", ARRAYS, ids=ARRAY_IDS)
def test_centroids_of_the_drawn_segments(tmp_path, resistors):
    cell = res_array.build(0.69, 2, resistors)
    cell.write(tmp_path)
    data = json.loads((tmp_path / "records" / f"{cell.name}.json").read_text())
    boxes = drawn_markers(tmp_path / "gds" / f"{cell.name}.gds")
    claimed = {tuple(pdk.to_dbu(v) for v in entry["box"]): entry["resistor"] for entry in data["segments"]}
    assert sorted(boxes) == sorted(claimed)
    centre = ((min(b[0] for b in boxes) + max(b[2] for b in boxes)) / 2,
              (min(b[1] for b in boxes) + max(b[3] for b in boxes)) / 2)
    for entry, count in zip(resistors, segments_drawn(resistors)):
        mine = [box for box in boxes if claimed[box] == entry[0]]
        assert len(mine) == count
        x = sum((b[0] + b[2]) / 2 for b in mine) / len(mine)
        y = sum((b[1] + b[3]) / 2 for b in mine) / len(mine)
        assert abs(x - centre[0]) <= GRID and abs(y - centre[1]) <= GRID
        assert data["centroids"][entry[0]] == pytest.approx([x / 1000, y / 1000], abs=1e-6)


@pytest.mark.parametrize("resistors", ARRAYS, ids=ARRAY_IDS)
@pytest.mark.parametrize("dummies", [1, 2])
def test_row_is_a_palindrome_between_dummies(resistors, dummies):
    pattern = res_array.build(0.35, 1, resistors, dummies=dummies).record["pattern"]
    assert pattern == pattern[::-1]
    assert pattern[:dummies] == pattern[-dummies:] == "d" * dummies
    assert "d" not in pattern[dummies:-dummies]


@pytest.mark.parametrize("resistors, doubled", [
    ([("A", 1), ("B", 1)], True),
    ([("A", 3), ("B", 5)], True),
    ([("A", 1), ("B", 4)], False),
    ([("A", 3, 2), ("B", 1), ("C", 2)], False),
    ([("A", 3, 3), ("B", 1)], True),
])
def test_doubling(resistors, doubled):
    data = res_array.build(0.35, 1, resistors).record
    assert data["doubled"] is doubled
    assert bool(data["doubling"]) is doubled
    assert [r["segments"] for r in data["resistors"]] == segments_drawn(resistors)
    assert [r["parallel"] for r in data["resistors"]] == [e[2] if len(e) == 3 else 1 for e in resistors]


# STRAPS AND NETLIST
@pytest.mark.parametrize("resistors", ARRAYS, ids=ARRAY_IDS)
def test_every_head_has_the_same_strap(resistors):
    data = res_array.build(1.41, 3, resistors).record
    straps = data["straps"]
    assert len(straps) == 2 * len(data["segments"])
    assert {strap["length_um"] for strap in straps} == {data["strap_um"]}
    assert {strap["vias"] for strap in straps} == {1}
    assert len({round(s["box"][2] - s["box"][0], 3) for s in straps}) == 1


def resistance_paths(lines, name):
    """Segments of each string of a resistor, followed from A to B through the netlist."""
    devices = [line.split() for line in lines if line.startswith(f"X{name}_")]
    edges = {}
    for words in devices:
        edges.setdefault(words[1], []).append(words[2])
    paths = []
    for start in edges.get(f"{name}_A", []):
        path, node = [start], start
        while node != f"{name}_B":
            node = edges[node][0]
            path.append(node)
        paths.append(path)
    return paths


@pytest.mark.parametrize("resistors", ARRAYS, ids=ARRAY_IDS)
def test_netlist(resistors):
    cell = res_array.build(1.41, 3.5, resistors)
    lines = cell.spice.splitlines()
    names = [entry[0] for entry in resistors]
    assert lines[1] == f".subckt {cell.name} {' '.join(f'{n}_A {n}_B' for n in names)} VSS"
    devices = [line for line in lines if line.startswith("X")]
    assert len(devices) == len(cell.record["segments"])
    for line in devices:
        assert re.fullmatch(rf"X\w+ \w+ \w+ VSS {MODEL}_1p41 L=3\.5", line), line
        assert " m=" not in line.lower() and "mult" not in line.lower()
    factor = 2 if sum((e[1] * (e[2] if len(e) == 3 else 1)) % 2 for e in resistors) > 1 else 1
    for entry in resistors:
        series, parallel = entry[1] * factor, entry[2] if len(entry) == 3 else 1
        paths = resistance_paths(lines, entry[0])
        assert len(paths) == parallel
        assert all(len(path) == series for path in paths)
    dummies = sum(1 for entry in cell.record["segments"] if entry["resistor"] == "dummy")
    assert sum(1 for line in devices if line.split()[1:4] == ["VSS", "VSS", "VSS"]) == dummies


def test_cell_writes_three_files(tmp_path):
    written = res_array.build(**SMALL).write(tmp_path)
    assert sorted(path.suffix for path in written) == [".gds", ".json", ".spice"]
    assert all(path.is_file() for path in written)
