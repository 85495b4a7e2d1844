"""StrongARM comparator with a reference pair and an SR latch."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from schematic import Sheet, main

INPUT_W = 4
INPUT_L = 0.3
TAIL_W = 4
LATCH_N_W = 2
LATCH_P_W = 3
RESET_W = 1.5
GATE_N_W = 1
GATE_P_W = 3
P_L = 0.25

PORTS = [("VDDA", "inout"), ("VSS", "inout"), ("INP", "in"), ("INN", "in"),
         ("REFP", "in"), ("REFN", "in"), ("LATCH", "in"), ("Q", "out"), ("QB", "out")]

N, P, NL = "nfet_01v8", "pfet_01v8", "nfet_01v8_lvt"


def sheet():
    s = Sheet("imacyc_comp", PORTS, "StrongARM comparator with a reference pair and an SR latch", __file__)

    s.row("input and reference pairs")
    s.fet(NL, "MN1", "XA", "INP", "TAIL", "VSS", INPUT_W, INPUT_L, 1, "offset against kickback")
    s.fet(NL, "MN2", "XA", "REFN", "TAIL", "VSS", INPUT_W, INPUT_L, 1, "same as MN1")
    s.fet(NL, "MN3", "XB", "INN", "TAIL", "VSS", INPUT_W, INPUT_L, 1, "same as MN1")
    s.fet(NL, "MN4", "XB", "REFP", "TAIL", "VSS", INPUT_W, INPUT_L, 1, "same as MN1")
    s.fet(N, "MN5", "TAIL", "LATCH", "VSS", "VSS", TAIL_W, 0.15, 1, "tail switch")

    # The PMOS here have their drain on the supply side, as first drawn. The device is
    # symmetric, and we keep the order so that the netlist stays the one simulated.
    s.row("regenerative latch")
    s.fet(N, "MN6", "OA", "OB", "XA", "VSS", LATCH_N_W, 0.15, 1, "latch NMOS")
    s.fet(N, "MN7", "OB", "OA", "XB", "VSS", LATCH_N_W, 0.15, 1, "latch NMOS")
    s.fet(P, "MP1", "VDDA", "OB", "OA", "VDDA", LATCH_P_W, P_L, 1, "latch PMOS")
    s.fet(P, "MP2", "VDDA", "OA", "OB", "VDDA", LATCH_P_W, P_L, 1, "latch PMOS")

    s.row("reset")
    for name, node in (("MP3", "OA"), ("MP4", "OB"), ("MP5", "XA"), ("MP6", "XB")):
        s.fet(P, name, "VDDA", "LATCH", node, "VDDA", RESET_W, P_L, 1, "reset")

    s.row("output inverters")
    s.fet(P, "MP7", "VDDA", "OA", "DA", "VDDA", GATE_P_W, P_L, 1, "keeps the latch state off OA")
    s.fet(N, "MN8", "DA", "OA", "VSS", "VSS", GATE_N_W, 0.15, 1, "keeps the latch state off OA")
    s.fet(P, "MP8", "VDDA", "OB", "DB", "VDDA", GATE_P_W, P_L, 1, "keeps the latch state off OB")
    s.fet(N, "MN9", "DB", "OB", "VSS", "VSS", GATE_N_W, 0.15, 1, "keeps the latch state off OB")

    s.row("SR latch, set by DA high")
    s.fet(P, "MP9", "VDDA", "DB", "NQ", "VDDA", GATE_P_W, P_L, 1, "NOR")
    s.fet(P, "MP10", "NQ", "QB", "Q", "VDDA", GATE_P_W, P_L, 1, "NOR")
    s.fet(N, "MN10", "Q", "DB", "VSS", "VSS", GATE_N_W, 0.15, 1, "NOR")
    s.fet(N, "MN11", "Q", "QB", "VSS", "VSS", GATE_N_W, 0.15, 1, "NOR")
    s.fet(P, "MP11", "VDDA", "DA", "NQB", "VDDA", GATE_P_W, P_L, 1, "NOR")
    s.fet(P, "MP12", "NQB", "Q", "QB", "VDDA", GATE_P_W, P_L, 1, "NOR")
    s.fet(N, "MN12", "QB", "DA", "VSS", "VSS", GATE_N_W, 0.15, 1, "NOR")
    s.fet(N, "MN13", "QB", "Q", "VSS", "VSS", GATE_N_W, 0.15, 1, "NOR")

    s.row("estimated wire loads")
    for net, value in (("XA", "1f"), ("XB", "1f"), ("OA", "1f"), ("OB", "1f"), ("Q", "5f"), ("QB", "5f")):
        s.wire_load(f"CW{net}", net, value)
    return s


if __name__ == "__main__":
    main(sheet())
