import json
import math
import shutil

import pytest

from conftest import BUILD, ROOT
from drystac.characterise import pelgrom
from drystac.characterise.pelgrom import PelgromError

REPORT = BUILD / "signoff" / "drystac" / "report.json"
BENCHES = [
    ("mirror_n14", "mirror_simple_nfet_w2_l1_r1to4", "nfet", 2, 1),
    ("mirror_p11", "mirror_simple_pfet_w5_l2_r1to1_f4_rows2", "pfet", 5, 2),
]
AGREEMENT = 1.5  # simulated over hand sigma, either way
PAIR_SAMPLES = 200


def kit_copy(tmp_path):
    source = pelgrom.models_folder() / "continuous"
    target = tmp_path / "continuous"
    target.mkdir()
    for name in ("models_global.spice", "models_fet.spice"):
        shutil.copy(source / name, target / name)
    return tmp_path


def spec_report(path, value=3.15, corner="tt"):
    note = (f"stretch row mirror_n14_sigma, measured: {value} % (no limit) at {corner}, sigma of 40 samples; "
            "3 values from 3.1 to 3.2")
    path.write_text(json.dumps({"figures": {"spec.mirror_n14_sigma": value},
                                "checks": {"spec": {"notes": [note]}}}))
    return path


# HAND CASES
def test_equal_areas():
    assert pelgrom.ratio_sigma_pct(10, 8e-3, 16, 16) == pytest.approx(2.0)


def test_one_to_four():
    assert pelgrom.ratio_sigma_pct(20, 4e-3 * math.sqrt(2), 1, 4) == pytest.approx(8 * math.sqrt(1.25))


@pytest.mark.parametrize("arguments", [(0, 8e-3, 16, 16), (10, float("nan"), 16, 16), (10, 8e-3, -1, 16),
                                       (10, 8e-3, 16, None)])
def test_unusable_inputs(arguments):
    with pytest.raises(PelgromError):
        pelgrom.ratio_sigma_pct(*arguments)


# KIT MISMATCH TERMS
def test_pfet_term_is_plain():
    assert pelgrom.threshold_sigma("pfet", 5, 2) == pytest.approx(5.856e-3 / math.sqrt(10), rel=1e-9)


def test_nfet_term_has_its_geometry_factor():
    factor = (0.008 * 8 / 1 + 0.992) * (0.035 * 7 / 2 + 0.965) * (0.001 * 56 / 2 + 0.999)
    assert pelgrom.threshold_sigma("nfet", 2, 1) == pytest.approx(3.356e-3 * factor / math.sqrt(2), rel=1e-9)


def test_pair_monte_carlo_agrees(tmp_path):
    derived = pelgrom.pelgrom_constant("nfet", 2, 1)
    simulated = pelgrom.pair_threshold_sigma("nfet", 2, 1, PAIR_SAMPLES, tmp_path) * math.sqrt(2 * 1)
    assert simulated == pytest.approx(derived, rel=0.15)


def test_unknown_kit():
    with pytest.raises(PelgromError, match="nokit"):
        pelgrom.models_folder("nokit")


def test_missing_model_file(tmp_path):
    with pytest.raises(PelgromError, match="missing"):
        pelgrom.threshold_sigma("nfet", 2, 1, folder=tmp_path)


def test_missing_matching_term(tmp_path):
    folder = kit_copy(tmp_path)
    path = folder / "continuous" / "models_global.spice"
    text = path.read_text()
    assert "sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03" in text
    path.write_text(text.replace("sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03",
                                 "sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-0x"))
    with pytest.raises(PelgromError, match="sw_mm_vth0_sky130_fd_pr__nfet_01v8"):
        pelgrom.threshold_sigma("nfet", 2, 1, folder=folder)


def test_garbled_delvto(tmp_path):
    folder = kit_copy(tmp_path)
    path = folder / "continuous" / "models_fet.spice"
    text = path.read_text()
    line = "+ delvto = {swx_vth*(0.008*8/l+0.992)"
    assert line in text
    path.write_text(text.replace(line, "+ delvto = {swx_vth*((0.008*8/l+0.992)"))
    with pytest.raises(PelgromError, match="can't read"):
        pelgrom.threshold_sigma("nfet", 2, 1, folder=folder)


# NGSPICE OUTPUT
def test_printed_value():
    assert pelgrom.printed_values("No. of Data Rows : 1\ngm_over_id = 9.424562e+00\n", ["gm_over_id"]) == {
        "gm_over_id": pytest.approx(9.424562)}


@pytest.mark.parametrize("text", ["", "gm_over_id = nan\n", "gm_over_id = 9.4.2\n",
                                  "gm_over_id = 9.4\ngm_over_id = 9.5\n"])
def test_garbled_output(text):
    with pytest.raises(PelgromError):
        pelgrom.printed_values(text, ["gm_over_id"])


def test_ngspice_error_is_raised(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("bench of a cell that no netlist holds\nxdut dr 0 nocell\n.end\n")
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* nothing\n")
    with pytest.raises(PelgromError, match="ngspice"):
        pelgrom.gm_over_id(deck, netlist, "nfet", "xdut.xr1", tmp_path / "run")


# SEEDED MONTE CARLO
def test_sample_count_at_its_limit():
    assert pelgrom.sample_count(1, 2) == 2
    assert pelgrom.sample_count(2, 1) == 2
    assert pelgrom.sample_count(3, 5) == 15


@pytest.mark.parametrize("seeds, copies", [(1, 1), (0, 5), (5, 0), (-1, 3), (2.0, 2), (2, "2"), (True, 2),
                                           (2, None)])
def test_sample_count_refused(seeds, copies):
    class Own(PelgromError):
        pass

    with pytest.raises(Own):
        pelgrom.sample_count(seeds, copies, Own)


def test_seeded_loop_runs_each_seed_once():
    lines = pelgrom.seeded_loop(4, 3, "op", ["  let n = n + 1"])
    assert lines == ["let seed = 4", "while seed < 7", "  setseed $&seed", "  reset", "  op", "  let n = n + 1",
                     "  let seed = seed + 1", "end"]


def test_sigma_lines_are_the_sample_sigma(tmp_path):
    values = [1.0, 2.0, 4.0, 7.0]
    text = "\n".join(["Sample sigma", "v1 a 0 1", "r1 a 0 1", ".control", "op", f"let samples = {len(values)}",
                      "let errors = vector(samples)",
                      *[f"let errors[{index}] = {value}" for index, value in enumerate(values)],
                      *pelgrom.sigma_lines("errors", "average", "sigma"), "print average sigma", ".endc", ".end", ""])
    found = pelgrom.run_ngspice(text, tmp_path, ["average", "sigma"])
    mean = sum(values) / len(values)
    assert found["average"] == pytest.approx(mean, rel=1e-9)
    assert found["sigma"] == pytest.approx(math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1)),
                                           rel=1e-6)


def test_check_filled_passes_a_full_run():
    pelgrom.check_filled({"sample_count": 6.0, "sigma_a": 0.3, "sigma_b": 1e-9}, 6, ["sigma_a", "sigma_b"])


@pytest.mark.parametrize("count", [5.0, 7.0])
def test_check_filled_refuses_a_short_or_long_run(count):
    with pytest.raises(PelgromError, match="filled"):
        pelgrom.check_filled({"sample_count": count, "sigma_a": 0.3}, 6, ["sigma_a"])


@pytest.mark.parametrize("sigmas", [(0.0, 0.3), (0.3, 0.0), (0.3, float("nan"))])
def test_check_filled_refuses_a_flat_sigma_in_either_place(sigmas):
    values = {"sample_count": 6.0, "sigma_a": sigmas[0], "sigma_b": sigmas[1]}
    with pytest.raises(PelgromError, match="no mismatch"):
        pelgrom.check_filled(values, 6, ["sigma_a", "sigma_b"])


# SIGN-OFF REPORT
def test_report_figure(tmp_path):
    assert pelgrom.report_figure(spec_report(tmp_path / "report.json"), "mirror_n14_sigma") == (3.15, 40)


def test_report_missing(tmp_path):
    with pytest.raises(PelgromError, match="missing"):
        pelgrom.report_figure(tmp_path / "report.json", "mirror_n14_sigma")


def test_report_without_row(tmp_path):
    with pytest.raises(PelgromError, match="no figure"):
        pelgrom.report_figure(spec_report(tmp_path / "report.json"), "mirror_p11_sigma")


def test_report_at_another_corner(tmp_path):
    with pytest.raises(PelgromError, match="not tt"):
        pelgrom.report_figure(spec_report(tmp_path / "report.json", corner="ss"), "mirror_n14_sigma")


# AGAINST SIGN-OFF
@pytest.mark.parametrize("bench, cell, device, w, l", BENCHES)
def test_signed_off_sigma_matches_pelgrom(tmp_path, bench, cell, device, w, l):
    simulated, samples = pelgrom.report_figure(REPORT, f"{bench}_sigma", "tt")
    assert samples == 40
    hand = pelgrom.hand_sigma(ROOT / "benches" / f"{bench}.sp", BUILD / "spice" / f"{cell}.spice", cell, device,
                              w, l, tmp_path, "tt")
    ratio = simulated / hand["sigma_pct"]
    assert 1 / AGREEMENT <= ratio <= AGREEMENT, (
        f"{bench}: sign-off sigma {simulated:.3f} %, Pelgrom {hand['sigma_pct']:.3f} % "
        f"(gm/ID {hand['gm_over_id']:.2f} /V, A_VT {hand['avt_v_um'] * 1e3:.2f} mV um)")
