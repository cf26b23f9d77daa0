import json
import re

import pytest

from conftest import BUILD
from drystac.characterise.pelgrom import PelgromError
from drystac.sizing import ccii
from drystac.sizing.ccii import Mos, SizingError

SIZES = BUILD / "ccii" / "sizes.json"
VALUES = BUILD / "signoff" / "drystac" / "spec" / "values.csv"


# NETLIST
def test_netlist_has_one_kit_device_per_finger():
    text = ccii.netlist()
    assert not re.search(r"\b(m|mult)\s*=", text, re.IGNORECASE)
    (header,) = [line.split() for line in text.splitlines() if line.startswith(".subckt")]
    assert header == [".subckt", "ccii", "Y", "X", "Z", "VDD", "VSS"]
    for mos in ccii.DEVICES:
        lines = [line for line in text.splitlines() if line.startswith(f"X{mos.name}_")]
        assert len(lines) == mos.fingers, mos.name
        for line in lines:
            words = line.split()
            assert words[1:4] == [mos.drain, mos.gate, mos.source]
            assert f"W={mos.finger_w:g}" in words and f"L={mos.l:g}" in words
            assert all(any(word.startswith(key + "=") for word in words) for key in ("ad", "as", "pd", "ps"))
    for part in ccii.PASSIVES:
        assert f"X{part.name} {' '.join(part.nodes)} {part.model} {part.size}" in text


def test_reference_devices_are_drawable():
    ccii.check_devices()


@pytest.mark.parametrize("mos, message", [
    (Mos("MA", "nfet", 10, 1, 3, "D", "G", "S", ""), "off the grid"),
    (Mos("MB", "nfet", 0.8, 1, 2, "D", "G", "S", ""), "below the kit's least size"),
    (Mos("MC", "nfet", 1, 0.1, 1, "D", "G", "S", ""), "below the kit's least size"),
    (Mos("MD", "nfet", 1, 1, 0, "D", "G", "S", ""), "0 fingers"),
])
def test_undrawable_device_is_refused(mos, message):
    with pytest.raises(SizingError, match=message):
        ccii.check_devices([mos])


# HEADROOM RULE
DEVICES = [Mos("MA", "nfet", 1, 1, 1, "D", "G", "S", ""), Mos("MB", "pfet", 1, 1, 1, "E", "G", "S", ""),
           Mos("MD", "nfet", 1, 1, 1, "N", "N", "S", "")]


def tables(spare_a, spare_b, diode=0.0):
    point = lambda spare: {"vds_v": 0.3 + spare, "vdsat_v": 0.3, "current_ua": 1.0}  # noqa: E731
    return {"tt": {"MA": point(0.2), "MB": point(0.2), "MD": point(diode)},
            "ss": {"MA": point(spare_a), "MB": point(0.2), "MD": point(diode)},
            "ff": {"MA": point(0.2), "MB": point(spare_b), "MD": point(diode)}}


def test_margin_exactly_met_passes():
    ccii.check_headroom(tables(0.1, 0.1), devices=DEVICES)


def test_margin_just_under_at_one_corner_is_refused():
    with pytest.raises(SizingError, match=r"MA at ss \(99 mV\)"):
        ccii.check_headroom(tables(0.099, 0.2), devices=DEVICES)


def test_diode_is_not_held_to_the_margin():
    ccii.check_headroom(tables(0.2, 0.2, diode=0.0), devices=DEVICES)


@pytest.mark.parametrize("spares, expected", [((0.12, 0.15), ("MA", "ss")), ((0.15, 0.12), ("MB", "ff"))])
def test_least_margin_in_either_order(spares, expected):
    name, corner, spare = ccii.least_margin(tables(*spares), devices=DEVICES)
    assert (name, corner) == expected and spare == pytest.approx(0.12)


def test_both_short_devices_are_named():
    misses = ccii.short_of_margin(tables(0.05, 0.08), devices=DEVICES)
    assert {(name, corner) for name, corner, _ in misses} == {("MA", "ss"), ("MB", "ff")}


# OPERATING POINT
def test_missing_netlist_fails(tmp_path):
    with pytest.raises(PelgromError):
        ccii.headroom("tt", tmp_path / "absent.spice", tmp_path)


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "ccii.spice"
    path.write_text(ccii.netlist().replace(".ends ccii", ""))
    with pytest.raises(PelgromError):
        ccii.headroom("tt", path, tmp_path / "runs")


def test_unknown_kit_is_refused(tmp_path):
    with pytest.raises(PelgromError, match="nokit"):
        ccii.headroom_deck("tt", tmp_path / "ccii.spice", kit="nokit")


def test_unknown_corner_is_refused(tmp_path):
    with pytest.raises(PelgromError, match="sf"):
        ccii.headroom_deck("sf", tmp_path / "ccii.spice")


# THE BUILT SCHEMATIC
def built_sizes():
    if not SIZES.is_file():
        pytest.fail(f"{SIZES} is missing: run make cells first")
    return json.loads(SIZES.read_text())


def test_every_device_keeps_its_margin_at_every_corner():
    data = built_sizes()
    name, corner, spare = ccii.least_margin(data["headroom"])
    assert spare >= ccii.MARGIN_V, f"{name} at {corner}: {spare:.3f} V"


def test_supply_agrees_with_the_follower_bench():
    # the sizing's operating point against sign-off's own run of the follower bench on the schematic
    data = built_sizes()
    for corner in ccii.CORNERS:
        bench = ccii.bench_figure(VALUES, "supply", corner)
        assert data["supply_ua"][corner] == pytest.approx(bench, rel=0.01), corner


# PREDICTIONS AGAINST THE BENCHES
def predicted(corner="tt"):
    return built_sizes()["predicted"][corner]


def test_offset_sigma_within_1p3_of_the_monte_carlo():
    measured = ccii.sample_sigma(VALUES, "offset", "tt")
    ratio = predicted()["offset_sigma_mv"] / measured
    assert 1 / 1.3 <= ratio <= 1.3, f"Pelgrom {predicted()['offset_sigma_mv']:.3f} mV, Monte Carlo {measured:.3f} mV"


def test_rx_within_1p3_of_the_xport_bench():
    measured = ccii.bench_figure(VALUES, "rx", "tt")
    ratio = predicted()["rx_ohm"] / measured
    assert 1 / 1.3 <= ratio <= 1.3, f"1 / (gm6 A1) {predicted()['rx_ohm']:.2f} ohm, bench {measured:.2f} ohm"


@pytest.mark.xfail(strict=True, reason="the Miller crossover gm1 / (2 pi C1) leaves out the nulling resistor: "
                                       "with gm1 R2 near 1 the loop gain stops falling above 1 / (2 pi R2 C1), and "
                                       "the closed-loop bandwidth lies 2.5 to 3 times above it. The loop model of "
                                       "tests/test_loop.py predicts it")
def test_bandwidth_within_1p5_of_the_follower_bench():
    measured = ccii.bench_figure(VALUES, "bandwidth", "tt")
    ratio = predicted()["bw_mhz"] / measured
    assert 1 / 1.5 <= ratio <= 1.5, f"gm1 / (2 pi C1) {predicted()['bw_mhz']:.1f} MHz, bench {measured:.1f} MHz"


def values_file(tmp_path, rows):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{r},\"{w}\",{v},mV,schematic\n" for r, w, v in rows))
    return path


@pytest.mark.parametrize("order", [(-3.0, 3.6), (3.6, -3.0)])
def test_sample_sigma_from_bounds_in_either_order(tmp_path, order):
    where = "tt, 3sigma of 40 samples"
    path = values_file(tmp_path, [("offset", where, order[0]), ("offset", where, order[1])])
    assert ccii.sample_sigma(path, "offset", "tt") == pytest.approx(1.1)


@pytest.mark.parametrize("rows, message", [
    ([("offset", "tt, 3sigma of 40 samples", 1.0)], "1 bounds, not 2"),
    ([("offset", "tt, 3sigma of 40 samples", "x")], "'x'"),
    ([], "0 bounds"),
])
def test_bad_bounds_fail(tmp_path, rows, message):
    with pytest.raises(SizingError, match=message):
        ccii.sample_sigma(values_file(tmp_path, rows), "offset", "tt")


def test_missing_values_fail(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        ccii.bench_figure(tmp_path / "values.csv", "rx", "tt")


def test_repeated_figure_fails(tmp_path):
    path = values_file(tmp_path, [("rx", "tt", 2.8), ("rx", "tt", 2.9)])
    with pytest.raises(SizingError, match="2 values, not 1"):
        ccii.bench_figure(path, "rx", "tt")


def test_schematic_without_miller_capacitor_predicts_no_bandwidth():
    table = {"M1": {"gm_us": 500.0}}
    assert ccii.bandwidth_mhz(table, [part for part in ccii.PASSIVES if part.name != "C1"]) is None
    assert ccii.bandwidth_mhz(table) == pytest.approx(500 / (2 * 3.141592653589793 * 23 * 23 * 2) * 1e3)


# TARGETS
def test_targets_come_from_the_locked_rows():
    goal = ccii.targets()
    assert (goal.rx_ohm, goal.bandwidth_mhz, goal.supply_ua, goal.offset_mv) == (100, 100, 400, 5)
    assert (goal.alpha_low, goal.alpha_high, goal.overshoot_pct) == (0.97, 1.03, 25)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        ccii.targets(tmp_path / "absent.toml")


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nname = ")
    with pytest.raises(SizingError, match="no \\[\\[spec\\]\\] rows"):
        ccii.targets(path)


def test_row_without_its_bound_fails(tmp_path):
    text = ccii.LIMITS.read_text().replace('figure = "xport.rx_ohm"\nmax = 100', 'figure = "xport.rx_ohm"')
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(SizingError, match="row rx has no max"):
        ccii.targets(path)


UNIT = [Mos("M1", "nfet", 1, 1, 1, "F1", "X", "T", ""), Mos("M13", "pfet", 2, 1, 1, "F1", "P", "VDD", ""),
        Mos("M3", "nfet", 2, 1, 1, "N1", "N1", "VSS", "")]
UNIT_TABLE = {"M1": {"gm_us": 100.0}, "M13": {"gm_us": 30.0}, "M3": {"gm_us": 40.0}}
UNIT_AVT = {"nfet": 1.0, "pfet": 1.0}
OTHERS_3SIGMA = 3 * (0.3 ** 2 + 0.4 ** 2) ** 0.5  # 1.5 mV from M13 and M3 alone


def test_pair_area_for_a_known_case():
    area = ccii.pair_area_needed(UNIT_TABLE, UNIT_AVT, 3 * (0.5 ** 2 + 0.5 ** 2) ** 0.5, UNIT)
    assert area == pytest.approx(2 / 0.5 ** 2)


def test_offset_just_over_the_others_is_sized():
    assert ccii.pair_area_needed(UNIT_TABLE, UNIT_AVT, OTHERS_3SIGMA + 0.001, UNIT) > 1000


def test_offset_just_under_the_others_is_refused():
    with pytest.raises(SizingError, match="folding sources and the mirror alone"):
        ccii.pair_area_needed(UNIT_TABLE, UNIT_AVT, OTHERS_3SIGMA - 0.001, UNIT)


def built_point(corner="tt"):
    return built_sizes()["headroom"][corner]


def test_driver_area_grows_as_the_band_squared():
    avt = {"nfet": 3.709, "pfet": 5.926}
    wide = ccii.driver_area_needed(built_point(), avt, 0.03, "tt")
    narrow = ccii.driver_area_needed(built_point(), avt, 0.015, "tt")
    assert narrow == pytest.approx(4 * wide)


def test_band_with_no_room_is_refused():
    with pytest.raises(SizingError, match="no room"):
        ccii.driver_area_needed(built_point(), {"nfet": 3.709, "pfet": 5.926}, 0, "tt")


def judged(supply_ua):
    data = built_sizes()
    goal = ccii.Targets(100, 100, supply_ua, 5, 0.97, 1.03, 25, 50)
    from drystac.sizing import mismatch
    return ccii.judge_targets(goal, data["headroom"], data["supply_ua"], mismatch.load())


def test_supply_target_just_above_the_prediction_passes():
    rows = judged(built_sizes()["supply_ua"]["ff"] + 0.1)
    assert {row["target"] for row in rows} >= {"offset", "pair area", "alpha0", "driver area", "supply", "rx"}


def test_supply_target_just_below_the_prediction_is_refused():
    with pytest.raises(SizingError, match="supply at ff"):
        judged(built_sizes()["supply_ua"]["ff"] - 0.1)


def test_alpha_sigma_within_1p3_of_the_monte_carlo():
    data = built_sizes()
    from drystac.sizing import mismatch
    predicted = ccii.alpha_sigma(data["headroom"]["tt"], mismatch.load(), "tt")
    measured = ccii.sample_sigma(VALUES, "alpha0", "tt")
    assert 1 / 1.3 <= predicted / measured <= 1.3, f"predicted {predicted:.5f}, Monte Carlo {measured:.5f}"


def test_missing_gm_id_tables_fail(tmp_path):
    with pytest.raises(PelgromError):
        ccii.alpha_sigma(built_point(), {"nfet": 3.709, "pfet": 5.926}, "tt", folder=tmp_path)


def test_garbled_gm_id_table_fails(tmp_path):
    import shutil
    for path in (BUILD / "gmid").glob("nfet_tt_l*.csv"):
        shutil.copy(path, tmp_path / path.name)
    table = tmp_path / "nfet_tt_l1.csv"
    table.write_text(table.read_text().replace("0.9,0.5,", "0.9,zero,", 1))
    with pytest.raises(PelgromError):
        ccii.alpha_sigma(built_point(), {"nfet": 3.709, "pfet": 5.926}, "tt", folder=tmp_path)
