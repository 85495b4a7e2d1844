"""Reading the OTA operating point from printed values with known answers."""

import math
import unittest

from benches import ota_op

CHOSEN = [("xm1", "sky130_fd_pr__pfet_01v8_lvt"), ("xm5n", "sky130_fd_pr__nfet_01v8")]


def printed(level, outp, outn, gain, devices):
    lines = [f"level {level}", f"v(outp) = {outp:.6e}", f"v(outn) = {outn:.6e}"]
    for (name, model), (vds, vdsat) in zip(CHOSEN, devices):
        lines += [f"@m.xota.{name}.m{model}[vds] = {vds:.6e}", f"@m.xota.{name}.m{model}[vdsat] = {vdsat:.6e}"]
    return "\n".join(lines + [f"gain = {gain:.6e}", ""])


class Reading(unittest.TestCase):
    def log(self):
        return "\n".join([printed("centre", 0.8, 0.8, 3000, [(-0.30, -0.12), (0.25, 0.11)]),
                          printed("high", 1.2, 0.4, 1000, [(-0.30, -0.12), (0.16, 0.11)]),
                          printed("low", 0.4, 1.2, 2000, [(-0.20, -0.12), (0.45, 0.11)])])

    def test_margins_and_gain(self):
        parts = ota_op.sections(self.log())
        high = ota_op.margins(parts["high"], CHOSEN)
        self.assertAlmostEqual(high["xm1"], 0.18, places=9)
        self.assertAlmostEqual(high["xm5n"], 0.05, places=9)
        self.assertEqual(ota_op.closest(high), ("xm5n", high["xm5n"]))
        self.assertEqual(ota_op.closest(ota_op.margins(parts["low"], CHOSEN))[0], "xm1")
        self.assertAlmostEqual(ota_op.gain_db(parts["high"]), 60.0, places=6)
        self.assertAlmostEqual(ota_op.gain_db(parts["low"]), 20 * math.log10(2000), places=6)

    def test_closest_both_orders(self):
        self.assertEqual(ota_op.closest({"xm1": 0.071, "xm9p": 0.040}), ("xm9p", 0.040))
        self.assertEqual(ota_op.closest({"xm9p": 0.040, "xm1": 0.071}), ("xm9p", 0.040))
        self.assertEqual(ota_op.closest({"xm1": -0.010, "xm9p": 0.040}), ("xm1", -0.010))

    def test_missing_or_garbled(self):
        with self.assertRaises(ota_op.OperatingPointError):
            ota_op.sections(printed("centre", 0.8, 0.8, 3000, [(-0.3, -0.1), (0.2, 0.1)]))
        part = printed("high", 1.2, 0.4, 1000, [(-0.3, -0.1), (0.2, 0.1)])
        with self.assertRaises(ota_op.OperatingPointError):
            ota_op.margins(part.replace("[vdsat]", "[vth]"), CHOSEN)
        with self.assertRaises(ota_op.OperatingPointError):
            ota_op.gain_db(part.replace("gain = 1.000000e+03", "gain = nan"))
        with self.assertRaises(ota_op.OperatingPointError):
            ota_op.gain_db(part.replace("gain = 1.000000e+03", "gain = 0"))
        with self.assertRaises(ota_op.OperatingPointError):
            ota_op.margins(part.replace("2.000000e-01", "abc"), CHOSEN)


if __name__ == "__main__":
    unittest.main()
