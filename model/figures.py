"""Figures of merit from converted records."""

import math

import numpy


class FigureError(ValueError):
    """A record that can't give the figure."""


def _codes(codes, least):
    values = numpy.asarray(codes, dtype=float)
    if values.ndim != 1 or len(values) < least or not numpy.all(numpy.isfinite(values)):
        raise FigureError(f"need at least {least} finite codes in a flat list, got {codes!r}")
    return values


def end_point_deviation(levels, codes):
    """Each code's deviation from the straight line through the first and the last, in LSB."""
    levels, codes = _codes(levels, 3), _codes(codes, 3)
    if len(levels) != len(codes) or numpy.any(numpy.diff(levels) <= 0):
        raise FigureError("levels must rise and pair with the codes one to one")
    slope = (codes[-1] - codes[0]) / (levels[-1] - levels[0])
    if slope <= 0:
        raise FigureError("the end codes do not rise with the input")
    line = codes[0] + slope * (levels - levels[0])
    return codes - line


def end_point_inl(levels, codes):
    """Largest deviation of the codes from the straight line through the first and the last, in LSB."""
    return float(numpy.max(numpy.abs(end_point_deviation(levels, codes))))


def sinad_db(codes, cycles):
    """Signal to noise and distortion of a coherent sine record, from its DFT (no window)."""
    codes = _codes(codes, 8)
    count = len(codes)
    if not 0 < cycles < count / 2 or math.gcd(cycles, count) != 1:
        raise FigureError(f"{cycles} cycles in {count} samples is not a coherent record")
    power = numpy.abs(numpy.fft.rfft(codes - codes.mean())) ** 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if rest <= 1e-12 * signal:
        raise FigureError("the record holds the tone alone, so SINAD is unbounded")
    return float(10 * numpy.log10(signal / rest))


def enob(codes, cycles):
    return (sinad_db(codes, cycles) - 1.76) / 6.02
