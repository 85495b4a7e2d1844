"""Threshold search and decision reading of the first-decision bench on known cases."""

import tempfile
import unittest

import numpy

from benches import converter, decision, settle

NS = 1e-9
VDD = 1.8
EDGES = settle.timing(decision.SLOTS, {"fclk": 12e6})
END = EDGES[decision.DECIDING][1]


class Counting:
    """A comparator that turns high above `threshold`, counting the runs asked of it."""

    def __init__(self, threshold, rising=True):
        self.threshold, self.rising, self.levels = threshold, rising, []

    def __call__(self, level):
        self.levels.append(level)
        return (level > self.threshold) == self.rising


class Bisection(unittest.TestCase):
    def search(self, comparator, nominal):
        return decision.bisect(comparator, nominal - decision.SPAN, nominal + decision.SPAN, decision.STEPS)

    def test_known_thresholds(self):
        for threshold in (0.2307, 0.1612, -0.2165, -0.2591):
            with self.subTest(threshold=threshold):
                comparator = Counting(threshold)
                found = self.search(comparator, 0.2 if threshold > 0 else -0.2)
                self.assertLessEqual(abs(found - threshold), 0.5e-3)
                self.assertEqual(len(comparator.levels), decision.STEPS)

    def test_threshold_near_an_end_checks_that_end(self):
        comparator = Counting(0.2635)
        found = self.search(comparator, 0.2)
        self.assertLessEqual(abs(found - 0.2635), 0.5e-3)
        self.assertEqual(comparator.levels[-1], 0.264)

    def test_threshold_outside_the_search_fails(self):
        for threshold in (0.27, 0.13, 0.5):
            with self.subTest(threshold=threshold), self.assertRaises(decision.SearchError):
                self.search(Counting(threshold), 0.2)

    def test_swapped_decision_fails(self):
        with self.assertRaises(decision.SearchError):
            self.search(Counting(0.23, rising=False), 0.2)

    def test_empty_interval_fails(self):
        with self.assertRaises(decision.SearchError):
            decision.bisect(Counting(0.2), 0.3, 0.1, 7)


class Error(unittest.TestCase):
    def test_worst_of_either_comparator(self):
        name, error = decision.threshold_error({"plus": 0.23, "minus": -0.21})
        self.assertEqual(name, "plus")
        self.assertAlmostEqual(error, 0.03)
        name, error = decision.threshold_error({"plus": 0.21, "minus": -0.23})
        self.assertEqual(name, "minus")
        self.assertAlmostEqual(error, 0.03)

    def test_sign_counts(self):
        # a minus comparator at +200 mV is 400 mV off, not on target
        self.assertAlmostEqual(decision.threshold_error({"plus": 0.2, "minus": 0.2})[1], 0.4)
        self.assertAlmostEqual(decision.threshold_error({"plus": 0.19, "minus": -0.2}, nominal=0.19)[1], 0.01)

    def test_missing_or_garbled_thresholds_fail(self):
        with self.assertRaises(decision.SearchError):
            decision.threshold_error({"plus": 0.2})
        with self.assertRaises(ValueError):
            decision.threshold_error({"plus": float("nan"), "minus": -0.2})


def record(plus, minus, latch_at=END + 0.2 * NS, residue=0.2):
    """Probes of a run whose comparators decide 1 ns after LATCH rises."""
    time = numpy.linspace(END - 5 * NS, END + decision.DECIDE_AFTER, 2001)
    latch = numpy.where(time > latch_at, VDD, 0.0)
    after = time > latch_at + NS
    found = {"time": time, "latch": latch, "outp": 0.8 + residue / 2 + 0 * time, "outn": 0.8 - residue / 2 + 0 * time,
             "tp": 0.9 + 0 * time, "tn": 0.7 + 0 * time}
    for name, high in (("qp", plus), ("qn", minus)):
        found[name] = numpy.where(after & high, VDD, 0.0) if high else 0 * time
        found[name + "b"] = numpy.where(after & high, 0.0, VDD)
    return found


def table(values):
    columns = []
    for node in decision.PROBES:
        columns += [values["time"], values[node]]
    return numpy.column_stack(columns)


class Reading(unittest.TestCase):
    def read(self, values):
        with tempfile.NamedTemporaryFile("w", suffix=".txt") as handle:
            numpy.savetxt(handle, table(values))
            handle.flush()
            return decision.read_decisions(handle.name, EDGES, VDD, "test")

    def test_decisions_both_ways(self):
        for plus, minus in ((True, True), (False, True), (False, False)):
            with self.subTest(plus=plus, minus=minus):
                decided, residue, taps = self.read(record(plus, minus, residue=0.1234))
                self.assertEqual(decided, {"plus": plus, "minus": minus})
                self.assertAlmostEqual(residue, 0.1234)
                self.assertAlmostEqual(taps, 0.2)

    def test_undecided_fails(self):
        values = record(True, True)
        values["qpb"] = values["qp"] = 0.9 + 0 * values["time"]
        with self.assertRaises(converter.SimulationError):
            self.read(values)

    def test_latch_missing_or_late_fails(self):
        for latch_at in (END - 20 * NS, END + 4 * NS):
            with self.subTest(latch_at=latch_at), self.assertRaises(converter.SimulationError):
                self.read(record(True, True, latch_at=latch_at))

    def test_garbled_table_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".txt") as handle:
            handle.write("0 0.8 0 0.8\n1e-9 0.8 1e-9 nan-ish\n")
            handle.flush()
            with self.assertRaises(converter.SimulationError):
                decision.read_decisions(handle.name, EDGES, VDD, "test")
        with self.assertRaises(converter.SimulationError):
            decision.read_decisions("/nonexistent/probes.txt", EDGES, VDD, "test")

    def test_missing_column_fails(self):
        values = record(True, True)
        with tempfile.NamedTemporaryFile("w", suffix=".txt") as handle:
            numpy.savetxt(handle, table(values)[:, :-2])
            handle.flush()
            with self.assertRaises(converter.SimulationError):
                decision.read_decisions(handle.name, EDGES, VDD, "test")


if __name__ == "__main__":
    unittest.main()
