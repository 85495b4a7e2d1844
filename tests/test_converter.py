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
