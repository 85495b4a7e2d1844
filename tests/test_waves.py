"""Waveform measurements on signals with known answers."""

import math
import unittest

import numpy

from benches import waves

NS = 1e-9


class Settling(unittest.TestCase):
    time = numpy.linspace(0, 40 * NS, 4001)

    def step(self, start, final, tau):
        return final + (start - final) * numpy.exp(-self.time / tau)

    def test_exponential(self):
        for start, final in ((0.0, 0.5), (0.5, -0.27)):
            values = self.step(start, final, 4 * NS)
            with self.subTest(start=start, final=final):
                self.assertAlmostEqual(waves.final_value(self.time, values, 38 * NS, 5 * NS), final, places=7)
                expected = abs(start - final) * math.exp(-8)
                self.assertAlmostEqual(waves.settling_error(self.time, values, 32 * NS, 38 * NS, 5 * NS), expected, delta=expected * 0.01)

    def test_slower_is_worse(self):
        fast = waves.settling_error(self.time, self.step(0, 0.5, 3 * NS), 32 * NS, 38 * NS, 5 * NS)
        slow = waves.settling_error(self.time, self.step(0, 0.5, 6 * NS), 32 * NS, 38 * NS, 5 * NS)
        self.assertLess(fast * 50, slow)

    def test_settled(self):
        values = numpy.full_like(self.time, 0.3) + 1e-7 * numpy.sin(self.time / NS)
        self.assertLess(waves.settling_error(self.time, values, 32 * NS, 38 * NS, 5 * NS), 1e-6)

    def test_bad_input(self):
        values = self.step(0, 0.5, 4 * NS)
        with self.assertRaises(waves.WaveError):
            waves.settling_error(self.time, values, 32 * NS, 45 * NS, 5 * NS)
        broken = values.copy()
        broken[100] = numpy.nan
        with self.assertRaises(waves.WaveError):
            waves.final_value(self.time, broken, 38 * NS, 5 * NS)
        with self.assertRaises(waves.WaveError):
            waves.value_at(self.time[::-1], values, 10 * NS)


class Crossings(unittest.TestCase):
    def test_edges(self):
        time = numpy.array([0, 1, 2, 3, 4, 5]) * NS
        values = numpy.array([0, 0, 1.8, 1.8, 0, 0])
        self.assertTrue(numpy.allclose(waves.crossings(time, values, 0.9), [1.5 * NS]))
        self.assertTrue(numpy.allclose(waves.crossings(time, values, 0.9, rising=False), [3.5 * NS]))
        self.assertTrue(numpy.allclose(waves.crossings(time, values, 0.45), [1.25 * NS]))


class Overlaps(unittest.TestCase):
    time = numpy.arange(0, 100, 0.01) * NS

    def pulse(self, start, stop):
        return numpy.where((self.time >= start * NS) & (self.time < stop * NS), 1.8, 0.0)

    def test_apart_and_together(self):
        first = self.pulse(0, 40) + self.pulse(60, 70)
        self.assertEqual(waves.overlaps(self.time, first, self.pulse(41, 59), 0.9), 0)
        self.assertEqual(waves.overlaps(self.time, first, self.pulse(39, 61), 0.9), 2)
        self.assertEqual(waves.overlaps(self.time, self.pulse(39, 61), first, 0.9), 2)

    def test_shortest(self):
        first, second = self.pulse(0, 40), self.pulse(39.97, 60)
        self.assertEqual(waves.overlaps(self.time, first, second, 0.9), 0)
        self.assertEqual(waves.overlaps(self.time, first, second, 0.9, shortest=10e-12), 1)

    def test_bad_input(self):
        with self.assertRaises(waves.WaveError):
            waves.overlaps(self.time, self.pulse(0, 40), self.pulse(0, 40)[:-1], 0.9)


if __name__ == "__main__":
    unittest.main()
