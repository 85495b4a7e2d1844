"""Figures of merit on records with known answers."""

import unittest

import numpy

from model import figures


class EndPointInl(unittest.TestCase):
    levels = [-0.7, -0.5, -0.3, -0.1, 0.1, 0.3, 0.5, 0.7]

    def line(self):
        return [512 + level / 1.5625e-3 for level in self.levels]

    def test_straight(self):
        self.assertAlmostEqual(figures.end_point_inl(self.levels, self.line()), 0.0, places=9)

    def test_gain_and_offset_ignored(self):
        codes = [100 + 2 * code for code in self.line()]
        self.assertAlmostEqual(figures.end_point_inl(self.levels, codes), 0.0, places=9)

    def test_worst_either_sign(self):
        for bump, other in ((+3.0, -1.0), (-3.0, +1.0), (+1.0, -3.0), (-1.0, +3.0)):
            codes = self.line()
            codes[2] += bump
            codes[5] += other
            with self.subTest(bump=bump, other=other):
                self.assertAlmostEqual(figures.end_point_inl(self.levels, codes), 3.0, places=9)

    def test_bad_records(self):
        for levels, codes in ((self.levels, self.line()[:-1]), (self.levels[::-1], self.line()),
                              (self.levels, self.line()[::-1]), (self.levels, [float("nan")] * 8), ([0.1], [512])):
            with self.subTest(levels=levels, codes=codes), self.assertRaises(figures.FigureError):
                figures.end_point_inl(levels, codes)


class Enob(unittest.TestCase):
    samples = numpy.arange(32)

    def test_known_distortion(self):
        # A tone of amplitude 400 codes and one of 4 codes elsewhere: SINAD 40 dB, ENOB 6.352
        record = 512 + 400 * numpy.sin(2 * numpy.pi * 15 * self.samples / 32) + 4 * numpy.cos(2 * numpy.pi * 3 * self.samples / 32)
        self.assertAlmostEqual(figures.sinad_db(record, 15), 40.0, places=6)
        self.assertAlmostEqual(figures.enob(record, 15), (40.0 - 1.76) / 6.02, places=6)

    def test_wrong_bin(self):
        record = 512 + 400 * numpy.sin(2 * numpy.pi * 15 * self.samples / 32) + 40 * numpy.sin(2 * numpy.pi * 7 * self.samples / 32)
        self.assertAlmostEqual(figures.sinad_db(record, 15), 20.0, places=6)
        self.assertAlmostEqual(figures.sinad_db(record, 7), -20.0, places=6)

    def test_bad_records(self):
        tone = 512 + 400 * numpy.sin(2 * numpy.pi * 15 * self.samples / 32)
        for record, cycles in ((tone, 16), (tone, 0), (tone[:4], 1), (numpy.append(tone[:-1], numpy.nan), 15), (tone, 15)):
            with self.subTest(cycles=cycles, count=len(record)), self.assertRaises(figures.FigureError):
                figures.sinad_db(record, cycles)


if __name__ == "__main__":
    unittest.main()
