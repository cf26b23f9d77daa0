import math
import os
import subprocess
import sys

import pytest

import bench_files
from conftest import BUILD, ROOT
from drystac import cli
from drystac.characterise import imbalance, mim, pelgrom, res
from drystac.characterise.imbalance import ImbalanceError

REPORT = BUILD / "signoff" / "drystac" / "report.json"
EXTRACTED = BUILD / "signoff" / "drystac" / "netlists"
POST = ROOT / "benches" / "pair_post.py"
MC_SEEDS = 40
MC_COPIES = 25  # 1000 samples a netlist, so each sigma is known to 2.2 %
PELGROM_AGREEMENT = 0.20
# Two independent 1000-sample sigmas differ by 3.2 % rms, so 15 % is almost five times that.
EXTRACTED_AGREEMENT = 0.15
SIGNED_OFF_SAMPLES = 40
RUN_LOG = """No. of Data Rows : 1
offset_mv = 3.1019072921e-01
ga_ff = 1.7147688401e+02
gb_ff = 1.7153293401e+02
da_ff = 2.4296682406e+01
db_ff = 2.1535550437e+01
Note: Simulation executed from .control section
"""


SCRIPT = bench_files.bench_script("pair_benches")
BENCHES = list(SCRIPT.BENCHES)


def post(folder=None, log=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
        if log is not None:
            (folder / "run.log").write_text(log)
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment, capture_output=True, text=True)


def printed(text):
    return pelgrom.printed_values(text, list(imbalance.IMBALANCES))


# IMBALANCE
def test_imbalance_either_order():
    expected = 100 * (24.296682406 - 21.535550437) / ((24.296682406 + 21.535550437) / 2)
    assert imbalance.imbalance_pct(24.296682406, 21.535550437) == pytest.approx(expected, rel=1e-12)
    assert imbalance.imbalance_pct(21.535550437, 24.296682406) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(12.0489, abs=1e-4)


def test_imbalances_of_a_run():
    found = imbalance.imbalances(RUN_LOG)
    assert found["gate_imbalance_pct"] == pytest.approx(100 * 0.05605 / 171.5049090, rel=1e-6)
    assert found["drain_imbalance_pct"] == pytest.approx(12.0489, abs=1e-4)
    swapped = RUN_LOG.replace("ga_ff", "gx_ff").replace("gb_ff", "ga_ff").replace("gx_ff", "gb_ff")
    assert imbalance.imbalances(swapped) == pytest.approx(found, rel=1e-12)


@pytest.mark.parametrize("value", [0, -1.0, float("nan"), float("inf"), None, True, "171"])
def test_unusable_capacitance(value):
    with pytest.raises(ImbalanceError, match="positive number"):
        imbalance.imbalance_pct(value, 171.5)


def test_missing_value():
    with pytest.raises(ImbalanceError, match="no db_ff"):
        imbalance.imbalances(RUN_LOG.replace("db_ff = 2.1535550437e+01\n", ""))


@pytest.mark.parametrize("line", ["ga_ff = 1.7147688401e+02x", "ga_ff = nan", "ga_ff =", "ga_ff 171.48",
                                  "ga_ff: no such vector"])
def test_garbled_line(line):
    with pytest.raises(ImbalanceError, match="can't read"):
        imbalance.imbalances(RUN_LOG.replace("ga_ff = 1.7147688401e+02", line))


def test_repeated_value():
    with pytest.raises(ImbalanceError, match="twice"):
        imbalance.imbalances(RUN_LOG + "da_ff = 2.4e+01\n")


@pytest.mark.parametrize("value", ["0.0000000000e+00", "-2.4296682406e+01"])
def test_non_positive_capacitance(value):
    with pytest.raises(ImbalanceError, match="positive"):
        imbalance.imbalances(RUN_LOG.replace("2.4296682406e+01", value))


# POST COMMAND
def test_post_prints_both_imbalances(tmp_path):
    result = post(tmp_path, RUN_LOG)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout) == pytest.approx(imbalance.imbalances(RUN_LOG), rel=1e-9)


@pytest.mark.parametrize("log, message", [
    (None, "run.log is missing"),
    (RUN_LOG.replace("da_ff = 2.4296682406e+01\n", ""), "no da_ff"),
    (RUN_LOG.replace("gb_ff = 1.7153293401e+02", "gb_ff = 1.71532934O1e+02"), "can't read"),
    (RUN_LOG.replace("1.7147688401e+02", "0.0000000000e+00"), "positive"),
])
def test_post_fails_without_a_figure(tmp_path, log, message):
    result = post(tmp_path, log)
    assert result.returncode != 0
    assert message in result.stderr
    assert "imbalance_pct" not in result.stdout


def test_post_without_a_run_folder():
    result = post()
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


# BENCH DECKS
@pytest.mark.parametrize("bench", BENCHES)
def test_deck_is_written_by_the_script(bench):
    assert (ROOT / "benches" / f"{bench}.sp").read_text() == SCRIPT.deck(SCRIPT.BENCHES[bench])


@pytest.mark.parametrize("corner", SCRIPT.CORNERS)
@pytest.mark.parametrize("bench", BENCHES)
def test_deck_closes_its_loop(tmp_path, bench, corner):
    """The deck on the generator's netlist with sign-off's header and one mismatch draw."""
    cell = SCRIPT.BENCHES[bench]
    netlist = tmp_path / f"{cell}.spice"
    netlist.write_text(cli.from_name(cell).spice)
    deck = (ROOT / "benches" / f"{bench}.sp").read_text().replace(".control\n", ".control\nset numdgt=10\n")
    deck = deck.splitlines()
    text = "\n".join([deck[0], *res.header(corner, res.kit_folder(), mismatch=True), ".option seed=7",
                      ".temp 27", ".param vdd=1.8", f".include {netlist}", *deck[1:], ""])
    values = pelgrom.run_ngspice(text, tmp_path / "run", ["offset_mv", *imbalance.CAPACITANCES])
    assert 1e-3 < abs(values["offset_mv"]) < 20
    imbalance.imbalances((tmp_path / "run" / "run.log").read_text())


# PELGROM
def test_pelgrom_terms():
    cell = SCRIPT.BENCHES["pair_n_centroid"]
    hand = SCRIPT.pelgrom_offset_mv("nfet", 5, 1, 6)
    factor = (0.008 * 8 / 1 + 0.992) * (0.035 * 7 / 5 + 0.965) * (0.001 * 56 / 5 + 0.999)
    assert hand == pytest.approx(math.sqrt(2) * 3.356 * factor / math.sqrt(5) / math.sqrt(6), rel=1e-9)
    assert SCRIPT.pelgrom_offset_mv("pfet", 4, 1, 4) == pytest.approx(math.sqrt(2) * 5.856 / 2 / 2, rel=1e-9)
    assert SCRIPT.cell_size(cell) == ("nfet", 5, 1, 6)


def test_fingers_with_multiplier(tmp_path):
    path = tmp_path / "pair.spice"
    path.write_text(".subckt pair DA DB GA GB S VSS\nXA DA GA S VSS sky130_fd_pr__nfet_01v8 W=5 L=1 m=6\n"
                    "XB DB GB S VSS sky130_fd_pr__nfet_01v8 W=5 L=1 m=6\n.ends pair\n")
    with pytest.raises(SCRIPT.PairError, match="multiplier"):
        SCRIPT.fingers(path, "pair")


def test_fingers_unequal(tmp_path):
    path = tmp_path / "pair.spice"
    path.write_text(".subckt pair DA DB GA GB S VSS\nXA1 DA GA S VSS sky130_fd_pr__nfet_01v8 W=5 L=1\n"
                    "XA2 S GA DA VSS sky130_fd_pr__nfet_01v8 W=5 L=1\n"
                    "XB1 DB GB S VSS sky130_fd_pr__nfet_01v8 W=5 L=1\n"
                    "XD VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1\n.ends pair\n")
    with pytest.raises(SCRIPT.PairError, match="2 fingers on GA and 1 on GB"):
        SCRIPT.fingers(path, "pair")


@pytest.fixture(scope="module")
def schematic_runs(tmp_path_factory):
    """Offset sigma over 1000 samples at tt on the generator's netlist of each pair, with Pelgrom's figure."""
    runs = {}
    for bench, cell in SCRIPT.BENCHES.items():
        folder = tmp_path_factory.mktemp(bench)
        netlist = folder / f"{cell}.spice"
        netlist.write_text(cli.from_name(cell).spice)
        hand = SCRIPT.hand_offset(netlist, cell)
        run = SCRIPT.offset_monte_carlo(netlist, cell, MC_SEEDS, MC_COPIES, folder / "run", "tt")
        runs[bench] = (hand, run)
    return runs


@pytest.mark.parametrize("bench", BENCHES)
def test_offset_sigma_agrees_with_pelgrom(schematic_runs, bench):
    hand, run = schematic_runs[bench]
    assert hand["fingers"] == SCRIPT.cell_size(SCRIPT.BENCHES[bench])[3]
    assert run["samples"] == MC_SEEDS * MC_COPIES
    assert run["sigma_mv"] == pytest.approx(hand["sigma_mv"], rel=PELGROM_AGREEMENT), (
        f"{bench}: {run['sigma_mv']:.4f} mV over {run['samples']} samples, Pelgrom {hand['sigma_mv']:.4f} mV")
    assert abs(run["mean_mv"]) < 4 * run["sigma_mv"] / math.sqrt(run["samples"])


@pytest.mark.parametrize("bench", BENCHES)
def test_extracted_agrees_with_schematic(tmp_path, schematic_runs, bench):
    cell = SCRIPT.BENCHES[bench]
    netlist = EXTRACTED / f"{cell}.spice"
    assert netlist.is_file(), f"{netlist} is missing: sign-off extracts it in make test"
    hand, schematic = schematic_runs[bench]
    assert SCRIPT.hand_offset(netlist, cell) == hand
    extracted = SCRIPT.offset_monte_carlo(netlist, cell, MC_SEEDS, MC_COPIES, tmp_path, "tt")
    assert extracted["sigma_mv"] == pytest.approx(schematic["sigma_mv"], rel=EXTRACTED_AGREEMENT), (
        f"{bench}: extracted {extracted['sigma_mv']:.4f} mV, schematic {schematic['sigma_mv']:.4f} mV")


# SIGN-OFF ROWS
def signed_off(row):
    value, note = pelgrom.report_entry(REPORT, row)
    match = mim.NOTE.search(note)
    assert match, f"{REPORT}: the note of row {row} can't be read: '{note}'"
    assert match["corner"] == "tt", f"{row} is reported at {match['corner']}"
    return value, match


@pytest.mark.parametrize("bench", BENCHES)
def test_signed_off_sigma(bench):
    cell = SCRIPT.BENCHES[bench]
    value, note = signed_off(f"{bench}_sigma")
    assert note["samples"] and int(note["samples"]) == SIGNED_OFF_SAMPLES
    assert note["count"] and int(note["count"]) == 3, f"{bench}_sigma gives no range over three corners"
    device, w, l, count = SCRIPT.cell_size(cell)
    hand = SCRIPT.pelgrom_offset_mv(device, w, l, count)
    low, high = res.sigma_band(SIGNED_OFF_SAMPLES)
    for figure in (value, float(note["low"]), float(note["high"])):
        assert low <= figure / hand <= high, f"{bench}: sign-off sigma {figure:.4f} mV, Pelgrom {hand:.4f} mV"


@pytest.mark.parametrize("bench", BENCHES)
def test_signed_off_capacitances(bench):
    found = {port: signed_off(f"{bench}_{port}")[0] for port in ("ga", "gb", "da", "db")}
    for port, value in found.items():
        assert value > 0, f"{bench}_{port} is {value} fF"
    gate, _ = signed_off(f"{bench}_gate_imbalance")
    drain, _ = signed_off(f"{bench}_drain_imbalance")
    assert gate == pytest.approx(imbalance.imbalance_pct(found["ga"], found["gb"]), rel=1e-6)
    assert drain == pytest.approx(imbalance.imbalance_pct(found["da"], found["db"]), rel=1e-6)
