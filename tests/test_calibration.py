"""Calibration solver on synthetic records with known answers."""

import unittest

import numpy

from model import calibration, raw
from model.stage import Stage

# Dithered records average out the back end's last-residue quantisation, so the solver's own error shows.
CONVERSIONS = 4096
DITHER = 0.3e-3


def records(stage, level, seed, conversions=CONVERSIONS):
    rng = numpy.random.default_rng(seed)
    return {forced: [raw.encode(stage.convert(level, forced, rng)) for _ in range(conversions)]
            for forced in calibration.FORCED}


def nominal(gain, asymmetry):
    middle = (gain - 1) * calibration.FULL_SCALE
    return Stage(gain=gain, step_up=middle + asymmetry / 2, step_down=middle - asymmetry / 2, noise=DITHER)


class RawWords(unittest.TestCase):
    def test_round_trip(self):
        decisions = [1, 0, -1, -1, 1, 0, 0, 1, -1, 1]
        word = raw.encode(decisions)
        self.assertEqual(word >> 18, 0b11)
        self.assertEqual(word & 0b11, 0b11)
        self.assertEqual(word >> 14 & 0b11, 0b00)
        self.assertEqual(raw.decode(word), decisions)

    def test_garbled(self):
        for word in (0b10 << 18, 1 << 20, -1, 3.0, "3ffff", None, True):
            with self.subTest(word=word), self.assertRaises(raw.RawError):
                raw.decode(word)
        with self.assertRaises(raw.RawError):
            raw.encode([1] * 9)


class KnownAnswers(unittest.TestCase):
    """Radix within 1e-4 and D-/D+ within 1e-4 at g = 1.95 and 1.97, input offsets of +10 mV and -10 mV."""

    def check(self, gain, offset):
        stage = nominal(gain, asymmetry=1e-3)
        found = calibration.solve(records(stage, offset, seed=round(gain * 100) + (offset > 0)))
        self.assertAlmostEqual(found.gain, gain, delta=1e-4)
        self.assertAlmostEqual(found.step_down / found.step_up, stage.step_down / stage.step_up, delta=1e-4)
        self.assertAlmostEqual(found.offset, offset, delta=0.5e-3)
        self.assertGreater(found.step_up, found.step_down)

    def test_195_plus(self):
        self.check(1.95, +0.01)

    def test_195_minus(self):
        self.check(1.95, -0.01)

    def test_197_plus(self):
        self.check(1.97, +0.01)

    def test_197_minus(self):
        self.check(1.97, -0.01)

    # Listed miss: at g = 2.00 the back end follows residues only up to D/(g - 1) = D, and a forced record
    # sits at D -+ g * 10 mV, so one of the groups leaves the range whenever D+ and D- differ.
    @unittest.expectedFailure
    def test_200_plus(self):
        self.check(2.00, +0.01)

    @unittest.expectedFailure
    def test_200_minus(self):
        self.check(2.00, -0.01)

    def test_saturated_words_reach_the_end_codes(self):
        # Unequal steps either way round; a mean-step scale gave codes 4 and 1020 here
        for asymmetry in (+0.01, -0.01):
            with self.subTest(asymmetry=asymmetry):
                found = calibration.solve(records(nominal(1.95, asymmetry), 0.002, seed=7))
                self.assertEqual(found.code(raw.encode([1] * 10)), 1023)
                self.assertEqual(found.code(raw.encode([-1] * 10)), 0)
                self.assertAlmostEqual(min(found.step_up, found.step_down), 0.95 * calibration.FULL_SCALE, delta=1e-3)

    def test_swapped_steps(self):
        stage = nominal(1.95, asymmetry=-4e-3)
        found = calibration.solve(records(stage, 0.002, seed=5))
        self.assertLess(found.step_up, found.step_down)
        self.assertAlmostEqual(found.step_up - found.step_down, -4e-3, delta=0.2e-3)


class RangeMargin(unittest.TestCase):
    """A 5 mV OTA offset enters twice per cycle; the forced record must stay inside the back end's range."""

    def test_radix_196_flagged(self):
        stage = Stage(gain=1.96, step_up=0.768, step_down=0.768, offset=5e-3)
        with self.assertRaisesRegex(calibration.CalibrationError, "group -1: d2 to d10 are all \\+1"):
            calibration.solve(records(stage, 0.0, seed=11, conversions=1))

    def test_radix_195_solved(self):
        stage = Stage(gain=1.95, step_up=0.76, step_down=0.76, offset=5e-3, noise=DITHER)
        found = calibration.solve(records(stage, 0.0, seed=12))
        self.assertAlmostEqual(found.gain, 1.95, delta=1e-4)


class BadRecords(unittest.TestCase):
    def setUp(self):
        self.good = records(nominal(1.95, 0.0), 0.0, seed=3, conversions=2)

    def test_missing_group(self):
        del self.good[0]
        with self.assertRaisesRegex(calibration.CalibrationError, "groups"):
            calibration.solve(self.good)

    def test_empty_group(self):
        self.good[-1] = []
        with self.assertRaisesRegex(calibration.CalibrationError, "no conversion"):
            calibration.solve(self.good)

    def test_garbled_word(self):
        self.good[1][0] |= 0b10 << 10
        with self.assertRaisesRegex(calibration.CalibrationError, "QP=1, QN=0"):
            calibration.solve(self.good)

    def test_wrong_forced_decision(self):
        self.good[1][1] = self.good[-1][0]
        with self.assertRaisesRegex(calibration.CalibrationError, "d1 = -1"):
            calibration.solve(self.good)

    def test_not_a_mapping(self):
        with self.assertRaises(calibration.CalibrationError):
            calibration.solve([self.good[1], self.good[0], self.good[-1]])


class Codes(unittest.TestCase):
    ideal = calibration.Calibration(gain=2.0, step_up=0.8, step_down=0.8)

    def test_ends_clip(self):
        self.assertEqual(self.ideal.code(raw.encode([1] * 10)), 1023)
        self.assertEqual(self.ideal.code(raw.encode([-1] * 10)), 0)
        # With g < 2 the ten weights sum to less than full scale; the ends must still reach 0 and 1023.
        short = calibration.Calibration(gain=1.9479, step_up=0.7583, step_down=0.7583)
        self.assertEqual(short.code(raw.encode([1] * 10)), 1023)
        self.assertEqual(short.code(raw.encode([-1] * 10)), 0)

    def test_known_word(self):
        # d1 = +1 and d2 = -1: 0.4 V - 0.2 V = 0.2 V, which is 128 codes above 511.5
        word = raw.encode([1, -1] + [0] * 8)
        self.assertEqual(self.ideal.code(word), 640)
        self.assertEqual(self.ideal.code(raw.encode([0, 0, 1] + [0] * 7)), 576)
        self.assertEqual(self.ideal.code(raw.encode([0, 0, -1] + [0] * 7)), 448)

    def test_signed_steps(self):
        lopsided = calibration.Calibration(gain=2.0, step_up=0.8, step_down=0.4)
        self.assertEqual(lopsided.code(raw.encode([1] + [0] * 9)), 768)
        self.assertEqual(lopsided.code(raw.encode([-1] + [0] * 9)), 384)

    def test_stage_round_trip(self):
        stage = Stage(gain=1.95, step_up=0.765, step_down=0.755)
        truth = calibration.Calibration(1.95, 0.765, 0.755)
        for level in numpy.linspace(-0.79, 0.79, 41):
            code = truth.code(raw.encode(stage.convert(level)))
            self.assertLessEqual(abs(code - (511.5 + level / calibration.LSB)), 1.2, msg=f"{level:.3f} V")


if __name__ == "__main__":
    unittest.main()
