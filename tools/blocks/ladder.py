"""Resistor ladder for the comparator thresholds at VCM plus and minus 100 mV."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from schematic import Sheet, main

UNIT_W = 1
UNIT_L = 18
SWITCH_W = 10
DECOUPLING_SIDE = 22

PORTS = [("VDDA", "inout"), ("VSS", "inout"), ("VREFP", "in"), ("VREFN", "in"),
         ("TP", "out"), ("TN", "out"), ("PD", "in")]
TAPS = ["VREFP", "A1", "A2", "TP", "B1", "TN", "C1", "C2", "BOTTOM"]


def sheet():
    s = Sheet("imacyc_ladder", PORTS, "Threshold taps at VCM plus and minus 100 mV", __file__, columns=8)

    s.row("3 + 2 + 3 equal units between the references")
    for k in range(8):
        s.res(f"R{k + 1}", TAPS[k], TAPS[k + 1], "VSS", UNIT_W, UNIT_L, "unit, 6.2 kOhm")

    # MP2 has its drain on the supply side, as first drawn. The device is symmetric, and
    # we keep the order so that the netlist stays the one simulated.
    s.row("power-down switch")
    s.fet("nfet_01v8", "MN1", "BOTTOM", "PDB", "VREFN", "VSS", SWITCH_W, 0.15, 1, "about 0.2% of the ladder")
    s.fet("pfet_01v8", "MP2", "VDDA", "PD", "PDB", "VDDA", 1, 0.5, 1, "long L for low leakage")
    s.fet("nfet_01v8", "MN2", "PDB", "PD", "VSS", "VSS", 0.5, 0.5, 1, "long L for low leakage")

    s.row("tap decoupling")
    s.mim("C1", "TP", "VSS", DECOUPLING_SIDE, DECOUPLING_SIDE, 1, "1 pF, 12 ns with the ladder")
    s.mim("C2", "TN", "VSS", DECOUPLING_SIDE, DECOUPLING_SIDE, 1, "1 pF, 12 ns with the ladder")

    s.row("estimated wire loads")
    s.wire_load("CWTP", "TP", "20f")
    s.wire_load("CWTN", "TN", "20f")
    return s


if __name__ == "__main__":
    main(sheet())
