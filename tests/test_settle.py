"""Settle bench programs, step selection and hold shifts on known cases."""

import pathlib
import tempfile
import unittest

import numpy

from benches import converter, settle, waves

NS = 1e-9
VALUES = {"fclk": 12e6}
HALF = 0.5 / 12e6


def program(name, level, *slots):
    return settle.Program(name, level, tuple(slots))


def chain(level, *decisions, forced=False):
    """Sample, flip and amplify with the given decisions, a hold after each."""
    slots = [settle.Slot("reset", 1), settle.Slot("sample", 2), settle.Slot("float", 1), settle.Slot("flip", 2), settle.Slot("flip", 1)]
    for decision in decisions:
        slots += [settle.Slot("amplify", 2, decision, forced), settle.Slot("hold", 1)]
    return program("chain", level, *slots)


class Programs(unittest.TestCase):
    def test_bench_programs_hold_over_the_spread(self):
        plans = settle.programs(0.8)
        for plan in plans:
            settle.check_program(plan)
        kinds = {(slot.kind, slot.decision) for plan in plans for slot in plan.slots if slot.kind in ("flip", "amplify") and slot.phase == 2}
        self.assertTrue({("amplify", 1), ("amplify", 0), ("amplify", -1), ("flip", None)} <= kinds)
        self.assertIn(0.8, [plan.level for plan in plans])
        for plan in plans:
            for index, slot in enumerate(plan.slots):
                self.assertEqual(slot.phase, 2 - index % 2 if plan.slots[0].phase == 2 else 1 + index % 2)

    def test_residues(self):
        found = settle.ideal_residues(chain(0.3, 1, -1), 1.95, 0.76)
        self.assertEqual(found[:3], [0.0, 0.0, 0.0])
        self.assertAlmostEqual(found[3], 0.3)
        self.assertAlmostEqual(found[5], 1.95 * 0.3 - 0.76)
        self.assertAlmostEqual(found[7], 1.95 * (1.95 * 0.3 - 0.76) + 0.76)
        self.assertAlmostEqual(found[8], found[7])

    def test_short_and_resample(self):
        # A short samples VCM; a float and flip after a hold turn the held residue around.
        slots = [settle.Slot("short", 2), settle.Slot("float", 1), settle.Slot("flip", 2), settle.Slot("flip", 1),
                 settle.Slot("amplify", 2, 1, True), settle.Slot("hold", 1), settle.Slot("float", 2), settle.Slot("float", 1),
                 settle.Slot("flip", 2)]
        found = settle.ideal_residues(program("short", 0.5, *slots), 1.95, 0.76)
        self.assertEqual(found[2], 0.0)
        self.assertAlmostEqual(found[4], -0.76)
        self.assertEqual(found[7], 0.0)
        self.assertAlmostEqual(found[8], -0.76)

    def test_window_margin(self):
        self.assertAlmostEqual(settle.window_margin(1, 0.2), 0.06)
        self.assertAlmostEqual(settle.window_margin(-1, -0.2), 0.06)
        self.assertAlmostEqual(settle.window_margin(-1, 0.2), -0.34)
        self.assertAlmostEqual(settle.window_margin(0, -0.25), 0.01)
        self.assertAlmostEqual(settle.window_margin(0, 0.1), 0.16)

    def test_decision_near_its_edge_fails(self):
        # 0.245 V is inside the d = 0 window but only 15 mV from its edge
        with self.assertRaises(ValueError):
            settle.check_program(chain(0.245, 0))
        settle.check_program(chain(0.235, 0))
        # d = +1 on 0.15 V: a comparator within budget may take it, with 10 mV to spare
        with self.assertRaises(ValueError):
            settle.check_program(chain(0.15, 1))
        settle.check_program(chain(0.15, 1, forced=True))

    def test_chain_that_drifts_fails(self):
        # Four d = -1 amplifications from -D end near -0.22 V at g = 1.95, where d = 0 is taken, but g^4 moves that
        # end by about 0.1 V over the radix spread.
        settle.check_program(chain(-0.76, -1, -1, -1))
        with self.assertRaises(ValueError):
            settle.check_program(chain(-0.76, -1, -1, -1, -1, 0))

    def test_out_of_range_fails(self):
        with self.assertRaises(ValueError):
            settle.check_program(chain(0.8, 1))
        settle.check_program(chain(0.75, 1))

    def test_garbled_program_fails(self):
        with self.assertRaises(ValueError):
            settle.check_program(chain(0.2, 2))
        with self.assertRaises(ValueError):
            settle.check_program(program("bad", 0.2, settle.Slot("sampling", 2)))
        with self.assertRaises(ValueError):
            settle.window_margin(1, float("nan"))


class Selection(unittest.TestCase):
    steps = [("a", 4, ("amplify", 1), 0.61), ("b", 6, ("amplify", 1), 0.76), ("a", 5, ("hold", None), 2e-3),
             ("b", 7, ("hold", None), 5e-3), ("c", 3, ("flip", None), 0.8), ("c", 2, None, 9.0), ("a", 3, ("flip", None), 0.2)]

    def test_known_answer(self):
        found = settle.worst_steps(self.steps)
        self.assertEqual(found[("amplify", 1)], ("b", 6, 0.76))
        self.assertEqual(found[("hold", None)], ("b", 7, 5e-3))
        self.assertEqual(found[("flip", None)], ("c", 3, 0.8))
        self.assertEqual(len(found), 3)

    def test_both_orders(self):
        self.assertEqual(settle.worst_steps(self.steps), settle.worst_steps(self.steps[::-1]))

    def test_bad_input(self):
        with self.assertRaises(waves.WaveError):
            settle.worst_steps([])
        with self.assertRaises(waves.WaveError):
            settle.worst_steps([("a", 4, None, 0.5)])
        with self.assertRaises(waves.WaveError):
            settle.worst_steps(self.steps + [("d", 4, ("amplify", 1), float("nan"))])
        with self.assertRaises(waves.WaveError):
            settle.worst_steps(self.steps + [("d", 4, ("amplify", 1), -0.9)])

    def test_groups(self):
        self.assertEqual(settle.group(settle.Slot("amplify", 2, -1)), ("amplify", -1))
        self.assertEqual(settle.group(settle.Slot("flip", 2)), ("flip", None))
        self.assertEqual(settle.group(settle.Slot("hold", 1)), ("hold", None))
        self.assertIsNone(settle.group(settle.Slot("flip", 1)))
        self.assertIsNone(settle.group(settle.Slot("sample", 2)))


class Readings(unittest.TestCase):
    """A residue built half clock by half clock, each with an exponential move to its value."""
    plan = chain(0.3, 1)

    def record(self, values, tau=2 * NS):
        edges = settle.timing(self.plan.slots, VALUES)
        time, residue, level = [], [], 0.0
        for (start, end), value in zip(edges, values):
            inside = numpy.linspace(start, end, 2500, endpoint=False)
            time.append(inside)
            residue.append(value + (level - value) * numpy.exp(-(inside - start) / tau))
            level = value
        time.append([edges[-1][1]])
        residue.append([level])
        return edges, numpy.concatenate(time), numpy.concatenate(residue)

    def test_steps_and_shift(self):
        levels = [0.0, 0.0, 0.0, 0.3, 0.3, -0.175, -0.1748]
        edges, time, residue = self.record(levels)
        flip = settle.step_size(self.plan.slots[3], edges[3], time, residue)
        self.assertAlmostEqual(flip, 0.3, delta=1e-6)
        amplify = settle.step_size(self.plan.slots[5], edges[5], time, residue)
        self.assertAlmostEqual(amplify, 0.475, delta=1e-6)
        hold = settle.step_size(self.plan.slots[6], edges[6], time, residue)
        self.assertAlmostEqual(hold, 0.2e-3, delta=1e-6)
        shift = settle.held_shifts(self.plan, edges, time, residue)
        self.assertEqual(list(shift), ["chain: hold 6 after amplify d=+1"])
        self.assertAlmostEqual(shift["chain: hold 6 after amplify d=+1"], 0.2e-3, delta=1e-6)

    def test_shift_sign_and_size(self):
        for held in (-0.1745, -0.1755):
            with self.subTest(held=held):
                edges, time, residue = self.record([0.0, 0.0, 0.0, 0.3, 0.3, -0.175, held])
                found = settle.held_shifts(self.plan, edges, time, residue)["chain: hold 6 after amplify d=+1"]
                self.assertAlmostEqual(found, 0.5e-3, delta=1e-6)

    def test_unreadable_half_clock_fails(self):
        edges, time, residue = self.record([0.0] * 7)
        with self.assertRaises(settle.converter.SimulationError):
            settle.step_size(self.plan.slots[4], edges[4], time, residue)
        with self.assertRaises(waves.WaveError):
            settle.step_size(self.plan.slots[5], edges[5], time[:100], residue[:100])

    def test_timing(self):
        edges = settle.timing(self.plan.slots, VALUES, longer=5)
        self.assertAlmostEqual(edges[5][1] - edges[5][0], 10 * HALF)
        self.assertAlmostEqual(edges[6][0], 15 * HALF)
        self.assertAlmostEqual(settle.read_time(self.plan.slots[5], edges[5]), 15 * HALF - 2 * NS)


class Start(unittest.TestCase):
    def shift(self, text, vcm=0.8):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "common.txt"
            if text is not None:
                path.write_text(text)
            return settle.common_mode_shift(path, vcm)

    def test_known_answer(self):
        self.assertAlmostEqual(self.shift(" 0.000000e+00  7.825000e-01\n"), -0.0175)
        self.assertAlmostEqual(self.shift(" 0.000000e+00  8.120000e-01\n"), 0.012)
        self.assertAlmostEqual(self.shift(" 0.000000e+00  9.120000e-01\n", vcm=0.9), 0.012)

    def test_initial_conditions(self):
        self.assertEqual(settle.initial_conditions((0.6033, 0.7825)),
                         ".ic v(xmdac.cmc)=0.603300 v(outp)=0.782500 v(outn)=0.782500")

    def test_no_balance_fails(self):
        for text in (None, "", "0.0 garbled\n", "0.0\n", "0.0 nan\n", "0.0 0.62\n", "0.0 1.0\n"):
            with self.subTest(text=text), self.assertRaises(converter.SimulationError):
                self.shift(text)


class Drives(unittest.TestCase):
    def test_sampler_lines(self):
        plan = settle.programs(0.8)[0]
        edges = settle.timing(plan.slots, VALUES)
        index = [slot.kind for slot in plan.slots].index("sample")
        start, end = edges[index]
        gates = settle.waveform(plan.slots, edges, "s")
        self.assertEqual(gates[0], (0.0, 0))
        self.assertIn((start + settle.GAP + settle.RAMP, 1), gates)
        self.assertIn((end + settle.RAMP, 0), gates)
        # the top plates open on the early line, ahead of the input gates
        plates = settle.waveform(plan.slots, edges, "t12v")
        self.assertIn((end - settle.ADVANCE + settle.RAMP, 0), plates)
        self.assertEqual(settle.waveform(plan.slots, edges, "cals"), [(0.0, 0)])


if __name__ == "__main__":
    unittest.main()
