"""Measurements of the edges and onehot decks, run by ngspice on waveforms with known answers."""

import pathlib
import re
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
VDD = 1.8
TC = 1 / 12e6
NS = 1e-9
T0 = 20 * NS + 3 * TC     # first clock measured, after the decks' run-in from power-down


def control(deck):
    text = (ROOT / "benches" / deck).read_text()
    found = re.search(r"(?ms)^\.control\n.*?^\.endc\n", text)
    if not found:
        raise AssertionError(f"{deck} has no control block")
    return found[0].replace("\nrun\n", "\ntran 20p {stop} 0 20p\n")


def pwl(name, points):
    pairs = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
    return f"v{name.replace('.', '_')} {name} 0 pwl({pairs})"


def run(deck, sources, stop):
    """Figures the deck's control block prints for sources in place of its circuit."""
    lines = [f"* test of {deck}", *sources, f"vtc tc_node 0 {TC}", f"vt0 t0_node 0 {T0}", f"vvdd vdd_node 0 {VDD}"]
    lines += [f"r{index} {node} 0 1meg" for index, node in enumerate(sorted({s.split()[1] for s in sources}))]
    lines += [control(deck).replace("{stop}", f"{stop:.6g}"), ".end"]
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "test.sp"
        path.write_text("\n".join(lines) + "\n")
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=300)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)", done.stdout))
    return {name: float(value) for name, value in figures.items()}, done.stdout


def line(edges, high_at_start):
    """A 0/VDD line switching at the given times with 0.2 ns edges."""
    level = VDD if high_at_start else 0.0
    points = [(0.0, level)]
    for time in edges:
        points += [(time - 0.1 * NS, level), (time + 0.1 * NS, VDD - level)]
        level = VDD - level
    return points


class Edges(unittest.TestCase):
    stop = T0 + 6.2 * TC

    def sources(self, early, late):
        """Every phase end of clocks 3 to 5: the early lines fall `early` after the CLK edge, the late ones `late`."""
        ends_p2 = [T0 + n * TC for n in (3, 4, 5)]
        ends_p1 = [T0 + n * TC + TC / 2 for n in (3, 4, 5)]
        t12xe = line(sorted([t + early for t in ends_p2] + [t - TC / 2 + 2 * NS for t in ends_p2]), False)
        t3xe = line(sorted([t + early for t in ends_p1] + [t - TC / 2 + 2 * NS for t in ends_p1]), False)
        late_edges = sorted([t + late for t in ends_p1 + ends_p2] + [t + late + 2 * NS for t in ends_p1 + ends_p2])
        made = [pwl("xmdac.xstage.t12xe", t12xe), pwl("xmdac.xstage.t3xe", t3xe)]
        for name in ("b1o", "dup"):
            made.append(pwl(name, line(late_edges, True)))
        for name in ("b1ob", "dupb"):
            made.append(pwl(name, line(late_edges, False)))
        for name in ("b2o", "dmid", "ddn", "t3v", "t12v", "p1", "p2", "t12x", "t3x"):
            made.append(pwl(name, [(0, 0), (self.stop, 0)]))
        for name in ("b2ob", "dmidb", "ddnb"):
            made.append(pwl(name, [(0, VDD), (self.stop, VDD)]))
        return made

    def test_known_advance(self):
        for early, late in ((1.0 * NS, 2.5 * NS), (2.0 * NS, 3.0 * NS)):
            with self.subTest(early=early, late=late):
                figures, log = run("edges.sp", self.sources(early, late), self.stop)
                self.assertAlmostEqual(figures["advance_ns"], (late - early) / NS, delta=0.05, msg=log)

    def test_late_before_early_is_negative(self):
        figures, log = run("edges.sp", self.sources(2.5 * NS, 1.0 * NS), self.stop)
        self.assertAlmostEqual(figures["advance_ns"], -1.5, delta=0.05, msg=log)

    def test_missing_edges_fail(self):
        sources = [s for s in self.sources(1.0 * NS, 2.5 * NS) if not s.startswith("vxmdac_xstage_t3xe")]
        sources.append(pwl("xmdac.xstage.t3xe", [(0, 0), (self.stop, 0)]))
        figures, log = run("edges.sp", sources, self.stop)
        self.assertLess(figures["advance_ns"], 0, msg=log)


class OneHot(unittest.TestCase):
    stop = T0 + 13.5 * TC

    def sources(self, overlap):
        """DUP, DMID and DDN high once each for 20 ns; DMID starts `overlap` before DUP ends."""
        start_up, start_mid, start_dn = 100 * NS, 120 * NS - overlap, 300 * NS
        made = []
        for name, start in (("dup", start_up), ("dmid", start_mid), ("ddn", start_dn)):
            made.append(pwl(name, line([start, start + 20 * NS], False)))
            made.append(pwl(name + "b", line([start, start + 20 * NS], True)))
        made.append(pwl("xmdac.b2p", [(0, 0.8), (self.stop, 0.8)]))
        return made

    def test_known_overlap(self):
        for overlap in (2 * NS, 5 * NS):
            with self.subTest(overlap=overlap):
                figures, log = run("onehot.sp", self.sources(overlap), self.stop)
                self.assertAlmostEqual(figures["dac_overlap_ns"], overlap / NS, delta=0.3, msg=log)
                self.assertAlmostEqual(figures["up_ns"], 20, delta=0.5, msg=log)

    def test_exclusive_lines(self):
        figures, log = run("onehot.sp", self.sources(-10 * NS), self.stop)
        self.assertEqual(figures["dac_overlap_ns"], 0, msg=log)

    def test_line_never_on_fails(self):
        sources = [s for s in self.sources(0) if not s.startswith(("vddn ", "vddnb "))]
        sources += [pwl("ddn", [(0, 0), (self.stop, 0)]), pwl("ddnb", [(0, VDD), (self.stop, VDD)])]
        figures, log = run("onehot.sp", sources, self.stop)
        self.assertGreaterEqual(figures["dac_overlap_ns"], 1000, msg=log)


if __name__ == "__main__":
    unittest.main()
