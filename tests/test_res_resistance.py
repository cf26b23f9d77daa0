import json
import math
import re
import shutil
import tomllib

import pytest

import bench_files
from conftest import BUILD, CONFIG, ROOT
from drystac import cli
from drystac.characterise import pelgrom, res
from drystac.characterise.res import ResistorError

REPORT = BUILD / "signoff" / "drystac" / "report.json"
VALUE_ROWS = {
    "res_filter": {"R2": "res_filter_r2", "R3": "res_filter_r3", "R5": "res_filter_r5"},
    "res_quad": {"RA": "res_quad_ra", "RB": "res_quad_rb"},
    "res_small": {"RA": "res_small_ra", "RB": "res_small_rb"},
}
SIZES = [(1.41, 16.89), (0.69, 3.17), (0.35, 0.51)]
AGREEMENT = 0.03  # simulated segment against hand
MC_AGREEMENT = 0.10  # Monte Carlo sigma against Pelgrom
MC_SEEDS = 20
MC_COPIES = 50  # 1000 samples, so the sigma is known to 2.2 %
# A signed-off value against its segments at the same corner. Sign-off extracts the arrays with wire resistance,
# which adds 1.8 % to the 3.5 kohm segments of the smallest array and 0.1 % to the filter's.
VALUE_SPREAD = 0.03
SIGNED_OFF_SAMPLES = 40


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    """The schematic netlist of each signed-off array, as the generator writes it."""
    folder = tmp_path_factory.mktemp("spice")
    for cell, _, _ in res.ARRAYS.values():
        (folder / f"{cell}.spice").write_text(cli.from_name(cell).spice)
    return folder


def kit_copy(tmp_path):
    target = tmp_path / "combined"
    shutil.copytree(res.kit_folder(), target)
    return target


def garble(folder, name, old, new):
    bench_files.garble(folder / name, old, new)


def spec_report(path, rows):
    return bench_files.spec_report(
        path, [(row, value, bench_files.stretch_note(row, value, "kohm", f"tt{extra}")) for row, value, extra in rows])


def bench_script():
    return bench_files.bench_script("res_benches")


# HAND CASES
def test_segment_at_tt():
    model = res.segment_model("tt")
    # leff 16.89 - 0.0592, weff 1.41 - 0.056, no crowding term above 0.69 um
    body = 2000 * 16.8308 / 1.354
    head = 188.2 / (1.354 + 1.41)
    assert model.parts_ohm(1.41, 16.89) == pytest.approx({"body": body, "head": head})
    assert model.resistance_ohm(1.41, 16.89) == pytest.approx(24997.036, abs=1e-3)
    body_sigma, head_sigma = 4.64 / math.sqrt(1.41 * 16.89), 6.3 / math.sqrt(1.41)
    assert model.part_sigma_pct("body", 1.41, 16.89) == pytest.approx(body_sigma)
    assert model.part_sigma_pct("head", 1.41, 16.89) == pytest.approx(head_sigma)
    assert model.sigma_pct(1.41, 16.89) == pytest.approx(
        math.sqrt((body * body_sigma) ** 2 + 2 * (head * head_sigma) ** 2) / (body + 2 * head))


def test_narrow_segment_at_ff():
    model = res.segment_model("ff")
    # sw_polycd is -5.5e-9 in metres and lands on a width in um; 0.0672 x (0.69 - 0.35) for current crowding
    width = 0.35 - 0.056 - 1.1e-8 - 0.0672 * 0.34
    body = 1700 * (0.51 - 0.0592) / width
    head = 188.2 / (width + 1.41) * 0.875
    assert model.resistance_ohm(0.35, 0.51) == pytest.approx(body + 2 * head, rel=1e-12)


def test_length_for_target():
    model = res.segment_model("tt")
    expected = 0.0592 + (25000 - 2 * 188.2 / 2.764) * 1.354 / 2000
    assert model.length_um(1.41, 25000) == pytest.approx(expected, rel=1e-9)
    assert model.resistance_ohm(0.69, model.length_um(0.69, 10000)) == pytest.approx(10000, rel=1e-9)


def test_length_below_minimum():
    with pytest.raises(ResistorError, match="below the least legal length"):
        res.segment_model("tt").length_um(0.35, 2000)


@pytest.mark.parametrize("w, l", SIZES)
def test_corner_order(w, l):
    tt, ss, ff = (res.segment_model(corner).resistance_ohm(w, l) for corner in ("tt", "ss", "ff"))
    assert ss > tt > ff


def test_ratio_sigma_unequal_counts():
    assert res.ratio_sigma_pct(1.0, (1, 1), (4, 1)) == pytest.approx(math.sqrt(1.25))
    assert res.ratio_sigma_pct(1.0, (4, 1), (1, 1)) == pytest.approx(math.sqrt(1.25))
    assert res.ratio_sigma_pct(1.0, (2, 1), (2, 3)) == pytest.approx(math.sqrt(1 / 2 + 1 / 6))
    assert res.ratio_sigma_pct(1.0, (2, 3), (2, 1)) == pytest.approx(math.sqrt(1 / 2 + 1 / 6))


def test_largest_error_of_two_is_the_ratio():
    assert res.largest_error_sigma_pct(0.1, [(1, 1), (4, 1)]) == pytest.approx(
        res.ratio_sigma_pct(0.1, (1, 1), (4, 1)), rel=0.01)


@pytest.mark.parametrize("arguments", [(0, (1, 1), (2, 1)), (float("nan"), (1, 1), (2, 1)), (1.0, (0, 1), (2, 1)),
                                       (1.0, (1, 1), (2,)), (1.0, (1.5, 1), (2, 1)), (1.0, (1, 1), None)])
def test_unusable_ratio_inputs(arguments):
    with pytest.raises(ResistorError):
        res.ratio_sigma_pct(*arguments)


def test_band_of_forty_samples():
    assert res.sigma_band(SIGNED_OFF_SAMPLES) == pytest.approx((0.716, 1.296), abs=5e-4)


@pytest.mark.parametrize("w, l", [(1.0, 10), (1.41, 0), (1.41, float("inf")), (1.41, "10")])
def test_unusable_size(w, l):
    with pytest.raises(ResistorError):
        res.segment_model("tt").resistance_ohm(w, l)


def test_neglected_terms():
    model = res.segment_model("tt")
    # 50 mV on one 3.17 um segment of 0.69 um, and a substrate 25 mV below r1
    assert abs(model.body_factor(0.69, 3.17, 0.05, 0) - 1) < 2e-5
    assert abs(model.body_factor(1.41, 16.89, 0, -0.025) - 1) < 2e-5
    assert model.temperature_factor("body", 27) == pytest.approx(1 + (-1.47e-3 - 5e-7 * 2000) * 2 + 2.7e-6 * 4)
    assert model.temperature_factor("head", 27) == pytest.approx(1 - 4.3e-4 * 2 - 1.3e-5 * 4)
    # half of weff (L + 2.08) at each end, 1.06e-4 F/m2
    assert model.parasitic_ff(1.41, 16.89) == pytest.approx(1.354 * 18.97 * 1.06e-4 * 1e3)


# KIT FILES
def test_unknown_kit():
    with pytest.raises(ResistorError, match="nokit"):
        res.segment_model("tt", kit="nokit")


def test_unknown_corner():
    with pytest.raises(ResistorError, match="'sf'"):
        res.segment_model("sf")


def test_kit_copy_reads_the_same(tmp_path):
    assert res.segment_model("ss", folder=kit_copy(tmp_path)) == res.segment_model("ss")


def test_header_of_a_corner():
    lines = res.header("ss", res.kit_folder(), mismatch=True)
    assert lines[0] == ".param MC_MM_SWITCH=1"
    assert [line.rsplit("/", 2)[-2:] for line in lines[5:8]] == [
        ["continuous", "parameters_fet_ss.spice"], ["continuous", "parameters_res_high.spice"],
        ["continuous", "parameters_cap_high.spice"]]


def test_missing_library(tmp_path):
    with pytest.raises(ResistorError, match="missing"):
        res.segment_model("tt", folder=tmp_path)


def test_missing_parameter_file(tmp_path):
    folder = kit_copy(tmp_path)
    (folder / "continuous" / "parameters_res_high.spice").unlink()
    with pytest.raises(ResistorError, match="parameters_res_high.spice, which sign-off loads at ss"):
        res.segment_model("ss", folder=folder)


def test_missing_head_term(tmp_path):
    folder = kit_copy(tmp_path)
    garble(folder, "continuous/parameters_res_low.spice", ".param sw_poly_head_res", ".param sw_poly_head_rex")
    with pytest.raises(ResistorError, match="holds no sw_poly_head_res"):
        res.segment_model("ff", folder=folder)


def test_missing_matching_term(tmp_path):
    folder = kit_copy(tmp_path)
    garble(folder, "continuous/models_global.spice", "sw_mm_sky130_fd_pr__res_generic_po_head = 6.300e-02",
           "sw_mm_sky130_fd_pr__res_generic_po_head = 6.300e-0x")
    with pytest.raises(ResistorError, match="sw_mm_sky130_fd_pr__res_generic_po_head"):
        res.segment_model("tt", folder=folder)


def test_garbled_sheet_term(tmp_path):
    folder = kit_copy(tmp_path)
    garble(folder, "continuous/parameters_res_high.spice", "{2000.0+corner_factor*300.0}",
           "{2000.0+corner_factor*3x0.0}")
    with pytest.raises(ResistorError, match="can't read"):
        res.segment_model("ss", folder=folder)


def test_garbled_effective_width(tmp_path):
    folder = kit_copy(tmp_path)
    garble(folder, "continuous/models_resistors.spice", "+ weff = {w-0.056+2*sw_polycd}",
           "+ weff = {w-0.056+2*sw_polycdx}")
    with pytest.raises(ResistorError, match="'sw_polycdx' is defined nowhere"):
        res.segment_model("tt", folder=folder)


def test_changed_model_form(tmp_path):
    folder = kit_copy(tmp_path)
    garble(folder, "continuous/models_resistors.spice", "rend2 t2 r1 reshead r = {rhead}",
           "rend2 t2 r1 reshead r = {2*rhead}")
    with pytest.raises(ResistorError, match="does not apply"):
        res.segment_model("tt", folder=folder)


def test_wrong_wrapper_width(tmp_path):
    folder = kit_copy(tmp_path)
    garble(folder, "rescap/sky130_fd_pr__model__res.model.spice", "l=l w=1.41 mult=mult", "l=l w=1.42 mult=mult")
    with pytest.raises(ResistorError, match="does not set w = 1.41"):
        res.segment_model("tt", folder=folder)


# ARRAY NETLISTS
def test_cell_resistors():
    assert res.cell_resistors("res_array_w1p41_l16p9_R2x2_R3x2x3_R5x4") == (
        1.41, 16.9, {"R2": (2, 1), "R3": (2, 3), "R5": (4, 1)})
    with pytest.raises(ResistorError, match="no resistor array name"):
        res.cell_resistors("mim_array_w2_l2_C1x1_C2x1")


def test_array_segments(netlists):
    cell = res.ARRAYS["res_small"][0]
    w, l, counts, ports = res.array_segments(netlists / f"{cell}.spice", cell)
    assert (w, l, counts) == (0.35, 0.51, {"RA": (2, 1), "RB": (2, 1)})
    assert ports == ["RA_A", "RA_B", "RB_A", "RB_B", "VSS"]


def test_parallel_strings(tmp_path):
    cell = "res_array_w0p69_l2_RAx1_RBx2x2"
    path = tmp_path / "cell.spice"
    path.write_text(cli.from_name(cell).spice)
    assert res.array_segments(path, cell)[2] == {"RA": (1, 1), "RB": (2, 2)}


def test_missing_netlist(tmp_path):
    with pytest.raises(ResistorError, match="missing"):
        res.array_segments(tmp_path / "none.spice", "res_array_w0p35_l0p51_RAx1_RBx1")


def test_segment_with_multiplier(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell A_A A_B B_A B_B VSS\nXA A_A A_B VSS sky130_fd_pr__res_xhigh_po_0p35 L=1 m=2\n"
                    "XB B_A B_B VSS sky130_fd_pr__res_xhigh_po_0p35 L=1\n.ends cell\n")
    with pytest.raises(ResistorError, match="multiplier"):
        res.array_segments(path, "cell")


# BENCH DECKS
@pytest.mark.parametrize("bench", res.ARRAYS)
def test_deck_is_written_by_the_script(bench):
    script = bench_script()
    assert script.BENCHES[bench] == res.ARRAYS[bench][0]
    assert (ROOT / "benches" / f"{bench}.sp").read_text() == script.deck(res.ARRAYS[bench][0])


@pytest.mark.parametrize("bench", res.ARRAYS)
def test_deck_reads_every_resistor(tmp_path, netlists, bench):
    cell = res.ARRAYS[bench][0]
    _, _, named = res.cell_resistors(cell)
    w, l, counts, _ = res.array_segments(netlists / f"{cell}.spice", cell)
    deck = (ROOT / "benches" / f"{bench}.sp").read_text().replace(".control\n", ".control\nset numdgt=10\n")
    deck = deck.splitlines()
    text = "\n".join([deck[0], *res.header("tt", res.kit_folder()), f".temp {res.TEMP}",
                      f".include {netlists / f'{cell}.spice'}", *deck[1:], ""])
    names = [f"{name.lower()}_kohm" for name in counts] + [f"error_{name.lower()}_pct" for name in list(counts)[1:]]
    values = pelgrom.run_ngspice(text, tmp_path, names + ["ratio_error_pct"])
    segment = res.segment_model("tt").resistance_ohm(w, l) / 1000
    for name, (series, parallel) in counts.items():
        assert values[f"{name.lower()}_kohm"] == pytest.approx(segment * series / parallel, rel=1e-4), name
    first = list(counts)[0]
    for name in list(counts)[1:]:
        scale = (named[name][1] / named[name][0]) / (named[first][1] / named[first][0])
        expected = (values[f"{name.lower()}_kohm"] * scale / values[f"{first.lower()}_kohm"] - 1) * 100
        assert values[f"error_{name.lower()}_pct"] == pytest.approx(expected, abs=1e-6)
        assert abs(values[f"error_{name.lower()}_pct"]) < 1e-3
    assert values["ratio_error_pct"] == max((values[f"error_{name.lower()}_pct"] for name in list(counts)[1:]),
                                            key=abs)


# AGAINST NGSPICE
@pytest.mark.parametrize("corner", res.CORNERS)
def test_segment_resistance_agrees(tmp_path, corner):
    model = res.segment_model(corner)
    simulated, _ = res.simulated_segments(SIZES, corner, tmp_path)
    for (w, l), value in zip(SIZES, simulated):
        assert value == pytest.approx(model.resistance_ohm(w, l), rel=AGREEMENT), f"{w} x {l} um at {corner}"


def test_ratio_monte_carlo_agrees(tmp_path, netlists):
    cell, first, other = res.ARRAYS["res_quad"]
    netlist = netlists / f"{cell}.spice"
    hand = res.hand_figures(netlist, cell, first, other, "tt")
    run = res.ratio_monte_carlo(netlist, cell, first, other, MC_SEEDS, MC_COPIES, tmp_path, "tt")
    assert run["samples"] == MC_SEEDS * MC_COPIES
    assert run["sigma_pct"] == pytest.approx(hand["sigma_pct"], rel=MC_AGREEMENT)
    assert abs(run["mean_pct"]) < 4 * run["sigma_pct"] / math.sqrt(run["samples"])


def test_ngspice_error_is_raised(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell A_A A_B B_A B_B VSS\nXA A_A A_B VSS sky130_fd_pr__res_xhigh_po_9p99 L=1\n"
                    "XB B_A B_B VSS sky130_fd_pr__res_xhigh_po_9p99 L=1\n.ends cell\n")
    with pytest.raises(ResistorError, match="ngspice failed"):
        res.ratio_monte_carlo(path, "cell", "A", "B", 2, 1, tmp_path / "run", "tt")


# SIGN-OFF REPORT
def test_report_row(tmp_path):
    report = spec_report(tmp_path / "report.json",
                         [("res_filter_r2", 49.99348, "; 3 values from 42.501 to 57.486")])
    assert res.report_row(report, "res_filter_r2") == {"value": 49.99348, "corner": "tt", "samples": None,
                                                       "count": 3, "low": 42.501, "high": 57.486}


def test_report_missing(tmp_path):
    with pytest.raises(ResistorError, match="missing"):
        res.report_row(tmp_path / "report.json", "res_filter_sigma")


def test_report_without_row(tmp_path):
    report = spec_report(tmp_path / "report.json", [("res_filter_r2", 49.99, "")])
    with pytest.raises(ResistorError, match="no figure spec.res_filter_sigma"):
        res.report_row(report, "res_filter_sigma")


def test_report_note_unread(tmp_path):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {"spec.res_quad_ra": 9.997},
                                  "checks": {"spec": {"notes": ["stretch row res_quad_ra, measured somewhere"]}}}))
    with pytest.raises(ResistorError, match="can't be read"):
        res.report_row(report, "res_quad_ra")


# AGAINST SIGN-OFF
def signed_off(bench, netlists):
    cell = res.ARRAYS[bench][0]
    w, l, counts, _ = res.array_segments(netlists / f"{cell}.spice", cell)
    found = {}
    for name, row in VALUE_ROWS[bench].items():
        figure = res.report_row(REPORT, row)
        assert figure["corner"] == "tt", f"{row} is reported at {figure['corner']}"
        found[name] = figure
    return w, l, counts, found


def sigma_figure(bench):
    """The resistor that the sigma row of a bench takes against the first, from signoff/drystac.toml."""
    rows = {row["name"]: row for row in tomllib.loads(CONFIG.read_text()).get("spec", [])}
    row = rows.get(f"{bench}_sigma")
    assert row, f"{CONFIG} has no row {bench}_sigma"
    match = re.fullmatch(rf"{bench}\.(?:error_(\w+)_pct|ratio_error_pct)", row["figure"])
    assert match, f"{bench}_sigma takes {row['figure']}, which is no ratio error of {bench}"
    return match.group(1).upper() if match.group(1) else None


@pytest.mark.parametrize("bench", res.ARRAYS)
def test_signed_off_values(bench, netlists):
    w, l, counts, found = signed_off(bench, netlists)
    models = {corner: res.segment_model(corner) for corner in res.CORNERS}
    for name, figure in found.items():
        series, parallel = counts[name]
        expected = {corner: model.resistance_ohm(w, l) * series / parallel / 1000 for corner, model in models.items()}
        assert figure["value"] == pytest.approx(expected["tt"], rel=VALUE_SPREAD), name
        assert figure["value"] > expected["tt"], f"{name}: wiring can only add to its segments"
        assert figure.get("count") == 3, f"{name}: the report gives no range over three corners"
        assert figure["low"] == pytest.approx(expected["ff"], rel=VALUE_SPREAD), f"{name} at ff"
        assert figure["high"] == pytest.approx(expected["ss"], rel=VALUE_SPREAD), f"{name} at ss"


@pytest.mark.parametrize("bench", res.ARRAYS)
def test_signed_off_error(bench, netlists):
    _, _, counts, found = signed_off(bench, netlists)
    first = list(counts)[0]
    errors = [((found[name]["value"] * counts[name][1] / counts[name][0])
               / (found[first]["value"] * counts[first][1] / counts[first][0]) - 1) * 100
              for name in list(counts)[1:]]
    figure = res.report_row(REPORT, f"{bench}_error")
    assert figure["corner"] == "tt"
    assert figure["value"] == pytest.approx(max(errors, key=abs), abs=1e-3)


@pytest.mark.parametrize("bench", res.ARRAYS)
def test_signed_off_sigma(bench, netlists):
    cell = res.ARRAYS[bench][0]
    w, l, counts, _ = res.array_segments(netlists / f"{cell}.spice", cell)
    other = sigma_figure(bench)
    first = list(counts)[0]
    estimates = {}
    for corner in res.CORNERS:
        segment = res.segment_model(corner).sigma_pct(w, l)
        if other:
            estimates[corner] = res.ratio_sigma_pct(segment, counts[first], counts[other])
        else:
            estimates[corner] = res.largest_error_sigma_pct(segment, list(counts.values()))
    figure = res.report_row(REPORT, f"{bench}_sigma")
    assert figure["corner"] == "tt" and figure["samples"] == SIGNED_OFF_SAMPLES, figure
    low, high = res.sigma_band(SIGNED_OFF_SAMPLES)
    ratio = figure["value"] / estimates["tt"]
    assert low <= ratio <= high, (
        f"{bench}: sign-off sigma {figure['value']:.4f} %, estimate {estimates['tt']:.4f} % "
        f"(ratio {ratio:.3f}, 99 % band of {SIGNED_OFF_SAMPLES} samples {low:.3f} to {high:.3f})")
    assert figure.get("count") == 3, f"{bench}: the report gives no range over three corners"
    assert low * min(estimates.values()) <= figure["low"] <= figure["high"] <= high * max(estimates.values()), (
        f"{bench}: sign-off sigma from {figure['low']} to {figure['high']} % over the corners, estimates "
        + ", ".join(f"{estimate:.4f} % at {corner}" for corner, estimate in estimates.items()))
