import re
import shutil

import pytest

from conftest import ROOT
from drystac import pdk
from drystac.characterise import pelgrom, res
from drystac.sizing import gmid, square_law
from drystac.sizing.gmid import GmidError, NoTableError, OutOfRangeError, TableFileError

CASES = ROOT / "tests" / "cases" / "gmid"
THERMAL_VOLTAGE = 1.380649e-23 * (273.15 + gmid.TEMP) / 1.602176634e-19
AGREEMENT = 0.02  # table against a separate op run
SQUARE_LAW_AGREEMENT = 0.20
# One moderate-inversion row at L = 1 um and VDS = 0.9 V that every corner's extract holds
OP_POINTS = {"nfet": 0.7, "pfet": 1.1}
# Listed misses of the strong-inversion check, gm/ID at 0.64 to 0.79 of 2 / (VGS - VT)
SHORT_NFET_MISSES = {("nfet", 0.15, 0.2), ("nfet", 0.15, 0.3), ("nfet", 0.18, 0.3)}
SHORT_NFET = "velocity saturation and mobility degradation in the short nfet pull gm/ID well below 2 / (VGS - VT)"


def extract_copy(tmp_path):
    target = tmp_path / "gmid"
    shutil.copytree(CASES, target, ignore=shutil.ignore_patterns("*.py"))
    return target


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def op_point(device, corner, vgs, vds, length, folder):
    """gm/ID and ID/W of one kit device from its own op run, magnitudes."""
    model = pdk.MOS_MODELS[device]
    size = f"w={gmid.WIDTH_UM:g} l={length:g} nf=1 mult=1"
    if device == "nfet":
        circuit = [f"vg g 0 {vgs:g}", f"vd d 0 {vds:g}", f"x1 d g 0 0 {model} {size}"]
    else:
        circuit = [f"vs s 0 {gmid.VDD:g}", f"vg g 0 {gmid.VDD - vgs:g}", f"vd d 0 {gmid.VDD - vds:g}",
                   f"x1 d g s s {model} {size}"]
    probe = f"@m.x1.m{model}"
    text = "\n".join([f"Operating point of {model} at {corner}", *res.header(corner, res.kit_folder()),
                      f".temp {gmid.TEMP}", *circuit, ".control", "set numdgt=10", "op",
                      f"let gm_over_id = abs({probe}[gm] / {probe}[id])",
                      f"let id_over_w = abs({probe}[id]) / {gmid.WIDTH_UM:g} * 1e6",
                      "print gm_over_id id_over_w", ".endc", ".end", ""])
    return pelgrom.run_ngspice(text, folder, ["gm_over_id", "id_over_w"])


def vgs_at_overdrive(device, length, overdrive):
    vgs = 1.0
    for _ in range(4):
        vgs = gmid.lookup(device, "tt", length, "vt", vgs=vgs, folder=CASES) + overdrive
    return vgs


# SECOND SIMULATION
@pytest.mark.parametrize("corner", gmid.CORNERS)
@pytest.mark.parametrize("device", gmid.DEVICES)
def test_table_against_op(device, corner, tmp_path):
    vgs = OP_POINTS[device]
    simulated = op_point(device, corner, vgs, 0.9, 1, tmp_path)
    table = gmid.lookup(device, corner, 1, "gm_id", vgs=vgs, folder=CASES)
    assert table == pytest.approx(simulated["gm_over_id"], rel=AGREEMENT)
    assert gmid.lookup(device, corner, 1, "id_w", vgs=vgs, folder=CASES) == pytest.approx(
        simulated["id_over_w"], rel=AGREEMENT)


# HAND CASES
@pytest.mark.parametrize("device,length,overdrive", [
    pytest.param(device, length, overdrive, marks=[pytest.mark.xfail(strict=True, reason=SHORT_NFET)]
                 if (device, length, overdrive) in SHORT_NFET_MISSES else [])
    for device in gmid.DEVICES for length in (0.15, 0.18, 1, 1.2, 4) for overdrive in (0.2, 0.3)])
def test_strong_inversion(device, length, overdrive):
    vgs = vgs_at_overdrive(device, length, overdrive)
    table = gmid.lookup(device, "tt", length, "gm_id", vgs=vgs, folder=CASES)
    assert table == pytest.approx(2 / overdrive, rel=SQUARE_LAW_AGREEMENT)


@pytest.mark.parametrize("name", sorted(path.name for path in CASES.glob("*.csv")))
def test_weak_inversion(name):
    device, corner, tag = name[:-4].split("_")
    length = float(tag[1:].replace("p", "."))
    for vds in gmid.DRAIN_VOLTAGES:
        rows = gmid.read_table(CASES, device, corner, length, vds)
        weak = [gm_id for gm_id, vgs, vt in zip(rows["gm_id_per_v"], rows["vgs_v"], rows["vt_v"]) if vgs <= vt - 0.1]
        assert len(weak) >= 5
        assert max(weak) < 1 / THERMAL_VOLTAGE


# LENGTHS
def test_tabulated_length_gives_its_row():
    rows = gmid.read_table(CASES, "nfet", "tt", 1, 0.9)
    index = list(rows["vgs_v"]).index(0.8)
    assert gmid.lookup("nfet", "tt", 1, "id_w", vgs=0.8, folder=CASES) == rows["id_w_ua_per_um"][index]


@pytest.mark.parametrize("point", [{"gm_id": 10}, {"vgs": 1.3}])
@pytest.mark.parametrize("device,short,long", [("nfet", 0.15, 0.18), ("nfet", 1, 1.2), ("pfet", 0.15, 0.18),
                                               ("pfet", 1, 1.2)])
def test_between_lengths(device, short, long, point):
    middle = (short + long) / 2
    weight = (1 / middle - 1 / long) / (1 / short - 1 / long)
    orders = set()
    for figure in ("id_w", "gds_id", "cgg_w", "vt", "vdsat"):
        low, high = (gmid.lookup(device, "tt", length, figure, folder=CASES, **point) for length in (short, long))
        value = gmid.lookup(device, "tt", middle, figure, folder=CASES, **point)
        assert low != high
        assert min(low, high) < value < max(low, high)
        assert value == pytest.approx(weight * low + (1 - weight) * high, rel=1e-12)
        orders.add(low > high)
    assert orders == {True, False}


# REFUSALS
@pytest.mark.parametrize("change,error,message", [
    ({"device": "nfet_g5v0d10v5"}, NoTableError, "device 'nfet_g5v0d10v5'"),
    ({"corner": "sf"}, NoTableError, "corner 'sf'"),
    ({"kit": "nokit"}, NoTableError, "kit 'nokit'"),
    ({"figure": "gain"}, NoTableError, "figure 'gain'"),
    ({"vds": 0.5}, NoTableError, "VDS = 0.5 V"),
    ({"length": 0.1}, OutOfRangeError, "L = 0.1 um"),
    ({"length": 5}, OutOfRangeError, "L = 5 um"),
    ({"length": float("nan")}, OutOfRangeError, "L must be a finite number"),
    ({"gm_id": 40}, OutOfRangeError, "gm/ID = 40 /V"),
    ({"gm_id": 0.5}, OutOfRangeError, "gm/ID = 0.5 /V"),
    ({"device": "pfet", "length": 0.15, "gm_id": 20}, OutOfRangeError, "pfet tt L = 0.15 um"),
    ({"gm_id": None, "vgs": 2}, OutOfRangeError, "VGS = 2 V"),
    ({"vgs": 0.8}, GmidError, "exactly one of gm_id and vgs"),
    ({"gm_id": None}, GmidError, "exactly one of gm_id and vgs"),
])
def test_lookup_refuses(change, error, message):
    arguments = {"device": "nfet", "corner": "tt", "length": 1, "figure": "vdsat", "gm_id": 12, "folder": CASES,
                 **change}
    with pytest.raises(error, match=re.escape(message)):
        gmid.lookup(**arguments)


def test_writer_refuses_an_unknown_kit(tmp_path):
    with pytest.raises(NoTableError, match="kit 'nokit'"):
        gmid.write_tables(tmp_path, kit="nokit")


# TABLE FILES
def test_missing_table(tmp_path):
    folder = extract_copy(tmp_path)
    (folder / gmid.table_name("nfet", "tt", 1.2)).unlink()
    assert gmid.lookup("nfet", "tt", 1, "vdsat", gm_id=12, folder=folder) > 0
    with pytest.raises(TableFileError, match="nfet_tt_l1p2.csv is missing"):
        gmid.lookup("nfet", "tt", 1.1, "vdsat", gm_id=12, folder=folder)


@pytest.mark.parametrize("old,new", [
    ("vds_v,vgs_v,gm_id_per_v", "vds_v,vgs_v,gm_over_id"),
    ("\n0.9,0.8,", "\n0.9,0.8x,"),
    ("\n0.9,0.8,", "\n0.9,"),
    ("\n0.2,0.8,", "\n0.5,0.8,"),
    ("\n0.2,0.8,", "\n0.2,nan,"),
])
def test_garbled_table(tmp_path, old, new):
    folder = extract_copy(tmp_path)
    edit(folder / gmid.table_name("nfet", "tt", 1), old, new)
    with pytest.raises(TableFileError, match="nfet_tt_l1.csv"):
        gmid.lookup("nfet", "tt", 1, "vdsat", gm_id=12, folder=folder)


def test_empty_table(tmp_path):
    folder = extract_copy(tmp_path)
    (folder / gmid.table_name("pfet", "tt", 1)).write_text("")
    with pytest.raises(TableFileError, match="header"):
        gmid.lookup("pfet", "tt", 1, "vdsat", gm_id=12, folder=folder)


# SQUARE LAW
@pytest.mark.parametrize("device,mu_cox", [("nfet", (150, 300)), ("pfet", (40, 90))])
def test_square_law_fit(device, mu_cox):
    law = square_law.fit(device, "tt", 1, folder=CASES)
    vt = gmid.lookup(device, "tt", 1, "vt", vgs=law.vgs_low_v, folder=CASES)
    assert mu_cox[0] < law.mu_cox_ua_per_v2 < mu_cox[1]
    assert abs(law.vt_v - vt) < 0.05
    assert law.points >= square_law.MINIMUM_POINTS
    assert law.worst_error_pct < 5
    vgs = law.vgs_low_v + 0.1
    assert law.id_w_ua_per_um(vgs) == pytest.approx(gmid.lookup(device, "tt", 1, "id_w", vgs=vgs, folder=CASES),
                                                    rel=0.05)


def test_square_law_refuses_an_unknown_kit():
    with pytest.raises(NoTableError, match="kit 'nokit'"):
        square_law.fit("nfet", "tt", 1, folder=CASES, kit="nokit")

