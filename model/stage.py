"""Behavioural model of the 1.5-bit stage, reused for every cycle of a conversion."""

import dataclasses

import numpy

from .raw import DECISIONS


@dataclasses.dataclass
class Stage:
    """Voltages are differential. The residue of cycle k is g*(r + offsets) - d*D(d)."""

    gain: float = 1.95           # g, from C2/C1 = 0.95
    step_up: float = 0.76        # D+, the DAC step for d = +1
    step_down: float = 0.76      # D-, the DAC step for d = -1
    offset: float = 0.0          # OTA offset, input-referred
    threshold_up: float = 0.2    # comparator thresholds, offsets included
    threshold_down: float = -0.2
    clip: float = 1.0            # largest residue the OTA can hold
    noise: float = 0.0           # rms per amplification, input-referred

    def step(self, decision):
        return self.step_up if decision > 0 else self.step_down if decision < 0 else 0.0

    def decide(self, level):
        return 1 if level > self.threshold_up else -1 if level < self.threshold_down else 0

    def convert(self, level, forced=None, rng=None):
        """Decisions d1 to d10 for one sampled input."""

        def noisy(value):
            return value + rng.normal(0.0, self.noise) if rng is not None and self.noise else value

        # Flip-around: the OTA offset enters once
        held = noisy(level + self.offset)
        decision = self.decide(held) if forced is None else forced
        decisions = [decision]
        residue = self._amplify(held, decision)

        # Hold on C3 and resample: the offset enters twice a cycle
        for _ in range(2, DECISIONS + 1):
            decision = self.decide(residue)
            decisions.append(decision)
            residue = self._amplify(noisy(residue + 2 * self.offset), decision)
        return decisions

    def _amplify(self, level, decision):
        return float(numpy.clip(self.gain * level - decision * self.step(decision), -self.clip, self.clip))
