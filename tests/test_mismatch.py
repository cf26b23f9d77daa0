import json
import math
import re
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import pair_benches  # noqa: E402
from drystac import pdk  # noqa: E402
from drystac.characterise import pelgrom, res  # noqa: E402
from drystac.sizing import mismatch  # noqa: E402
from drystac.sizing.mismatch import MismatchError  # noqa: E402

REPORT = ROOT / "build" / "signoff" / "drystac" / "report.json"
SIGNOFF_SAMPLES = 40


@pytest.fixture(scope="module")
def coefficients():
    return mismatch.load()


@pytest.fixture(scope="module")
def fitted():
    mismatch.load()
    return json.loads(mismatch.COEFFICIENTS.read_text())


# COEFFICIENT FILE
def test_missing_file_fails(tmp_path):
    with pytest.raises(MismatchError, match="missing"):
        mismatch.load(tmp_path / "mismatch.json")


@pytest.mark.parametrize("text", [
    "{\"nfet\": {\"avt_mv_um\": 3.7}",
    "{\"nfet\": {\"avt_mv_um\": 3.7}}",
    "{\"nfet\": {\"avt_mv_um\": 3.7}, \"pfet\": {\"avt_mv_um\": \"5.9\"}}",
    "{\"nfet\": {\"avt_mv_um\": -3.7}, \"pfet\": {\"avt_mv_um\": 5.9}}",
    "{\"nfet\": {\"avt_mv_um\": NaN}, \"pfet\": {\"avt_mv_um\": 5.9}}",
    "{\"nfet\": {\"avt_mv_um\": true}, \"pfet\": {\"avt_mv_um\": 5.9}}",
    "[]",
])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "mismatch.json"
    path.write_text(text)
    with pytest.raises(MismatchError):
        mismatch.load(path)


def test_file_records_its_samples(fitted):
    assert fitted["seeds"] == [1, mismatch.SEEDS]
    for device in mismatch.DEVICES:
        points = fitted[device]["points"]
        assert len(points) == len(mismatch.AREAS)
        assert all(point["samples"] == mismatch.SEEDS * fitted["copies_per_seed"] for point in points)
        assert fitted[device]["standard_error_pct"] < 2


# AGAINST THE KIT
def test_pfet_coefficient_is_the_kit_term(fitted):
    # The pfet's delvto is the kit's term over sqrt(W L) alone, so only the Monte Carlo's error remains.
    fit = fitted["pfet"]
    assert fit["avt_mv_um"] / fit["kit_vth0_mv_um"] == pytest.approx(1, abs=3 * fit["standard_error_pct"] / 100)


def test_nfet_coefficient_carries_the_geometry_factor(fitted):
    # The nfet's delvto multiplies the kit's term by a factor of W and L (1.02 at 10/2 to 1.18 at 2/1), so its
    # A_VT lies above the term and matches the factor averaged over the fitted areas.
    fit = fitted["nfet"]
    expected = numpy.mean([pelgrom.threshold_sigma("nfet", w, l) * math.sqrt(w * l) for w, l in mismatch.AREAS]) * 1e3
    assert 1.0 < fit["avt_mv_um"] / fit["kit_vth0_mv_um"] < 1.2
    assert fit["avt_mv_um"] / expected == pytest.approx(1, abs=3 * fit["standard_error_pct"] / 100)


def model_parameter(path, name):
    for line in Path(path).read_text().splitlines():
        match = re.match(rf"\.param\s+{re.escape(name)}\s*=\s*([-+0-9.eE]+)", line.strip())
        if match:
            return float(match.group(1))
    raise AssertionError(f"{path} sets no {name}")


def test_kit_terms_behind_the_coefficients():
    terms = pelgrom.matching_terms(pelgrom.models_folder() / "continuous" / "models_global.spice")
    binned = pdk.kit_tech_dir().parents[0] / "libs.ref" / "sky130_fd_pr" / "spice"
    nfet = binned / "sky130_fd_pr__nfet_01v8__mismatch.corner.spice"
    assert model_parameter(nfet, "sky130_fd_pr__nfet_01v8__vth0_slope") == terms[
        "sw_mm_vth0_sky130_fd_pr__nfet_01v8"]
    assert model_parameter(nfet, "sky130_fd_pr__nfet_01v8__voff_slope") == pytest.approx(7e-3)
    parameters, delvto = pelgrom.subckt_parameters(pelgrom.models_folder() / "continuous" / "models_fet.spice",
                                                   pdk.MOS_MODELS["nfet"])
    assert "voff" not in delvto and not any("voff" in value for value in parameters.values())


# SHORT MONTE CARLO
@pytest.mark.parametrize("device", mismatch.DEVICES)
def test_short_monte_carlo_follows_the_kit(tmp_path, device):
    seeds, copies = 40, 2
    [(offsets, thresholds)], _ = mismatch.monte_carlo(device, [(5.0, 1.0, 1, 3.0)], seeds, copies, tmp_path)
    assert len(offsets) == len(thresholds) == seeds * copies
    expected = math.sqrt(2) * pelgrom.threshold_sigma(device, 5.0, 1.0) * 1e3
    low, high = res.sigma_band(seeds * copies)
    assert low < numpy.std(thresholds, ddof=1) / expected < high


def test_one_process_per_seed_draws_as_the_loop(tmp_path):
    seeds = 3
    option = mismatch.pair_monte_carlo("nfet", 7.5, 1.2, 4, 20.0, seeds, 1, tmp_path / "option", sampling="option")
    loop = mismatch.pair_monte_carlo("nfet", 7.5, 1.2, 4, 20.0, seeds, 1, tmp_path / "loop")
    assert option["samples"] == loop["samples"] == seeds
    assert option["offsets_mv"] == pytest.approx(loop["offsets_mv"], abs=1e-9)


def test_m_alone_gives_one_finger_mismatch(tmp_path):
    seeds, copies = 40, 2
    sigmas = {}
    for build in ("fingers", "m"):
        result = mismatch.pair_monte_carlo("nfet", 7.5, 1.2, 4, 20.0, seeds, copies, tmp_path / build, build=build)
        assert result["samples"] == seeds * copies
        sigmas[build] = result["sigma_threshold_mv"]
    finger = math.sqrt(2) * pelgrom.threshold_sigma("nfet", 7.5, 1.2) * 1e3
    low, high = res.sigma_band(seeds * copies)
    assert low < sigmas["m"] / finger < high
    assert low < sigmas["fingers"] / (finger / 2) < high


def test_binned_offset_exceeds_its_threshold_difference(tmp_path):
    # The binned nfet also draws voff, which moves the current but not the reported vth.
    seeds, copies = 2, 20
    binned = mismatch.pair_monte_carlo("nfet", 30.0, 1.2, 1, 20.0, seeds, copies, tmp_path / "binned",
                                       models="binned")
    combined = mismatch.pair_monte_carlo("nfet", 30.0, 1.2, 1, 20.0, seeds, copies, tmp_path / "combined")
    assert binned["samples"] == combined["samples"] == seeds * copies
    assert binned["sigma_offset_mv"] / binned["sigma_threshold_mv"] > 1.3
    assert combined["sigma_offset_mv"] / combined["sigma_threshold_mv"] == pytest.approx(1, abs=0.01)


def test_monte_carlo_refuses_bad_counts(tmp_path):
    for seeds, copies in ((0, 5), (1, 1), (2.5, 2), (True, 3)):
        with pytest.raises(MismatchError):
            mismatch.pair_monte_carlo("nfet", 5.0, 1.0, 1, 3.0, seeds, copies, tmp_path)
    with pytest.raises(MismatchError, match="corner"):
        mismatch.pair_monte_carlo("nfet", 5.0, 1.0, 1, 3.0, 2, 2, tmp_path, corner="sf")


# AGAINST SIGN-OFF
@pytest.mark.parametrize("bench", sorted(pair_benches.BENCHES))
def test_coefficient_predicts_signoff_pair_rows(coefficients, bench):
    device, w, l, fingers = pair_benches.cell_size(pair_benches.BENCHES[bench])
    predicted = mismatch.pair_sigma_mv(coefficients[device], w, l, fingers)
    value, note = pelgrom.report_entry(REPORT, f"{bench}_sigma")
    assert f"sigma of {SIGNOFF_SAMPLES} samples" in note, note
    low, high = res.sigma_band(SIGNOFF_SAMPLES)
    assert low < value / predicted < high, f"{bench}: sign-off {value:.4f} mV against {predicted:.4f} mV"


def test_missing_report_fails(tmp_path):
    with pytest.raises(pelgrom.PelgromError, match="missing"):
        pelgrom.report_entry(tmp_path / "report.json", "pair_n_centroid_sigma")
