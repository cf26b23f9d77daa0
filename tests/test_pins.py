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


# Only the met2 routes have every pin on met2 at their edge so far. The rest stay listed misses until the
# primitives bring their pins out.
ON_MET2 = ("shielded_route_met2_w0p3_s0p3_e50", "shielded_route_met2_w0p14_s0p14_e1p57")
MISS = pytest.mark.xfail(strict=True, reason="the primitive's pins are not yet met2 shapes at the cell's edge: "
                                             "body pins are on met1 and most signal pins lie inside the ring")


@pytest.mark.parametrize("name", [name if name in ON_MET2 else pytest.param(name, marks=MISS)
                                  for name in listed_cells()])
def test_every_pin_is_met2_at_the_edge(built, name):
    assert pin_misses(name) == []
