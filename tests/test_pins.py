import re

import klayout.db as kdb
import pytest

from conftest import BUILD, listed_cells
from drystac import pdk, record

EXTRACTED = BUILD / "signoff" / "drystac" / "netlists"
DEVICE = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\w+)")
COMMON_GATE = [name for name in listed_cells() if name.startswith("common_gate_")]


# COMMON-GATE PAIRS IN LVS
@pytest.mark.parametrize("name", COMMON_GATE)
def test_common_gate_keeps_its_gate_apart_after_extraction(built, name):
    path = EXTRACTED / f"{name}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make signoff first")
    lines = path.read_text().splitlines()
    header = next(line for line in lines if line.startswith(".subckt"))
    ports = header.split()[2:]
    assert ports[:4] == ["DA", "DB", "G", "S"]
    body = ports[4]
    matched = []
    for line in lines:
        match = DEVICE.match(line)
        if not match:
            continue
        drain, gate, source, bulk, _ = match.groups()
        if gate == body:
            continue  # a dummy
        matched.append((drain, gate, source))
    assert matched, f"{path} holds no matched device"
    assert {gate for _, gate, _ in matched} == {"G"}
    for drain, _, source in matched:
        assert {drain, source} in ({"DA", "S"}, {"DB", "S"}), f"{name}: a device between {drain} and {source}"
    assert {drain for drain, _, source in matched} | {source for drain, _, source in matched} >= {"DA", "DB"}


# PINS ON MET2 AT THE EDGE
def pin_misses(name):
    data = record.load(BUILD / "records" / f"{name}.json")
    layout = kdb.Layout()
    layout.read(str(BUILD / "gds" / f"{name}.gds"))
    frame = layout.top_cell().bbox()
    misses = []
    for net, pin in data["pins"].items():
        x1, y1, x2, y2 = (pdk.to_dbu(v) for v in pin["box"])
        at_edge = x1 == frame.left or x2 == frame.right or y1 == frame.bottom or y2 == frame.top
        if pin["layer"] != "met2" or not at_edge:
            misses.append(f"{net} on {pin['layer']}{'' if at_edge else ', inside the cell'}")
    return misses


# The met3 route's ends stay on met3: its met2 shield plane runs under the signal to the cell's edge, so a via
# down to met2 there would land on the shield.
ON_MET3 = ("shielded_route_met3_w0p4_s0p4_e20_n10_e20",)
MISS = pytest.mark.xfail(strict=True, reason="the met3 route's A and B are met3 shapes at its ends, above its met2 "
                                             "shield plane")


@pytest.mark.parametrize("name", [pytest.param(name, marks=MISS) if name in ON_MET3 else name
                                  for name in listed_cells()])
def test_every_pin_is_met2_at_the_edge(built, name):
    assert pin_misses(name) == []


@pytest.mark.parametrize("name", [name for name in listed_cells() if not name.startswith("shielded_route_")])
def test_every_pin_is_labelled_once_on_its_met2(built, name):
    data = record.load(BUILD / "records" / f"{name}.json")
    layout = kdb.Layout()
    layout.read(str(BUILD / "gds" / f"{name}.gds"))
    top = layout.top_cell()
    texts = {}
    for key in ("li1.label", "met1.label", "met2.label", "met3.label", "met4.label"):
        for shape in top.shapes(layout.layer(*pdk.LAYERS[key])).each():
            if shape.is_text():
                texts.setdefault(shape.text_string, []).append((key, shape.text.x, shape.text.y))
    assert sorted(texts) == sorted(data["pins"])
    for net, pin in data["pins"].items():
        (key, x, y), = texts[net]
        x1, y1, x2, y2 = (pdk.to_dbu(v) for v in pin["box"])
        assert key == "met2.label" and x1 <= x <= x2 and y1 <= y <= y2, f"{net} is labelled off its pin"
