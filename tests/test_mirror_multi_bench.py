import re

import pytest

import bench_files
from conftest import BUILD, ROOT
from drystac import cli
from drystac.characterise import pelgrom

REPORT = BUILD / "signoff" / "drystac" / "report.json"
MONTE_CARLO = (15, 20)  # seeds x copies, 300 samples and a standard error of 4 % on a sigma
PELGROM_AGREEMENT = 0.25  # Monte Carlo sigma against Pelgrom, either way
SIGNOFF_AGREEMENT = 1.5  # a 40-sample sigma against Pelgrom, either way
NOMINAL_AGREEMENT = 0.3  # the gds/ID figure reads the slope at one end of the VDS interval


SCRIPT = bench_files.bench_script("mirror_multi_benches")
BENCHES = list(SCRIPT.BENCHES)
ROWS = [(bench, port) for bench in BENCHES for port in SCRIPT.outputs(SCRIPT.BENCHES[bench][0])]


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("schematic")
    paths = {}
    for bench, (cell, _) in SCRIPT.BENCHES.items():
        paths[bench] = folder / f"{cell}.spice"
        paths[bench].write_text(cli.from_name(cell).spice)
    return paths


@pytest.fixture(scope="module")
def hand(tmp_path_factory, schematic):
    folder = tmp_path_factory.mktemp("pelgrom")
    return {bench: SCRIPT.hand_sigmas(bench, ROOT / "benches" / f"{bench}.sp", schematic[bench], folder / bench)
            for bench in BENCHES}


# BENCH DECKS
@pytest.mark.parametrize("bench", BENCHES)
def test_deck_is_written_by_the_script(bench):
    assert (ROOT / "benches" / f"{bench}.sp").read_text() == SCRIPT.deck(*SCRIPT.BENCHES[bench])


def test_ratio_is_read_from_the_name():
    assert SCRIPT.cell_size("mirror_multi_nfet_w10_l2_r2to13to1_rows2") == ("nfet", 10.0, 2.0, (2, 13, 1))


def test_simple_mirror_is_refused():
    with pytest.raises(SCRIPT.MirrorBenchError):
        SCRIPT.cell_size("mirror_simple_nfet_w2_l1_r1to4")


def test_output_area_off_its_count_is_refused(tmp_path, schematic):
    cell = SCRIPT.BENCHES["mirror_multi_p"][0]
    netlist = tmp_path / f"{cell}.spice"
    text = schematic["mirror_multi_p"].read_text()
    netlist.write_text(re.sub(r"(XO2_1 .*) W=8", r"\1 W=9", text, count=1))
    with pytest.raises(SCRIPT.MirrorBenchError, match="DO2"):
        SCRIPT.hand_sigmas("mirror_multi_p", ROOT / "benches" / "mirror_multi_p.sp", netlist, tmp_path / "run")


# NOMINAL ERROR
@pytest.mark.parametrize("bench", BENCHES)
def test_nominal_error_is_channel_length_modulation(tmp_path, schematic, bench):
    simulated = SCRIPT.nominal(bench, schematic[bench], tmp_path)
    hand = SCRIPT.hand_nominal(bench, simulated["dr_v"])
    for port in SCRIPT.outputs(SCRIPT.BENCHES[bench][0]):
        figure = simulated[f"error_{port}_pct"]
        assert figure * hand["error_pct"] > 0, f"{bench} {port}: {figure:.3f} % against {hand['error_pct']:.3f} %"
        assert figure == pytest.approx(hand["error_pct"], rel=NOMINAL_AGREEMENT)


# PELGROM
@pytest.mark.parametrize("bench", BENCHES)
def test_monte_carlo_sigma_matches_pelgrom(tmp_path, schematic, hand, bench):
    seeds, copies = MONTE_CARLO
    simulated = SCRIPT.ratio_monte_carlo(bench, schematic[bench], seeds, copies, tmp_path)
    for port, sigma in simulated["sigma_pct"].items():
        expected = hand[bench]["sigma_pct"][port]
        assert sigma == pytest.approx(expected, rel=PELGROM_AGREEMENT), (
            f"{bench} {port}: {sigma:.3f} % over {simulated['samples']} samples, Pelgrom {expected:.3f} %")


# AGAINST SIGN-OFF
@pytest.mark.parametrize("bench, port", ROWS)
def test_signed_off_error_matches_schematic(tmp_path, schematic, bench, port):
    value, note = pelgrom.report_entry(REPORT, f"{bench}_{port}_error")
    assert " at tt;" in note, note
    simulated = SCRIPT.nominal(bench, schematic[bench], tmp_path)[f"error_{port}_pct"]
    assert value == pytest.approx(simulated, rel=0.01)


@pytest.mark.parametrize("bench, port", ROWS)
def test_signed_off_sigma_matches_pelgrom(hand, bench, port):
    row = f"{bench}_{port}_sigma"
    value, note = pelgrom.report_entry(REPORT, row)
    where = re.search(r"\) at (\w+), sigma of (\d+) samples", note)
    assert where and where.groups() == ("tt", "40"), note
    ratio = value / hand[bench]["sigma_pct"][port]
    assert 1 / SIGNOFF_AGREEMENT <= ratio <= SIGNOFF_AGREEMENT, (
        f"{row}: sign-off sigma {value:.3f} %, Pelgrom {hand[bench]['sigma_pct'][port]:.3f} %")
