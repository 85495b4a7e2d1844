"""Measurements on probed converter waveforms."""

import numpy


class WaveError(ValueError):
    """A waveform that can't give the measurement."""


def _checked(time, values):
    time, values = numpy.asarray(time, dtype=float), numpy.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise WaveError("time and values must be flat and of one length")
    if not numpy.all(numpy.isfinite(values)) or not numpy.all(numpy.diff(time) >= 0):
        raise WaveError("values must be finite and time must not run backwards")
    return time, values


def value_at(time, values, at):
    time, values = _checked(time, values)
    if not time[0] <= at <= time[-1]:
        raise WaveError(f"{at * 1e9:.2f} ns lies outside the record")
    return float(numpy.interp(at, time, values))


def crossings(time, values, level, rising=True):
    """Times where the waveform crosses the level, interpolated between samples."""
    time, values = _checked(time, values)
    above = values > level
    starts = numpy.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    ahead, behind = values[starts], values[starts + 1]
    return time[starts] + (level - ahead) / (behind - ahead) * (time[starts + 1] - time[starts])


def window(time, values, start, end):
    """Samples from `start` to `end`, with the values at both ends interpolated."""
    time, values = _checked(time, values)
    if not time[0] <= start <= end <= time[-1]:
        raise WaveError(f"{start * 1e9:.2f} to {end * 1e9:.2f} ns lies outside the record")
    inside = values[(time > start) & (time < end)]
    return numpy.concatenate(([numpy.interp(start, time, values)], inside, [numpy.interp(end, time, values)]))


def final_value(time, values, start, end, tolerance):
    """Value at `end` of a stretch that must already be flat: it may move by at most `tolerance` over [start, end]."""
    stretch = window(time, values, start, end)
    if len(stretch) < 4:
        raise WaveError(f"{len(stretch)} samples from {start * 1e9:.2f} to {end * 1e9:.2f} ns are too few to show a settled value")
    spread = float(stretch.max() - stretch.min())
    if spread > tolerance:
        raise WaveError(f"not settled: the record moves by {spread * 1e3:.4f} mV from {start * 1e9:.2f} to {end * 1e9:.2f} ns")
    return float(stretch[-1])


def settling_error(time, values, start, end, final):
    """Largest distance from `final` over [start, end]; a single reading where start equals end."""
    if not numpy.isfinite(final):
        raise WaveError("the final value is not a number")
    return float(numpy.max(numpy.abs(window(time, values, start, end) - final)))


def worst(errors):
    """(name, value) of the largest of named errors."""
    if not errors:
        raise WaveError("no errors to choose from")
    if not all(numpy.isfinite(value) for value in errors.values()):
        raise WaveError("an error is not a number")
    name = max(errors, key=errors.get)
    return name, errors[name]


def _intervals(time, flags, shortest):
    count, start = 0, None
    for index, flag in enumerate(flags):
        if flag and start is None:
            start = time[index]
        elif not flag and start is not None:
            count += time[index] - start > shortest
            start = None
    if start is not None:
        count += time[-1] - start > shortest
    return count


def overlaps(time, first, second, threshold, shortest=50e-12):
    """Intervals, longer than `shortest`, in which both lines are high."""
    time, first = _checked(time, first)
    second = _checked(time, second)[1]
    return _intervals(time, (first > threshold) & (second > threshold), shortest)
