from drystac import devices as dv
from drystac import pdk, record
from drystac.layout import Canvas
from drystac.primitives import Cell, ParameterError, check_pitch, number, pinout, subckt
from drystac.primitives.pair import ring_entry

PRIMITIVE = "guard_ring"
KINDS = {"sub": "substrate", "nwell": "nwell"}
NETS = {"substrate": "VSS", "nwell": "VDD"}
MIN_INNER_UM = 1.0


def cell_name(kind, w, h, pitch=0.5):
    name = f"{PRIMITIVE}_{kind}_w{number(w)}_h{number(h)}"
    if pitch != 0.5:
        name += f"_p{number(pitch)}"
    return name


def check(kind, w, h, pitch, kit):
    pdk.check_kit(kit)
    if kind not in KINDS:
        raise ParameterError(f"unknown ring kind '{kind}': choose sub (p+ tap to VSS) or nwell (n+ tap to VDD)")
    for label, value in (("inner width", w), ("inner height", h)):
        dv.check_um(label, value, MIN_INNER_UM, f"{MIN_INNER_UM} um")
    check_pitch(pitch)


def build(kind, w, h, pitch=0.5, kit=pdk.KIT):
    check(kind, w, h, pitch, kit)
    name = cell_name(kind, w, h, pitch)
    canvas = Canvas(name)
    ring_kind = KINDS[kind]
    net = NETS[ring_kind]
    ring = dv.tap_ring(canvas, ring_kind, (0, 0, pdk.to_dbu(w), pdk.to_dbu(h)), pdk.to_dbu(pitch), net)
    pins = pinout.bring_out(canvas, {}, net, ring)
    params = {"kind": kind, "w_um": w, "h_um": h, "contact_pitch_um": pitch}
    data = {
        "cell": name,
        "primitive": PRIMITIVE,
        "kit": pdk.KIT,
        "params": params,
        "pattern": "",
        "rows": [],
        "fingers": [],
        "centroids": {},
        "rings": [ring_entry(ring, "")],
        "pins": pins,
        "pair_to_ring_um": pdk.PAIR_TO_RING_UM,
    }
    return Cell(name, canvas, subckt(name, [net], []), data)
