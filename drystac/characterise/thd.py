"""Total harmonic distortion of a sine from an ngspice transient record, a second figure beside .fourier."""

import math
import numbers
from pathlib import Path

import numpy

from drystac.characterise.pelgrom import PelgromError

HARMONICS = 9  # as ngspice's .fourier: harmonics 2 to 9 over the fundamental
SAMPLES_PER_HARMONIC = 64  # of the resampled grid, per period of the fundamental and harmonic analysed
STEPS_PER_HARMONIC_PERIOD = 8  # record steps per period of the highest harmonic, at the least
SAME_STEP = 1e-9  # relative
WHOLE = 1e-9  # periods, so that a record of exactly n periods counts n
FUNDAMENTAL_FLOOR = 1e-12  # of the record's peak, below which the fundamental counts as zero


class ThdError(PelgromError):
    pass


# READING
def read_record(path):
    """Times and values, the first two columns of an ngspice wrdata file; empty lines are skipped."""
    path = Path(path)
    if not path.is_file():
        raise ThdError(f"record file {path} is missing")
    times, values, lines = [], [], []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) < 2:
            raise ThdError(f"{path} line {number} has one column, not time and value: {line.strip()!r}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ThdError(f"{path} line {number} has a field that is not a number: {line.strip()!r}") from None
        if not (math.isfinite(row[0]) and math.isfinite(row[1])):
            raise ThdError(f"{path} line {number} has a time or value that is not finite: {line.strip()!r}")
        times.append(row[0])
        values.append(row[1])
        lines.append(number)
    if not times:
        raise ThdError(f"record file {path} holds no samples")

    times = numpy.array(times)
    stalls = numpy.flatnonzero(numpy.diff(times) <= 0)
    if stalls.size:
        index = stalls[0] + 1
        raise ThdError(f"{path} line {lines[index]}: time {times[index]:.9g} s does not follow "
                       f"{times[index - 1]:.9g} s of line {lines[index - 1]}")
    return times, numpy.array(values)


def checked(times, values):
    """Times and values as float arrays of one length, finite, with times strictly increasing."""
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape:
        raise ThdError(f"times of shape {times.shape} and values of shape {values.shape} are not one record")
    if times.size < 2:
        raise ThdError(f"a record of {times.size} sample holds no period")
    if not (numpy.isfinite(times).all() and numpy.isfinite(values).all()):
        raise ThdError("the record holds a time or value that is not finite")
    stalls = numpy.flatnonzero(numpy.diff(times) <= 0)
    if stalls.size:
        index = stalls[0] + 1
        raise ThdError(f"sample {index}: time {times[index]:.9g} s does not follow {times[index - 1]:.9g} s")
    return times, values


def check_analysis(frequency_hz, harmonics):
    if not (isinstance(frequency_hz, numbers.Real) and math.isfinite(frequency_hz) and frequency_hz > 0):
        raise ThdError(f"frequency {frequency_hz!r} Hz is not positive and finite")
    if isinstance(harmonics, bool) or not isinstance(harmonics, numbers.Integral) or harmonics < 2:
        raise ThdError(f"harmonics {harmonics!r} is not a whole number of at least 2")


# RESAMPLING
def record_step(times):
    """The record's time step when all steps are equal within SAME_STEP, otherwise None."""
    steps = numpy.diff(times)
    if steps.max() - steps.min() <= SAME_STEP * steps.mean():
        return float(steps.mean())
    return None


def uniform(times, values, frequency_hz, harmonics=HARMONICS, step=None, start=None):
    """The record on a uniform grid of step from start, by linear interpolation; a uniform record as it is.

    The step defaults to a period over SAMPLES_PER_HARMONIC * harmonics, and start to the first time.
    """
    times, values = checked(times, values)
    check_analysis(frequency_hz, harmonics)
    period = 1 / frequency_hz
    limit = period / (STEPS_PER_HARMONIC_PERIOD * harmonics)
    steps = numpy.diff(times)
    widest = int(numpy.argmax(steps))
    if steps[widest] > limit:
        raise ThdError(f"largest time step {steps[widest]:.4g} s (at {times[widest]:.6g} s) exceeds {limit:.4g} s, "
                       f"1/{STEPS_PER_HARMONIC_PERIOD} of the period of harmonic {harmonics}, "
                       "which interpolation then can't represent")

    first = times[0] if start is None else float(start)
    existing = record_step(times)
    if existing is not None and abs(first - times[0]) <= SAME_STEP * existing:
        if step is None or abs(step - existing) <= SAME_STEP * existing:
            return times.copy(), values.copy()
    if step is None:
        step = period / (SAMPLES_PER_HARMONIC * harmonics)
    if not (math.isfinite(step) and step > 0):
        raise ThdError(f"grid step {step!r} s is not positive and finite")
    if not times[0] - step <= first < times[-1]:
        raise ThdError(f"grid start {first:.9g} s lies outside the record, {times[0]:.9g} s to {times[-1]:.9g} s")

    count = math.floor((times[-1] - first) / step + SAME_STEP) + 1
    grid = first + step * numpy.arange(count)
    return grid, numpy.interp(grid, times, values)


# SPECTRUM
def harmonic_amplitudes(times, values, frequency_hz, harmonics=HARMONICS, periods=None, settle_s=0.0):
    """Amplitude of each harmonic 2 to harmonics over the fundamental's, from the last whole periods after settle_s.

    With periods None every whole period after settle_s is taken.
    """
    times, values = checked(times, values)
    check_analysis(frequency_hz, harmonics)
    if not (isinstance(settle_s, numbers.Real) and math.isfinite(settle_s)):
        raise ThdError(f"settle_s {settle_s!r} is not finite")
    period = 1 / frequency_hz

    # last whole periods
    begin = max(times[0], settle_s)
    whole = math.floor((times[-1] - begin) / period + WHOLE)
    if whole < 1:
        raise ThdError(f"the record holds {max(times[-1] - begin, 0):.6g} s after {begin:.6g} s, "
                       f"shorter than one period of {period:.6g} s")
    if periods is None:
        periods = whole
    if isinstance(periods, bool) or not isinstance(periods, numbers.Integral) or periods < 1:
        raise ThdError(f"periods {periods!r} is not a whole number of at least 1")
    if periods > whole:
        raise ThdError(f"{periods} periods asked for, but the record holds {whole} whole periods after {begin:.6g} s")
    start = times[-1] - periods * period
    first = max(int(numpy.searchsorted(times, start, side="right")) - 1, 0)

    # a uniform record keeps its own step when it divides the period
    per_period = SAMPLES_PER_HARMONIC * harmonics
    existing = record_step(times[first:])
    if existing is not None and abs(period / existing - round(period / existing)) <= SAME_STEP * period / existing:
        per_period = round(period / existing)
    _, resampled = uniform(times[first:], values[first:], frequency_hz, harmonics, period / per_period, start)
    samples = resampled[:periods * per_period]

    # bins of the whole periods
    spectrum = numpy.abs(numpy.fft.rfft(samples - samples.mean())) * 2 / samples.size
    fundamental = spectrum[periods]
    peak = numpy.abs(samples).max()
    if not fundamental > FUNDAMENTAL_FLOOR * peak:
        raise ThdError(f"the record's fundamental at {frequency_hz:.6g} Hz is {fundamental:.3g}, zero or not finite")
    return {k: float(spectrum[k * periods] / fundamental) for k in range(2, harmonics + 1)}


def thd_pct(times, values, frequency_hz, harmonics=HARMONICS, periods=None, settle_s=0.0):
    """Root of the sum of squares of harmonics 2 to harmonics over the fundamental in percent, as in .fourier."""
    amplitudes = harmonic_amplitudes(times, values, frequency_hz, harmonics, periods, settle_s)
    return 100 * math.sqrt(sum(amplitude ** 2 for amplitude in amplitudes.values()))
