"""Constant-gm bias with cascoded 10 uA outputs."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from schematic import Sheet, main

# Core
CORE_N_W = 4
CORE_N_L = 1
MN2_W = 16
CORE_P_W = 24
CORE_P_L = 1
R1_W = 1
R1_L = 41

# Outputs
OUT_P_W = 48
OUT_P_CASCODE_W = 32
OUT_P_CASCODE_L = 1
OUT_N_W = 6.3
OUT_N_CASCODE_W = 8
OUT_N_CASCODE_L = 0.5

# Cascode gate diodes
DIODE_N_W = 1
DIODE_N_L = 2
DIODE_P_W = 2
DIODE_P_L = 1

# Start-up and power-down
STARTUP_PULLUP_L = 20
HEADER_W = 10

PORTS = [("VDDA", "inout"), ("VSS", "inout"), ("PD", "in"),
         ("IP1", "out"), ("IP2", "out"), ("IN1", "out"), ("IN2", "out")]

N, P, NL, PL = "nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"


def sheet():
    s = Sheet("imacyc_bias", PORTS, "Constant-gm bias with cascoded 10 uA outputs", __file__)

    # The PMOS here have their drain on the supply side, as first drawn. The device is
    # symmetric, and we keep the order so that the netlist stays the one simulated.
    s.row("constant-gm core")
    s.fet(NL, "MN1", "VBN", "VBN", "VSS", "VSS", CORE_N_W, CORE_N_L, 1, "about 6 uA, near weak inversion")
    s.fet(NL, "MN2", "VBP", "VBN", "NR", "VSS", MN2_W, CORE_N_L, 1, "4x MN1, so gm1 = 1/R1")
    s.res("R1", "NR", "VSS", "VSS", R1_W, R1_L, "13.7 kOhm, 10 uA outputs at tt")
    s.fet(PL, "MP1", "VDDB", "VBP", "VBN", "VDDA", CORE_P_W, CORE_P_L, 1, "low Vt fits the core in 1.62 V")
    s.fet(PL, "MP2", "VDDB", "VBP", "VBP", "VDDA", CORE_P_W, CORE_P_L, 1, "same as MP1")

    s.row("cascode gate voltages")
    s.fet(PL, "MP3", "VDDB", "VBP", "VBNC", "VDDA", CORE_P_W, CORE_P_L, 1, "same as MP2")
    s.fet(NL, "MN3", "VBNC", "VBNC", "VSS", "VSS", DIODE_N_W, DIODE_N_L, 1, "narrow: about 0.2 V across MN5, MN7")
    s.fet(NL, "MN4", "VBPC", "VBN", "VSS", "VSS", CORE_N_W, CORE_N_L, 1, "same as MN1")
    s.fet(P, "MP4", "VDDB", "VBPC", "VBPC", "VDDA", DIODE_P_W, DIODE_P_L, 1, "narrow: about 0.2 V across MP5, MP7")

    s.row("PMOS outputs")
    for k in (1, 2):
        s.fet(PL, f"MP{3 + 2 * k}", "VDDB", "VBP", f"NP{k}", "VDDA", OUT_P_W, CORE_P_L, 1,
              "2x MP2, wide for 0.1 V Vdsat")
        s.fet(P, f"MP{4 + 2 * k}", f"NP{k}", "VBPC", f"IP{k}", "VDDA", OUT_P_CASCODE_W, OUT_P_CASCODE_L, 1,
              "standard Vt for output resistance")

    s.row("NMOS outputs")
    for k in (1, 2):
        s.fet(NL, f"MN{3 + 2 * k}", f"NN{k}", "VBN", "VSS", "VSS", OUT_N_W, CORE_N_L, 1,
              "10 uA from the 6.7 uA in MN1")
        s.fet(NL, f"MN{4 + 2 * k}", f"IN{k}", "VBNC", f"NN{k}", "VSS", OUT_N_CASCODE_W, OUT_N_CASCODE_L, 1,
              "wide cascode for headroom")

    s.row("start-up")
    s.fet(P, "MP9", "VDDA", "PD", "SU", "VDDA", 0.42, STARTUP_PULLUP_L, 1, "weak pull-up, off in PD")
    s.fet(NL, "MN9", "SU", "VBN", "VSS", "VSS", 1, 1, 1, "senses the VBN level")
    s.fet(N, "MN10", "SU", "PD", "VSS", "VSS", 0.42, 0.15, 1, "holds SU low in PD")
    s.fet(NL, "MN11", "VBP", "SU", "VBN", "VSS", 1, 0.5, 1, "injector, VBP into VBN")

    s.row("power-down")
    s.fet(P, "MP13", "VDDA", "PD", "VDDB", "VDDA", HEADER_W, 0.15, 1, "header, cuts low-Vt leakage in PD")
    s.fet(P, "MP10", "VDDA", "PD", "PDB", "VDDA", 1, 0.5, 1, "long L for low leakage")
    s.fet(N, "MN12", "PDB", "PD", "VSS", "VSS", 0.5, 0.5, 1, "long L for low leakage")
    s.fet(P, "MP11", "VDDB", "PDB", "VBP", "VDDA", 1, 0.15, 1, "clamp to the switched rail")
    s.fet(P, "MP12", "VDDB", "PDB", "VBPC", "VDDA", 1, 0.15, 1, "clamp to the switched rail")
    s.fet(N, "MN13", "VBN", "PD", "VSS", "VSS", 1, 0.15, 1, "clamp")
    s.fet(N, "MN14", "VBNC", "PD", "VSS", "VSS", 1, 0.15, 1, "clamp")

    s.row("estimated wire loads")
    for net in ("VBP", "VBN", "VBPC", "VBNC", "VDDB"):
        s.wire_load(f"CW{net}", net, "10f")
    return s


if __name__ == "__main__":
    main(sheet())
