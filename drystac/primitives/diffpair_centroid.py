from drystac import devices as dv
from drystac import pdk
from drystac.primitives import Cell, check_pitch, number
from drystac.primitives.pair import (BOTTOM, TOP, RowPlan, build_pair, continuous_nets, label_pins,
                                     name_suffix, pair_record, pair_spice)

PRIMITIVE = "diffpair_centroid"
ROW_GAP = 950  # room for the shared B bar and the middle DB and S rails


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
    half = dv.RAIL // 2

    # rails: DA above and below, DB and S between the rows
    da_top = upper + width + dv.BAR_GAP + dv.BAR // 2
    da_bottom = -dv.BAR_GAP - dv.BAR // 2
    db_low = width + 220
    s_low = db_low + dv.RAIL + dv.RAIL_GAP
    rails = {
        "da_top": ("DA", da_top - half, da_top + half),
        "da_bottom": ("DA", da_bottom - half, da_bottom + half),
        "db": ("DB", db_low, db_low + dv.RAIL),
        "s": ("S", s_low, s_low + dv.RAIL),
    }
    plans = [
        RowPlan(upper, [(continuous_nets(top_order), list(top_order))],
                {"A": TOP, "B": BOTTOM, "left": BOTTOM, "right": TOP},
                {"DA": ["da_top"], "DB": ["db"], "S": ["s"]}),
        RowPlan(0, [(continuous_nets(bottom_order), list(bottom_order))],
                {"A": BOTTOM, "B": TOP, "left": TOP, "right": BOTTOM},
                {"DA": ["da_bottom"], "DB": ["db"], "S": ["s"]}),
    ]

    def straps(drawing, boxes):
        canvas = drawing.canvas
        left = dv.down(drawing.island_x("left"))
        right = dv.down(drawing.island_x("right"))
        ga = drawing.strap_gate("A", left)
        canvas.box("met2", left - half, min(p[1] for p in ga), left + half, max(p[3] for p in ga))
        for key in ("da_top", "da_bottom"):
            x1, y1, x2, y2 = boxes[key]
            canvas.box("met2", x1, y1, right + half, y2)
        canvas.box("met2", right - half, boxes["da_bottom"][1], right + half, boxes["da_top"][3])
        gb = drawing.strap_gate("B", right + dv.RAIL + dv.RAIL_GAP)
        return {"DA": boxes["da_top"], "DB": boxes["db"], "S": boxes["s"], "GA": ga[-1], "GB": gb[0]}

    drawing, pins, ring = build_pair(name, device, w, l, dummies, pitch, plans, rails, straps)
    label_pins(drawing, pins)
    params = {"device": device, "w_um": w, "l_um": l, "fingers": fingers, "dummies": dummies,
              "contact_pitch_um": pitch}
    return Cell(name, drawing.canvas, pair_spice(name, device, w, l, fingers),
                pair_record(drawing, name, PRIMITIVE, params, "ABBA/BAAB", pins))
