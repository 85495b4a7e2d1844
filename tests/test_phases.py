"""Switch turn-on, phase gaps and overlaps on waveforms with known answers."""

import unittest

import numpy

from benches import phases

NS = 1e-9


class Turning(unittest.TestCase):
    time = numpy.arange(0, 100, 0.01) * NS

    def ramp(self, start, stop, rising):
        """Overdrive of a switch whose gate ramps over 0.2 ns: -1 V off, +1 V on."""
        on = numpy.clip((self.time - start * NS) / (0.2 * NS), 0, 1) - numpy.clip((self.time - stop * NS) / (0.2 * NS), 0, 1)
        return 2 * on - 1 if rising else 1 - 2 * on

    def pulse(self, start, stop):
        return self.ramp(start, stop, True)

    def test_overdrive(self):
        # NMOS: gate 1.5 V, source 0.4 V, drain 1.2 V; the other way round, the drain is the lower terminal
        self.assertAlmostEqual(float(phases.overdrive(1.1, 0.8, 0.5)), 0.6)
        self.assertAlmostEqual(float(phases.overdrive(0.3, -0.8, 0.5)), 0.6)
        # PMOS passing 1.2 V with its gate at 0.9 V: an LVT threshold of 0.25 V already conducts
        self.assertGreater(float(phases.overdrive(0.3, 0.0, 0.25)), 0)
        self.assertLess(float(phases.overdrive(0.3, 0.0, 0.45)), 0)

    def test_gap(self):
        drives = {"amplify": self.pulse(0, 40), "hold": self.pulse(41.5, 80)}
        gap, last, first = phases.boundary_gap(self.time, drives, 41 * NS, 10 * NS)
        self.assertAlmostEqual(gap, 1.5 * NS, delta=0.02 * NS)
        self.assertEqual((last, first), ("amplify", "hold"))

    def test_gap_picks_the_worst_both_orders(self):
        for order in ((0, 1, 2, 3), (3, 2, 1, 0)):
            entries = [("dac", self.pulse(0, 40)), ("early", self.pulse(0, 39)),
                       ("plate", self.pulse(42, 80)), ("bottom", self.pulse(41.2, 80))]
            drives = dict(entries[index] for index in order)
            gap, last, first = phases.boundary_gap(self.time, drives, 41 * NS, 10 * NS)
            self.assertAlmostEqual(gap, 1.2 * NS, delta=0.02 * NS)
            self.assertEqual((last, first), ("dac", "bottom"))

    def test_overlap_is_negative(self):
        drives = {"amplify": self.pulse(0, 40), "hold": self.pulse(39.4, 80)}
        gap, _, _ = phases.boundary_gap(self.time, drives, 40 * NS, 10 * NS)
        self.assertAlmostEqual(gap, -0.6 * NS, delta=0.02 * NS)

    def test_nothing_changes(self):
        self.assertIsNone(phases.boundary_gap(self.time, {"held": self.pulse(0, 90)}, 41 * NS, 10 * NS))

    def test_overlaps(self):
        drives = {"dup": self.pulse(0, 40), "b2o": self.pulse(39.5, 80), "t12v": self.pulse(39.5, 80), "b1o": self.pulse(0, 80)}
        nets = {"dup": {"b2p", "vrefp"}, "b2o": {"b2p", "outp"}, "t12v": {"t12p", "vcmi"}, "b1o": {"b1p", "outp"}}
        middles = [20 * NS, 60 * NS]
        # dup and b2o share B2P; b1o and b2o share OUTP but are meant to be on together in the second phase
        self.assertEqual(phases.overlaps(self.time, drives, nets, middles), [("b2o", "dup")])
        self.assertEqual(phases.overlaps(self.time, drives, nets, middles, 45 * NS, 90 * NS), [])
        drives["b2o"] = self.pulse(41, 80)
        self.assertEqual(phases.overlaps(self.time, drives, nets, middles), [])
        with self.assertRaises(phases.PhaseError):
            phases.overlaps(self.time, drives, nets, middles, 120 * NS, 130 * NS)

    def test_transmission_gate(self):
        # The PMOS half passing a low level never conducts; the gate follows its NMOS half.
        found = [phases.Switch("xdut.x.xmn", "n", "a", "s", "b"), phases.Switch("xdut.x.xmp", "p", "b", "sb", "a"),
                 phases.Switch("xdut.x.xmr", "n", "a", "r", "c")]
        drives = {"x.xmn": self.pulse(0, 40), "x.xmp": numpy.full_like(self.time, -0.05), "x.xmr": self.pulse(41, 80)}
        combined, nets, _ = phases.gates(found, drives)
        self.assertEqual(sorted(combined), ["x.xmn/x.xmp", "x.xmr"])
        self.assertEqual(nets["x.xmn/x.xmp"], {"a", "b"})
        gap, last, first = phases.boundary_gap(self.time, combined, 40.5 * NS, 10 * NS)
        self.assertAlmostEqual(gap, 1.0 * NS, delta=0.02 * NS)
        self.assertEqual((last, first), ("x.xmn/x.xmp", "x.xmr"))

    def test_parallel_switches_stay_apart(self):
        # DMID and the calibration short both tie B2N to VCM, on lines of their own
        found = [phases.Switch("xdut.m.xmn", "n", "b2n", "xdut.dmid", "vcm"), phases.Switch("xdut.m.xmp", "p", "b2n", "xdut.dmidb", "vcm"),
                 phases.Switch("xdut.s.xmn", "n", "b2n", "xdut.cals", "vcm"), phases.Switch("xdut.s.xmp", "p", "vcm", "xdut.calsb", "b2n")]
        drives = {name: self.pulse(0, 40) for name in ("m.xmn", "m.xmp", "s.xmn", "s.xmp")}
        combined, _, lines = phases.gates(found, drives)
        self.assertEqual(lines, {"m.xmn/m.xmp": "dmid", "s.xmn/s.xmp": "cals"})

    def test_leaving(self):
        drives = {"early": self.pulse(0, 39), "dac": self.pulse(0, 40), "hold": self.pulse(41.4, 80)}
        self.assertAlmostEqual(phases.boundary_gap(self.time, drives, 41 * NS, 10 * NS)[0], 1.4 * NS, delta=0.02 * NS)
        gap, last, _ = phases.boundary_gap(self.time, drives, 41 * NS, 10 * NS, {"early", "hold"})
        self.assertAlmostEqual(gap, 2.4 * NS, delta=0.02 * NS)
        self.assertEqual(last, "early")
        self.assertIsNone(phases.boundary_gap(self.time, drives, 41 * NS, 10 * NS, {"hold"}))

    def test_bad_input(self):
        with self.assertRaises(phases.waves.WaveError):
            phases.boundary_gap(self.time, {"dup": self.pulse(0, 40)[:-1]}, 41 * NS, 10 * NS)
        with self.assertRaises(phases.waves.WaveError):
            phases.boundary_gap(self.time, {"dup": self.pulse(0, 40)}, 95 * NS, 10 * NS)
        broken = self.pulse(0, 40)
        broken[10] = numpy.nan
        with self.assertRaises(phases.waves.WaveError):
            phases.boundary_gap(self.time, {"dup": broken}, 41 * NS, 10 * NS)


class Netlist(unittest.TestCase):
    text = """
.subckt imacyc_stage VDDA VSS B2P OUTP VREFP DUP DUPB P1 T3V
XMNDUPP B2P DUP VREFP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
XMPDUPP B2P DUPB VREFP VDDA sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=2
XMG3 NOE P1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
XMG2 NOE T3V G1 VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XMG8 X NOE G2 VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2
XMG9 OUTP DUP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
.ends
.subckt imacyc_mdac VDDA VSS B2P OUTP VREFP DUP DUPB P1 T3V
XSTAGE VDDA VSS B2P OUTP VREFP DUP DUPB P1 T3V imacyc_stage
.ends
.subckt imacyc VDDA VSS B2P OUTP VREFP DUP DUPB P1 T3V
xmdac VDDA VSS B2P OUTP VREFP DUP DUPB P1 T3V imacyc_mdac
.ends
"""

    def test_switches_only(self):
        found = phases.switches(self.text, ["vdda", "0", "b2p", "outp", "vrefp", "dup", "dupb", "p1", "t3v"])
        self.assertEqual([switch.name for switch in found], ["xmdac.xstage.xmndupp", "xmdac.xstage.xmpdupp"])
        self.assertEqual((found[0].drain, found[0].gate, found[0].source), ("b2p", "dup", "vrefp"))
        self.assertEqual(found[0].vector, "@m.xdut.xmdac.xstage.xmndupp.msky130_fd_pr__nfet_01v8_lvt")

    def test_missing(self):
        with self.assertRaises(phases.PhaseError):
            phases.switches(self.text.replace("imacyc_stage", "imacyc_other").replace("imacyc_mdac", "imacyc_shell"),
                            ["vdda", "0"] + ["n"] * 7)
        with self.assertRaises(phases.PhaseError):
            phases.switches(self.text, ["vdda", "0"], top="imacyc_top")


class Finding(unittest.TestCase):
    # a drawn MDAC as one flat extraction: a summing-node switch on the stage's early line, and the early gating's
    # NOR stack, whose PMOS sits between two internal nets and must not count as a switch
    FLAT = """.subckt imacyc vdda vss t12v
xmdac vdda vss t12v imacyc_mdac
.ends
.subckt imacyc_mdac VDDA VSS T12V
X0 xp xstage_t12xe xstage_t12p VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15
X1 xstage_noe T12V xstage_g1 VDDA sky130_fd_pr__pfet_01v8_hvt w=3.2 l=0.15
X2 xstage_g1 P1 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=3.2 l=0.15
X3 xstage_noe P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X4 xstage_t12xe xstage_noe VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X5 xstage_t12p T12V VCMI VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends
"""

    def test_flat_mdac(self):
        found = phases.switches(self.FLAT, ["vdda", "0", "t12v"])
        self.assertEqual(sorted(switch.name for switch in found), ["xmdac.x0", "xmdac.x5"])
        self.assertEqual({switch.gate for switch in found}, {"xdut.xmdac.xstage_t12xe", "t12v"})

    def test_local_name(self):
        self.assertEqual(phases.local_name("xstage_t12xe"), "t12xe")
        self.assertEqual(phases.local_name("t12xe"), "t12xe")
        self.assertEqual(phases.local_name("b1ob"), "b1ob")

    def test_no_switch(self):
        with self.assertRaises(phases.PhaseError):
            phases.switches(self.FLAT.replace("xstage_t12xe xstage_t12p", "xstage_other xstage_t12p")
                            .replace("X5 xstage_t12p T12V", "X5 xstage_t12p OTHER"), ["vdda", "0", "t12v"])


class Options(unittest.TestCase):
    def test_timing_options(self):
        """The gaps are read from a run whose XSPICE truncation tolerance stays at its default, unlike the code benches'."""
        words = phases.TIMING.lower().split()
        self.assertIn(".options", words)
        self.assertFalse(any(word.startswith("xtrtol") for word in words))
        reltol = [float(word.split("=")[1]) for word in words if word.startswith("reltol=")]
        self.assertEqual(len(reltol), 1)
        self.assertLessEqual(reltol[0], 1e-3)


if __name__ == "__main__":
    unittest.main()
