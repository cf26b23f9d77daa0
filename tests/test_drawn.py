import re

import klayout.db as kdb
import pytest

from conftest import BUILD, device_cells, pair_cells
from drystac import pdk, record

EXTRACTED = BUILD / "signoff" / "drystac" / "netlists"


def channels(name):
    layout = kdb.Layout()
    layout.read(str(BUILD / "gds" / f"{name}.gds"))
    top = layout.top_cell()

    def region(key):
        return kdb.Region(top.begin_shapes_rec(layout.layer(*pdk.LAYERS[key])))

    gates = (region("poly") & region("diff")).merged()
    return [[round(v * layout.dbu, 3) for v in (p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top)]
            for p in gates.each()], [p.area() * layout.dbu ** 2 for p in gates.each()]


def matched(name):
    data = record.load(BUILD / "records" / f"{name}.json")
    boxes, areas = channels(name)
    by_box = {tuple(f["box"]): f for f in data["fingers"]}
    drawn = []
    for box, area in zip(boxes, areas):
        assert tuple(box) in by_box, f"{name}: channel {box} is not in the record"
        drawn.append((by_box[tuple(box)], box, area))
    assert len(drawn) == len(data["fingers"]), f"{name}: the record lists a channel that is not drawn"
    return data, drawn


# DRAWN FINGERS
@pytest.mark.parametrize("name", device_cells())
def test_record_centroids_come_from_the_drawn_channels(built, name):
    data, drawn = matched(name)
    fingers = [{"role": f["role"], "box": box} for f, box, _ in drawn]
    for role in data["centroids"]:
        assert record.centroid(fingers, role) == pytest.approx(data["centroids"][role], abs=1e-6)


@pytest.mark.parametrize("name", device_cells())
def test_gate_area_is_w_times_l_times_fingers(built, name):
    data, drawn = matched(name)
    params = data["params"]
    expected = params["w_um"] * params["l_um"] * params["fingers"]
    for role in data["centroids"]:
        area = sum(a for f, _, a in drawn if f["role"] == role)
        assert area == pytest.approx(expected, rel=1e-9), f"{name} {role}: {area} um2 drawn, {expected} um2 expected"


def test_hand_calculation_of_the_30um2_pair(built):
    data, drawn = matched("diffpair_centroid_nfet_w5_l1_f6")
    # 6 fingers of 5 um by 1 um per device
    assert sum(a for f, _, a in drawn if f["role"] == "A") == pytest.approx(30.0)
    assert sum(1 for f, _, _ in drawn if f["role"] == "dummy") == 4


# EXTRACTED SIZES
DEVICE = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\w+)\s+(.*)$")


def extracted_devices(name):
    path = EXTRACTED / f"{name}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make signoff first")
    devices = []
    for line in path.read_text().splitlines():
        if not line.startswith("X"):
            continue
        match = DEVICE.match(line)
        assert match, f"{path}: unparsed device line {line!r}"
        drain, gate, source, bulk, model, rest = match.groups()
        values = dict(re.findall(r"(\w+)=(\S+)", rest))
        devices.append({"gate": gate, "model": model, "w": float(values["w"]), "l": float(values["l"]),
                        "terminals": {drain, source}})
    return devices


def schematic_devices(name):
    """Each gate's kit model, W and L and its count of fingers, one kit device per finger."""
    devices = {}
    for line in (BUILD / "spice" / f"{name}.spice").read_text().splitlines():
        if line.startswith("X"):
            parts = line.split()
            values = dict(part.split("=") for part in parts[6:])
            assert set(values) == {"W", "L"}, f"{name}: {line!r} carries more than W and L"
            device = {"model": parts[5], "w": float(values["W"]), "l": float(values["L"])}
            found = devices.setdefault(parts[2], dict(device, m=0))
            assert {key: found[key] for key in device} == device, f"{name}: fingers of {parts[2]} differ"
            found["m"] += 1
    return devices


@pytest.mark.parametrize("name", device_cells())
def test_extracted_sizes_match_the_schematic(built, name):
    schematic = schematic_devices(name)
    extracted = extracted_devices(name)
    data = record.load(BUILD / "records" / f"{name}.json")
    body = "VSS" if data["params"]["device"] == "nfet" else "VDD"
    for gate, device in schematic.items():
        found = [d for d in extracted if d["gate"] == gate]
        assert len(found) == device["m"], f"{name}: {len(found)} fingers on {gate}, schematic m={device['m']}"
        for finger in found:
            assert (finger["model"], finger["w"], finger["l"]) == (device["model"], device["w"], device["l"])
    dummies = [d for d in extracted if d["gate"] == body]
    assert len(dummies) == sum(1 for f in data["fingers"] if f["role"] == "dummy")
    assert all(d["terminals"] == {body} for d in dummies)
    assert len(extracted) == len(data["fingers"])
