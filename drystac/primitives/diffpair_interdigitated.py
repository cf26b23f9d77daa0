from drystac import devices as dv
from drystac import pdk
from drystac.primitives import Cell, ParameterError, check_pitch, number
from drystac.primitives.pair import (BOTTOM, TOP, RowPlan, build_pair, continuous_nets, label_pins, turn_centre,
                                     name_suffix, pair_record, pair_spice, separate_islands)

PRIMITIVE = "diffpair_interdigitated"
PATTERNS = ("ABBA", "ABAB")


def cell_name(device, w, l, fingers, pattern="ABBA", dummies=1, pitch=0.5):
    name = f"{PRIMITIVE}_{pattern.lower()}_{device}_w{number(w)}_l{number(l)}_f{fingers}"
    return name + name_suffix(dummies, pitch)


def sequence(pattern, fingers):
    if pattern == "ABBA":
        return ("ABBA" * fingers)[: 2 * fingers]
    return "AB" * fingers


def check(device, w, l, fingers, pattern, dummies, pitch, kit):
    pdk.check_kit(kit)
    dv.check_size(device, w, l)
    if pattern not in PATTERNS:
        raise ParameterError(f"unknown pattern '{pattern}': choose ABBA or ABAB")
    dv.check_count("fingers per side", fingers, even=pattern == "ABBA", why="an ABBA row")
    dv.check_count("dummies per end", dummies)
    check_pitch(pitch)


def build(device, w, l, fingers, pattern="ABBA", dummies=1, pitch=0.5, kit=pdk.KIT):
    check(device, w, l, fingers, pattern, dummies, pitch, kit)
    name = cell_name(device, w, l, fingers, pattern, dummies, pitch)
    width = pdk.to_dbu(w)
    order = sequence(pattern, fingers)
    if pattern == "ABBA":
        islands = [(continuous_nets(order), list(order))]
    else:
        islands = separate_islands(order)

    # rails above and below the gate bars
    top = width + dv.BAR_GAP + dv.BAR // 2
    bottom = -dv.BAR_GAP - dv.BAR // 2
    half = dv.RAIL // 2
    step = dv.RAIL + dv.RAIL_GAP
    rails = {
        "da": ("DA", top - half, top + half),
        "s_top": ("S", top - half + step, top + half + step),
        "db": ("DB", bottom - half, bottom + half),
        "s_bottom": ("S", bottom - half - step, bottom + half - step),
    }
    plan = RowPlan(0, islands, {"A": TOP, "B": BOTTOM, "left": BOTTOM, "right": TOP},
                   {"DA": ["da"], "DB": ["db"], "S": ["s_top", "s_bottom"]})

    # Turned through 180 degrees, the wiring maps A onto B. Every rail runs over the whole row and each gate
    # lands on the dummy at its own end. Only the drain columns, which follow the pattern, break the symmetry.
    def straps(drawing, boxes):
        first, last = drawing.matched_span()
        rails = {key: drawing.widen(box, first - half, last + half) for key, box in boxes.items()}
        ga = drawing.strap_gate("A", drawing.slot_x("left", 0))
        gb = drawing.strap_gate("B", drawing.slot_x("right", 0))
        return {"DA": rails["da"], "DB": rails["db"], "S": [rails["s_top"], rails["s_bottom"]], "GA": ga[0], "GB": gb[0]}

    # the row's wiring turns onto itself with A and B exchanged, so DB and GB leave as images of DA and GA,
    # and S and the body by two images each
    drawing, pins, ring = build_pair(name, device, w, l, dummies, pitch, [plan], rails, straps)
    centre = turn_centre(pins, [("DA", "DB"), ("GA", "GB")])
    label_pins(drawing, pins, (centre, {"DB": "DA", "GB": "GA"}, ("S", drawing.body)))
    params = {"device": device, "w_um": w, "l_um": l, "fingers": fingers, "pattern": pattern,
              "dummies": dummies, "contact_pitch_um": pitch}
    return Cell(name, drawing.canvas, pair_spice(name, device, w, l, fingers),
                pair_record(drawing, name, PRIMITIVE, params, pattern, pins))
