import json
import math
import shutil

import pytest
from scipy.stats import chi2

import bench_files
from conftest import BUILD
from drystac.characterise import mim
from drystac.characterise.mim import MimError
from drystac.characterise.pelgrom import PelgromError

REPORT = BUILD / "signoff" / "drystac" / "report.json"
ARRAYS = {
    "mim_pair": ("mim_array_w4p2_l4p2_C1x1_C4x2", "C1", "C4"),
    "mim_bank": ("mim_array_w6_l6_BASEx20_B0x1_B1x2_B2x4_B3x8", "BASE", "B0"),
    "mim_small": ("mim_array_w2_l2_C1x1_C2x1", "C1", "C2"),
}
CAPACITOR_ROWS = {
    "mim_pair": {"C1": "mim_pair_c1", "C4": "mim_pair_c4"},
    "mim_bank": {"BASE": "mim_bank_base", "B0": "mim_bank_b0", "B1": "mim_bank_b1", "B2": "mim_bank_b2",
                 "B3": "mim_bank_b3"},
    "mim_small": {"C1": "mim_small_c1", "C2": "mim_small_c2"},
}
SIZES = [(2, 2), (4.2, 4.2), (6, 6)]
AGREEMENT = 0.05  # simulated against hand
CORNER_SPREAD = 0.01  # a capacitor row at ss and ff against its tt wiring plus the corner's units
MC_SEEDS = 50
MC_COPIES = 50  # 2500 samples, so the sigma is known to 1.4 %
SIGNED_OFF_SAMPLES = 40
BAND = tuple(math.sqrt(chi2.ppf(p, SIGNED_OFF_SAMPLES - 1) / (SIGNED_OFF_SAMPLES - 1)) for p in (0.005, 0.995))


def netlist(bench):
    return BUILD / "spice" / f"{ARRAYS[bench][0]}.spice"


def kit_copy(tmp_path):
    target = tmp_path / "combined"
    shutil.copytree(mim.kit_folder(), target)
    return target


def garble(folder, name, old, new):
    bench_files.garble(folder / "continuous" / name, old, new)


def spec_report(path, rows):
    return bench_files.spec_report(
        path, [(row, value, bench_files.stretch_note(row, value, "%", f"tt{extra}")) for row, value, extra in rows])


# HAND CASES
def test_unit_at_tt():
    model = mim.unit_model("tt")
    # 2 fF/um2 x 4.2 x 4.2, 2 fF/um2 x 0.15 um x 8.4 um and 2 fF/um2 x 0.15 um x 0.15 um
    assert model.parts_ff(4.2, 4.2) == pytest.approx({"area": 35.28, "edge": 2.52, "corner": 0.045})
    assert model.capacitance_ff(4.2, 4.2) == pytest.approx(37.845)
    # 100 x 4.7e-3 um / sqrt(4.35 um x 4.35 um)
    assert model.sigma_pct(4.2, 4.2) == pytest.approx(0.108046, rel=1e-5)


@pytest.mark.parametrize("w, l", SIZES)
def test_corner_order(w, l):
    tt, ss, ff = (mim.unit_model(corner).capacitance_ff(w, l) for corner in ("tt", "ss", "ff"))
    assert ss > tt > ff


def test_ratio_sigma_unequal_counts():
    assert mim.ratio_sigma_pct(0.1, 1, 20) == pytest.approx(0.102470, rel=1e-5)
    assert mim.ratio_sigma_pct(0.1, 20, 1) == pytest.approx(0.102470, rel=1e-5)


def test_wired_ratio_sigma():
    # units of 10 fF, C1 one unit in 12.5 fF (share 0.8), C2 two units in 20 fF (share 1), R = 10 / 12.5
    assert mim.wired_ratio_sigma_pct(0.1, 10, (1, 12.5), (2, 20)) == pytest.approx(0.8 * 0.1 * math.sqrt(0.64 + 0.5))
    assert mim.wired_ratio_sigma_pct(0.1, 10, (2, 20), (1, 12.5)) == pytest.approx(1.25 * 0.1 * math.sqrt(0.5 + 0.64))
    assert mim.wired_ratio_sigma_pct(0.1, 10, (1, 10), (20, 200)) == pytest.approx(mim.ratio_sigma_pct(0.1, 1, 20))


@pytest.mark.parametrize("arguments", [(0.1, 0, 2), (0.1, 1.5, 2), (float("nan"), 1, 2), (-0.1, 1, 2),
                                       (0.1, 1, None)])
def test_unusable_ratio_inputs(arguments):
    with pytest.raises(MimError):
        mim.ratio_sigma_pct(*arguments)


def test_wiring_below_units():
    with pytest.raises(MimError, match="can't total"):
        mim.wired_ratio_sigma_pct(0.1, 10, (1, 9.0), (2, 20))


@pytest.mark.parametrize("w, l", [(0, 2), (2, float("inf")), (2, "2")])
def test_unusable_size(w, l):
    with pytest.raises(MimError):
        mim.unit_model("tt").capacitance_ff(w, l)


# KIT FILES
def test_unknown_kit():
    with pytest.raises(MimError, match="nokit"):
        mim.unit_model("tt", kit="nokit")


def test_unknown_corner():
    with pytest.raises(MimError, match="'sf'"):
        mim.unit_model("sf")


def test_kit_copy_reads_the_same(tmp_path):
    assert mim.unit_model("ss", folder=kit_copy(tmp_path)) == mim.unit_model("ss")


def test_missing_library(tmp_path):
    with pytest.raises(MimError, match="missing"):
        mim.unit_model("tt", folder=tmp_path)


def test_missing_parameter_file(tmp_path):
    folder = kit_copy(tmp_path)
    (folder / "continuous" / "parameters_cap_high.spice").unlink()
    with pytest.raises(MimError, match="parameters_cap_high.spice, which is missing"):
        mim.unit_model("ss", folder=folder)


def test_missing_section(tmp_path):
    folder = kit_copy(tmp_path)
    path = folder / "sky130.lib.spice"
    path.write_text(path.read_text().replace(".lib ll\n", ".lib lx\n"))
    with pytest.raises(MimError, match="no section ll"):
        mim.unit_model("ff", folder=folder)


def test_missing_edge_term(tmp_path):
    folder = kit_copy(tmp_path)
    garble(folder, "parameters_cap_nom.spice", ".param sw_cap_mim_dw", ".param sw_cap_mim_dx")
    with pytest.raises(MimError, match="holds no sw_cap_mim_dw"):
        mim.unit_model("tt", folder=folder)


def test_missing_matching_term(tmp_path):
    folder = kit_copy(tmp_path)
    garble(folder, "models_global.spice", "sw_mm_cmim = 4.700e-03", "sw_mm_cmim = 4.700e-0x")
    with pytest.raises(MimError, match="sw_mm_cmim"):
        mim.unit_model("tt", folder=folder)


def test_garbled_area_term(tmp_path):
    folder = kit_copy(tmp_path)
    garble(folder, "parameters_cap_low.spice", "{2e-15+corner_factor", "{2e-1x5+corner_factor")
    with pytest.raises(PelgromError, match="can't read"):
        mim.unit_model("ff", folder=folder)


def test_changed_model_form(tmp_path):
    folder = kit_copy(tmp_path)
    garble(folder, "models_capacitors.spice", "wc = {w+sw_cap_mim_dw*1e6}", "wc = {w+sw_cap_mim_dw*1e3}")
    with pytest.raises(MimError, match="does not apply"):
        mim.unit_model("tt", folder=folder)


# ARRAY NETLISTS
def test_array_units():
    w, l, units, ports = mim.array_units(netlist("mim_small"), ARRAYS["mim_small"][0])
    assert (w, l, units) == (2, 2, {"C1": 2, "C2": 2})
    assert ports[-2:] == ["BOT", "VSS"]


def test_missing_netlist(tmp_path):
    with pytest.raises(MimError, match="missing"):
        mim.array_units(tmp_path / "none.spice", "mim_array_w2_l2_C1x1_C2x1")


def test_unit_with_multiplier(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell A B BOT VSS\nXA_1 A BOT sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=2\n"
                    "XB_1 B BOT sky130_fd_pr__cap_mim_m3_1 W=2 L=2\n.ends cell\n")
    with pytest.raises(MimError, match="multiplier"):
        mim.array_units(path, "cell")


# AGAINST NGSPICE
@pytest.mark.parametrize("corner", mim.CORNERS)
def test_unit_capacitance_agrees(tmp_path, corner):
    model = mim.unit_model(corner)
    simulated, _ = mim.simulated_units(SIZES, corner, tmp_path)
    for (w, l), value in zip(SIZES, simulated):
        assert value == pytest.approx(model.capacitance_ff(w, l), rel=AGREEMENT), f"{w} x {l} um at {corner}"


def test_ratio_monte_carlo_agrees(tmp_path):
    cell, first, other = ARRAYS["mim_pair"]
    hand = mim.hand_figures(netlist("mim_pair"), cell, first, other, "tt")
    run = mim.ratio_monte_carlo(netlist("mim_pair"), cell, first, other, MC_SEEDS, MC_COPIES, tmp_path, "tt")
    assert run["samples"] == MC_SEEDS * MC_COPIES
    assert run["sigma_pct"] == pytest.approx(hand["sigma_pct"], rel=AGREEMENT)
    assert abs(run["mean_pct"]) < 4 * run["sigma_pct"] / math.sqrt(run["samples"])


# SIGN-OFF REPORT
def test_report_row(tmp_path):
    report = spec_report(tmp_path / "report.json",
                         [("mim_pair_sigma", 0.1188, ", sigma of 40 samples; 3 values from 0.1171 to 0.1206")])
    assert mim.report_row(report, "mim_pair_sigma") == {"value": 0.1188, "corner": "tt", "samples": 40,
                                                         "count": 3, "low": 0.1171, "high": 0.1206}


def test_report_missing(tmp_path):
    with pytest.raises(MimError, match="missing"):
        mim.report_row(tmp_path / "report.json", "mim_pair_sigma")


def test_report_without_row(tmp_path):
    report = spec_report(tmp_path / "report.json", [("mim_pair_error", -1.6, "")])
    with pytest.raises(MimError, match="no figure spec.mim_pair_sigma"):
        mim.report_row(report, "mim_pair_sigma")


def test_report_note_unread(tmp_path):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {"spec.mim_pair_c1": 43.1},
                                  "checks": {"spec": {"notes": ["stretch row mim_pair_c1, measured somewhere"]}}}))
    with pytest.raises(MimError, match="can't be read"):
        mim.report_row(report, "mim_pair_c1")


# AGAINST SIGN-OFF
def signed_off_capacitors(bench):
    """tt value, unit count and wiring in fF of each capacitor of a bench, from its rows in report.json."""
    cell = ARRAYS[bench][0]
    w, l, units, _ = mim.array_units(netlist(bench), cell)
    unit = mim.unit_model("tt").capacitance_ff(w, l)
    found = {}
    for name, row in CAPACITOR_ROWS[bench].items():
        figure = mim.report_row(REPORT, row)
        assert figure["corner"] == "tt", f"{row} is reported at {figure['corner']}"
        found[name] = {"row": figure, "units": units[name], "wiring": figure["value"] - units[name] * unit}
    return w, l, found


@pytest.mark.parametrize("bench", ARRAYS)
def test_signed_off_capacitance(bench):
    w, l, found = signed_off_capacitors(bench)
    models = {corner: mim.unit_model(corner) for corner in mim.CORNERS}
    for name, entry in found.items():
        figure, units = entry["row"], entry["units"]
        share = units * models["tt"].capacitance_ff(w, l) / figure["value"]
        assert 0.5 <= share <= 1, f"{name}: its {units} units are {share:.2f} of the {figure['value']} fF reported"
        assert figure.get("count") == 3, f"{name}: the report gives no range over three corners"
        for corner, bound in (("ff", "low"), ("ss", "high")):
            expected = units * models[corner].capacitance_ff(w, l) + entry["wiring"]
            assert figure[bound] == pytest.approx(expected, rel=CORNER_SPREAD), f"{name} at {corner}"


@pytest.mark.parametrize("bench", ARRAYS)
def test_signed_off_error(bench):
    _, _, found = signed_off_capacitors(bench)
    first = ARRAYS[bench][1]
    errors = [((entry["row"]["value"] / entry["units"]) / (found[first]["row"]["value"] / found[first]["units"]) - 1)
              * 100 for name, entry in found.items() if name != first]
    expected = max(errors, key=abs)
    figure = mim.report_row(REPORT, f"{bench}_error")
    assert figure["corner"] == "tt"
    assert figure["value"] == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("bench", ARRAYS)
def test_signed_off_sigma(bench):
    cell, first, other = ARRAYS[bench]
    w, l, found = signed_off_capacitors(bench)
    figure = mim.report_row(REPORT, f"{bench}_sigma")
    assert figure["corner"] == "tt" and figure["samples"] == SIGNED_OFF_SAMPLES, figure

    estimates = {}
    for corner in mim.CORNERS:
        model = mim.unit_model(corner)
        unit = model.capacitance_ff(w, l)
        totals = [(found[name]["units"], found[name]["units"] * unit + found[name]["wiring"])
                  for name in (first, other)]
        estimates[corner] = mim.wired_ratio_sigma_pct(model.sigma_pct(w, l), unit, *totals)
    ratio = figure["value"] / estimates["tt"]
    assert BAND[0] <= ratio <= BAND[1], (
        f"{bench}: sign-off sigma {figure['value']:.4f} %, Pelgrom with wiring {estimates['tt']:.4f} % "
        f"(ratio {ratio:.3f}, 99 % band of {SIGNED_OFF_SAMPLES} samples {BAND[0]:.3f} to {BAND[1]:.3f})")
    assert figure.get("count") == 3, f"{bench}: the report gives no range over three corners"
    assert BAND[0] * min(estimates.values()) <= figure["low"] <= figure["high"] <= BAND[1] * max(estimates.values()), (
        f"{bench}: sign-off sigma from {figure['low']} to {figure['high']} % over the corners, estimates "
        + ", ".join(f"{estimate:.4f} % at {corner}" for corner, estimate in estimates.items()))
