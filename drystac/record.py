"""Cell records: what a generator claims about its fingers, centroids, rings and pins."""

import json
import math
from pathlib import Path

NUMBER = (int, float)
FINGER_KEYS = {"row": int, "index": int, "role": str, "box": list, "gate": str, "source": str, "drain": str,
               "orientation": str}
RING_KEYS = {"net": str, "kind": str, "outer": list, "inner": list, "width_um": NUMBER, "contact_pitch_um": NUMBER,
             "group": str}
UNIT_KEYS = {"row": int, "index": int, "role": str, "fingers": list, "box": list, "centre": list}
MIRROR_KEYS = {"unit_fingers": int, "units": list, "units_per_device": dict, "doubling": str}
MIM_KEYS = {"capacitors": list, "doubling": str, "bottom_net": str, "grid": dict, "route_um": NUMBER,
            "mim_units": list, "trunks": list}
CAPACITOR_KEYS = {"name": str, "letter": str, "units": int}
MIM_UNIT_KEYS = {"row": int, "col": int, "capacitor": str, "box": list, "centre": list, "route_um": NUMBER,
                 "route_vias": int}
TRUNK_KEYS = {"capacitor": str, "row": int, "box": list}
RES_KEYS = {"resistors": list, "doubling": str, "strap_um": NUMBER, "segments": list, "straps": list,
            "tracks": list}
RESISTOR_KEYS = {"name": str, "letter": str, "series": int, "parallel": int, "segments": int}
SEGMENT_KEYS = {"index": int, "resistor": str, "box": list, "centre": list, "a_end": str, "string": int,
                "place": int}
STRAP_KEYS = {"segment": int, "end": str, "net": str, "box": list, "length_um": NUMBER, "vias": int}
GRID_KEYS = {"rows": int, "cols": int, "pitch_x_um": NUMBER, "pitch_y_um": NUMBER}
OUTPUT_ROLES = tuple(f"output_{number}" for number in range(1, 10))  # outputs of a multi-output mirror
ROLES = ("A", "B", "reference", "output", "reference_cascode", "output_cascode") + OUTPUT_ROLES + ("dummy",)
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
    "pair_to_ring_um": NUMBER,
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
    if not (isinstance(value, list) and len(value) == 4 and all(finite(v) for v in value)):
        raise RecordError(f"{where}: a box is four finite numbers in um, not {value!r}")
    if value[0] >= value[2] or value[1] >= value[3]:
        raise RecordError(f"{where}: box {value} is empty or reversed")


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _fields(entry, keys, where):
    if not isinstance(entry, dict):
        raise RecordError(f"{where} is not an object")
    for key, kind in keys.items():
        if key not in entry:
            raise RecordError(f"{where}: '{key}' is missing")
        if not isinstance(entry[key], kind) or isinstance(entry[key], bool):
            raise RecordError(f"{where}: '{key}' has the wrong type")


def validate(record, path="record"):
    if not isinstance(record, dict):
        raise RecordError(f"{path}: a record is a JSON object")
    _fields(record, TOP_KEYS, path)
    for index, finger in enumerate(record["fingers"]):
        where = f"{path}: finger {index}"
        _fields(finger, FINGER_KEYS, where)
        if finger["role"] not in ROLES:
            raise RecordError(f"{where}: unknown role {finger['role']!r}")
        if finger["orientation"] not in ORIENTATIONS:
            raise RecordError(f"{where}: unknown orientation {finger['orientation']!r}")
        _box(finger["box"], where)
    mim = record["primitive"] == "mim_array" or any(key in record for key in MIM_KEYS if key != "doubling")
    res = record["primitive"] == "res_array" or any(key in record for key in RES_KEYS if key != "doubling")
    if not (mim or res) and (any(key in record for key in MIRROR_KEYS) or "doubled" in record):
        _fields(record, MIRROR_KEYS, path)
        if not isinstance(record.get("doubled"), bool):
            raise RecordError(f"{path}: 'doubled' must be true or false")
        if record["unit_fingers"] < 1:
            raise RecordError(f"{path}: 'unit_fingers' must be 1 or more")
        for index, unit in enumerate(record["units"]):
            where = f"{path}: unit {index}"
            _fields(unit, UNIT_KEYS, where)
            if unit["role"] not in ROLES or unit["role"] == "dummy":
                raise RecordError(f"{where}: unknown role {unit['role']!r}")
            _box(unit["box"], where)
        for role, count in record["units_per_device"].items():
            if role not in ROLES or not isinstance(count, int) or isinstance(count, bool) or count < 1:
                raise RecordError(f"{path}: units_per_device gives {role!r} {count!r}")
    groups = validate_mim(record, path) if mim else validate_res(record, path) if res else ROLES
    for role, point in record["centroids"].items():
        if role not in groups or not (isinstance(point, list) and len(point) == 2):
            raise RecordError(f"{path}: centroid {role!r} is not a point of a known group")
    for index, ring in enumerate(record["rings"]):
        where = f"{path}: ring {index}"
        _fields(ring, RING_KEYS, where)
        if not (finite(ring["width_um"]) and finite(ring["contact_pitch_um"])) or \
                ring["width_um"] <= 0 or ring["contact_pitch_um"] <= 0:
            raise RecordError(f"{where}: width and contact pitch must be above zero")
        if ring["kind"] not in RING_KINDS:
            raise RecordError(f"{where}: unknown kind {ring['kind']!r}")
        _box(ring["outer"], where)
        _box(ring["inner"], where)
    for net, pin in record["pins"].items():
        if not (isinstance(pin, dict) and "layer" in pin and "box" in pin):
            raise RecordError(f"{path}: pin {net!r} needs a layer and a box")
        _box(pin["box"], f"{path}: pin {net}")
        if "landing" in pin:
            landing = pin["landing"]
            if not (isinstance(landing, dict) and isinstance(landing.get("layer"), str) and "box" in landing):
                raise RecordError(f"{path}: the landing of pin {net!r} needs a layer and a box")
            _box(landing["box"], f"{path}: landing of pin {net}")
        for index, shape in enumerate(pin.get("route", [])):
            if not (isinstance(shape, dict) and isinstance(shape.get("layer"), str) and "box" in shape):
                raise RecordError(f"{path}: shape {index} of the route of pin {net!r} needs a layer and a box")
            _box(shape["box"], f"{path}: route of pin {net}")
    return record


def validate_mim(record, path):
    """Fields of a MIM array; returns the capacitor names, the groups its centroids may name."""
    _fields(record, MIM_KEYS, path)
    if not isinstance(record.get("doubled"), bool):
        raise RecordError(f"{path}: 'doubled' must be true or false")
    _fields(record["grid"], GRID_KEYS, f"{path}: grid")
    if record["grid"]["rows"] < 3 or record["grid"]["cols"] < 3:
        raise RecordError(f"{path}: grid of {record['grid']['rows']} by {record['grid']['cols']} has no inner slot")
    names = []
    for index, capacitor in enumerate(record["capacitors"]):
        where = f"{path}: capacitor {index}"
        _fields(capacitor, CAPACITOR_KEYS, where)
        if capacitor["units"] < 1 or capacitor["name"] in names:
            raise RecordError(f"{where}: {capacitor['name']!r} with {capacitor['units']} units")
        names.append(capacitor["name"])
    if len(names) < 2:
        raise RecordError(f"{path}: an array lists at least two capacitors")
    for index, unit in enumerate(record["mim_units"]):
        where = f"{path}: MIM unit {index}"
        _fields(unit, MIM_UNIT_KEYS, where)
        if unit["capacitor"] not in names and unit["capacitor"] != "dummy":
            raise RecordError(f"{where}: unknown capacitor {unit['capacitor']!r}")
        _box(unit["box"], where)
        if unit["route_um"] <= 0 or unit["route_vias"] < 1:
            raise RecordError(f"{where}: a route needs a length above zero and a via")
    for index, trunk in enumerate(record["trunks"]):
        _fields(trunk, TRUNK_KEYS, f"{path}: trunk {index}")
        _box(trunk["box"], f"{path}: trunk {index}")
    return tuple(names)


def validate_res(record, path):
    """Fields of a resistor segment array; returns the resistor names, the groups its centroids may name."""
    _fields(record, RES_KEYS, path)
    if not isinstance(record.get("doubled"), bool):
        raise RecordError(f"{path}: 'doubled' must be true or false")
    names = []
    for index, resistor in enumerate(record["resistors"]):
        where = f"{path}: resistor {index}"
        _fields(resistor, RESISTOR_KEYS, where)
        if min(resistor["series"], resistor["parallel"]) < 1 or resistor["name"] in names or \
                resistor["segments"] != resistor["series"] * resistor["parallel"]:
            raise RecordError(f"{where}: {resistor['name']!r} with {resistor['series']} in series, "
                              f"{resistor['parallel']} in parallel and {resistor['segments']} segments")
        names.append(resistor["name"])
    if len(names) < 2:
        raise RecordError(f"{path}: an array lists at least two resistors")
    if not finite(record["strap_um"]) or record["strap_um"] <= 0:
        raise RecordError(f"{path}: strap_um must be a length above zero")
    for index, segment in enumerate(record["segments"]):
        where = f"{path}: segment {index}"
        _fields(segment, SEGMENT_KEYS, where)
        if segment["resistor"] not in names and segment["resistor"] != "dummy":
            raise RecordError(f"{where}: unknown resistor {segment['resistor']!r}")
        if segment["a_end"] not in ("top", "bottom", ""):
            raise RecordError(f"{where}: a_end is {segment['a_end']!r}, not top or bottom")
        _box(segment["box"], where)
    for index, strap in enumerate(record["straps"]):
        where = f"{path}: strap {index}"
        _fields(strap, STRAP_KEYS, where)
        if strap["end"] not in ("top", "bottom") or not finite(strap["length_um"]) or strap["length_um"] <= 0 or \
                strap["vias"] < 1:
            raise RecordError(f"{where}: end {strap['end']!r}, length {strap['length_um']!r}, vias {strap['vias']!r}")
        _box(strap["box"], where)
    for index, track in enumerate(record["tracks"]):
        if not isinstance(track, dict) or not isinstance(track.get("net"), str):
            raise RecordError(f"{path}: track {index} names no net")
        _box(track.get("box"), f"{path}: track {index}")
    return tuple(names)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: not a JSON record ({error})") from error
    return validate(record, path)
