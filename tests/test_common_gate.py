import json
import re
import shutil

import klayout.db as kdb
import pytest

from mirror_cases import SHAPE_LIMITS, drawn_centres
from drystac import cli, pdk, record
from drystac.checks import layout_rules as rules
from drystac.devices import ParameterError
from drystac.primitives import common_gate, mirror_simple

SMALL = dict(device="nfet", w=0.42, l=0.15, ratio=(1, 1))
MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
BODY = {"nfet": "VSS", "pfet": "VDD"}
SIGNED = ["common_gate_nfet_w9_l1_r4to4", "common_gate_pfet_w9_l2_r10to10_rows2",
          "common_gate_nfet_w0p42_l0p15_r1to1"]


def doubling(ratio, rows):
    """Factor on the ratio's units, from the doubling rule rather than from the record."""
    first, second = ratio
    if rows == 1:
        return 2 if first % 2 and second % 2 else 1
    return 2 if first % 2 or second % 2 else 1


def region(layout, key):
    return kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*pdk.LAYERS[key]))).merged()


def read(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout


# LIMITS
# (inside, outside, words of the message)
LIMITS = [
    (dict(ratio=(1, 1)), dict(ratio=(0, 1)), "ratio A units"),
    (dict(ratio=(1, 1)), dict(ratio=(1, 0)), "ratio B units"),
    (dict(ratio=(1, 2)), dict(ratio=(-1, 2)), "ratio A units"),
    (dict(ratio=(2, 1)), dict(ratio=(2, -1)), "ratio B units"),
    (dict(ratio=(1, 2)), dict(ratio=(1.5, 2)), "ratio A units"),
    (dict(ratio=(1, 2)), dict(ratio=(1, "2")), "ratio B units"),
    (dict(ratio=(1, 2)), dict(ratio=(True, 2)), "ratio A units"),
    (dict(ratio=(2, 1)), dict(ratio=(2, True)), "ratio B units"),
    (dict(ratio=(1, 2)), dict(ratio=(1, 2, 3)), "ratio"),
    (dict(ratio=(1, 2)), dict(ratio=(1,)), "ratio"),
    (dict(ratio=[1, 2]), dict(ratio=3), "ratio"),
    (dict(ratio=(1, 2)), dict(ratio="1:2"), "ratio"),
] + SHAPE_LIMITS


@pytest.mark.parametrize("inside, outside, says", LIMITS)
def test_limit_just_past_is_refused(inside, outside, says):
    assert common_gate.build(**dict(SMALL, **inside)).record["cell"]
    with pytest.raises((ParameterError, pdk.KitError), match=says):
        common_gate.build(**dict(SMALL, **outside))


def test_rows_must_be_a_whole_number():
    with pytest.raises(ParameterError, match="rows"):
        common_gate.build(**dict(SMALL, rows=2.0))


# NAMES
@pytest.mark.parametrize("name", SIGNED + [
    "common_gate_pfet_w9_l2_r10to10",
    "common_gate_pfet_w0p42_l0p15_r3to5_f3",
    "common_gate_nfet_w1_l0p5_r2to3_rows2_d2",
    "common_gate_nfet_w2_l1_r4to1_f2_rows2_d3_p1",
    "common_gate_nfet_w0p42_l0p15_r1to1_p0p36",
])
def test_name_builds_the_cell_it_names(name):
    cell = cli.from_name(name)
    assert cell.name == name
    assert cell.record["cell"] == name
    assert cell.record["primitive"] == "common_gate"


@pytest.mark.parametrize("name", [
    "common_gate_nfet_w2_l1_r1to4_f1",
    "common_gate_nfet_w2_l1_r01to4",
    "common_gate_nfet_w2_l1_r1to04",
    "common_gate_nfet_w2_l1_r1to4_rows1",
    "common_gate_nfet_w2_l1_r1to4_d1",
    "common_gate_nfet_w2_l1_r1to4_p0p5",
    "common_gate_nfet_w2p0_l1_r1to4",
    "common_gate_pfet_w1_l0p50_r2to3_f2_rows2",
])
def test_non_canonical_name_is_refused(name):
    with pytest.raises(ParameterError, match="not a canonical cell name"):
        cli.from_name(name)


@pytest.mark.parametrize("name", [
    "common_gate_w2_l1_r1to4",
    "commongate_nfet_w2_l1_r1to4",
    "common_gate_nfet_w2_l1_r1to4_rows2_f2",
    "common_gate_nfet_w2_l1_f4",
])
def test_wrong_name_is_refused(name):
    with pytest.raises(ParameterError, match="names no primitive|unknown device"):
        cli.from_name(name)


def test_primitive_option_builds_the_named_cell(tmp_path):
    argv = ["build", "--build", str(tmp_path), "--primitive", "common_gate", "--device", "pfet", "--w", "9",
            "--l", "2", "--ratio", "10:10", "--rows", "2"]
    assert cli.main(argv) == 0
    name = "common_gate_pfet_w9_l2_r10to10_rows2"
    for folder, suffix in (("gds", ".gds"), ("spice", ".spice"), ("records", ".json")):
        assert (tmp_path / folder / f"{name}{suffix}").is_file()
    assert (tmp_path / "spice" / f"{name}.spice").read_text() == cli.from_name(name).spice


# DOUBLING
@pytest.mark.parametrize("ratio, rows, doubled", [
    ((1, 1), 1, True),
    ((1, 3), 1, True),
    ((3, 5), 1, True),
    ((2, 3), 1, False),
    ((3, 2), 1, False),
    ((4, 4), 1, False),
    ((1, 4), 2, True),
    ((2, 3), 2, True),
    ((10, 10), 2, False),
    ((4, 2), 2, False),
])
def test_doubling(ratio, rows, doubled):
    data = common_gate.build("nfet", 1, 0.5, ratio, rows=rows).record
    assert data["doubled"] is doubled
    if doubled:
        assert f"{ratio[0]}:{ratio[1]}" in data["doubling"]
    else:
        assert not data["doubling"]
    factor = doubling(ratio, rows)
    assert factor == (2 if doubled else 1)
    expected = {"reference": ratio[0] * factor, "output": ratio[1] * factor}
    assert data["units_per_device"] == expected
    for role, count in expected.items():
        assert sum(1 for f in data["fingers"] if f["role"] == role) == count


# CENTROIDS OF THE DRAWN CHANNELS
DRAWN = [((2, 3), "nfet", 1, 1), ((3, 2), "nfet", 1, 1), ((2, 3), "pfet", 2, 2), ((3, 2), "pfet", 2, 2),
         ((2, 3), "nfet", 3, 2), ((3, 2), "pfet", 1, 2), ((4, 4), "nfet", 1, 1), ((1, 1), "nfet", 1, 1)]


@pytest.mark.parametrize("ratio, device, fingers, rows", DRAWN)
def test_centroids_of_the_drawn_channels(tmp_path, ratio, device, fingers, rows):
    name = common_gate.cell_name(device, 1, 0.5, ratio, fingers, rows)
    data, centres, drawn = drawn_centres(tmp_path, name)
    assert sorted(drawn) == sorted(data["centroids"]) == ["output", "reference"]
    for role, point in drawn.items():
        assert point == pytest.approx(data["centroids"][role], abs=0.001), f"{name}: {role} centroid"
    assert drawn["reference"] == pytest.approx(drawn["output"], abs=0.005), f"{name}: A and B apart"

    factor = doubling(ratio, rows)
    assert len(centres["reference"]) == ratio[0] * factor * fingers
    assert len(centres["output"]) == ratio[1] * factor * fingers


# NETLIST
@pytest.mark.parametrize("device, ratio, rows, fingers", [
    ("nfet", (1, 1), 1, 1),
    ("nfet", (4, 4), 1, 1),
    ("pfet", (10, 10), 2, 1),
    ("pfet", (2, 3), 1, 3),
    ("nfet", (3, 5), 2, 2),
])
def test_netlist(device, ratio, rows, fingers):
    cell = common_gate.build(device, 1, 0.5, ratio, fingers=fingers, rows=rows)
    spice = cell.spice
    body = BODY[device]
    assert not re.search(r"\b(m|mult)\s*=", spice, re.IGNORECASE)

    (subckt,) = [line.split() for line in spice.splitlines() if line.lower().startswith(".subckt")]
    assert subckt == [".subckt", cell.name, "DA", "DB", "G", "S", body]

    lines = [line.split() for line in spice.splitlines() if line[:1].upper() == "X"]
    factor = doubling(ratio, rows)
    first, second = (count * factor * fingers for count in ratio)
    assert len(lines) == first + second
    assert len({line[0] for line in lines}) == len(lines)
    for _, drain, gate, source, bulk, model, width, length in lines:
        assert (gate, source, bulk, model, width, length) == ("G", "S", body, MODELS[device], "W=1", "L=0.5")
        assert drain != gate
    drains = sorted(line[1] for line in lines)
    assert drains == ["DA"] * first + ["DB"] * second


# THE SIMPLE MIRROR LESS ITS DIODE STRAP
def routes(data, key):
    """The shapes that carry the record's pins to the cell's edge, on one layer."""
    drawn = kdb.Region()
    for pin in data["pins"].values():
        for shape in pin["route"]:
            if shape["layer"] == key:
                drawn.insert(kdb.Box(*(pdk.to_dbu(v) for v in shape["box"])))
    return drawn


@pytest.mark.parametrize("ratio, rows", [((1, 1), 1), ((2, 3), 1), ((1, 4), 2)])
def test_layout_is_the_simple_mirror_without_its_strap(tmp_path, ratio, rows):
    args = ("nfet", 1, 0.5, ratio, 1, rows)
    pair = common_gate.build(*args)
    diode = mirror_simple.build(*args)
    pair.write(tmp_path / "pair")
    diode.write(tmp_path / "diode")
    drawn = read(tmp_path / "pair" / "gds" / f"{pair.name}.gds")
    mirror = read(tmp_path / "diode" / "gds" / f"{diode.name}.gds")
    for key in ("diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "via", "nsdm", "psdm", "npc", "nwell"):
        stubs = routes(pair.record, key) + routes(diode.record, key)
        assert ((region(drawn, key) ^ region(mirror, key)) - stubs).is_empty(), key
    assert (region(drawn, "met2") - region(mirror, "met2") - routes(pair.record, "met2")).is_empty()
    extra = region(mirror, "met2") - region(drawn, "met2")
    assert (extra - routes(diode.record, "met2")).count() <= 1
    landings = [kdb.Region(kdb.Box(*(pdk.to_dbu(v) for v in pair.record["pins"][net]["landing"]["box"])))
                for net in ("DA", "G")]
    strap = extra.interacting(landings[0]).interacting(landings[1])
    assert strap.count() == 1, "no strap of the mirror joins DA's landing to G's"
    assert pair.record["pattern"] == diode.record["pattern"]
    assert [f["box"] for f in pair.record["fingers"]] == [f["box"] for f in diode.record["fingers"]]


# LAYOUT RULE CHECK
@pytest.fixture(scope="module")
def signed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("common_gate")
    assert cli.main(["build", "--build", str(folder)] + SIGNED) == 0
    return folder


def copied(source, tmp_path, cell):
    for folder, suffix in (("gds", ".gds"), ("records", ".json")):
        (tmp_path / folder).mkdir(exist_ok=True)
        shutil.copy(source / folder / f"{cell}{suffix}", tmp_path / folder / f"{cell}{suffix}")
    return tmp_path / "gds" / f"{cell}.gds", tmp_path / "records" / f"{cell}.json"


def verdicts(gds, record_path, cell):
    return {line.statement: line for line in rules.check_cell(gds, record_path, cell)}


@pytest.mark.parametrize("cell", SIGNED)
def test_signed_cells_pass_every_statement(signed, cell):
    lines = rules.check_cell(signed / "gds" / f"{cell}.gds", signed / "records" / f"{cell}.json", cell)
    assert [line.statement for line in lines] == list(rules.COMMON_GATE_STATEMENTS)
    failed = [f"{line.statement}: {line.text}" for line in lines if line.verdict != "PASS"]
    assert not failed


@pytest.mark.parametrize("cell", SIGNED)
def test_drain_strapped_to_the_gate_fails(signed, tmp_path, cell):
    gds, record_path = copied(signed, tmp_path, cell)
    pins = json.loads(record_path.read_text())["pins"]
    drain, gate = ([pdk.to_dbu(v) for v in pins[net]["landing"]["box"]] for net in ("DA", "G"))
    assert max(drain[1], gate[1]) < min(drain[3], gate[3]), "the DA rail and the G landing share no height"

    # a met2 bridge from the G landing to the left end of the DA rail
    layout = read(gds)
    top = layout.top_cell()
    bridge = kdb.Box(gate[0], max(drain[1], gate[1]), drain[0] + pdk.to_dbu(0.32), min(drain[3], gate[3]))
    top.shapes(layout.layer(*pdk.LAYERS["met2"])).insert(bridge)
    layout.write(str(gds))

    lines = verdicts(gds, record_path, cell)
    assert lines["ports"].verdict == "FAIL"
    assert "DA and G are one net" in lines["ports"].text


def test_record_with_a_diode_fails(signed, tmp_path):
    cell = SIGNED[2]
    gds, record_path = copied(signed, tmp_path, cell)
    data = json.loads(record_path.read_text())
    for finger in data["fingers"]:
        if finger["role"] == "reference":
            finger["drain"] = "G"
    record_path.write_text(json.dumps(data, indent=1) + "\n")
    lines = verdicts(gds, record_path, cell)
    assert lines["ports"].verdict == "FAIL"
    assert "joins the reference gate to its drain" in lines["ports"].text


def test_missing_gate_label_fails(signed, tmp_path):
    cell = SIGNED[0]
    gds, record_path = copied(signed, tmp_path, cell)
    layout = read(gds)
    top = layout.top_cell()
    labels = top.shapes(layout.layer(*pdk.LAYERS["met2.label"]))
    gate = [shape for shape in labels.each() if shape.is_text() and shape.text.string == "G"]
    assert len(gate) == 1
    labels.erase(gate[0])
    layout.write(str(gds))
    lines = verdicts(gds, record_path, cell)
    assert lines["ports"].verdict == "FAIL"
    assert "no label G" in lines["ports"].text
