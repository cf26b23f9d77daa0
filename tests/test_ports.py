import json

import pytest

from conftest import BUILD
from drystac.characterise import thd
from drystac.sizing import ccii, ports
from drystac.sizing.gmid import TableFileError
from drystac.sizing.ports import PortError

SIZES = BUILD / "ccii" / "sizes.json"
VALUES = BUILD / "signoff" / "drystac" / "spec" / "values.csv"


def operating_point(corner="tt"):
    return json.loads(SIZES.read_text())["headroom"][corner]


# RX FROM THE AC IMPEDANCE AND THE DC SLOPE
@pytest.mark.parametrize("corner", ccii.CORNERS)
def test_rx_from_ac_and_dc_agree_within_5_percent(corner):
    ac = ccii.bench_figure(VALUES, "rx", corner)
    dc = ccii.bench_figure(VALUES, "rx_dc", corner)
    assert abs(dc / ac - 1) <= 0.05, f"Rx {ac:.4f} ohm from .ac, {dc:.4f} ohm from the DC slope"


# THD FROM .FOURIER AND FROM OUR FFT
@pytest.mark.parametrize("corner", ccii.CORNERS)
@pytest.mark.parametrize("row, fft_row", [("thd", "thd_fft"), ("thd_wide", "thd_wide_fft")])
def test_fft_agrees_with_fourier_within_10_percent(corner, row, fft_row):
    fourier = ccii.bench_figure(VALUES, row, corner)
    ours = ccii.bench_figure(VALUES, fft_row, corner)
    assert abs(ours / fourier - 1) <= 0.10, f"{row}: .fourier {fourier:.5f} %, FFT {ours:.5f} %"


def test_fft_of_a_sign_off_record_matches_its_row():
    record = BUILD / "signoff" / "drystac" / "spec" / "thd" / "tt" / "thd_x.txt"
    times, values = thd.read_record(record)
    figure = thd.thd_pct(times, values, 1e6, settle_s=5e-6)
    assert figure == pytest.approx(ccii.bench_figure(VALUES, "thd_fft", "tt"), rel=1e-4)


# PORT CAPACITANCES BY HAND
def test_cy_within_1p5_of_the_yport_bench():
    hand = ports.cy_ff(operating_point(), ccii.by_name()["M2"], "tt")
    bench = ccii.bench_figure(VALUES, "cy", "tt")
    assert 1 / 1.5 <= hand / bench <= 1.5, f"hand {hand:.1f} fF, bench {bench:.1f} fF"


def test_cz_within_1p5_of_the_zport_bench():
    hand = ports.cz_ff(operating_point(), ports.on_node(ccii.DEVICES, "Z"))
    bench = ccii.bench_figure(VALUES, "cz", "tt")
    assert 1 / 1.5 <= hand / bench <= 1.5, f"hand {hand:.1f} fF, bench {bench:.1f} fF"


def test_cz_adds_every_drain_on_z():
    table = {"MA": {"capbd_ff": 10.0, "cgdo_ff": 2.0, "cdd_ff": -0.5},
             "MB": {"capbd_ff": 30.0, "cgdo_ff": 4.0, "cdd_ff": 0.5}}
    assert ports.cz_ff(table, ("MA", "MB")) == pytest.approx(47.0)
    assert ports.cz_ff(table, ("MB", "MA")) == pytest.approx(47.0)


def test_z_devices_are_the_drains_on_z():
    assert set(ports.on_node(ccii.DEVICES, "Z")) == {"M7C", "M10C"}
    with pytest.raises(PortError, match="no device"):
        ports.cz_ff(operating_point(), ())


def test_missing_device_or_figure_fails():
    table = operating_point()
    names = ports.on_node(ccii.DEVICES, "Z")
    with pytest.raises(PortError, match="no M10C"):
        ports.cz_ff({name: point for name, point in table.items() if name != "M10C"}, names)
    table["M7C"].pop("capbd_ff")
    with pytest.raises(PortError, match="M7C lacks capbd_ff"):
        ports.cz_ff(table, names)
    table["M2"]["cgdo_ff"] = "9.9"
    with pytest.raises(PortError, match="M2 lacks cgdo_ff"):
        ports.cy_ff(table, ccii.by_name()["M2"], "tt")


def test_missing_tables_fail(tmp_path):
    with pytest.raises(TableFileError, match="is missing"):
        ports.slope_factor("nfet", "tt", 1.2, folder=tmp_path)
