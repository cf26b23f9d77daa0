import re

import klayout.db as kdb
import pytest

from drystac import cli, pdk
from drystac.devices import ParameterError
from drystac.primitives import shielded_route
from conftest import listed_cells

STRAIGHT = dict(layer="met2", w=0.3, s=0.3, points=[(0, 0), (50, 0)])
BENT = dict(layer="met3", w=0.4, s=0.4, points=[(0, 0), (20, 0), (20, 10), (40, 10)])
CUTS = {"via": (68, 44), "via2": (69, 44), "via3": (70, 44), "via4": (71, 44)}


# LIMITS
# (inside, outside, words of the message)
LIMITS = [
    (dict(w=0.14), dict(w=0.13), "signal width"),
    (dict(s=0.14), dict(s=0.135), "shield spacing"),
    (dict(layer="met3", w=0.3, s=0.3), dict(layer="met3", w=0.3, s=0.29), "shield spacing"),
    (dict(layer="met3", w=0.3, s=0.3), dict(layer="met3", w=0.28, s=0.3), "signal width"),
    (dict(w=0.31), dict(w=0.305), "odd number of grid steps"),
    (dict(shield=0.37), dict(shield=0.365), "shield width"),
    (dict(pitch=0.82), dict(pitch=0.815), "via pitch"),
    (dict(layer="met4", shield=1.42, pitch=3.22), dict(layer="met4", shield=1.415, pitch=3.22), "shield width"),
    (dict(layer="met4", pitch=3.22), dict(layer="met4", pitch=3.215), "via pitch"),
    (dict(layer="met2"), dict(layer="met1"), "no metal layer below"),
    (dict(layer="met4", shield=1.42, pitch=3.22), dict(layer="met5", shield=1.42, pitch=3.22), "no metal layer above"),
    (dict(layer="met2"), dict(layer="poly"), "not a metal layer"),
    (dict(points=[(0, 0), (1.57, 0)], w=0.14, s=0.14), dict(points=[(0, 0), (1.565, 0)], w=0.14, s=0.14),
     "shorter than the route's width"),
    (dict(points=[(0, 0), (1.57, 0), (1.57, 1.57)], w=0.14, s=0.14),
     dict(points=[(0, 0), (1.57, 0), (1.57, 1.565)], w=0.14, s=0.14), "shorter than the route's width"),
    (dict(points=[(0, 0), (5, 0)]), dict(points=[(0, 0), (5, 1)]), "diagonal"),
    (dict(points=[(0, 0), (5, 0)]), dict(points=[(0, 0), (0, 0)]), "empty"),
    (dict(points=[(0, 0), (5, 0)]), dict(points=[(0, 0)]), "at least two points"),
    (dict(points=[(0, 0), (5, 0)]), dict(points=[]), "at least two points"),
    (dict(points=[(0, 0), (5, 0), (5, 5)]), dict(points=[(0, 0), (5, 0), (10, 0)]), "turn by 90 degrees"),
    (dict(points=[(0, 0), (5, 0), (5, 5)]), dict(points=[(0, 0), (5, 0), (2, 0)]), "turn by 90 degrees"),
    (dict(points=[(0, 0), (5, 0)]), dict(points=[(0, 0), (5.002, 0)]), "grid"),
    (dict(points=[(0, 0), (5, 0)]), dict(points=[(0, 0), ("5", 0)]), "path point"),
    (dict(points=[(0, 0), (5, 0)]), dict(points="e5"), "list of at least two points"),
    (dict(kit="sky130A"), dict(kit="nokit"), "kit 'nokit'"),
    (dict(w=2, points=[(0, 0), (8, 0)]), dict(w=2, points=[(0, 0), (7.99, 0)]), "resistor marker"),
    (dict(w=2, points=[(0, 0), (4, 0), (4, 8)]), dict(w=2, points=[(0, 0), (4, 0), (4, 7.99)]), "resistor marker"),
    (dict(w=2, points=[(0, 0), (8, 0), (8, 4)]), dict(w=2, points=[(0, 0), (7.99, 0), (7.99, 4)]), "resistor marker"),
]


@pytest.mark.parametrize("inside, outside, says", LIMITS)
def test_limit_just_past_is_refused(inside, outside, says):
    assert shielded_route.build(**dict(STRAIGHT, **inside)).record["cell"]
    with pytest.raises((ParameterError, pdk.KitError), match=says):
        shielded_route.build(**dict(STRAIGHT, **outside))


# NAMES
@pytest.mark.parametrize("name", [
    "shielded_route_met2_w0p3_s0p3_e50",
    "shielded_route_met3_w0p4_s0p4_e20_n10_e20",
    "shielded_route_met2_w0p14_s0p14_e1p57",
    "shielded_route_met4_w0p4_s0p4_n10_e10",
    "shielded_route_met2_w0p3_s0p3_h0p5_v2_e10_n10_w10",
    "shielded_route_met3_w0p3_s0p3_s10_w5",
])
def test_name_builds_the_cell_it_names(name):
    cell = cli.from_name(name)
    assert cell.name == name
    assert cell.record["cell"] == name


@pytest.mark.parametrize("name", [
    "shielded_route_met2_w0p30_s0p3_e50",
    "shielded_route_met2_w0p3_s0p3_h0p37_e50",
    "shielded_route_met2_w0p3_s0p3_v1_e50",
    "shielded_route_met4_w0p4_s0p4_v3p22_n10_e10",
    "shielded_route_met2_w0p3_s0p3_e25_e25",
])
def test_non_canonical_name_is_refused(name):
    with pytest.raises(ParameterError, match="not a canonical cell name|turn by 90 degrees"):
        cli.from_name(name)


def test_points_follow_the_moves():
    assert shielded_route.points_of("_e20_n10_w5_s2p5") == [(0, 0), (20, 0), (20, 10), (15, 10), (15, 7.5)]


# GEOMETRY
def layer_region(path, key):
    layout = kdb.Layout()
    layout.read(str(path))
    return kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*pdk.LAYERS[key]))).merged()


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("routes")
    cells = {key: shielded_route.build(**spec) for key, spec in (("straight", STRAIGHT), ("bent", BENT))}
    for cell in cells.values():
        cell.write(folder)
    return {key: folder / "gds" / f"{cell.name}.gds" for key, cell in cells.items()}, cells


@pytest.mark.parametrize("key, spec", [("straight", STRAIGHT), ("bent", BENT)])
def test_shield_wires_keep_their_spacing_round_every_bend(drawn, key, spec):
    paths, _ = drawn
    signal = shielded_route.path_region(spec["points"], spec["w"])
    gap = pdk.to_dbu(spec["s"])
    wire = pdk.to_dbu(shielded_route.shield_minimum(spec["layer"]))
    metal = layer_region(paths[key], spec["layer"])
    assert (metal & signal.sized(gap - 5, gap - 5, 2) - signal).is_empty()
    caps = shielded_route.end_caps(spec["points"], 10 ** 6)
    wanted = signal.sized(gap + wire, gap + wire, 2) - signal.sized(gap, gap, 2) - caps
    assert (wanted - metal).is_empty()
    below, above = shielded_route.neighbours(spec["layer"])
    for plane in (below, above):
        assert (signal.sized(gap + wire, gap + wire, 2) - caps - layer_region(paths[key], plane)).is_empty()


@pytest.mark.parametrize("key, spec", [("straight", STRAIGHT), ("bent", BENT)])
def test_via_rows_have_no_gap_over_the_pitch(drawn, key, spec):
    paths, cells = drawn
    pitch = pdk.to_dbu(cells[key].record["route"]["via_pitch_um"])
    below, _ = shielded_route.neighbours(spec["layer"])
    for metal in (below, spec["layer"]):
        name = shielded_route.CUTS[metal].name
        layout = kdb.Layout()
        layout.read(str(paths[key]))
        vias = kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*CUTS[name]))).merged()
        half = pitch // 2 + 1
        reach = kdb.Region([kdb.Box(b.center().x - half, b.center().y - half, b.center().x + half,
                                    b.center().y + half) for b in (p.bbox() for p in vias.each())])
        for side in (1, -1):
            offset = pdk.to_dbu(spec["w"]) // 2 + pdk.to_dbu(spec["s"]) + \
                pdk.to_dbu(shielded_route.shield_minimum(spec["layer"])) // 2
            line = shielded_route.offset_line(spec["points"], side * offset)
            margin = pdk.to_dbu(max(shielded_route.CUTS[metal].below, shielded_route.CUTS[metal].above)) + \
                pdk.to_dbu(shielded_route.CUTS[metal].size) // 2
            centre = kdb.Region(kdb.Path([kdb.Point(x, y) for x, y in line], 2).polygon())
            centre -= shielded_route.end_caps(spec["points"], 10 ** 6)
            ends = kdb.Region()
            for x, y in (line[0], line[-1]):
                ends.insert(kdb.Box(x - margin, y - margin, x + margin, y + margin))
            assert (centre - ends - reach).is_empty(), f"{name} row on side {side} has a gap over {pitch} nm"


def test_record_and_netlist(drawn):
    _, cells = drawn
    cell = cells["bent"]
    route = cell.record["route"]
    assert route["length_um"] == 50
    assert (route["below"], route["above"]) == ("met2", "met4")
    assert set(route["vias"]) == {"via2", "via3"}
    assert cell.spice.splitlines()[1] == f".subckt {cell.name} A B SH"
    assert not [line for line in cell.spice.splitlines() if line.startswith("X")]
    assert set(cell.record["pins"]) == {"A", "B", "SH"}


@pytest.mark.parametrize("spec", [STRAIGHT, BENT, dict(layer="met2", w=0.3, s=0.3, points=[(0, 0), (0, -5), (5, -5)])])
def test_every_pin_lies_on_its_metal(spec):
    cell = shielded_route.build(**spec)
    metal = cell.canvas.region(spec["layer"])
    for net, pin in cell.record["pins"].items():
        box = kdb.Box(*(pdk.to_dbu(v) for v in pin["box"]))
        assert (kdb.Region(box) - metal).is_empty(), f"pin {net} leaves its metal"


# THE KIT'S METAL RESISTOR FROM A TO B
# The metal-resistor marker of each signal layer, as the kit's KLayout layer properties give it
MARKERS = {"met2": (69, 13), "met3": (70, 13), "met4": (71, 13)}
RESISTOR = re.compile(r"^(R\S*)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__res_generic_m\d)\s+[wW]=(\S+)\s+[lL]=(\S+)\s*$")


def route_cells():
    return [name for name in listed_cells() if name.startswith("shielded_route_")]


def test_the_library_lists_three_routes():
    assert len(route_cells()) == 3


@pytest.mark.parametrize("name", route_cells())
def test_route_netlist_holds_one_kit_resistor_from_a_to_b_as_drawn(name, tmp_path):
    cell = cli.from_name(name)
    cell.write(tmp_path)
    layer = cell.record["params"]["layer"]
    lines = [line for line in cell.spice.splitlines()[2:-1] if line.strip()]
    assert len(lines) == 1, f"{name}: the netlist holds {len(lines)} lines between .subckt and .ends, not one"
    found = RESISTOR.match(lines[0])
    assert found, f"{name}: {lines[0]!r} is no kit metal resistor"
    _, first, second, model, w, l = found.groups()
    assert {first, second} == {"A", "B"}
    assert model == f"sky130_fd_pr__res_generic_m{layer[-1]}"

    # the marker: one box on the signal's layer, across the signal's whole width, w and l as the netlist says
    layout = kdb.Layout()
    layout.read(str(tmp_path / "gds" / f"{name}.gds"))
    marker = kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*MARKERS[layer]))).merged()
    assert marker.count() == 1 and marker.is_box(), f"{name}: the marker is {marker.count()} shapes, not one box"
    box = marker.bbox()
    signal = shielded_route.path_region(cell.record["params"]["points"], cell.record["params"]["w_um"])
    assert (marker - signal).is_empty(), f"{name}: the marker leaves the signal"
    width = pdk.to_dbu(float(w))
    assert width == pdk.to_dbu(cell.record["params"]["w_um"])
    assert sorted((box.width(), box.height())) == sorted((width, pdk.to_dbu(float(l))))
    # across the whole width: the signal is cut in two, each end on one side
    pieces = (signal - marker).merged()
    assert pieces.count() == 2, f"{name}: the marker leaves the signal in {pieces.count()} pieces, not two"
    ends = [pdk.to_dbu(v) for v in cell.record["params"]["points"][0] + cell.record["params"]["points"][-1]]
    for x, y in (ends[:2], ends[2:]):
        assert pieces.interacting(kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))).count() == 1


@pytest.mark.parametrize("points, leg", [
    ([(0, 0), (10, 0), (10, 20)], 1),
    ([(0, 0), (0, 20), (10, 20)], 0),
    ([(0, 0), (10, 0), (10, 10)], 0),
    ([(0, 0), (10, 0), (10, -10), (20, -10)], 0),
])
def test_marker_lies_mid_way_on_the_longest_step_the_first_of_equal_ones(points, leg):
    box = kdb.Box(*shielded_route.marker_box(points, 0.3))
    (x1, y1), (x2, y2) = points[leg], points[leg + 1]
    middle = kdb.Point(pdk.to_dbu((x1 + x2) / 2), pdk.to_dbu((y1 + y2) / 2))
    assert box.center() == middle
    assert sorted((box.width(), box.height())) == [300, 600]
