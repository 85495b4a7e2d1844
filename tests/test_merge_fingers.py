"""Finger merging of an extraction on small netlists with known answers."""

import pathlib
import tempfile
import unittest

from tools import merge_fingers

NFET = "sky130_fd_pr__nfet_01v8"
PAIR = [f"X1 d g s 0 {NFET} ad=0.29 pd=2.58 as=0.58 ps=4.58 w=1 l=0.15",
        f"X2 s g d 0 {NFET} ad=0.58 pd=4.58 as=0.29 ps=2.58 w=1 l=0.15",
        f"X3 d g s 0 {NFET} ad=0.29 pd=2.58 as=0.145 ps=1.58 w=1 l=0.15"]


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def values(words):
    return {key: float(value) for key, _, value in (word.partition("=") for word in words if "=" in word)}


class Merge(unittest.TestCase):
    def wrap(self, *lines):
        return "\n".join([".subckt cell d g s", *lines, "C1 d s 1f", ".ends cell"])

    def test_three_fingers_become_one_with_the_diffusion_totals(self):
        found = devices(merge_fingers.merge(self.wrap(*PAIR)))
        self.assertEqual(len(found), 1)
        words = found[0]
        self.assertEqual(words[1:6], ["d", "g", "s", "0", NFET])
        got = values(words)
        # the whole width with nf fingers, as the schematic writes it, so that the kit's mismatch sees the whole area
        self.assertEqual((got["nf"], got["w"], got["l"]), (3, 3, 0.15))
        self.assertNotIn("m", got)
        # drain net d: 0.29 + 0.29 (as drain) + 0.29 (X2's source); source net s: 0.58 + 0.58 + 0.145
        self.assertAlmostEqual(got["ad"], 0.29 + 0.29 + 0.29)
        self.assertAlmostEqual(got["as"], 0.58 + 0.58 + 0.145)
        self.assertAlmostEqual(got["pd"], 2.58 * 3)
        self.assertAlmostEqual(got["ps"], 4.58 + 4.58 + 1.58)

    def test_order_of_the_fingers_does_not_matter(self):
        forward = merge_fingers.merge(self.wrap(*PAIR))
        backward = merge_fingers.merge(self.wrap(*reversed(PAIR)))
        self.assertEqual(values(devices(forward)[0]), values(devices(backward)[0]))

    def test_devices_that_differ_stay_apart(self):
        lines = [PAIR[0], PAIR[0].replace("X1 d g s", "X4 d h s"), PAIR[0].replace("X1", "X5").replace("l=0.15", "l=0.3"),
                 PAIR[0].replace("X1", "X6").replace(" 0 " + NFET, " b " + NFET)]
        found = devices(merge_fingers.merge(self.wrap(*lines)))
        self.assertEqual(len(found), 4)
        self.assertTrue(all(values(words)["nf"] == 1 for words in found))

    def test_mim_units_merge_with_their_plates_in_order(self):
        unit = "sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35"
        found = devices(merge_fingers.merge(self.wrap(f"X1 t b {unit}", f"X2 t b {unit}", f"X3 b t {unit}")))
        self.assertEqual(sorted((words[1], words[2], values(words)["m"], values(words)["mult"]) for words in found),
                         [("b", "t", 1, 1), ("t", "b", 2, 2)])

    def test_other_lines_pass_unchanged(self):
        text = merge_fingers.merge(self.wrap(*PAIR, "Rtie0 d s 1m"))
        self.assertIn("C1 d s 1f", text)
        self.assertIn("Rtie0 d s 1m", text)

    def test_garbled_lines_fail(self):
        for line in (f"X1 d g s {NFET} ad=0.29 pd=2.58 as=0.58 ps=4.58 w=1 l=0.15",      # a node missing
                     f"X1 d g s 0 {NFET} ad=0.29 pd=2.58 as=0.58 ps=4.58 w=one l=0.15",  # no number
                     f"X1 d g s 0 {NFET} ad=0.29 pd=2.58 as=0.58 w=1 l=0.15",            # no ps
                     f"X1 d g s 0 {NFET} ad=0.29 pd=2.58 as=0.58 ps=4.58 w=1 l=0.15 m=2",
                     f"X1 d g s 0 {NFET} ad=0.29 pd=2.58 as=0.58 ps=4.58 w=2 l=0.15 nf=2"):
            with self.subTest(line=line), self.assertRaises(merge_fingers.NetlistError):
                merge_fingers.merge(self.wrap(line))
        with self.assertRaises(merge_fingers.NetlistError):
            merge_fingers.merge(".subckt cell a b\n" + PAIR[0])

    def test_missing_or_foreign_input_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            with self.assertRaises(OSError):
                merge_fingers.main(folder / "none.spice", folder / "out.spice")
            (folder / "hand.spice").write_text(self.wrap(*PAIR))
            with self.assertRaises(merge_fingers.NetlistError):
                merge_fingers.main(folder / "hand.spice", folder / "out.spice")
            (folder / "cell.spice").write_text("* cell, extracted by Magic\n" + self.wrap(*PAIR))
            merge_fingers.main(folder / "cell.spice", folder / "out.spice")
            self.assertEqual(len(devices((folder / "out.spice").read_text())), 1)


if __name__ == "__main__":
    unittest.main()
