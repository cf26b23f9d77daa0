import re

import klayout.db as kdb
import pytest

from conftest import pair_cells
from drystac import cli, pdk
from drystac.primitives import diffpair_centroid, diffpair_interdigitated

MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
BODY = {"nfet": "VSS", "pfet": "VDD"}


# NETLIST
def abba(device, w, l, fingers):
    return diffpair_interdigitated.build(device, w, l, fingers, pattern="ABBA")


def abab(device, w, l, fingers):
    return diffpair_interdigitated.build(device, w, l, fingers, pattern="ABAB")


def centroid(device, w, l, fingers):
    return diffpair_centroid.build(device, w, l, fingers)


SIZES = [("nfet", 0.42, 0.15, 2), ("pfet", 5, 1, 6)]


def check_one_device_per_finger(build, device, w, l, fingers):
    cell = build(device, w, l, fingers)
    body = BODY[device]
    assert not re.search(r"\b(m|mult)\s*=", cell.spice, re.IGNORECASE)
    (subckt,) = [line.split() for line in cell.spice.splitlines() if line.lower().startswith(".subckt")]
    assert subckt == [".subckt", cell.name, "DA", "DB", "GA", "GB", "S", body]

    lines = [line.split() for line in cell.spice.splitlines() if line[:1].upper() == "X"]
    assert len(lines) == 2 * fingers
    assert len({line[0] for line in lines}) == len(lines)
    for side in "AB":
        own = [line for line in lines if line[2] == "G" + side]
        assert len(own) == fingers
        for _, drain, _, source, bulk, model, *sizes in own:
            assert (drain, source, bulk, model) == ("D" + side, "S", body, MODELS[device])
            assert sizes == [f"W={w:g}", f"L={l:g}"]


@pytest.mark.parametrize("device, w, l, fingers", SIZES)
def test_abba_netlist_has_one_device_per_finger(device, w, l, fingers):
    check_one_device_per_finger(abba, device, w, l, fingers)


@pytest.mark.parametrize("device, w, l, fingers", [("nfet", 0.42, 0.15, 1), ("pfet", 2, 0.5, 3)])
def test_abab_netlist_has_one_device_per_finger(device, w, l, fingers):
    check_one_device_per_finger(abab, device, w, l, fingers)


@pytest.mark.parametrize("device, w, l, fingers", SIZES)
def test_centroid_netlist_has_one_device_per_finger(device, w, l, fingers):
    check_one_device_per_finger(centroid, device, w, l, fingers)


# WIRING PER NET
CONNECTIONS = (("sd", "licon1"), ("tap", "licon1"), ("poly", "licon1"), ("licon1", "li1"), ("li1", "mcon"),
               ("mcon", "met1"), ("met1", "via"), ("via", "met2"))
LABELS = {"li1.label": "li1", "met1.label": "met1", "met2.label": "met2"}
WIRING = ("poly", "li1", "met1", "met2")  # the gate bars are poly under li1, so both are held too

# Both sides are drawn as mirror images on the 5 nm grid, so the sums come out equal. We allow one grid step
# at one end of the widest wire (a 320 nm rail or pad), the most that snapping a centred shape can move.
GRID = 5
AREA_NM2 = GRID * 320
PERIMETER_NM = 2 * GRID

# DA owns both ends of an ABBA diffusion, so it has one contact column more than DB, with its li1 and met1.
ABBA_DRAINS = "DA has one contact column more than DB, at the ends of the ABBA diffusion"


@pytest.fixture(scope="session")
def wiring(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pairs")
    found = {}

    def measure(name):
        if name not in found:
            cli.from_name(name).write(folder)
            found[name] = net_wiring(folder / "gds" / f"{name}.gds")
        return found[name]

    return measure


def net_wiring(path):
    """Area in nm2 and perimeter in nm of the merged poly, li1, met1 and met2 of every labelled net."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = {key: l2n.make_layer(layout.layer(*pdk.LAYERS[key]), key)
              for key in ("diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "via", "met2")}
    layers["sd"] = layers["diff"] - layers["poly"]
    l2n.register(layers["sd"], "sd")
    for key, layer in layers.items():
        if key != "diff":
            l2n.connect(layer)
    for lower, upper in CONNECTIONS:
        l2n.connect(layers[lower], layers[upper])
    for text, conductor in LABELS.items():
        l2n.connect(layers[conductor], l2n.make_text_layer(layout.layer(*pdk.LAYERS[text]), text))
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    result = {}
    for net in circuit.each_net():
        for key in WIRING:
            region = l2n.shapes_of_net(net, layers[key], True).merged()
            result[(net.expanded_name(), key)] = (region.area(), region.perimeter())
    return result


def balance_cases():
    cases = []
    for name in pair_cells():
        for nets, kind in ((("DA", "DB"), "drains"), (("GA", "GB"), "gates")):
            for key in WIRING:
                marks = []
                if "_abba_" in name and kind == "drains" and key in ("li1", "met1"):
                    marks = [pytest.mark.xfail(reason=ABBA_DRAINS, strict=True)]
                cases.append(pytest.param(name, nets, key, marks=marks, id=f"{name}-{kind}-{key}"))
    return cases


@pytest.mark.parametrize("name, nets, key", balance_cases())
def test_matched_nets_carry_the_same_wiring(wiring, name, nets, key):
    found = wiring(name)
    first, second = nets
    assert (first, key) in found and (second, key) in found, f"{name}: no {key} on {first} or {second}"
    (area_a, perimeter_a), (area_b, perimeter_b) = found[(first, key)], found[(second, key)]
    assert abs(area_a - area_b) <= AREA_NM2, f"{name} {key}: {first} {area_a} nm2, {second} {area_b} nm2"
    assert abs(perimeter_a - perimeter_b) <= PERIMETER_NM, \
        f"{name} {key}: {first} {perimeter_a} nm, {second} {perimeter_b} nm"
