import klayout.db as kdb
import pytest

from conftest import BUILD, ring_cells
from drystac import pdk, record
from drystac.devices import TAP


def read(name):
    layout = kdb.Layout()
    layout.read(str(BUILD / "gds" / f"{name}.gds"))
    top = layout.top_cell()

    def region(key):
        return kdb.Region(top.begin_shapes_rec(layout.layer(*pdk.LAYERS[key]))).merged()

    labels = [(shape.text.string, shape.text.x, shape.text.y)
              for shape in top.shapes(layout.layer(*pdk.LAYERS["met1.label"])).each() if shape.is_text()]
    return region, labels


def closed_loops(region):
    polygons = list(region.each())
    return len(polygons), [p.holes() for p in polygons]


# Stands in for LVS, which signoff does not run on a cell without devices.
@pytest.mark.parametrize("name", ring_cells())
def test_ring_is_one_contacted_net_under_its_label(built, name):
    region, labels = read(name)
    data = record.load(BUILD / "records" / f"{name}.json")
    net = data["rings"][0]["net"]
    for layer in ("tap", "li1", "met1"):
        assert closed_loops(region(layer)) == (1, [1]), f"{name}: {layer} is not one closed loop"
    licons, mcons = region("licon1"), region("mcon")
    assert licons.count() > 4 and mcons.count() > 4
    assert (licons - (region("tap") & region("li1"))).is_empty()
    assert (mcons - (region("li1") & region("met1"))).is_empty()
    assert [text for text, _, _ in labels] == [net]
    _, x, y = labels[0]
    assert region("met1").interacting(kdb.Region(kdb.Box(x, y, x + 1, y + 1))).count() == 1
    assert (region("poly") & region("diff")).is_empty()
    implant = region("psdm" if net == "VSS" else "nsdm")
    assert (region("tap") - implant).is_empty()
    if net == "VDD":
        assert (region("tap") - region("nwell")).is_empty()
    else:
        assert region("nwell").is_empty()


@pytest.mark.parametrize("name", ring_cells())
def test_ring_contacts_keep_the_recorded_pitch(built, name):
    region, _ = read(name)
    data = record.load(BUILD / "records" / f"{name}.json")
    ring = data["rings"][0]
    pitch = pdk.to_dbu(ring["contact_pitch_um"])
    centres = sorted({(b.center().x, b.center().y) for b in (p.bbox() for p in region("licon1").each())})
    outer = [pdk.to_dbu(v) for v in ring["outer"]]
    half = TAP // 2
    for fixed, axis in ((outer[1] + half, 1), (outer[3] - half, 1), (outer[0] + half, 0), (outer[2] - half, 0)):
        line = sorted(c[1 - axis] for c in centres if c[axis] == fixed)
        gaps = [b - a for a, b in zip(line, line[1:])]
        assert gaps and max(gaps) <= pitch and min(gaps) >= 360, f"{name}: contact gaps {gaps}"
