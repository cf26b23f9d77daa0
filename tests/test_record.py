import json

import pytest

from drystac import record
from drystac.primitives import diffpair_centroid


def finger(role, x1, x2, y1=0.0, y2=1.0):
    return {"role": role, "box": [x1, y1, x2, y2]}


# CENTROIDS
def test_centroid_with_more_a_than_b():
    fingers = [finger("A", 0, 1), finger("A", 2, 3), finger("A", 4, 5, 2, 3), finger("B", 10, 11)]
    assert record.centroid(fingers, "A") == [2.5, 1.166667]
    assert record.centroid(fingers, "B") == [10.5, 0.5]


def test_centroid_with_more_b_than_a():
    fingers = [finger("B", 0, 1), finger("B", 2, 3), finger("B", 4, 5, 2, 3), finger("A", 10, 11)]
    assert record.centroid(fingers, "B") == [2.5, 1.166667]
    assert record.centroid(fingers, "A") == [10.5, 0.5]


def test_centroid_of_a_missing_group_fails():
    with pytest.raises(record.RecordError):
        record.centroid([finger("A", 0, 1)], "B")


# LOADING
@pytest.fixture()
def saved(tmp_path):
    cell = diffpair_centroid.build("nfet", 0.42, 0.15, 2)
    path = tmp_path / "cell.json"
    record.save(path, cell.record)
    return path


def test_saved_record_loads(saved):
    assert record.load(saved)["pattern"] == "ABBA/BAAB"


def test_missing_record_fails(tmp_path):
    with pytest.raises(record.RecordError, match="no such record"):
        record.load(tmp_path / "absent.json")


@pytest.mark.parametrize("text", ["", "{", "[]", "null", '{"cell": "x"}', "\x00\xff"])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "garbled.json"
    path.write_text(text)
    with pytest.raises(record.RecordError):
        record.load(path)


@pytest.mark.parametrize("damage", [
    lambda data: data.pop("rings"),
    lambda data: data["fingers"][0].update(role="C"),
    lambda data: data["fingers"][0].update(orientation="sideways"),
    lambda data: data["fingers"][0].update(box=[1, 1, 0, 2]),
    lambda data: data["fingers"][0].pop("drain"),
    lambda data: data["rings"][0].update(kind="ptap"),
    lambda data: data["rings"][0].update(outer=[0, 0, 1]),
    lambda data: data["pins"].update(GA={"box": [0, 0, 1, 1]}),
    lambda data: data["pins"]["GA"].update(landing={"layer": "met2"}),
    lambda data: data["pins"]["GA"]["landing"].update(box=[1, 0, 0, 1]),
    lambda data: data["pins"]["GA"]["route"].append({"box": [0, 0, 1, 1]}),
    lambda data: data["pins"]["GA"]["route"][0].update(box=[0, 0, 1]),
    lambda data: data.update(fingers={}),
    lambda data: data.update(pair_to_ring_um="0.54"),
    lambda data: data["fingers"][0].update(gate=5),
    lambda data: data["fingers"][0].update(row=True),
    lambda data: data["rings"][0].update(contact_pitch_um="0.5"),
    lambda data: data["rings"][0].update(contact_pitch_um=0),
    lambda data: data["rings"][0].update(group=None),
    lambda data: data["rings"][0].update(outer=[0, 0, float("nan"), 1]),
    lambda data: data["rings"][0].update(contact_pitch_um=float("nan")),
    lambda data: data["rings"][0].update(width_um=float("inf")),
    lambda data: data["fingers"][0].update(box=[0, 0, float("inf"), 1]),
])
def test_damaged_record_fails(saved, damage):
    data = json.loads(saved.read_text())
    damage(data)
    saved.write_text(json.dumps(data))
    with pytest.raises(record.RecordError):
        record.load(saved)


# MIRROR RECORDS
@pytest.fixture
def mirror_record():
    from drystac.primitives import mirror_cascode
    return mirror_cascode.build("nfet", 0.42, 0.15, (1, 1)).record


def test_mirror_record_validates(mirror_record):
    assert record.validate(mirror_record)["doubled"] is True


@pytest.mark.parametrize("damage", [
    lambda data: data.pop("doubled"),
    lambda data: data.update(doubled="yes"),
    lambda data: data.pop("units_per_device"),
    lambda data: data.update(unit_fingers=0),
    lambda data: data.update(unit_fingers="1"),
    lambda data: data["units_per_device"].update(reference=0),
    lambda data: data["units_per_device"].update(spare=2),
    lambda data: data["units"][0].update(role="dummy"),
    lambda data: data["units"][0].update(box=[1.0, 0.0, 0.5, 1.0]),
    lambda data: data["units"][0].pop("centre"),
])
def test_damaged_mirror_record_fails(mirror_record, damage):
    damage(mirror_record)
    with pytest.raises(record.RecordError):
        record.validate(mirror_record)


# MIM RECORDS
@pytest.fixture
def mim_record():
    from drystac.primitives import mim_array
    return mim_array.build(2, 2, [("C1", 1), ("C4", 2)]).record


def test_mim_record_validates(mim_record):
    assert record.validate(mim_record)["bottom_net"] == "BOT"


@pytest.mark.parametrize("damage", [
    lambda data: data.pop("mim_units"),
    lambda data: data.pop("doubled"),
    lambda data: data.update(doubled="no"),
    lambda data: data.update(route_um="4.5"),
    lambda data: data["grid"].update(rows=2),
    lambda data: data["grid"].pop("pitch_x_um"),
    lambda data: data.update(capacitors=data["capacitors"][:1]),
    lambda data: data["capacitors"][1].update(name="C1"),
    lambda data: data["capacitors"][0].update(units=0),
    lambda data: data["mim_units"][0].update(capacitor="C9"),
    lambda data: data["mim_units"][0].update(route_um=0),
    lambda data: data["mim_units"][0].update(route_vias=0),
    lambda data: data["mim_units"][0].update(box=[2, 2, 1, 1]),
    lambda data: data["mim_units"][0].update(row="0"),
    lambda data: data["trunks"][0].update(box=[0, 0, 1]),
    lambda data: data["centroids"].update(C9=[0, 0]),
])
def test_damaged_mim_record_fails(mim_record, damage):
    damage(mim_record)
    with pytest.raises(record.RecordError):
        record.validate(mim_record)
