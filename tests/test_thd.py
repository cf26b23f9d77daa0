import math

import numpy
import pytest

from drystac.characterise import thd
from drystac.characterise.thd import ThdError

FREQUENCY = 1e3
PERIOD = 1 / FREQUENCY
PER_PERIOD = 1000
AMPLITUDE = 0.5
OFFSET = 0.9


def grid(periods, per_period=PER_PERIOD):
    return numpy.arange(round(periods * per_period) + 1) * PERIOD / per_period


def sine(times, second=0.0, third=0.0):
    phase = 2 * math.pi * FREQUENCY * times
    return OFFSET + AMPLITUDE * (numpy.sin(phase) + second * numpy.sin(2 * phase + 0.3)
                                 + third * numpy.sin(3 * phase + 1.1))


def expected_pct(second, third):
    return 100 * math.hypot(second, third)


# SPECTRUM
@pytest.mark.parametrize("second, third", [(0.001, 0.01), (0.01, 0.001)])
def test_known_harmonics_in_both_orders_of_size(second, third):
    times = grid(5)
    values = sine(times, second, third)
    assert thd.thd_pct(times, values, FREQUENCY) == pytest.approx(expected_pct(second, third), rel=1e-3)
    amplitudes = thd.harmonic_amplitudes(times, values, FREQUENCY)
    assert sorted(amplitudes) == list(range(2, 10))
    assert amplitudes[2] == pytest.approx(second, rel=1e-3)
    assert amplitudes[3] == pytest.approx(third, rel=1e-3)
    assert max(amplitudes[k] for k in range(4, 10)) < 1e-9


def test_pure_sine():
    times = grid(5)
    assert thd.thd_pct(times, sine(times), FREQUENCY) < 1e-3


def test_jittered_steps_are_resampled():
    generator = numpy.random.default_rng(7)
    times = grid(5, 2000)
    times[1:-1] += generator.uniform(-0.4, 0.4, times.size - 2) * PERIOD / 2000
    assert thd.record_step(times) is None
    result = thd.thd_pct(times, sine(times, 0.001, 0.01), FREQUENCY)
    assert result == pytest.approx(expected_pct(0.001, 0.01), rel=0.01)


def test_gap_too_wide_to_resample():
    times = grid(5, 2000)
    times = times[(times < 2.3 * PERIOD) | (times > 2.3 * PERIOD + PERIOD / 50)]
    with pytest.raises(ThdError, match=r"largest time step 2\.1e-05 s .* exceeds 1\.389e-05 s"):
        thd.thd_pct(times, sine(times, 0.001, 0.01), FREQUENCY)


def test_shorter_than_one_period():
    times = numpy.linspace(0, 0.99 * PERIOD, 991)
    with pytest.raises(ThdError, match="shorter than one period"):
        thd.thd_pct(times, sine(times, 0.001, 0.01), FREQUENCY)


def test_exactly_one_period():
    times = grid(1)
    result = thd.thd_pct(times, sine(times, 0.001, 0.01), FREQUENCY)
    assert result == pytest.approx(expected_pct(0.001, 0.01), rel=1e-3)


def test_settling_is_skipped():
    times = grid(8)
    values = sine(times, 0.01, 0.001)
    early = times < 3 * PERIOD
    values[early] = 0.6 + numpy.clip(values[early] - OFFSET, -0.3, 0.3)
    expected = expected_pct(0.01, 0.001)
    assert thd.thd_pct(times, values, FREQUENCY, settle_s=3 * PERIOD) == pytest.approx(expected, rel=1e-3)
    assert thd.thd_pct(times, values, FREQUENCY, periods=2) == pytest.approx(expected, rel=1e-3)
    assert thd.thd_pct(times, values, FREQUENCY) > 2 * expected


def test_times_that_do_not_increase():
    times = grid(2)
    times[500] = times[499]
    with pytest.raises(ThdError, match="sample 500"):
        thd.thd_pct(times, sine(times), FREQUENCY)


@pytest.mark.parametrize("arguments, message", [
    ({"frequency_hz": 0.0}, "not positive"),
    ({"frequency_hz": math.nan}, "not positive"),
    ({"frequency_hz": FREQUENCY, "harmonics": 1}, "at least 2"),
    ({"frequency_hz": FREQUENCY, "periods": 3}, "holds 2 whole periods"),
])
def test_unusable_analysis(arguments, message):
    times = grid(2)
    with pytest.raises(ThdError, match=message):
        thd.thd_pct(times, sine(times), **arguments)


def test_flat_record_has_no_fundamental():
    times = grid(2)
    with pytest.raises(ThdError, match="zero or not finite"):
        thd.thd_pct(times, numpy.full(times.size, OFFSET), FREQUENCY)


# READING
def test_written_record_reads_back(tmp_path):
    times = grid(2)
    values = sine(times, 0.001, 0.01)
    path = tmp_path / "out.txt"
    numpy.savetxt(path, numpy.column_stack([times, values]))
    read_times, read_values = thd.read_record(path)
    assert numpy.array_equal(read_times, times) and numpy.array_equal(read_values, values)
    assert thd.thd_pct(read_times, read_values, FREQUENCY) == pytest.approx(expected_pct(0.001, 0.01), rel=1e-3)


def test_wider_record_with_empty_lines(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" 0.0  1.0  0.0  5.0\n\n 1e-06  2.0  1e-06  6.0\n")
    times, values = thd.read_record(path)
    assert times.tolist() == [0.0, 1e-06] and values.tolist() == [1.0, 2.0]


def test_missing_record(tmp_path):
    with pytest.raises(ThdError, match="absent.txt is missing"):
        thd.read_record(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, message", [
    ("", "holds no samples"),
    ("0 0.9\n1e-06 0.91\n2e-06 v(out)\n", "line 3 has a field that is not a number"),
    ("0 0.9\n1e-06\n", "line 2 has one column"),
    ("0 0.9\n1e-06 0.91\n1e-06 0.92\n", "line 3: time 1e-06 s does not follow"),
    ("0 0.9\n1e-06 nan\n", "line 2 has a time or value that is not finite"),
])
def test_unreadable_record(tmp_path, text, message):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(ThdError, match=message) as raised:
        thd.read_record(path)
    assert str(path) in str(raised.value)
