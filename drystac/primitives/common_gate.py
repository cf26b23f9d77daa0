from drystac import pdk
from drystac.primitives import mirror

PRIMITIVE = "common_gate"

# A units on DA take the mirror's reference slots and B units on DB its output slots, so the placement, the
# record's roles and the layout rule check stay the simple mirror's.
WIRING = mirror.Wiring("G", drains={"R": "DA", "O": "DB"}, instances={"R": "A", "O": "B"}, diode=False,
                       counts=("A units", "B units"))


def cell_name(device, w, l, ratio, fingers=1, rows=1, dummies=1, pitch=0.5):
    return mirror.cell_name(PRIMITIVE, device, w, l, ratio, fingers, rows, dummies, pitch)


def build(device, w, l, ratio, fingers=1, rows=1, dummies=1, pitch=0.5, kit=pdk.KIT):
    return mirror.build_mirror(PRIMITIVE, False, device, w, l, ratio, fingers, rows, dummies, pitch, kit,
                               WIRING, PRIMITIVE)
