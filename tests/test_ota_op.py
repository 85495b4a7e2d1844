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


class Devices(unittest.TestCase):
    SCHEMATIC = """.subckt imacyc_ota VDDA VSS INP INN OUTP OUTN CMC VCM PD IP1 IP2 IN1 IN2
XM1 FN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=0.5 W=480 nf=48
XMB3 YN IP2 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=2.6 nf=1
XMB10 YP VCP VDDA VDDA sky130_fd_pr__pfet_01v8 L=1 W=4.4 nf=2
XMD3 IP1 PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XMD7 VBP PDB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1
XM5N OUTN GN FN VSS sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=4
.ends
"""
    # the same devices as an extraction names them: numbered, drain and source in either order, with a dummy
    EXTRACTED = """.subckt imacyc_ota VDDA VSS INP INN OUTP OUTN CMC VCM PD IP1 IP2 IN1 IN2
X0 tail INP fn tail sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X1 VSS IP2 yn VSS sky130_fd_pr__nfet_01v8 w=2.6 l=4
X2 VDDA vcp yp VDDA sky130_fd_pr__pfet_01v8 w=2.2 l=1
X3 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
X4 VSS PD IP1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X5 fn gn OUTN VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5
X6 gp VSS sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
.ends
"""

    def test_schematic_names(self):
        chosen = ota_op.devices(self.SCHEMATIC)
        self.assertEqual([name for name, _ in chosen], ["xm1", "xm5n"])
        self.assertEqual(chosen[0][1], "sky130_fd_pr__pfet_01v8_lvt")

    def test_extracted_nets(self):
        self.assertEqual([name for name, _ in ota_op.devices(self.EXTRACTED)], ["x0", "x5"])

    def test_missing(self):
        with self.assertRaises(ota_op.OperatingPointError):
            ota_op.devices(".subckt imacyc_comp A B\n.ends\n")
        with self.assertRaises(ota_op.OperatingPointError):
            ota_op.devices(".subckt imacyc_ota A B\nX1 VDDA PD VBP VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15\n.ends\n")


if __name__ == "__main__":
    unittest.main()
