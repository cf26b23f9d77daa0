import json
import re

import klayout.db as kdb
import pytest

from drystac import cli, pdk
from drystac.devices import ParameterError
from drystac.primitives import mim_array

SMALL = dict(w=2, l=2, capacitors=[("C1", 1), ("C2", 1)])
CAPM = (89, 44)
GRID = pdk.to_dbu(pdk.GRID_UM)
MODEL = "sky130_fd_pr__cap_mim_m3_1"


def counts_drawn(capacitors):
    """Units per capacitor from the doubling rule rather than from the record."""
    counts = [n for _, n in capacitors]
    factor = 2 if sum(n % 2 for n in counts) > 1 else 1
    return [factor * n for n in counts]


# LIMITS
# (inside, outside, words of the message)
LIMITS = [
    (dict(w=2), dict(w=1.995), "width"),
    (dict(l=2), dict(l=1.995), "length"),
    (dict(w=30), dict(w=30.005), "width .* maximum"),
    (dict(l=30), dict(l=30.005), "length .* maximum"),
    (dict(w=2.005), dict(w=2.003), "width .* grid"),
    (dict(l=2.005), dict(l=2.002), "length .* grid"),
    (dict(w=2), dict(w="2"), "width"),
    (dict(capacitors=[("C1", 1), ("C2", 1)]), dict(capacitors=[("C1", 0), ("C2", 1)]), "units of C1"),
    (dict(capacitors=[("C1", 1), ("C2", 1)]), dict(capacitors=[("C1", 1), ("C2", 0)]), "units of C2"),
    (dict(capacitors=[("C1", 1), ("C2", 1)]), dict(capacitors=[("C1", 1), ("C2", -2)]), "units of C2"),
    (dict(capacitors=[("C1", 2), ("C2", 1)]), dict(capacitors=[("C1", 1.5), ("C2", 1)]), "units of C1"),
    (dict(capacitors=[("C1", 1), ("C2", 1)]), dict(capacitors=[("C1", True), ("C2", 1)]), "units of C1"),
    (dict(capacitors=[("C1", 1), ("C2", 1)]), dict(capacitors=[("C1", 1)]), "at least two"),
    (dict(capacitors=[("C1", 1), ("C2", 1)]), dict(capacitors=[]), "at least two"),
    (dict(capacitors=[("C1", 1), ("C2", 1)]), dict(capacitors="C1:1,C2:1"), "list"),
    (dict(capacitors=[("C1", 1), ("C2", 1)]), dict(capacitors=[("C1", 1), ("C2",)]), "name, units"),
    (dict(capacitors=[("C1", 1), ("C2", 1)]), dict(capacitors=[("C1", 1), ("C1", 1)]), "twice"),
    (dict(capacitors=[("C1", 1), ("C2", 1)]), dict(capacitors=[("c1", 1), ("C2", 1)]), "upper-case"),
    (dict(capacitors=[("C1", 1), ("C2", 1)]), dict(capacitors=[("1C", 1), ("C2", 1)]), "upper-case"),
    (dict(capacitors=[("C1", 1), ("C2", 1)]), dict(capacitors=[("BOT", 1), ("C2", 1)]), "port"),
    (dict(capacitors=[("C1", 1), ("C2", 1)]), dict(capacitors=[("C1", 1), ("VSS", 1)]), "port"),
    (dict(capacitors=[(f"K{k}", 2) for k in range(26)]), dict(capacitors=[(f"K{k}", 2) for k in range(27)]),
     "at most 26"),
    (dict(kit="sky130A"), dict(kit="nokit"), "kit 'nokit'"),
    (dict(pitch=0.36), dict(pitch=0.355), "pitch"),
]


@pytest.mark.parametrize("inside, outside, says", LIMITS)
def test_limit_just_past_is_refused(inside, outside, says):
    assert mim_array.build(**dict(SMALL, **inside)).record["cell"]
    with pytest.raises((ParameterError, pdk.KitError), match=says):
        mim_array.build(**dict(SMALL, **outside))


# NAMES
@pytest.mark.parametrize("name", [
    "mim_array_w2_l2_C1x1_C2x1",
    "mim_array_w4p2_l4p2_C1x1_C4x2",
    "mim_array_w6_l6_BASEx20_B0x1_B1x2_B2x4_B3x8",
    "mim_array_w2_l3p5_Ax3_Bx5_p1",
    "mim_array_w2p5_l2_X1x2_X2x1_X3x4",
])
def test_name_builds_the_cell_it_names(name):
    cell = cli.from_name(name)
    assert cell.name == name
    assert cell.record["cell"] == name


@pytest.mark.parametrize("name", [
    "mim_array_w2p0_l2_C1x1_C2x1",
    "mim_array_w2_l2_C1x01_C2x1",
    "mim_array_w2_l2_C1x1_C2x1_p0p5",
])
def test_non_canonical_name_is_refused(name):
    with pytest.raises(ParameterError, match="not a canonical cell name"):
        cli.from_name(name)


@pytest.mark.parametrize("name", [
    "mim_array_w2_l2_C1x1",
    "mim_array_w2_l2",
    "mim_array_w2_l2_c1x1_c2x1",
    "mim_w2_l2_C1x1_C2x1",
])
def test_wrong_name_is_refused(name):
    with pytest.raises(ParameterError, match="names no primitive|at least two"):
        cli.from_name(name)


def test_command_line_builds_an_array(tmp_path):
    status = cli.main(["build", "--primitive", "mim_array", "--w", "2", "--l", "2", "--capacitors", "C1:1,C4:2",
                       "--build", str(tmp_path)])
    assert status == 0
    assert (tmp_path / "gds" / "mim_array_w2_l2_C1x1_C4x2.gds").is_file()


@pytest.mark.parametrize("text", ["C1=1,C4=2", "C1:1;C4:2", "C1:1,", "c1:1,C4:2", "C1:x,C4:2", ""])
def test_command_line_refuses_a_garbled_list(tmp_path, text, capsys):
    status = cli.main(["build", "--primitive", "mim_array", "--w", "2", "--l", "2", "--capacitors", text,
                       "--build", str(tmp_path)])
    assert status == 2
    assert "capacitors are written" in capsys.readouterr().err
    assert not (tmp_path / "gds").exists()


# PLACEMENT
ARRAYS = [
    [("C1", 1), ("C4", 2)],
    [("C4", 2), ("C1", 1)],
    [("A", 3), ("B", 5)],
    [("B", 5), ("A", 3)],
    [("C1", 1), ("C2", 3)],
    [("BASE", 20), ("B0", 1), ("B1", 2), ("B2", 4), ("B3", 8)],
    [("B3", 8), ("B2", 4), ("B1", 2), ("B0", 1), ("BASE", 20)],
    [("A", 2), ("B", 7), ("C", 4)],
    [("A", 1), ("B", 1)],
]
ARRAY_IDS = ["_".join(f"{c}{n}" for c, n in caps) for caps in ARRAYS]


def drawn_units(path):
    """capm boxes of the written GDS, in dbu."""
    layout = kdb.Layout()
    layout.read(str(path))
    region = kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*CAPM))).merged()
    boxes = []
    for polygon in region.each():
        assert polygon.is_box()
        box = polygon.bbox()
        boxes.append((box.left, box.bottom, box.right, box.top))
    return boxes


@pytest.mark.parametrize("capacitors", ARRAYS, ids=ARRAY_IDS)
def test_centroids_of_the_drawn_units(tmp_path, capacitors):
    cell = mim_array.build(2, 2.5, capacitors)
    cell.write(tmp_path)
    data = json.loads((tmp_path / "records" / f"{cell.name}.json").read_text())
    boxes = drawn_units(tmp_path / "gds" / f"{cell.name}.gds")
    claimed = {tuple(pdk.to_dbu(v) for v in unit["box"]): unit["capacitor"] for unit in data["mim_units"]}
    assert sorted(boxes) == sorted(claimed)
    centre = ((min(b[0] for b in boxes) + max(b[2] for b in boxes)) / 2,
              (min(b[1] for b in boxes) + max(b[3] for b in boxes)) / 2)
    for (name, _), units in zip(capacitors, counts_drawn(capacitors)):
        mine = [box for box in boxes if claimed[box] == name]
        assert len(mine) == units
        x = sum((b[0] + b[2]) / 2 for b in mine) / len(mine)
        y = sum((b[1] + b[3]) / 2 for b in mine) / len(mine)
        assert abs(x - centre[0]) <= GRID and abs(y - centre[1]) <= GRID
        assert data["centroids"][name] == pytest.approx([x / 1000, y / 1000], abs=1e-6)


@pytest.mark.parametrize("capacitors", ARRAYS, ids=ARRAY_IDS)
def test_grid_is_point_symmetric_inside_a_ring_of_dummies(capacitors):
    rows = mim_array.build(2, 2, capacitors).record["pattern"].split("/")
    assert len({len(row) for row in rows}) == 1
    assert set(rows[0]) == set(rows[-1]) == {"d"}
    assert all(row[0] == row[-1] == "d" for row in rows)
    flat = "".join(rows)
    assert flat == flat[::-1]


@pytest.mark.parametrize("capacitors, doubled", [
    ([("C1", 1), ("C2", 1)], True),
    ([("C1", 1), ("C2", 3)], True),
    ([("A", 3), ("B", 5)], True),
    ([("C1", 1), ("C4", 2)], False),
    ([("A", 2), ("B", 7), ("C", 4)], False),
    ([("A", 2), ("B", 7), ("C", 5)], True),
    ([("A", 2), ("B", 4)], False),
])
def test_doubling(capacitors, doubled):
    data = mim_array.build(2, 2, capacitors).record
    assert data["doubled"] is doubled
    assert bool(data["doubling"]) is doubled
    assert [c["units"] for c in data["capacitors"]] == counts_drawn(capacitors)
    assert data["params"]["capacitors"] == [list(c) for c in capacitors]


def test_inner_grid_keeps_few_spare_slots():
    assert mim_array.grid_shape(35) == (5, 7)
    assert mim_array.grid_shape(3) == (1, 3)
    assert mim_array.grid_shape(4) == (2, 2)
    rows, cols = mim_array.grid_shape(13)
    assert rows % 2 and cols % 2 and rows * cols >= 13


# ROUTES AND NETLIST
@pytest.mark.parametrize("capacitors", ARRAYS, ids=ARRAY_IDS)
def test_every_unit_has_the_same_route(capacitors):
    data = mim_array.build(3, 2, capacitors).record
    assert {unit["route_um"] for unit in data["mim_units"]} == {data["route_um"]}
    assert {unit["route_vias"] for unit in data["mim_units"]} == {1}


@pytest.mark.parametrize("capacitors", ARRAYS, ids=ARRAY_IDS)
def test_netlist(capacitors):
    cell = mim_array.build(2.5, 3, capacitors)
    lines = cell.spice.splitlines()
    names = [name for name, _ in capacitors]
    assert lines[1] == f".subckt {cell.name} {' '.join(names)} BOT VSS"
    devices = [line for line in lines if line.startswith("X")]
    units = {unit["capacitor"] for unit in cell.record["mim_units"]}
    assert len(devices) == len(cell.record["mim_units"])
    for line in devices:
        assert re.fullmatch(rf"X\w+ (\w+) BOT {MODEL} W=2\.5 L=3", line), line
        assert " m=" not in line.lower() and "mult" not in line.lower()
    for (name, _), units_drawn in zip(capacitors, counts_drawn(capacitors)):
        assert sum(1 for line in devices if line.split()[1] == name) == units_drawn
    dummies = sum(1 for unit in cell.record["mim_units"] if unit["capacitor"] == "dummy")
    assert sum(1 for line in devices if line.split()[1] == "BOT") == dummies
    assert units == set(names) | {"dummy"}


def test_cell_writes_three_files(tmp_path):
    cell = mim_array.build(**SMALL)
    written = cell.write(tmp_path)
    assert sorted(path.suffix for path in written) == [".gds", ".json", ".spice"]
    assert all(path.is_file() for path in written)
