"""Two-phase clock generator with early phases, mode retiming and switch drivers."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from schematic import Sheet, main

# Phase generator cells
GAP_CELL = "clkdlybuf4s50_1"
EARLY_CELL = "dlygate4sd3_1"

# Mode latches
LATCH_PASS_N_W = 0.84
LATCH_PASS_P_W = 1.26
LATCH_INVERTER_N_W = 0.42
LATCH_INVERTER_P_W = 0.84
KEEPER_W = 0.42
KEEPER_L = 4

# Switch drivers: (n, p) widths at L = 0.15 for the always-on pass gate, the final inverter,
# and for a complement line its first inverter and final inverter
DRIVERS = [
    dict(line="S", gate="n_s", pass_gate=(1, 3.0), final=(2, 4.5), reason="95 fF in 0.3 ns",
         complement="SB", inverter=(2, 4.5), complement_final=(6, 14), complement_reason="300 fF in 0.3 ns",
         load="4 sampler input gates, n 10/0.15 and p 20/0.35 lvt, about 70 fF and 280 fF"),
    dict(line="CALS", gate="n_cals", pass_gate=(0.7, 2), final=(1.2, 3), reason="60 fF in 0.3 ns",
         complement="CALSB", inverter=(1, 2.5), complement_final=(3.3, 8), complement_reason="165 fF in 0.3 ns",
         load="4 sampler VCM gates, n 5/0.15 and p 10/0.35 lvt, about 35 fF and 140 fF"),
    dict(line="RST", gate="n_rst", pass_gate=(0.5, 1.4), final=(0.9, 2), reason="40 fF in 0.3 ns",
         complement="RSTB", inverter=(0.5, 1.0), complement_final=(1.2, 2.8), complement_reason="60 fF in 0.3 ns",
         load="output short TG 5/0.15 and 10/0.35 lvt, two 2/0.15 nfets at X, about 16 fF and 34 fF"),
    dict(line="T12V", gate="n_t12v", pass_gate=(0.5, 1.4), final=(1.1, 2.5), reason="55 fF in 0.3 ns",
         load="two top-plate nfets 8/0.15 to VCMI, about 28 fF"),
    dict(line="T12X", gate="n_t12x", pass_gate=(0.5, 1.4), final=(1.1, 2.5), reason="55 fF in 0.3 ns",
         load="two top-plate nfets 8/0.15 to X, about 28 fF"),
    dict(line="T3V", gate="n_t3v", pass_gate=(0.5, 1.4), final=(0.8, 1.9), reason="40 fF in 0.3 ns",
         load="two C3 nfets 4/0.15 to VCMI, about 14 fF"),
    dict(line="T3X", gate="n_t3x", pass_gate=(0.5, 1.4), final=(0.8, 1.9), reason="40 fF in 0.3 ns",
         load="two C3 nfets 4/0.15 to X, about 14 fF"),
    dict(line="B1O", gate="n_b1o", pass_gate=(0.5, 1.4), final=(0.9, 2), reason="45 fF in 0.3 ns",
         complement="B1OB", inverter=(0.8, 1.6), complement_final=(1.9, 4.5), complement_reason="95 fF in 0.3 ns",
         load="two TGs 5/0.15 and 10/0.35 lvt, about 18 fF and 69 fF"),
    dict(line="B2O", gate="n_b2o", pass_gate=(0.5, 1.4), final=(0.9, 2), reason="45 fF in 0.3 ns",
         complement="B2OB", inverter=(0.8, 1.6), complement_final=(1.9, 4.5), complement_reason="95 fF in 0.3 ns",
         load="two TGs 5/0.15 and 10/0.35 lvt, about 18 fF and 69 fF"),
    dict(line="DUP", gate="n_dup", pass_gate=(0.5, 1.4), final=(0.9, 2), reason="45 fF in 0.3 ns",
         complement="DUPB", inverter=(0.8, 1.6), complement_final=(1.9, 4.5), complement_reason="95 fF in 0.3 ns",
         load="two TGs 5/0.15 and 10/0.35 lvt, about 18 fF and 69 fF"),
    dict(line="DMID", gate="n_dmid", pass_gate=(0.5, 1.4), final=(0.9, 2), reason="45 fF in 0.3 ns",
         complement="DMIDB", inverter=(0.8, 1.6), complement_final=(1.9, 4.5), complement_reason="95 fF in 0.3 ns",
         load="two TGs 5/0.15 and 10/0.35 lvt, about 18 fF and 69 fF"),
    dict(line="DDN", gate="n_ddn", pass_gate=(0.5, 1.4), final=(0.9, 2), reason="45 fF in 0.3 ns",
         complement="DDNB", inverter=(0.8, 1.6), complement_final=(1.9, 4.5), complement_reason="95 fF in 0.3 ns",
         load="two TGs 5/0.15 and 10/0.35 lvt, about 18 fF and 69 fF"),
    dict(line="P1", gate="n_p1", pass_gate=(0.5, 1.4), final=(0.8, 1.8), reason="40 fF in 0.3 ns",
         complement="P1B", inverter=(0.5, 1.0), complement_final=(0.9, 2.2), complement_reason="46 fF in 0.3 ns",
         load="six CMFB nfets 1/0.15 and six pfets 2/0.15, about 11 fF and 21 fF"),
    dict(line="P2", gate="n_p2", pass_gate=(0.5, 1.4), final=(0.8, 1.8), reason="40 fF in 0.3 ns",
         complement="P2B", inverter=(0.5, 1.0), complement_final=(0.9, 2.2), complement_reason="46 fF in 0.3 ns",
         load="six CMFB nfets 1/0.15 and six pfets 2/0.15, about 11 fF and 21 fF"),
    dict(line="LATCH", gate="n_latch", pass_gate=(0.5, 1.4), final=(1.1, 2.5), reason="55 fF in 0.3 ns",
         load="two comparator tails 4/0.15 and eight reset pfets 1/0.15, about 28 fF"),
]
DRIVER_WIRE = "25f"

INPUTS = ("CLK PD SAMP1 SHORT1 RST1 FLIP1 HOLD1 SAMP2 SHORT2 RST2 FLIP2 AMP2 BPR2 FORCE2 FUP2 FDN2 QP QN").split()
OUTPUTS = ("S SB CALS CALSB RST RSTB T12V T12X T3V T3X B1O B1OB B2O B2OB DUP DUPB DMID DMIDB "
           "DDN DDNB P1 P1B P2 P2B LATCH").split()
PORTS = ([("VDDA", "inout"), ("VSS", "inout")] + [(name, "in") for name in INPUTS]
         + [(name, "out") for name in OUTPUTS])

SMALLEST = "smallest drive, one or two gate loads"
N, P = "nfet_01v8", "pfet_01v8"


def fingers(width):
    return 1 if width < 4 else int(round(width / 2))


def fet(s, model, name, d, g, source, bulk, w, l, reason):
    s.fet(model, name, d, g, source, bulk, w, l, fingers(w), reason)


def latch(s, tag, data, open_n, open_p, out, inverted=None):
    """Pass-gate latch, transparent while open_n is high and open_p low."""
    store = f"{tag}_x"
    inverted = inverted or f"{tag}_xb"
    s.row()
    fet(s, N, f"ML{tag}1", data, open_n, store, "VSS", LATCH_PASS_N_W, 0.15, "pass gate, wins over the keeper at ss_cold")
    fet(s, P, f"ML{tag}2", data, open_p, store, "VDDA", LATCH_PASS_P_W, 0.15, "pass gate, p side carries the high level")
    fet(s, P, f"ML{tag}3", inverted, store, "VDDA", "VDDA", LATCH_INVERTER_P_W, 0.15, "first inverter")
    fet(s, N, f"ML{tag}4", inverted, store, "VSS", "VSS", LATCH_INVERTER_N_W, 0.15, "first inverter")
    fet(s, P, f"ML{tag}5", store, inverted, "VDDA", "VDDA", KEEPER_W, KEEPER_L, "keeper, only holds against leakage")
    fet(s, N, f"ML{tag}6", store, inverted, "VSS", "VSS", KEEPER_W, KEEPER_L, "keeper, long")
    fet(s, P, f"ML{tag}7", out, inverted, "VDDA", "VDDA", LATCH_INVERTER_P_W, 0.15, "output inverter")
    fet(s, N, f"ML{tag}8", out, inverted, "VSS", "VSS", LATCH_INVERTER_N_W, 0.15, "output inverter")


def driver(s, line, gate, pass_gate, final, reason, load, complement=None, inverter=None,
           complement_final=None, complement_reason=None):
    s.row(f"{line} / {complement}: {load}" if complement else f"{line}: {load}")
    node = f"{gate}_a"
    fet(s, N, f"MT{line}", gate, "VDDA", node, "VSS", pass_gate[0], 0.15,
        "pass gate, matches the complement's first inverter")
    fet(s, P, f"MU{line}", gate, "VSS", node, "VDDA", pass_gate[1], 0.15, "pass gate, p side")
    fet(s, P, f"MP{line}", line, node, "VDDA", "VDDA", final[1], 0.15, reason)
    fet(s, N, f"MN{line}", line, node, "VSS", "VSS", final[0], 0.15, "about half the p side")
    s.wire_load(f"CW{line}", line, DRIVER_WIRE)
    if complement:
        node = f"{gate}_b"
        fet(s, P, f"MP{line}I", node, gate, "VDDA", "VDDA", inverter[1], 0.15, "complement path inverter")
        fet(s, N, f"MN{line}I", node, gate, "VSS", "VSS", inverter[0], 0.15, "complement path inverter")
        fet(s, P, f"MP{complement}", complement, node, "VDDA", "VDDA", complement_final[1], 0.15, complement_reason)
        fet(s, N, f"MN{complement}", complement, node, "VSS", "VSS", complement_final[0], 0.15,
            "about half the p side")
        s.wire_load(f"CW{complement}", complement, DRIVER_WIRE)


def sheet():
    s = Sheet("imacyc_clkgen", PORTS,
              "Two-phase clock generator with early phases, mode retiming and switch drivers", __file__, columns=10)

    s.row("phase generator",
          "PD holds both sides low. Each side waits for the other's driven output line to fall, so the gap is set "
          "at the switch lines themselves. The early phase falls a delay cell and a buffer ahead.")
    s.cell("inv_2", "x1", "PD fans out to both sides", A="PD", Y="pdb")
    s.cell("inv_1", "x2", SMALLEST, A="CLK", Y="clkb")
    s.cell("nand2_1", "x3", SMALLEST, A="CLK", B="pdb", Y="a1b")
    s.cell("nand2_1", "x4", SMALLEST, A="clkb", B="pdb", Y="a2b")
    s.cell("nor2_1", "x5", SMALLEST, A="a1b", B="P2", Y="x1")
    s.cell("nor2_1", "x6", SMALLEST, A="a2b", B="P1", Y="x2")
    s.row()
    s.cell(GAP_CELL, "x7", "with x15, sets the non-overlap gap", A="x1", X="g1")
    s.cell(GAP_CELL, "x8", "with x16, sets the non-overlap gap", A="x2", X="g2")
    s.cell(GAP_CELL, "x15", "second gap delay, for about 1 ns at ff_hot", A="g1", X="ph1e")
    s.cell(GAP_CELL, "x16", "second gap delay", A="g2", X="ph2e")
    s.cell(EARLY_CELL, "x9", "with x17, the 0.5 ns early advance", A="ph1e", X="e1")
    s.cell(EARLY_CELL, "x10", "with x18, the 0.5 ns early advance", A="ph2e", X="e2")
    s.cell("clkbuf_1", "x17", "makes up the pass gate and driver of the early lines", A="e1", X="ph1d")
    s.cell("clkbuf_1", "x18", "same for P2", A="e2", X="ph2d")
    s.row()
    s.cell("or2_2", "x11", "late P1: rises with P1E, falls after the delay", A="ph1e", B="ph1d", X="ph1")
    s.cell("or2_2", "x12", "late P2", A="ph2e", B="ph2d", X="ph2")
    s.cell("or2_2", "x13", "early P1E, same gate as P1 to align the rising edges", A="ph1e", B="VSS", X="ph1ea")
    s.cell("or2_2", "x14", "early P2E", A="ph2e", B="VSS", X="ph2ea")
    for index, net in enumerate(["ph1", "ph2", "ph1ea", "ph2ea"], 1):
        s.wire_load(f"CWINT{index}", net, "5f")

    s.row("mode retiming",
          "Each mode line passes only while its own phase is low, so a mode change can never clip a phase. "
          "Pass-gate latches with a weak keeper, a third of the kit latch's devices, keep whole-converter runs short.")
    for mode in ["SAMP1", "SHORT1", "RST1", "FLIP1", "HOLD1"]:
        latch(s, mode, mode, "n_p1", "ph1", mode.lower() + "l")
    for mode in ["SAMP2", "SHORT2", "RST2", "FLIP2", "AMP2", "BPR2", "FORCE2", "FUP2", "FDN2"]:
        latch(s, mode, mode, "n_p2", "ph2", mode.lower() + "l")

    s.row("decisions",
          "The decision latches open with P1, after P2 has fallen, so a new decision never reaches C2 during P2.")
    latch(s, "QP", "QP", "ph1", "n_p1", "qpl")
    latch(s, "QN", "QN", "ph1", "n_p1", "qnl", inverted="qnlb")
    s.row()
    s.cell("mux2_1", "xq3", "UP = FORCE2 ? FUP2 : QP", A0="qpl", A1="fup2l", S="force2l", X="up")
    s.cell("mux2_1", "xq4", "DN = FORCE2 ? FDN2 : !QN", A0="qnlb", A1="fdn2l", S="force2l", X="dn")
    s.cell("and2_1", "xq5", SMALLEST, A="amp2l", B="up", X="en_up")
    s.cell("and3b_1", "xq6", SMALLEST, A_N="up", B="dn", C="amp2l", X="en_dn")
    s.cell("nor2_1", "xq7", SMALLEST, A="up", B="dn", Y="mid")
    s.cell("and2_1", "xq8", SMALLEST, A="amp2l", B="mid", X="en_mid")

    s.row("mode enables")
    s.cell("or2_1", "xe1", SMALLEST, A="short2l", B="bpr2l", X="en_cals2")
    s.cell("or3_1", "xe2", SMALLEST, A="samp1l", B="short1l", C="hold1l", X="en_v1")
    s.cell("or2_1", "xe3", SMALLEST, A="samp2l", B="short2l", X="en_v2")
    s.cell("or2_1", "xe4", SMALLEST, A="flip2l", B="amp2l", X="en_x2")
    s.cell("or2_1", "xe5", SMALLEST, A="flip1l", B="hold1l", X="en_o1")

    s.row("gating", "Every line is gated by one inverting gate, so all lines see the same depth from the phases. "
          "LATCH follows P2 rather than P2E: the comparators' kickback then lands after C3 has sampled and after "
          "T12X has isolated the summing nodes, where it moves no stored charge.")
    s.cell("a22oi_1", "xg1", SMALLEST, A1="ph1", A2="samp1l", B1="ph2", B2="samp2l", Y="n_s")
    s.cell("a22oi_1", "xg2", SMALLEST, A1="ph1", A2="short1l", B1="ph2", B2="en_cals2", Y="n_cals")
    s.cell("a22oi_1", "xg3", SMALLEST, A1="ph1", A2="rst1l", B1="ph2", B2="rst2l", Y="n_rst")
    s.cell("a22oi_1", "xg4", SMALLEST, A1="ph1ea", A2="en_v1", B1="ph2ea", B2="en_v2", Y="n_t12v")
    s.cell("a22oi_1", "xg5", SMALLEST, A1="ph1", A2="flip1l", B1="ph2", B2="en_x2", Y="n_t12x")
    s.cell("nand2_1", "xg6", SMALLEST, A="ph2ea", B="pdb", Y="n_t3v")
    s.cell("nand2_1", "xg7", SMALLEST, A="ph1", B="hold1l", Y="n_t3x")
    s.cell("a22oi_1", "xg8", SMALLEST, A1="ph1", A2="en_o1", B1="ph2", B2="en_x2", Y="n_b1o")
    s.row()
    s.cell("a22oi_1", "xg9", SMALLEST, A1="ph1", A2="en_o1", B1="ph2", B2="flip2l", Y="n_b2o")
    s.cell("nand2_1", "xg10", SMALLEST, A="ph2", B="en_up", Y="n_dup")
    s.cell("nand2_1", "xg11", SMALLEST, A="ph2", B="en_mid", Y="n_dmid")
    s.cell("nand2_1", "xg12", SMALLEST, A="ph2", B="en_dn", Y="n_ddn")
    s.cell("nand2_1", "xg13", SMALLEST, A="ph1", B="pdb", Y="n_p1")
    s.cell("nand2_1", "xg14", SMALLEST, A="ph2", B="pdb", Y="n_p2")
    s.cell("nand2b_1", "xg15", "LATCH rises with the fall of P2, after T12X has opened", A_N="ph2", B="pdb", Y="n_latch")

    s.row("switch drivers",
          "A pass gate in the true path matches the extra inverter in the complement path, so each pair crosses "
          "together. Each size is set for a 0.3 ns edge into the estimated gate load plus 25 fF of wire.")
    for spec in DRIVERS:
        driver(s, **spec)
    return s


if __name__ == "__main__":
    main(sheet())
