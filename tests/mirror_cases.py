"""Cases that every mirror-placed primitive shares: its shape limits and the centroids of its drawn channels."""

import klayout.db as kdb

from drystac import cli, pdk, record

# (inside, outside, words of the message), on top of a primitive's own ratio cases
SHAPE_LIMITS = [
    (dict(fingers=1), dict(fingers=0), "fingers"),
    (dict(dummies=1), dict(dummies=0), "dummies"),
    (dict(rows=1), dict(rows=0), "rows"),
    (dict(rows=2), dict(rows=3), "rows"),
    (dict(w=0.42), dict(w=0.415), "width"),
    (dict(l=0.15), dict(l=0.145), "length"),
    (dict(w=0.425), dict(w=0.423), "width .* grid"),
    (dict(l=0.155), dict(l=0.152), "length .* grid"),
    (dict(device="nfet"), dict(device="nmos"), "device 'nmos'"),
    (dict(device="pfet"), dict(device="pmos"), "device 'pmos'"),
    (dict(kit="sky130A"), dict(kit="nokit"), "kit 'nokit'"),
    (dict(pitch=0.36), dict(pitch=0.355), "pitch"),
]


def drawn_channels(path):
    """Channel boxes in dbu, as poly AND diff of the written GDS, and the database unit."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def region(key):
        return kdb.Region(top.begin_shapes_rec(layout.layer(*pdk.LAYERS[key])))

    boxes = []
    for polygon in (region("poly") & region("diff")).merged().each():
        assert polygon.is_box(), f"{path.name}: channel {polygon} is not a rectangle"
        box = polygon.bbox()
        boxes.append((box.left, box.bottom, box.right, box.top))
    return boxes, layout.dbu


def drawn_centres(folder, name):
    """Build a cell, hold its record's fingers to its drawn channels one for one, and return the record, each
    role's channel centres in um, and each role's mean centre but the dummies'."""
    assert cli.main(["build", "--build", str(folder), name]) == 0
    data = record.load(folder / "records" / f"{name}.json")
    boxes, dbu = drawn_channels(folder / "gds" / f"{name}.gds")

    recorded = {}
    for finger in data["fingers"]:
        box = tuple(round(v / dbu) for v in finger["box"])
        assert box not in recorded, f"{name}: two fingers of the record share the box {finger['box']}"
        recorded[box] = finger["role"]
    assert sorted(boxes) == sorted(recorded), f"{name}: drawn channels and record fingers differ"

    centres = {}
    for x1, y1, x2, y2 in boxes:
        centres.setdefault(recorded[(x1, y1, x2, y2)], []).append(((x1 + x2) / 2 * dbu, (y1 + y2) / 2 * dbu))
    drawn = {role: [sum(c[axis] for c in points) / len(points) for axis in (0, 1)]
             for role, points in centres.items() if role != "dummy"}
    return data, centres, drawn
