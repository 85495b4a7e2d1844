"""Measurements on probed converter waveforms."""

import numpy

# Below this a difference between samples is simulator noise, not settling.
RESOLUTION = 2e-6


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


def final_value(time, values, last, spacing):
    """Value that a settling waveform tends to, from three samples spaced apart up to `last` (Aitken's rule).

    A single-pole tail is geometric, so the remainder after the last sample is d2 * r / (1 - r) with r = d2 / d1.
    Where the samples are not geometric (settled to simulator noise, or not yet in the tail) the last one is taken.
    """
    first, middle, end = (value_at(time, values, last - step * spacing) for step in (2, 1, 0))
    early, late = middle - first, end - middle
    if abs(early) < RESOLUTION or early * late <= 0 or abs(late) >= abs(early):
        return end
    ratio = late / early
    return end + late * ratio / (1 - ratio)


def settling_error(time, values, at, last, spacing):
    """Distance at `at` from the final value found from samples up to `last`."""
    return abs(value_at(time, values, at) - final_value(time, values, last, spacing))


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
