from drystac import pdk
from drystac.primitives import mirror

PRIMITIVE = "mirror_simple"


def cell_name(device, w, l, ratio, fingers=1, rows=1, dummies=1, pitch=0.5):
    return mirror.cell_name(PRIMITIVE, device, w, l, ratio, fingers, rows, dummies, pitch)


def build(device, w, l, ratio, fingers=1, rows=1, dummies=1, pitch=0.5, kit=pdk.KIT):
    return mirror.build_mirror(PRIMITIVE, False, device, w, l, ratio, fingers, rows, dummies, pitch, kit)
