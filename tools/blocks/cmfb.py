"""Switched-capacitor common-mode feedback of the OTA."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from schematic import Sheet, main

MIM_SIDE = 2.35
SENSE_UNITS = 4
REFRESH_UNITS = 2
GATE_N_W = 1
GATE_P_W = 2

PORTS = [("VDDA", "inout"), ("VSS", "inout"), ("OUTP", "in"), ("OUTN", "in"), ("CMC", "out"), ("VCM", "in"),
         ("VBN", "in"), ("VCMI", "in"), ("PD", "in"), ("P1", "in"), ("P1B", "in"), ("P2", "in"), ("P2B", "in")]

N, P, NL, PL = "nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"


def gate(s, name, a, b, on, off, reason):
    s.fet(NL, "MN" + name, a, on, b, "VSS", GATE_N_W, 0.15, 1, reason)
    s.fet(PL, "MP" + name, a, off, b, "VDDA", GATE_P_W, 0.35, 1, "PMOS half, LVT minimum length")


def sheet():
    s = Sheet("imacyc_cmfb", PORTS, "imacyc CMFB: switched-capacitor sense and refresh", __file__, columns=9)

    s.row("sense")
    s.mim("CSP", "CMC", "OUTP", MIM_SIDE, MIM_SIDE, SENSE_UNITS, "sense, sets the CM loop divider against the M4 gates")
    s.mim("CSN", "CMC", "OUTN", MIM_SIDE, MIM_SIDE, SENSE_UNITS, "matched to CSP")

    s.row("refresh", "Set A charges on P1 and set B on P2.")
    for group, load, loadb, connect, connectb in (("A", "RA", "RAB", "P2", "P2B"), ("B", "RB", "RBB", "P1", "P1B")):
        for side, out in (("P", "OUTP"), ("N", "OUTN")):
            top, bottom = f"{group}C{side}", f"{group}O{side}"
            s.mim(f"CR{group}{side}", top, bottom, MIM_SIDE, MIM_SIDE, REFRESH_UNITS, "refresh, half of the sense cap")
            gate(s, f"{group}{side}1", bottom, "VCM", load, loadb, "refresh to VCM, any size settles")
            gate(s, f"{group}{side}2", top, "VREF", load, loadb, "refresh to the M4 bias")
            gate(s, f"{group}{side}3", bottom, out, connect, connectb, "connect to the output")
            gate(s, f"{group}{side}4", top, "CMC", connect, connectb, "connect to CMC")
            s.row()

    s.row("reference and power-down preset")
    gate(s, "R1", "VREF", "VBN", "PDB", "PD", "bias reference while running")
    gate(s, "R2", "VREF", "VCMI", "PD", "PDB", "preset: refresh caps to VCM - VCMI in PD")
    gate(s, "R3", "CMC", "VCMI", "PD", "PDB", "preset CMC below its working level")

    s.row("refresh phases", "Each refresh set is also held on while PD is high.")
    s.fet(P, "ML1", "PDB", "PD", "VDDA", "VDDA", 1, 0.15, 1, "local PD inverter")
    s.fet(N, "ML2", "PDB", "PD", "VSS", "VSS", 0.5, 0.15, 1, "minimum, logic only")
    for group, phase in (("A", "P1"), ("B", "P2")):
        s.row()
        s.fet(P, f"ML{group}1", f"N{group}", phase, "VDDA", "VDDA", 1, 0.15, 1, f"NOR of {phase} and PD")
        s.fet(P, f"ML{group}2", f"R{group}B", "PD", f"N{group}", "VDDA", 1, 0.15, 1, "NOR stack")
        s.fet(N, f"ML{group}3", f"R{group}B", phase, "VSS", "VSS", 0.5, 0.15, 1, "NOR pull-down")
        s.fet(N, f"ML{group}4", f"R{group}B", "PD", "VSS", "VSS", 0.5, 0.15, 1, "NOR pull-down")
        s.fet(P, f"ML{group}5", f"R{group}", f"R{group}B", "VDDA", "VDDA", 1, 0.15, 1, "inverter")
        s.fet(N, f"ML{group}6", f"R{group}", f"R{group}B", "VSS", "VSS", 0.5, 0.15, 1, "inverter")
    return s


if __name__ == "__main__":
    main(sheet())
