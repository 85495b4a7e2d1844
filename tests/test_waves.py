"""Waveform measurements on signals with known answers."""

import math
import unittest

import numpy

from benches import waves

NS = 1e-9
LIMIT = 1e-6


class Settling(unittest.TestCase):
    short = numpy.linspace(0, 40 * NS, 4001)
    long = numpy.linspace(0, 400 * NS, 40001)

    def final(self, values):
        return waves.final_value(self.long, values, 300 * NS, 400 * NS, LIMIT)

    def test_exponential(self):
        def step(time, start, final):
            return final + (start - final) * numpy.exp(-time / (4 * NS))

        for start, final in ((0.0, 0.5), (0.5, -0.27)):
            with self.subTest(start=start, final=final):
                found = self.final(step(self.long, start, final))
                self.assertAlmostEqual(found, final, places=9)
                error = waves.settling_error(self.short, step(self.short, start, final), 32 * NS, 38 * NS, found)
                expected = abs(start - final) * math.exp(-8)
                self.assertAlmostEqual(error, expected, delta=expected * 0.01)

    def test_ringing(self):
        # A zero crossing falls exactly at 32 ns, so one reading there would see nothing.
        def ring(time):
            return 0.2 + 0.1 * numpy.exp(-time / (10 * NS)) * numpy.sin(2 * math.pi * (time - 32 * NS) / (8 * NS))

        found = self.final(ring(self.long))
        self.assertAlmostEqual(found, 0.2, places=9)
        self.assertLess(waves.settling_error(self.short, ring(self.short), 32 * NS, 32 * NS, found), 1e-9)
        error = waves.settling_error(self.short, ring(self.short), 32 * NS, 38 * NS, found)
        # peak of the first lobe, a little ahead of the quarter period because of the decay
        expected = 0.1 * math.exp(-3.4)
        self.assertAlmostEqual(error, expected, delta=expected * 0.02)

    def test_non_monotonic(self):
        # The tail crosses its final value at 35 ns, inside the window.
        def tail(time):
            return -0.3 + 0.794 * numpy.exp(-time / (4 * NS)) - 0.01 * numpy.exp(-time / (8 * NS))

        found = self.final(tail(self.long))
        self.assertAlmostEqual(found, -0.3, places=9)
        error = waves.settling_error(self.short, tail(self.short), 32 * NS, 38 * NS, found)
        expected = 0.794 * math.exp(-8) - 0.01 * math.exp(-4)
        self.assertGreater(expected, 5e-5)
        self.assertAlmostEqual(error, expected, delta=expected * 0.01)

    def test_hold_reading(self):
        values = 0.4 + 1e-3 * numpy.exp(-self.short / (5 * NS))
        error = waves.settling_error(self.short, values, 30 * NS, 30 * NS, 0.4)
        self.assertAlmostEqual(error, 1e-3 * math.exp(-6), delta=1e-3 * math.exp(-6) * 0.01)

    def test_not_settled(self):
        drifting = 0.1 + 1e-3 * self.long / (400 * NS)
        with self.assertRaises(waves.WaveError):
            self.final(drifting)
        ringing = 0.1 + 1e-4 * numpy.sin(2 * math.pi * self.long / (20 * NS))
        with self.assertRaises(waves.WaveError):
            self.final(ringing)

    def test_missing_input(self):
        values = numpy.full_like(self.long, 0.3)
        with self.assertRaises(waves.WaveError):
            waves.final_value(self.long[:1000], values[:1000], 300 * NS, 400 * NS, LIMIT)
        with self.assertRaises(waves.WaveError):
            waves.final_value([], [], 300 * NS, 400 * NS, LIMIT)
        with self.assertRaises(waves.WaveError):
            waves.final_value(self.long, None, 300 * NS, 400 * NS, LIMIT)
        broken = values.copy()
        broken[100] = numpy.nan
        with self.assertRaises(waves.WaveError):
            self.final(broken)
        with self.assertRaises(waves.WaveError):
            waves.settling_error(self.short, self.short * 0, 32 * NS, 38 * NS, float("nan"))
        with self.assertRaises(waves.WaveError):
            waves.settling_error(self.short, self.short * 0, 32 * NS, 45 * NS, 0.0)
        with self.assertRaises(waves.WaveError):
            waves.value_at(self.short[::-1], self.short, 10 * NS)


class Worst(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(waves.worst({"amplify": 0.31e-3, "hold": 0.52e-3}), ("hold", 0.52e-3))
        self.assertEqual(waves.worst({"hold": 0.52e-3, "amplify": 0.31e-3}), ("hold", 0.52e-3))
        self.assertEqual(waves.worst({"amplify": 0.52e-3, "hold": 0.31e-3}), ("amplify", 0.52e-3))

    def test_bad_input(self):
        with self.assertRaises(waves.WaveError):
            waves.worst({})
        with self.assertRaises(waves.WaveError):
            waves.worst({"amplify": float("nan"), "hold": 0.1})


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
