"""Switch-table check of the levels bench on waveforms built from its own table."""

import unittest

import numpy

from benches import converter, levels

VALUES = {"vdd": 1.8, "fclk": 12e6}


def record(extra=()):
    """One conversion whose lines follow the table in every phase, DMID as its DAC line; extra: (line, start, stop)."""
    period = 1 / VALUES["fclk"]
    time = numpy.arange(0, levels.clock_edge(VALUES, 0, 12), 0.1e-9)
    waves = {line: numpy.zeros_like(time) for line in levels.LINES}
    for clock in range(12):
        for phase, (begin, end) in ((1, (0.05, 0.45)), (2, (0.55, 0.95))):
            start = levels.clock_edge(VALUES, 0, clock)
            window = (time >= start + begin * period) & (time < start + end * period)
            for line in levels.expected(clock, phase, False):
                waves["dmid" if line == "dac" else line][window] = 1.8
    for line, start, stop in extra:
        waves[line][(time >= start) & (time < stop)] = 1.8
    return converter.Record([], {"time": time, **waves})


class PhaseViolations(unittest.TestCase):
    conversions = [converter.Conversion(0.1)]

    def test_clean(self):
        self.assertEqual(levels.phase_violations(record(), VALUES, self.conversions), 0)

    def test_overlap_before_the_conversion_is_left_out(self):
        early = levels.clock_edge(VALUES, 0, 0) - 20e-9
        found = record([("t12v", early, early + 5e-9), ("t12x", early, early + 5e-9)])
        self.assertEqual(levels.phase_violations(found, VALUES, self.conversions), 0)

    def test_overlap_inside_counts(self):
        # DUP pulsed during the amplify of clock 4, where B2O is open: two DAC lines at once, and DUP over DMID
        middle = levels.clock_edge(VALUES, 0, 4) + 0.75 / VALUES["fclk"]
        found = record([("dup", middle - 2e-9, middle + 2e-9)])
        self.assertGreaterEqual(levels.phase_violations(found, VALUES, self.conversions), 2)

    def test_missing_line(self):
        broken = record()
        del broken.waves["t3x"]
        with self.assertRaises(KeyError):
            levels.phase_violations(broken, VALUES, self.conversions)


if __name__ == "__main__":
    unittest.main()
