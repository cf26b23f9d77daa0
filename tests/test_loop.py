import json
import math
import re
import subprocess

import numpy as np
import pytest

from conftest import BUILD
from drystac.characterise import pelgrom, res
from drystac.sizing import ccii, loop
from drystac.sizing.ccii import Passive, SizingError
from drystac.sizing.loop import LoopError, Network

SIZES = BUILD / "ccii" / "sizes.json"
VALUES = BUILD / "signoff" / "drystac" / "spec" / "values.csv"


# HAND CASES
def rc_network(r=1e3, c=1e-12):
    """Y drives X through R, with C from X to ground: Vx / Vy = 1 / (1 + s R C)."""
    g = np.array([[1 / r, -1 / r], [-1 / r, 1 / r]])
    return Network(("Y", "X"), g, np.array([[0.0, 0.0], [0.0, c]]))


def biquad(gm=1e-3, c=1e-12):
    """Two gm-C integrators in a loop, C dA/dt = gm (Vy - Vx) and C dX/dt = gm (A - X).

    Vx / Vy = w0^2 / (s^2 + w0 s + w0^2) with w0 = gm / C: damping 0.5, an overshoot of exp(-pi / sqrt(3)) and
    a -3 dB frequency of w0 sqrt((1 + sqrt(5)) / 2).
    """
    g = np.array([[0.0, 0.0, 0.0], [-gm, 0.0, gm], [0.0, -gm, gm]])
    return Network(("Y", "A", "X"), g, np.diag([0.0, c, c]))


def test_rc_bandwidth_and_settling_match_the_hand_figures():
    net = rc_network()
    beta0, bandwidth = loop.bandwidth_hz(net)
    assert beta0 == pytest.approx(1, abs=1e-6)
    assert bandwidth == pytest.approx(1 / (2 * math.pi * 1e-9), rel=1e-4)
    times, x = loop.step(net, span_s=30e-9)
    overshoot, settle = loop.step_figures(times, x, settled_after_s=10e-9)
    assert overshoot == pytest.approx(0, abs=1e-3)
    assert settle == pytest.approx(1e-9 * math.log(100) + loop.RISE_S / 2, abs=0.02e-9)


def test_biquad_overshoot_and_bandwidth_match_the_hand_figures():
    net = biquad()
    _, bandwidth = loop.bandwidth_hz(net)
    assert bandwidth == pytest.approx(1e9 * math.sqrt((1 + math.sqrt(5)) / 2) / (2 * math.pi), rel=1e-4)
    expected = 100 * math.exp(-math.pi / math.sqrt(3))  # 16.30 %
    times = np.arange(0, 40e-9, 5e-12)
    for record in (loop.step_modal(net, times), loop.step(net, span_s=40e-9, time_step_s=5e-12)[1]):
        overshoot, settle = loop.step_figures(times, record[:len(times)], settled_after_s=10e-9)
        assert overshoot == pytest.approx(expected, abs=0.05)
        assert settle is not None and settle < 10e-9


def test_integration_and_modes_agree():
    net = biquad()
    times, x = loop.step(net, span_s=20e-9, time_step_s=2e-12)
    shifted = loop.step_modal(net, np.maximum(times - loop.RISE_S / 2, 0))
    assert np.max(np.abs(x - shifted)[times > 1e-9]) < 1e-3 * loop.STEP_V


# STEP FIGURES
def test_a_record_that_rings_to_its_end_has_no_settling_time():
    times = np.arange(0, 100e-9, 50e-12)
    x = loop.STEP_V * (1 + 0.5 * np.sin(2 * math.pi * 1e8 * times))
    overshoot, settle = loop.step_figures(times, x)
    assert settle is None
    assert overshoot == pytest.approx(50, abs=1)


@pytest.mark.parametrize("late", [False, True])
def test_the_last_exit_from_the_band_counts(late):
    times = np.arange(0, 100e-9, 50e-12)
    x = np.full(len(times), loop.STEP_V)
    x[times < 5e-9] = 0
    if late:
        x[(times > 20e-9) & (times < 21e-9)] = 1.2 * loop.STEP_V  # leaves again after the first entry
    overshoot, settle = loop.step_figures(times, x)
    assert settle == pytest.approx(21e-9 if late else 5e-9, abs=60e-12)
    assert overshoot == pytest.approx(20 if late else 0, abs=0.01)


@pytest.mark.parametrize("times, x", [([0.0], [0.0]), ([0.0, 1e-9, 2e-9], [0.0, 1.0])])
def test_a_garbled_step_record_fails(times, x):
    with pytest.raises(LoopError):
        loop.step_figures(times, x)


def test_an_unstable_loop_never_settles():
    net = biquad()
    unstable = Network(net.nodes, net.conductance * np.array([[1, 1, 1], [1, 1, 1], [1, 1, -1]]), net.capacitance)
    times = np.arange(0, 100e-9, 50e-12)
    _, settle = loop.step_figures(times, loop.step_modal(unstable, times))
    assert settle is None


def test_a_step_that_cannot_be_integrated_fails():
    with pytest.raises(LoopError):
        loop.step(rc_network(), span_s=1e-9, time_step_s=0)


def test_a_gain_that_never_falls_fails():
    with pytest.raises(LoopError, match="never falls"):
        loop.bandwidth_hz(rc_network(c=1e-22))


# THE CCII'S NETWORK
def point():
    return json.loads(SIZES.read_text())["headroom"]["tt"]


def test_missing_device_or_figure_fails():
    table = point()
    del table["M6"]
    with pytest.raises(LoopError, match="no M6"):
        loop.network(table, ccii.DEVICES, ccii.PASSIVES, "tt")
    table = point()
    del table["M1"]["cgd_ff"]
    with pytest.raises(LoopError, match="M1"):
        loop.network(table, ccii.DEVICES, ccii.PASSIVES, "tt")


@pytest.mark.parametrize("load, route", [(4, 0.0), (1, -1e-15)])
def test_unknown_load_or_negative_route_fails(load, route):
    with pytest.raises(LoopError):
        loop.network(point(), ccii.DEVICES, ccii.PASSIVES, "tt", load, route_f=route)


def test_a_passive_without_a_small_signal_form_fails():
    odd = ccii.PASSIVES + (Passive("R9", "sky130_fd_pr__res_generic_po", ("X", "OUT"), "W=1 L=2", ""),)
    with pytest.raises(LoopError, match="R9"):
        loop.network(point(), ccii.DEVICES, odd, "tt")


def test_charge_matrix_rows_and_columns_sum_to_zero():
    q = {"cgg": 5.0, "cgd": -0.5, "cgs": -4.0, "cdg": -1.5, "cdd": 2.0, "cds": -0.2, "cbg": -0.4, "cbd": -0.3,
         "cbs": -1.1}
    entries = loop.charge_matrix(q)
    for terminal in "gdsb":
        assert sum(value for row, _, value in entries if row == terminal) == pytest.approx(0)
        assert sum(value for _, column, value in entries if column == terminal) == pytest.approx(0)


def test_network_agrees_with_an_ngspice_ac_run(tmp_path):
    """A second simulation: Vx and the pair output of the follower at tt, from ngspice's .ac and the model."""
    netlist = BUILD / "spice" / "ccii.spice"
    data = json.loads(SIZES.read_text())
    passives = tuple(Passive(part["name"], part["model"], tuple(part["nodes"]), part["size"], part["role"])
                     for part in data["passives"])
    net = loop.network(data["headroom"]["tt"], ccii.DEVICES, passives, "tt")
    frequencies = (1e6, 3e7, 1e8, 3e8)
    keep = [node for node in net.nodes if node != "Y"]
    g, c, g_in, c_in, _ = loop.split(net)
    lines = ["Loop model check", *res.header("tt", res.kit_folder()), ".temp 27", ".param vdd=1.8",
             f".include {netlist.resolve()}", "vdd vdd 0 1.8", "vy y 0 dc 0.9 ac 1", "vz z 0 0.9", "cx x 0 0.5p",
             "xdut y x z vdd 0 ccii", ".control", "op"]
    for f in frequencies:
        lines += [f"ac lin 1 {f:g} {f:g}", "print mag(v(x)) mag(v(xdut.out))"]
    lines += [".endc", ".end", ""]
    (tmp_path / "ac.sp").write_text("\n".join(lines))
    (tmp_path / ".spiceinit").write_text(pelgrom.SPICEINIT)
    out = subprocess.run(["ngspice", "-b", "ac.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    found = [float(value) for value in re.findall(r"^mag\(v\((?:x|xdut\.out)\)\) = (\S+)", out.stdout, re.M)]
    assert len(found) == 2 * len(frequencies), out.stdout[-2000:]
    for index, f in enumerate(frequencies):
        v = np.linalg.solve(g + 2j * math.pi * f * c, -(g_in + 2j * math.pi * f * c_in))
        assert abs(v[keep.index("X")]) == pytest.approx(found[2 * index], rel=0.03), f
        assert abs(v[keep.index("OUT")]) == pytest.approx(found[2 * index + 1], rel=0.03), f


# AGAINST SIGN-OFF'S BENCHES
def loop_predicted(corner):
    return json.loads(SIZES.read_text())["predicted"][corner]


@pytest.mark.parametrize("corner", ccii.CORNERS)
def test_loop_bandwidth_within_1p05_of_the_follower_bench(corner):
    bench = ccii.bench_figure(VALUES, "bandwidth", corner)
    ratio = loop_predicted(corner)["loop_bw_mhz"] / bench
    assert 1 / 1.05 <= ratio <= 1.05, f"model {loop_predicted(corner)['loop_bw_mhz']:.1f}, bench {bench:.1f} MHz"


def worst(row, corner):
    """The row's figures over the step bench's six cases at a corner; each case must be there once."""
    found = []
    for y_level in ccii.Y_LEVELS:
        for load in (1, 2):
            found += ccii.row_entries(VALUES, row, f"{corner} xload={load} ydc={y_level:g}")
    assert len(found) == 6, f"{row} at {corner}: {len(found)} of the 6 step cases"
    return found


@pytest.mark.parametrize("corner", ccii.CORNERS)
def test_loop_step_within_the_step_bench(corner):
    """Overshoot within 1.5 points and 1.2 times, settling within 1.2 times, of the worst bench case."""
    overshoot = max(worst("stability", corner))
    settle = max(worst("settling", corner))
    model = loop_predicted(corner)
    assert abs(model["loop_overshoot_pct"] - overshoot) <= max(1.5, 0.2 * overshoot), (model, overshoot)
    assert 1 / 1.2 <= model["loop_settle_ns"] / settle <= 1.2, (model, settle)


# CHOOSING THE COMPENSATION
GOAL = ccii.Targets(100, 100, 400, 5, 0.97, 1.03, 25, 50)


def fake_figures(table):
    """Stands in for the loop: figures looked up by (C1 side, R2 length) from the trial passives."""
    def figures(points, corner, devices, passives, route_f=0.0, cases=None, loads=None):
        sizes = {part.name: part.size for part in passives}
        side = float(sizes["C1"].split()[0][2:])
        length = float(sizes["R2"][2:])
        found = table.get((side, length), {"bw_mhz": 1.0, "overshoot_pct": 90.0, "settle_ns": 99.0})
        return {key: found[key] for key in (cases or found)}
    return figures


POINTS = {corner: {} for corner in ccii.CORNERS}


def choose(monkeypatch, table, sides=(20, 21), lengths=(1.4, 1.5)):
    monkeypatch.setattr(ccii, "loop_figures", fake_figures(table))
    return ccii.choose_compensation(POINTS, GOAL, sides=sides, lengths=lengths)


GOOD = {"bw_mhz": 150.0, "overshoot_pct": 10.0, "settle_ns": 20.0}
BETTER = {"bw_mhz": 160.0, "overshoot_pct": 8.0, "settle_ns": 18.0}


@pytest.mark.parametrize("order", [(1.4, 1.5), (1.5, 1.4)])
def test_least_side_then_greatest_margin_wins(monkeypatch, order):
    table = {(20, order[0]): GOOD, (20, order[1]): BETTER, (21, 1.4): BETTER, (21, 1.5): BETTER}
    side, length, figures = choose(monkeypatch, table)
    assert (side, length) == (20, order[1])
    assert figures["least_margin"] == pytest.approx(min(160 / 100 - 1, 1 - 8 / 25, 1 - 18 / 50))


@pytest.mark.parametrize("key, value", [("overshoot_pct", 12.31), ("bw_mhz", 134.89), ("settle_ns", 50.01)])
def test_a_figure_just_past_its_bound_moves_to_the_next_side(monkeypatch, key, value):
    table = {(20, 1.4): {**GOOD, key: value}, (21, 1.5): GOOD}
    side, length, _ = choose(monkeypatch, table)
    assert (side, length) == (21, 1.5)


def test_nothing_within_the_targets_is_refused(monkeypatch):
    with pytest.raises(SizingError, match="no C1"):
        choose(monkeypatch, {(20, 1.4): {**GOOD, "overshoot_pct": 12.31}})


@pytest.mark.parametrize("side, length", [(31, 1.5), (1.5, 1.5), (20, 0.5), (20, 1.503)])
def test_undrawable_compensation_is_refused(side, length):
    with pytest.raises(SizingError):
        ccii.compensated(ccii.PASSIVES, side, length)


def test_built_compensation_meets_the_targets_and_the_reference():
    data = json.loads(SIZES.read_text())["compensation"]
    assert data["bw_mhz_ss"] >= max(GOAL.bandwidth_mhz, ccii.REFERENCE["bw_mhz"]["ss"])
    assert data["overshoot_pct_ff"] <= min(GOAL.overshoot_pct, ccii.REFERENCE["overshoot_pct"]["ff"])
    assert data["settle_ns_worst"] <= GOAL.settle_ns


@pytest.mark.parametrize("key, field, offset, refused", [
    ("bandwidth_mhz", "bw_mhz_ss", 0.01, True), ("bandwidth_mhz", "bw_mhz_ss", -0.01, False),
    ("overshoot_pct", "overshoot_pct_ff", -0.01, True), ("overshoot_pct", "overshoot_pct_ff", 0.01, False),
    ("settle_ns", "settle_ns_worst", -0.01, True), ("settle_ns", "settle_ns_worst", 0.01, False)])
def test_loop_targets_just_past_are_refused(key, field, offset, refused):
    from drystac.sizing import mismatch

    data = json.loads(SIZES.read_text())
    dynamic = data["compensation"]
    goal = ccii.Targets(**{**GOAL.__dict__, key: dynamic[field] + offset})
    judge = lambda: ccii.judge_targets(goal, data["headroom"], data["supply_ua"], mismatch.load(),  # noqa: E731
                                       dynamic=dynamic)
    if refused:
        with pytest.raises(SizingError, match="targets missed"):
            judge()
    else:
        assert {row["target"] for row in judge()} >= {"bandwidth", "overshoot", "settling"}


def test_nulling_resistor_sets_the_crossover():
    """Without R2 the loop rings, and near 1 / gm1 it gives the bandwidth with the least overshoot."""
    data = json.loads(SIZES.read_text())
    passives = tuple(Passive(part["name"], part["model"], tuple(part["nodes"]), part["size"], part["role"])
                     for part in data["passives"])
    r2 = loop.passive_value(next(part for part in passives if part.name == "R2"), "tt")
    times = np.arange(0, 100e-9 + 25e-12, 50e-12)
    found = {}
    for scale in (1e-6, 0.5, 1.0, 1.5):
        net = loop.network(data["headroom"]["tt"], ccii.DEVICES, passives, "tt", 1, values={"R2": scale * r2})
        found[scale] = (loop.bandwidth_hz(net)[1], loop.step_figures(times, loop.step_modal(net, times))[0])
    assert min(found, key=lambda scale: found[scale][1]) == 1.0
    assert found[1.0][0] > 1.5 * max(found[1e-6][0], found[0.5][0])
    assert found[1e-6][1] > 25 and found[1.5][1] > 25


@pytest.mark.parametrize("order", [(0.7, 1.1), (1.1, 0.7)])
def test_loop_figures_take_the_worst_level_and_load(monkeypatch, order):
    """The least bandwidth and the greatest overshoot and settling over Y levels and loads, in either order."""
    worse, better = order
    figures = {(worse, 1): (90e6, 20.0, 30e-9), (better, 1): (150e6, 5.0, 10e-9),
               (worse, 2): (None, 1.0, 12e-9), (better, 2): (None, 2.0, None)}
    monkeypatch.setattr(loop, "network", lambda table, devices, passives, corner, load, route_f=0.0: (table, load))
    monkeypatch.setattr(loop, "bandwidth_hz", lambda net: (1.0, figures[net][0]))
    monkeypatch.setattr(loop, "step_modal", lambda net, times: net)
    monkeypatch.setattr(loop, "step_figures", lambda times, net: figures[net][1:])
    points = {worse: worse, better: better}
    found = ccii.loop_figures(points, "tt", (), (), loads=(1, 2))
    assert found["bw_mhz"] == pytest.approx(90)
    assert found["overshoot_pct"] == pytest.approx(20)
    assert found["settle_ns"] == math.inf  # a case that never settles is the worst
