"""Power-on calibration: the stage's radix and DAC steps from three groups of forced-decision conversions.

With the input shorted, each group forces d1 to +1, 0 or -1 and lets the back end convert the residue. The three
groups must give the same input, which fixes the radix g and the ratio of the DAC steps D-/D+. Their common scale is
set by convention: the smaller step is (g - 1) * FULL_SCALE. Plus and minus full scale then map near codes 0 and 1023,
and a word of all +1 or all -1 decisions reaches 1023 or 0 whatever the ratio. With the mean of the two steps as the
scale, a ratio that one forced conversion per group put 0.1% off made the all +1 word code 1022.
"""

import dataclasses
import math

from . import raw

FULL_SCALE = 0.8          # V, differential, each way
CODES = 1024
LSB = 2 * FULL_SCALE / CODES
FORCED = (+1, 0, -1)
BACK_END = range(2, raw.DECISIONS + 1)

# Bisection on the radix
GAIN_LOW = 1.90
GAIN_HIGH = 2.05
GAIN_STEPS = 16


class CalibrationError(ValueError):
    """The records can't give coefficients: missing, garbled, out of range, or with no radix that fits."""


@dataclasses.dataclass(frozen=True)
class Sums:
    """Decisions d2 to d10 of one group, counted by position and sign."""

    forced: int
    conversions: int
    up: tuple
    down: tuple

    def weighted(self, gain):
        """(S+, S-): the back end's +1 and -1 decisions weighted by g^-(k-1), per conversion, by Horner's rule."""
        up = down = 0.0
        for count_up, count_down in zip(reversed(self.up), reversed(self.down)):
            up, down = (up + count_up) / gain, (down + count_down) / gain
        return up / self.conversions, down / self.conversions


@dataclasses.dataclass(frozen=True)
class Calibration:
    gain: float
    step_up: float
    step_down: float
    offset: float = 0.0     # input-referred, from the group with d1 = 0

    def weight(self, position, decision):
        """W_k for a decision of this sign, in volts; d10 is weighted at g^-10 like the rest."""
        step = self.step_up if decision > 0 else self.step_down
        return step * self.gain ** -position

    def value(self, decisions):
        return sum(decision * self.weight(position, decision)
                   for position, decision in enumerate(decisions, start=1) if decision)

    def code(self, word):
        """Zero input sits between codes 511 and 512, so that both ends of the raw range reach 0 and 1023; halves round up."""
        level = math.floor((CODES - 1) / 2 + self.value(raw.decode(word)) / LSB + 0.5)
        return min(max(level, 0), CODES - 1)


def position_sums(words, forced):
    if not words:
        raise CalibrationError(f"the group with d1 forced to {forced:+d} has no conversion")
    up, down = [0] * len(BACK_END), [0] * len(BACK_END)
    pinned = 0
    for word in words:
        try:
            decisions = raw.decode(word)
        except raw.RawError as error:
            raise CalibrationError(f"group {forced:+d}: {error}") from None
        if decisions[0] != forced:
            raise CalibrationError(f"group {forced:+d}: raw word {word:05x} has d1 = {decisions[0]:+d}")
        back_end = decisions[1:]
        pinned += len(set(back_end)) == 1 and back_end[0] != 0
        for index, decision in enumerate(back_end):
            up[index] += decision > 0
            down[index] += decision < 0

    # A residue past the back end's range runs away to one rail, so every later decision is equal. A record near
    # the edge but inside it does that only in some conversions, where noise sends the residue the other way.
    if pinned == len(words):
        side = "+1" if up[-1] else "-1"
        raise CalibrationError(f"group {forced:+d}: d2 to d10 are all {side} in every conversion, so the residue left the range")
    return Sums(forced, len(words), tuple(up), tuple(down))


def _equations(groups, gain):
    """Coefficients of a1*D+ = a2*D- (groups +1 and 0) and b1*D+ = b2*D- (groups -1 and 0)."""
    (plus_up, plus_down), (zero_up, zero_down), (minus_up, minus_down) = (groups[forced].weighted(gain) for forced in FORCED)
    return 1 + plus_up - zero_up, plus_down - zero_down, minus_up - zero_up, 1 + minus_down - zero_down


def _determinant(groups, gain):
    a1, a2, b1, b2 = _equations(groups, gain)
    return a1 * b2 - a2 * b1


def solve(records):
    """Coefficients from {forced d1: [raw words]} for d1 = +1, 0 and -1."""
    if not isinstance(records, dict) or sorted(records) != sorted(FORCED):
        found = sorted(records) if isinstance(records, dict) else type(records).__name__
        raise CalibrationError(f"records need the groups {FORCED}, and hold {found}")
    groups = {forced: position_sums(records[forced], forced) for forced in FORCED}

    # Radix: bisection on the determinant of the two equations
    low, high = GAIN_LOW, GAIN_HIGH
    at_low, at_high = _determinant(groups, low), _determinant(groups, high)
    if at_low * at_high > 0:
        raise CalibrationError(f"no radix between {GAIN_LOW} and {GAIN_HIGH} fits the records")
    for _ in range(GAIN_STEPS):
        middle = (low + high) / 2
        at_middle = _determinant(groups, middle)
        if at_middle * at_low > 0:
            low, at_low = middle, at_middle
        else:
            high = middle
    gain = (low + high) / 2

    # Ratio D-/D+ by least squares over both equations, then the scale
    a1, a2, b1, b2 = _equations(groups, gain)
    ratio = (a1 * a2 + b1 * b2) / (a2 * a2 + b2 * b2)
    smaller = (gain - 1) * FULL_SCALE
    step_up, step_down = (smaller, ratio * smaller) if ratio >= 1 else (smaller / ratio, smaller)
    zero_up, zero_down = groups[0].weighted(gain)
    offset = (step_up * zero_up - step_down * zero_down) / gain
    return Calibration(gain, step_up, step_down, offset)
