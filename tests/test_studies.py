import importlib.util

import numpy
import pytest

from conftest import ROOT


def study(name):
    path = ROOT / "tests" / "cases" / name / "study.py"
    spec = importlib.util.spec_from_file_location(f"{name}_study", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


distortion = study("distortion")
zcascode = study("zcascode")


# STATIC SWEEP
@pytest.mark.parametrize("jump, stops", [(0.9e-3, False), (1.1e-3, True)])
def test_a_static_sweep_point_off_its_neighbours_stops_the_study(jump, stops):
    y = numpy.round(numpy.arange(0.45, 1.4501, 0.001), 6)
    error = -1e-4 * numpy.ones_like(y)
    error[numpy.argmin(abs(y - 0.593))] += jump
    if stops:
        with pytest.raises(distortion.StudyError, match="0.593"):
            distortion.check_smooth(y, error, 0.575, 1.225)
    else:
        distortion.check_smooth(y, error, 0.575, 1.225)


def test_a_glitch_outside_the_swing_does_not_stop_it():
    y = numpy.round(numpy.arange(0.45, 1.4501, 0.001), 6)
    error = numpy.zeros_like(y)
    error[10] = -0.5
    distortion.check_smooth(y, error, 0.575, 1.225)


# RANGES REACHING OUT FROM THE CENTRE
def points(bandwidths, start=0.9, step=0.025):
    return [{"y": round(start + index * step, 3), "bw_mhz": value} for index, value in enumerate(bandwidths)]


def test_the_bandwidth_range_stops_at_the_first_dip_on_each_side():
    # 0.900 to 1.100 V; dips at 0.925 and 1.075 V that recover beyond
    sweep = points([150, 50, 150, 150, 150, 150, 150, 60, 150])
    assert distortion.lowest(sweep, 100).startswith("0.950 (150.0; 0.925: 50.0)")
    assert distortion.highest(sweep, 100).startswith("1.050 (150.0; 1.075: 60.0)")


def test_the_bandwidth_range_reports_the_ends_of_the_sweep():
    sweep = points([150] * 9)
    assert distortion.lowest(sweep, 100) == "<= 0.900"
    assert distortion.highest(sweep, 100).startswith(">= 1.100 (end of sweep")


def test_no_point_over_the_limit_stops_the_study():
    with pytest.raises(distortion.StudyError, match="nowhere"):
        distortion.lowest(points([50] * 9), 100)


@pytest.mark.parametrize("good, expected", [
    ([True, False, True, True, True, True, False, True], (2, 5)),
    ([True, True, True, True, True, True, True, True], (0, 7)),
    ([False, False, False, True, False, False, False, False], (3, 3)),
])
def test_the_x_range_is_the_run_around_the_centre(good, expected):
    assert zcascode.reach(good, 3) == expected
