"""One 1.5-bit MDAC stage: capacitors, switches, local switch gating, OTA and CMFB."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from schematic import Sheet, main

import cmfb
import ota

# Capacitors in MIM units
MIM_SIDE = 2.35
C1_UNITS = 20
C2_UNITS = 19
C3_UNITS = 20

# Switches
GATE_N_W = 10
GATE_P_W = 20
TOP_X_W = 16
TOP_V_W = 8
RESET_W = 4

WIRE_LOADS = [("XP", "4f"), ("XN", "4f"), ("T12P", "4f"), ("T12N", "4f"), ("T3P", "3f"), ("T3N", "3f"),
              ("B1P", "5f"), ("B1N", "5f"), ("B2P", "5f"), ("B2N", "5f"), ("OUTP", "20f"), ("OUTN", "20f"),
              ("CMC", "5f")]

CONTROLS = ("RST RSTB T12V T12X T3V T3X B1O B1OB B2O B2OB DUP DUPB DMID DMIDB DDN DDNB "
            "P1 P1B P2 P2B IP1 IP2 IN1 IN2").split()
PORTS = [("VDDA", "inout"), ("VSS", "inout"), ("B1P", "inout"), ("B2P", "inout"), ("B1N", "inout"),
         ("B2N", "inout"), ("OUTP", "out"), ("OUTN", "out"), ("VREFP", "in"), ("VREFN", "in"), ("VCM", "in"),
         ("VCMI", "in"), ("PD", "in")] + [(name, "in") for name in CONTROLS]

N, P, NL, PL = "nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"


def gate(s, name, a, b, on, off, reason):
    s.fet(NL, "MN" + name, a, on, b, "VSS", GATE_N_W, 0.15, 2, reason)
    s.fet(PL, "MP" + name, a, off, b, "VDDA", GATE_P_W, 0.35, 2, "PMOS half, twice the NMOS for the 1.2 V end")


def sheet():
    s = Sheet("imacyc_mdac", PORTS, "imacyc MDAC: one 1.5-bit stage, C2/C1 = 19/20", __file__)

    for side in ("P", "N"):
        out, x, t12, t3, b1, b2 = "OUT" + side, "X" + side, "T12" + side, "T3" + side, "B1" + side, "B2" + side
        s.row(f"{side} side")
        s.mim("C1" + side, t12, b1, MIM_SIDE, MIM_SIDE, C1_UNITS, "20 units, feedback in amplify")
        s.mim("C2" + side, t12, b2, MIM_SIDE, MIM_SIDE, C2_UNITS, "19 units, radix 1.95")
        s.mim("C3" + side, t3, out, MIM_SIDE, MIM_SIDE, C3_UNITS, "20 units, carries the residue through the hold")
        s.fet(N, "MT12V" + side, t12, "T12V", "VCMI", "VSS", TOP_V_W, 0.15, 2, "top plates to VCMI, opened early")
        s.fet(N, "MT12X" + side, x, "T12XE", t12, "VSS", TOP_X_W, 0.15, 2,
              "in the feedback path, about 110 Ohm at ss_cold")
        s.fet(N, "MT3V" + side, t3, "T3V", "VCMI", "VSS", TOP_V_W, 0.15, 2, "C3 top to VCMI")
        s.row()
        s.fet(N, "MT3X" + side, x, "T3XE", t3, "VSS", TOP_X_W, 0.15, 2, "in the hold loop")
        s.fet(N, "MRX" + side, x, "RST", "VCMI", "VSS", RESET_W, 0.15, 1, "summing node reset")
        gate(s, "B1O" + side, b1, out, "B1O", "B1OB", "bottom-plate TG, under 750 Ohm at ss_cold")
        gate(s, "B2O" + side, b2, out, "B2O", "B2OB", "bottom-plate TG")
        s.row()
        up, down = ("VREFP", "VREFN") if side == "P" else ("VREFN", "VREFP")
        gate(s, "DUP" + side, b2, up, "DUP", "DUPB", "DAC switch, same TG")
        gate(s, "DDN" + side, b2, down, "DDN", "DDNB", "DAC switch")
        gate(s, "DMID" + side, b2, "VCM", "DMID", "DMIDB", "DAC switch")

    s.row("output short")
    gate(s, "RST", "OUTP", "OUTN", "RST", "RSTB", "output short in reset")

    s.row("early T12X", "T12X opens with P2E in P2, before the bottom-plate and DAC gates open, so that no charge "
          "from them is left on X when X moves to C3.")
    s.fet(P, "MG1", "G1", "P1", "VDDA", "VDDA", 2, 0.15, 1, "NOR of P1 and T3V")
    s.fet(P, "MG2", "NOE", "T3V", "G1", "VDDA", 2, 0.15, 1, "NOR stack")
    s.fet(N, "MG3", "NOE", "P1", "VSS", "VSS", 0.5, 0.15, 1, "NOR pull-down")
    s.fet(N, "MG4", "NOE", "T3V", "VSS", "VSS", 0.5, 0.15, 1, "NOR pull-down")
    s.fet(P, "MG5", "T12XB", "T12X", "VDDA", "VDDA", 2, 0.15, 1, "inverter")
    s.fet(N, "MG6", "T12XB", "T12X", "VSS", "VSS", 1, 0.15, 1, "inverter")
    s.row()
    s.fet(P, "MG7", "G2", "T12XB", "VDDA", "VDDA", 8, 0.15, 2, "NOR driving both T12X switches")
    s.fet(P, "MG8", "T12XE", "NOE", "G2", "VDDA", 8, 0.15, 2, "NOR stack, wide for the rise")
    s.fet(N, "MG9", "T12XE", "T12XB", "VSS", "VSS", 2, 0.15, 1, "fast fall into 50 fF of switch gates")
    s.fet(N, "MG10", "T12XE", "NOE", "VSS", "VSS", 2, 0.15, 1, "fast fall into 50 fF of switch gates")

    s.row("early T3X", "T3X opens with P1E (T12V in the hold), for the same reason.")
    s.fet(P, "MG11", "NA", "T3X", "VDDA", "VDDA", 1, 0.15, 1, "NAND of T3X and T12V")
    s.fet(P, "MG12", "NA", "T12V", "VDDA", "VDDA", 1, 0.15, 1, "NAND pull-up")
    s.fet(N, "MG13", "NA", "T3X", "G3", "VSS", 1, 0.15, 1, "NAND stack")
    s.fet(N, "MG14", "G3", "T12V", "VSS", "VSS", 1, 0.15, 1, "NAND stack")
    s.fet(P, "MG15", "T3XE", "NA", "VDDA", "VDDA", 4, 0.15, 1, "driver for both T3X switches")
    s.fet(N, "MG16", "T3XE", "NA", "VSS", "VSS", 2, 0.15, 1, "driver")

    s.block(ota.sheet(), "XOTA", "summing node XP drives INN, so C1P closes the loop from OUTP", INP="XN", INN="XP")
    s.block(cmfb.sheet(), "XCMFB", "refreshed from the M4 bias (IP1 net)", VBN="IP1")

    s.row("estimated wire loads")
    for net, value in WIRE_LOADS:
        s.wire_load("CW" + net, net, value)
    return s


if __name__ == "__main__":
    main(sheet())
