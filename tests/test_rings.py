import shutil

import klayout.db as kdb
import pytest

from conftest import BUILD, ring_cells
from drystac import pdk, record
from drystac.devices import MCON_PITCH, TAP

SAMPLE = "guard_ring_sub_w5_h3"


def read(path):
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such layout")
    layout = kdb.Layout()
    layout.read(str(path))
    if len(list(layout.top_cells())) != 1:
        raise ValueError(f"{path}: not one top cell")
    return layout, layout.top_cell()


def regions(layout, top):
    def region(key):
        return kdb.Region(top.begin_shapes_rec(layout.layer(*pdk.LAYERS[key]))).merged()

    return region


def gap_problems(line, pitch):
    gaps = [b - a for a, b in zip(line, line[1:])]
    if not gaps:
        return ["a ring side has fewer than two contacts"]
    problems = []
    if max(gaps) > pitch:
        problems.append(f"contact gap {max(gaps)} nm is over the pitch of {pitch} nm")
    if min(gaps) < MCON_PITCH:
        problems.append(f"contact gap {min(gaps)} nm is under {MCON_PITCH} nm")
    return problems


# Stands in for LVS, which signoff does not run on a cell without devices.
def ring_problems(gds, data):
    layout, top = read(gds)
    region = regions(layout, top)
    ring = data["rings"][0]
    net = ring["net"]
    problems = []

    for layer in ("tap", "li1", "met1"):
        polygons = list(region(layer).each())
        if [p.holes() for p in polygons] != [1]:
            problems.append(f"{layer} is not one closed loop")
    licons, mcons = region("licon1"), region("mcon")
    if licons.count() <= 4 or mcons.count() <= 4:
        problems.append("the ring has four contacts or fewer")
    if not (licons - (region("tap") & region("li1"))).is_empty():
        problems.append("a licon is off the tap and li1")
    if not (mcons - (region("li1") & region("met1"))).is_empty():
        problems.append("an mcon is off li1 and met1")

    labels = [(s.text.string, s.text.x, s.text.y)
              for key in ("met1.label", "met2.label") for s in top.shapes(layout.layer(*pdk.LAYERS[key])).each()
              if s.is_text()]
    if [text for text, _, _ in labels] != [net]:
        problems.append(f"labels {[text for text, _, _ in labels]} are not the one net {net}")
    else:
        _, x, y = labels[0]
        spot = kdb.Region(kdb.Box(x, y, x + 1, y + 1))
        stub = region("met2").interacting(spot)
        if stub.count() != 1:
            problems.append(f"label {net} is not on a met2 pin")
        elif region("met1").interacting(region("via") & stub).count() != 1:
            problems.append(f"the met2 pin of {net} is not joined to the ring's met1 by a via")

    if not (region("poly") & region("diff")).is_empty():
        problems.append("a channel is drawn")
    if not (region("tap") - region("psdm" if net == "VSS" else "nsdm")).is_empty():
        problems.append("the tap is not wholly under its implant")
    if net == "VDD" and not (region("tap") - region("nwell")).is_empty():
        problems.append("the n+ tap is not wholly in the n-well")
    if net == "VSS" and not region("nwell").is_empty():
        problems.append("a substrate ring has an n-well")

    pitch = pdk.to_dbu(ring["contact_pitch_um"])
    centres = sorted({(b.center().x, b.center().y) for b in (p.bbox() for p in region("licon1").each())})
    outer = [pdk.to_dbu(v) for v in ring["outer"]]
    half = TAP // 2
    for fixed, axis in ((outer[1] + half, 1), (outer[3] - half, 1), (outer[0] + half, 0), (outer[2] - half, 0)):
        line = sorted(c[1 - axis] for c in centres if c[axis] == fixed)
        problems += gap_problems(line, pitch)
    return problems


@pytest.mark.parametrize("name", ring_cells())
def test_listed_ring_is_one_contacted_net(built, name):
    data = record.load(BUILD / "records" / f"{name}.json")
    assert ring_problems(BUILD / "gds" / f"{name}.gds", data) == []


# THE STAND-IN ITSELF
def test_gap_at_the_pitch_passes():
    assert gap_problems([0, 500, 1000], 500) == []


@pytest.mark.parametrize("line", [[0, 505, 1000], [0, 495, 1000]])
def test_gap_one_grid_step_over_the_pitch_fails_in_either_place(line):
    assert gap_problems(line, 500) == ["contact gap 505 nm is over the pitch of 500 nm"]


@pytest.mark.parametrize("line", [[0, 355, 1000], [0, 645, 1000]])
def test_gap_under_the_mcon_pitch_fails_in_either_place(line):
    assert gap_problems(line, 700) == [f"contact gap 355 nm is under {MCON_PITCH} nm"]


def test_side_with_one_contact_fails():
    assert gap_problems([0], 500)


def damaged(tmp_path, layer_keys, box):
    layout, top = read(BUILD / "gds" / f"{SAMPLE}.gds")
    cut = kdb.Region(box)
    for key in layer_keys:
        index = layout.layer(*pdk.LAYERS[key])
        kept = kdb.Region(top.shapes(index)) - cut
        top.shapes(index).clear()
        top.shapes(index).insert(kept)
    path = tmp_path / f"{SAMPLE}.gds"
    layout.write(str(path))
    return path


def sample_record():
    return record.load(BUILD / "records" / f"{SAMPLE}.json")


def test_opened_ring_fails(built, tmp_path):
    data = sample_record()
    outer = [pdk.to_dbu(v) for v in data["rings"][0]["outer"]]
    middle = (outer[0] + outer[2]) // 2
    gds = damaged(tmp_path, ("tap", "li1", "met1"), kdb.Box(middle - 100, outer[1] - 10, middle + 100, outer[1] + TAP + 10))
    problems = ring_problems(gds, data)
    assert {"tap is not one closed loop", "li1 is not one closed loop", "met1 is not one closed loop"} <= set(problems)


def test_missing_contact_fails(built, tmp_path):
    data = sample_record()
    ring = data["rings"][0]
    outer = [pdk.to_dbu(v) for v in ring["outer"]]
    centres = sorted({(b.center().x, b.center().y) for b in
                      (p.bbox() for p in regions(*read(BUILD / "gds" / f"{SAMPLE}.gds"))("licon1").each())})
    bottom = [c for c in centres if c[1] == outer[1] + TAP // 2]
    x, y = bottom[len(bottom) // 2]
    gds = damaged(tmp_path, ("licon1", "mcon"), kdb.Box(x - 150, y - 150, x + 150, y + 150))
    assert any("over the pitch" in problem for problem in ring_problems(gds, data))


def test_wrong_net_fails(built):
    data = sample_record()
    data["rings"][0]["net"] = "VDD"
    assert "labels ['VSS'] are not the one net VDD" in ring_problems(BUILD / "gds" / f"{SAMPLE}.gds", data)


def test_missing_layout_fails(built, tmp_path):
    with pytest.raises(FileNotFoundError):
        ring_problems(tmp_path / "absent.gds", sample_record())


def test_garbled_layout_fails(built, tmp_path):
    path = tmp_path / "garbled.gds"
    shutil.copy(BUILD / "gds" / f"{SAMPLE}.gds", path)
    path.write_bytes(path.read_bytes()[:40])
    with pytest.raises(RuntimeError):
        ring_problems(path, sample_record())
