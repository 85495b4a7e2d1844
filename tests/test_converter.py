"""Reading raw words out of a converter run."""

import pathlib
import tempfile
import unittest

import numpy

from benches import converter

VDDD = 1.8


def table(path, words, valid_times, period=1e-6 / 12):
    """A wrdata table: VALID high for one clock at each time, RAW holding the word from then on."""
    times = numpy.arange(0, valid_times[-1] + 2 * period, 1e-9)
    columns = [times, numpy.zeros_like(times)]
    valid = numpy.zeros_like(times)
    bits = numpy.zeros((20, len(times)))
    for word, start in zip(words, valid_times):
        valid[(times >= start) & (times < start + period)] = VDDD
        for bit in range(20):
            bits[19 - bit, times >= start] = VDDD * (word >> bit & 1)
    columns = [times, valid]
    for row in bits:
        columns += [times, row]
    numpy.savetxt(path, numpy.column_stack(columns))


class WordsAt(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name) / "words.txt"

    def tearDown(self):
        self.folder.cleanup()

    def test_known_words(self):
        words = [0x3FFFF, 0x55555, 0x00001]
        starts = [1e-6, 2e-6, 3e-6]
        table(self.path, words, starts)
        found = converter.words_at(self.path, [start + 40e-9 for start in starts], VDDD, "test")
        self.assertEqual(found, words)

    def test_valid_low(self):
        table(self.path, [0x12345], [1e-6])
        with self.assertRaisesRegex(converter.SimulationError, "VALID is not high"):
            converter.words_at(self.path, [0.5e-6], VDDD, "test")
        with self.assertRaisesRegex(converter.SimulationError, "VALID is not high"):
            converter.words_at(self.path, [5e-6], VDDD, "test")

    def test_garbled(self):
        self.path.write_text("0 1.8 0 1.8\nnot numbers\n")
        with self.assertRaises(converter.SimulationError):
            converter.words_at(self.path, [0.0], VDDD, "test")
        self.path.write_text("0 1.8\n1e-9 1.8\n")
        with self.assertRaisesRegex(converter.SimulationError, "columns"):
            converter.words_at(self.path, [0.0], VDDD, "test")
        with self.assertRaises(converter.SimulationError):
            converter.words_at(pathlib.Path(self.folder.name) / "absent.txt", [0.0], VDDD, "test")


class ValidRises(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name) / "words.txt"

    def tearDown(self):
        self.folder.cleanup()

    def test_known_rises(self):
        starts = [1.5e-6, 2.25e-6]
        table(self.path, [0x1, 0x2], starts)
        found = converter.valid_rises(self.path, VDDD, "test")
        self.assertEqual(len(found), 2)
        for time, start in zip(found, starts):
            self.assertAlmostEqual(time, start, delta=1e-9)

    def test_falling_edges_ignored(self):
        times = numpy.array([0, 1e-9, 2e-9, 3e-9])
        numpy.savetxt(self.path, numpy.column_stack([times, [VDDD, VDDD, 0, 0]]))
        self.assertEqual(converter.valid_rises(self.path, VDDD, "test"), [])

    def test_garbled(self):
        self.path.write_text("0 1.8\nnot numbers\n")
        with self.assertRaises(converter.SimulationError):
            converter.valid_rises(self.path, VDDD, "test")
        with self.assertRaises(converter.SimulationError):
            converter.valid_rises(pathlib.Path(self.folder.name) / "absent.txt", VDDD, "test")


class Wake(unittest.TestCase):
    values = {"fclk": 12e6, "vddd": 1.8}

    def test_release_schedule(self):
        # The first conversion wakes from the start, the second follows it, the third wakes again.
        plan = converter.schedule([converter.Conversion(wake=True), converter.Conversion(), converter.Conversion(wake=True)])
        first = converter.FIRST_RELEASE + converter.RELEASE_TO_CLOCK0
        self.assertEqual(plan[0], (first, converter.FIRST_RELEASE))
        self.assertEqual(plan[1], (first + 12, None))
        release = first + 24 + 1 + converter.PD_CLOCKS
        self.assertEqual(plan[2], (release + converter.RELEASE_TO_CLOCK0, release))

    def test_power_down_line(self):
        conversions = [converter.Conversion(wake=True), converter.Conversion(wake=True)]
        points = numpy.array(converter.power_down_steps(conversions, self.values).split(), dtype=float).reshape(-1, 2)
        level = points[:, 1] - 0.9
        falls = [points[i, 0] - level[i] * (points[i + 1, 0] - points[i, 0]) / (level[i + 1] - level[i])
                 for i in range(len(points) - 1) if level[i] > 0 > level[i + 1]]
        plan = converter.schedule(conversions)
        expected = [converter.edge(release, self.values) + converter.RELEASE_DELAY for _, release in plan]
        numpy.testing.assert_allclose(falls, expected, atol=1e-12)
        self.assertEqual(points[0, 1], 1.8)
        # high again from just after the first word until the second release
        first_word = converter.edge(plan[0][0] + converter.CLOCKS, self.values)
        self.assertLess(numpy.interp(first_word + 0.5 / 12e6, points[:, 0], points[:, 1]), 0.9)
        self.assertGreater(numpy.interp(expected[1] - 10e-9, points[:, 0], points[:, 1]), 0.9)

    def test_no_wake_keeps_pd_low(self):
        steps = converter.power_down_steps([converter.Conversion(), converter.Conversion()], self.values)
        self.assertTrue(all(float(value) == 0 for value in steps.split()[1::2]))

    def test_first_valid_delays(self):
        from benches import wake
        run = converter.Run("waking", [converter.Conversion(wake=True), converter.Conversion(wake=True)])
        releases = [converter.edge(release, self.values) + converter.RELEASE_DELAY for _, release in converter.schedule(run.conversions)]
        # a late first word after the first release, an early one after the second; both orders of the worst
        record = converter.Record([0, 0], {}, [releases[0] + 1.9e-6, releases[1] + 1.2e-6])
        delays = wake.first_valid_delays(record, run, self.values)
        numpy.testing.assert_allclose(delays, [1.9e-6, 1.2e-6])
        record = converter.Record([0, 0], {}, [releases[0] + 1.2e-6, releases[1] + 1.9e-6])
        self.assertAlmostEqual(max(wake.first_valid_delays(record, run, self.values)), 1.9e-6)
        with self.assertRaises(converter.SimulationError):
            wake.first_valid_delays(converter.Record([0], {}, [releases[0] + 1e-6]), run, self.values)


class Schedule(unittest.TestCase):
    values = {"fclk": 12e6}

    def test_edges(self):
        period = 1 / 12e6
        self.assertAlmostEqual(converter.edge(0, self.values), 20e-9)
        # Conversion 0 samples at the end of its clock 0 (edge 12) and shows its word from edge 23.
        self.assertAlmostEqual(converter.sample_time(0, self.values), 20e-9 + 12 * period)
        self.assertAlmostEqual(converter.read_time(0, self.values), 20e-9 + 23.5 * period)
        self.assertAlmostEqual(converter.read_time(2, self.values) - converter.read_time(1, self.values), 1e-6)

    def test_fixture_first_edge(self):
        # The fixture's pulse starts half an edge early, so its rising edge is centred on FIRST_EDGE.
        text = converter.FIXTURE.read_text()
        self.assertIn(f"pulse(0 {{vdd}} {(converter.FIRST_EDGE - converter.EDGE / 2) * 1e9:g}n 1n 1n", text)


if __name__ == "__main__":
    unittest.main()
