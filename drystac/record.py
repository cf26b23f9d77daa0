"""Cell records: what a generator claims about its fingers, centroids, rings and pins."""

import json
from pathlib import Path

ROLES = ("A", "B", "dummy")
ORIENTATIONS = ("source_left", "source_right", "shorted")
RING_KINDS = ("substrate", "nwell")
TOP_KEYS = {
    "cell": str,
    "primitive": str,
    "kit": str,
    "params": dict,
    "pattern": str,
    "rows": list,
    "fingers": list,
    "centroids": dict,
    "rings": list,
    "pins": dict,
    "pair_to_ring_um": (int, float),
}


class RecordError(ValueError):
    pass


def centroid(fingers, role):
    """Mean channel centre of the fingers with this role, in um."""
    chosen = [f["box"] for f in fingers if f["role"] == role]
    if not chosen:
        raise RecordError(f"no finger has the role {role}")
    x = sum((box[0] + box[2]) / 2 for box in chosen) / len(chosen)
    y = sum((box[1] + box[3]) / 2 for box in chosen) / len(chosen)
    return [round(x, 6), round(y, 6)]


def um(value_dbu):
    return round(value_dbu / 1000, 3)


def um_box(box):
    return [um(v) for v in box]


def save(path, record):
    validate(record, path)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")


def _box(value, where):
    if not (isinstance(value, list) and len(value) == 4 and all(isinstance(v, (int, float)) for v in value)):
        raise RecordError(f"{where}: a box is four numbers in um, not {value!r}")
    if value[0] >= value[2] or value[1] >= value[3]:
        raise RecordError(f"{where}: box {value} is empty or reversed")


def validate(record, path="record"):
    if not isinstance(record, dict):
        raise RecordError(f"{path}: a record is a JSON object")
    for key, kind in TOP_KEYS.items():
        if key not in record:
            raise RecordError(f"{path}: '{key}' is missing")
        if not isinstance(record[key], kind) or isinstance(record[key], bool):
            raise RecordError(f"{path}: '{key}' has the wrong type")
    for index, finger in enumerate(record["fingers"]):
        where = f"{path}: finger {index}"
        if not isinstance(finger, dict):
            raise RecordError(f"{where} is not an object")
        for key in ("row", "index", "role", "box", "gate", "source", "drain", "orientation"):
            if key not in finger:
                raise RecordError(f"{where}: '{key}' is missing")
        if finger["role"] not in ROLES:
            raise RecordError(f"{where}: unknown role {finger['role']!r}")
        if finger["orientation"] not in ORIENTATIONS:
            raise RecordError(f"{where}: unknown orientation {finger['orientation']!r}")
        _box(finger["box"], where)
    for role, point in record["centroids"].items():
        if role not in ROLES or not (isinstance(point, list) and len(point) == 2):
            raise RecordError(f"{path}: centroid {role!r} is not a point of a known group")
    for index, ring in enumerate(record["rings"]):
        where = f"{path}: ring {index}"
        if not isinstance(ring, dict):
            raise RecordError(f"{where} is not an object")
        for key in ("net", "kind", "outer", "inner", "width_um", "contact_pitch_um", "group"):
            if key not in ring:
                raise RecordError(f"{where}: '{key}' is missing")
        if ring["kind"] not in RING_KINDS:
            raise RecordError(f"{where}: unknown kind {ring['kind']!r}")
        _box(ring["outer"], where)
        _box(ring["inner"], where)
    for net, pin in record["pins"].items():
        if not (isinstance(pin, dict) and "layer" in pin and "box" in pin):
            raise RecordError(f"{path}: pin {net!r} needs a layer and a box")
        _box(pin["box"], f"{path}: pin {net}")
    return record


def load(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: not a JSON record ({error})") from error
    return validate(record, path)
