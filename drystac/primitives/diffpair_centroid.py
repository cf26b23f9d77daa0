from drystac import devices as dv
from drystac import pdk
from drystac.primitives import Cell, check_pitch, number
from drystac.primitives.pair import (BOTTOM, TOP, RowPlan, build_pair, continuous_nets, label_pins, turn_centre,
                                     name_suffix, pair_record, pair_spice)

PRIMITIVE = "diffpair_centroid"
RAIL_PITCH = dv.RAIL + dv.RAIL_GAP
BAR_CENTRE = dv.BAR_GAP + dv.BAR // 2  # from a row's edge to the centre of a gate bar beside it
ROW_GAP = 2 * BAR_CENTRE + 2 * RAIL_PITCH  # the upper B bar, the lower A bar, and the DB, S and DA rails


def cell_name(device, w, l, fingers, dummies=1, pitch=0.5):
    name = f"{PRIMITIVE}_{device}_w{number(w)}_l{number(l)}_f{fingers}"
    return name + name_suffix(dummies, pitch)


def rows(fingers):
    top = ("ABBA" * fingers)[:fingers]
    bottom = top.translate(str.maketrans("AB", "BA"))
    return top, bottom


def check(device, w, l, fingers, dummies, pitch, kit):
    pdk.check_kit(kit)
    dv.check_size(device, w, l)
    dv.check_count("fingers per device", fingers, even=True, why="a common centroid over two rows")
    dv.check_count("dummies per end", dummies)
    check_pitch(pitch)


def build(device, w, l, fingers, dummies=1, pitch=0.5, kit=pdk.KIT):
    check(device, w, l, fingers, dummies, pitch, kit)
    name = cell_name(device, w, l, fingers, dummies, pitch)
    width = pdk.to_dbu(w)
    top_order, bottom_order = rows(fingers)
    upper = width + ROW_GAP

    # rails over the gate bars
    def rail(net, centre):
        return (net, centre - dv.RAIL // 2, centre + dv.RAIL // 2)

    lower_bar = width + BAR_CENTRE
    rails = {
        "da_top": rail("DA", upper + width + BAR_CENTRE),
        "db_upper": rail("DB", lower_bar + 2 * RAIL_PITCH),
        "s": rail("S", lower_bar + RAIL_PITCH),
        "da_lower": rail("DA", lower_bar),
        "db_bottom": rail("DB", -BAR_CENTRE),
    }
    sides = {"A": TOP, "B": BOTTOM, "left": BOTTOM, "right": TOP}
    plans = [
        RowPlan(upper, [(continuous_nets(top_order), list(top_order))], sides,
                {"DA": ["da_top"], "DB": ["db_upper"], "S": ["s"]}),
        RowPlan(0, [(continuous_nets(bottom_order), list(bottom_order))], sides,
                {"DA": ["da_lower"], "DB": ["db_bottom"], "S": ["s"]}),
    ]

    # Turned through 180 degrees, the wiring maps A onto B. DA joins its rails over the right end dummies and
    # DB over the left ones, and each gate lands one slot further out, beside the other side's drain strap.
    def straps(drawing, boxes):
        half = dv.RAIL // 2
        first, last = drawing.matched_span()
        db_x, ga_x = drawing.slot_x("left", 0), drawing.slot_x("left", 1)
        da_x, gb_x = drawing.slot_x("right", 0), drawing.slot_x("right", 1)
        da = [drawing.widen(boxes[key], first - half, da_x + half) for key in ("da_top", "da_lower")]
        db = [drawing.widen(boxes[key], db_x - half, last + half) for key in ("db_upper", "db_bottom")]
        s_rail = drawing.widen(boxes["s"], first - half, last + half)
        drawing.vertical(da_x, da)
        drawing.vertical(db_x, db)
        ga = drawing.strap_gate("A", ga_x)
        gb = drawing.strap_gate("B", gb_x)
        drawing.vertical(ga_x, ga)
        drawing.vertical(gb_x, gb)
        return {"DA": da[0], "DB": db[1], "S": s_rail, "GA": ga[-1], "GB": gb[0]}

    # the pins keep the turn: DB and GB leave as images of DA and GA, and S and the body by two images each
    drawing, pins, ring = build_pair(name, device, w, l, dummies, pitch, plans, rails, straps)
    centre = turn_centre(pins, [("DA", "DB"), ("GA", "GB"), ("S", "S")])
    label_pins(drawing, pins, (centre, {"DB": "DA", "GB": "GA"}, ("S", drawing.body)))
    params = {"device": device, "w_um": w, "l_um": l, "fingers": fingers, "dummies": dummies,
              "contact_pitch_um": pitch}
    return Cell(name, drawing.canvas, pair_spice(name, device, w, l, fingers),
                pair_record(drawing, name, PRIMITIVE, params, "ABBA/BAAB", pins))
