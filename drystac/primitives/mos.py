from drystac import devices as dv
from drystac import pdk, record
from drystac.layout import Canvas
from drystac.primitives import Cell, check_pitch, mos_line, number, pinout, subckt
from drystac.primitives.pair import ring_entry

PRIMITIVE = "mos"


def cell_name(device, w, l, fingers, pitch=0.5):
    name = f"{PRIMITIVE}_{device}_w{number(w)}_l{number(l)}_f{fingers}"
    if pitch != 0.5:
        name += f"_p{number(pitch)}"
    return name


def build(device, w, l, fingers, pitch=0.5, kit=pdk.KIT):
    pdk.check_kit(kit)
    dv.check_size(device, w, l)
    dv.check_count("fingers", fingers)
    check_pitch(pitch)
    name = cell_name(device, w, l, fingers, pitch)
    canvas = Canvas(name)
    mos = dv.draw_mos(canvas, device, w, l, fingers, pitch)
    body = dv.body_net(device)
    pins = pinout.bring_out(canvas, {net: ("met2", box) for net, box in mos.pins.items()}, body, mos.ring)
    fingers_record = [{
        "row": 0,
        "index": index,
        "role": "A",
        "box": record.um_box((gate.x1, gate.y1, gate.x2, gate.y2)),
        "gate": "G",
        "source": "S",
        "drain": "D",
        "orientation": "source_right" if gate.left == "D" else "source_left",
    } for index, gate in enumerate(mos.island.gates)]
    data = {
        "cell": name,
        "primitive": PRIMITIVE,
        "kit": pdk.KIT,
        "params": {"device": device, "w_um": w, "l_um": l, "fingers": fingers, "contact_pitch_um": pitch},
        "pattern": "A" * fingers,
        "rows": [{"row": 0, "y_um": 0.0, "order": "A" * fingers}],
        "fingers": fingers_record,
        "centroids": {"A": record.centroid(fingers_record, "A")},
        "rings": [ring_entry(mos.ring, "device")],
        "pins": pins,
        "pair_to_ring_um": pdk.PAIR_TO_RING_UM,
    }
    ports = ["D", "G", "S", body]
    # one kit device per finger: the kit's mismatch divides by sqrt(l w mult) and ignores m
    spice = subckt(name, ports, [mos_line(f"M{index}", "D", "G", "S", body, device, w, l)
                                 for index in range(1, fingers + 1)])
    return Cell(name, canvas, spice, data)
