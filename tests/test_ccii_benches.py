"""The CCII benches' own measurements, each run on a stand-in cell whose figures are known by hand."""

import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT
from drystac.characterise import pelgrom

BENCHES = ROOT / "benches"


def run(tmp_path, bench, cells, edits=()):
    """ngspice's output of a bench with the stand-in cells in place of the CCII, with text edits to its body."""
    body = (BENCHES / f"{bench}.sp").read_text().split("\n", 1)[1]
    for old, new in edits:
        assert old in body, old
        body = body.replace(old, new)
    (tmp_path / "run.sp").write_text(f"stand-in run of {bench}\n.param vdd=1.8\n{cells}\n{body}")
    (tmp_path / ".spiceinit").write_text(pelgrom.SPICEINIT)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    return done.stdout + done.stderr


def figure(output, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", output, re.MULTILINE)
    return float(found[-1]) if found else None


def follower(name, gap_v=0.0, extra=""):
    """X follows Y with a fixed gap, and VDD feeds a 10 kohm load: 180 uA at rest."""
    return (f".subckt {name} Y X Z VDD VSS\nvgap X Y {gap_v:g}\nrload VDD VSS 10k\n{extra}\n"
            f".ends {name}")


# START-UP
@pytest.mark.parametrize("gap_mv, printed", [(4.9, True), (5.1, False)])
def test_startup_prints_only_while_x_follows_y_within_5_mv(tmp_path, gap_mv, printed):
    output = run(tmp_path, "startup", follower("ccii", gap_mv / 1000))
    ratio = figure(output, "idd_ratio")
    if printed:
        assert ratio == pytest.approx(1, abs=1e-3)
    else:
        assert ratio is None
        assert "not printed" in output


@pytest.mark.parametrize("slow_cell", ["ccii", "lagging"])
def test_startup_takes_the_ramp_further_from_1(tmp_path, slow_cell):
    """The lagging cell still charges 10 nF through 100 kohm (a 1 ms time constant) at the end of its record."""
    fast_cell = "lagging" if slow_cell == "ccii" else "ccii"
    cells = "\n".join([follower("ccii"), follower("lagging", extra="rlag VDD lag 100k\nclag lag VSS 10n")])
    edits = [("xfast y1 x1 z1 vdd1 0 ccii", f"xfast y1 x1 z1 vdd1 0 {fast_cell}"),
             ("xslow y2 x2 z2 vdd2 0 ccii", f"xslow y2 x2 z2 vdd2 0 {slow_cell}")]
    ratio = figure(run(tmp_path, "startup", cells, edits), "idd_ratio")
    assert ratio is not None and ratio > 1.03


# X, Y AND Z PORTS
def test_xport_reads_rx_from_ac_and_from_the_dc_slope(tmp_path):
    cells = ".subckt ccii Y X Z VDD VSS\nrx X mid 3\nvmid mid VSS 0.9\n.ends ccii"
    output = run(tmp_path, "xport", cells)
    assert figure(output, "rx_ohm") == pytest.approx(3, rel=1e-4)
    assert figure(output, "rx_dc_ohm") == pytest.approx(3, rel=1e-4)


def test_yport_reads_ry_and_cy_of_a_parallel_rc(tmp_path):
    cells = ".subckt ccii Y X Z VDD VSS\nry Y VSS 1e9\ncy Y VSS 82f\nrx X VSS 1k\n.ends ccii"
    output = run(tmp_path, "yport", cells)
    assert figure(output, "ry_gohm") == pytest.approx(1, rel=1e-4)
    assert figure(output, "cy_ff") == pytest.approx(82, rel=1e-4)


def test_zport_reads_rz_and_cz_of_a_parallel_rc(tmp_path):
    cells = ".subckt ccii Y X Z VDD VSS\nrz Z VSS 100k\ncz Z VSS 50f\nrx X VSS 1k\n.ends ccii"
    output = run(tmp_path, "zport", cells)
    assert figure(output, "rz_kohm") == pytest.approx(100, rel=1e-3)
    assert figure(output, "cz_ff") == pytest.approx(50, rel=0.01)


# THD
def square_law(k):
    """X = Y + k (Y - 1)^2 around a 1.0 V centre: HD2 = k A / 2 of a sine of amplitude A, and no other harmonic."""
    return f".subckt ccii Y X Z VDD VSS\nbx X VSS v = v(Y) + {k:g} * (v(Y) - 1) * (v(Y) - 1)\n.ends ccii"


@pytest.mark.parametrize("k", [0.05, 0.1])
def test_thd_wide_and_our_fft_read_a_known_second_harmonic(tmp_path, k):
    output = run(tmp_path, "thd_wide", square_law(k))
    expected = 100 * k * 0.325 / 2
    assert figure(output, "thd_pct") == pytest.approx(expected, rel=0.01)
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    post = subprocess.run([sys.executable, str(BENCHES / "thd_fft.py")], capture_output=True, text=True, env=env,
                          timeout=120)
    assert post.returncode == 0, post.stderr
    assert figure(post.stdout, "thd_fft_pct") == pytest.approx(expected, rel=0.01)


def test_thd_fft_fails_without_its_record(tmp_path):
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    post = subprocess.run([sys.executable, str(BENCHES / "thd_fft.py")], capture_output=True, text=True, env=env,
                          timeout=120)
    assert post.returncode == 1
    assert "missing" in post.stderr
    assert "thd_fft_pct" not in post.stdout

