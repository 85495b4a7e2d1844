"""Folded-cascode OTA with gain-boosted NMOS cascodes."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from schematic import Sheet, main

# Input pair and tail
INPUT_W = 100
INPUT_L = 0.7
INPUT_FINGERS = 10
TAIL_UNIT_W = 10
TAIL_UNIT_L = 1
TAIL_UNITS = 6

# Folding sinks, in units of MB1
SINK_UNIT_W = 8
SINK_UNIT_L = 2
FOLD_UNITS = 9
CMFB_UNITS = 5

# Cascodes and PMOS sources
NCASCODE_W = 20
NCASCODE_L = 0.5
NCASCODE_FINGERS = 4
PCASCODE_W = 200
PCASCODE_L = 1
PCASCODE_FINGERS = 10
PSOURCE_W = 200
PSOURCE_L = 1
PSOURCE_FINGERS = 10

# Gain boosters
BOOST_TAIL_UNITS = 2
BOOST_SINK_UNITS = 2
BOOST_PAIR_W = 8
BOOST_PAIR_L = 0.5
BOOST_CASCODE_W = 6
BOOST_CASCODE_L = 0.5
BOOST_MIRROR_W = 3
BOOST_MIRROR_L = 0.75
BOOST_CAP_UNITS = 4
MIM_SIDE = 2.35

# Bias
BIAS_UNITS = 2
MB2_W = 8.6
MB2_L = 1
MB3_W = 2.6
MB3_L = 4
MB7_W = 28
MB7_L = 1
MB9_W = 28
MB9_L = 1
MB10_W = 2.2
MB10_L = 1

PORTS = [("VDDA", "inout"), ("VSS", "inout"), ("INP", "in"), ("INN", "in"), ("OUTP", "out"), ("OUTN", "out"),
         ("CMC", "in"), ("VCM", "in"), ("PD", "in"), ("IP1", "in"), ("IP2", "in"), ("IN1", "in"), ("IN2", "in")]

N, P, NL, PL = "nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"


def sheet():
    s = Sheet("imacyc_ota", PORTS, "imacyc OTA: folded cascode, PMOS input at VCMI", __file__)
    tail_w = TAIL_UNIT_W * TAIL_UNITS

    s.row("input pair and tail")
    s.fet(PL, "M1", "FN", "INP", "TAIL", "TAIL", INPUT_W, INPUT_L, INPUT_FINGERS,
          "gm for the loaded bandwidth, area for offset")
    s.fet(PL, "M2", "FP", "INN", "TAIL", "TAIL", INPUT_W, INPUT_L, INPUT_FINGERS, "matched to M1")
    s.fet(PL, "M0A", "TAIL", "IN1", "VDDA", "VDDA", tail_w, TAIL_UNIT_L, TAIL_UNITS, "6 units of MB4, half the tail")
    s.fet(PL, "M0B", "TAIL", "IN2", "VDDA", "VDDA", tail_w, TAIL_UNIT_L, TAIL_UNITS, "6 units of MB5, half the tail")

    s.row("folding sinks and cascodes")
    for side, fold, out, source in (("N", "FN", "OUTN", "SN"), ("P", "FP", "OUTP", "SP")):
        s.fet(N, "M3" + side, fold, "IP1", "VSS", "VSS", SINK_UNIT_W * FOLD_UNITS, SINK_UNIT_L, FOLD_UNITS,
              f"{FOLD_UNITS} units of MB1, long for ro and matching")
        s.fet(N, "M4" + side, fold, "CMC", "VSS", "VSS", SINK_UNIT_W * CMFB_UNITS, SINK_UNIT_L, CMFB_UNITS,
              f"{CMFB_UNITS} units of MB1 on the CMFB line")
        s.fet(N, "M5" + side, out, "G" + side, fold, "VSS", NCASCODE_W, NCASCODE_L, NCASCODE_FINGERS,
              "boosted, so short and small for the boost loop bandwidth")
        s.fet(P, "M7" + side, out, "VCP", source, "VDDA", PCASCODE_W, PCASCODE_L, PCASCODE_FINGERS,
              "low density for ro at 1.2 V out")
        s.fet(P, "M9" + side, source, "VBP", "VDDA", "VDDA", PSOURCE_W, PSOURCE_L, PSOURCE_FINGERS,
              "low density, Vdsat under 0.12 V")
        s.row()

    s.row("gain boost of the NMOS cascodes", "Each booster holds its fold node at YN.")
    for side, fold, gate in (("N", "FN", "GN"), ("P", "FP", "GP")):
        s.fet(PL, "MA0" + side, "AT" + side, "IN1", "VDDA", "VDDA", TAIL_UNIT_W * BOOST_TAIL_UNITS, TAIL_UNIT_L,
              BOOST_TAIL_UNITS, "booster tail, units of MB4")
        s.fet(PL, "MA1" + side, "AF1" + side, fold, "AT" + side, "AT" + side, BOOST_PAIR_W, BOOST_PAIR_L, 1,
              "booster pair")
        s.fet(PL, "MA2" + side, "AF2" + side, "YN", "AT" + side, "AT" + side, BOOST_PAIR_W, BOOST_PAIR_L, 1,
              "matched to MA1, YN is the fold target")
        s.fet(N, "MA3" + side, "AF1" + side, "IP1", "VSS", "VSS", SINK_UNIT_W * BOOST_SINK_UNITS, SINK_UNIT_L,
              BOOST_SINK_UNITS, "units of MB1")
        s.fet(N, "MA4" + side, "AF2" + side, "IP1", "VSS", "VSS", SINK_UNIT_W * BOOST_SINK_UNITS, SINK_UNIT_L,
              BOOST_SINK_UNITS, "units of MB1")
        s.row()
        s.fet(N, "MA5" + side, gate, "IP2", "AF1" + side, "VSS", BOOST_CASCODE_W, BOOST_CASCODE_L, 1,
              "small, keeps the booster poles above 1 GHz")
        s.fet(N, "MA6" + side, "AD" + side, "IP2", "AF2" + side, "VSS", BOOST_CASCODE_W, BOOST_CASCODE_L, 1,
              "matched to MA5")
        s.fet(PL, "MA7" + side, "AD" + side, "AD" + side, "VDDA", "VDDA", BOOST_MIRROR_W, BOOST_MIRROR_L, 1,
              "mirror load")
        s.fet(PL, "MA8" + side, gate, "AD" + side, "VDDA", "VDDA", BOOST_MIRROR_W, BOOST_MIRROR_L, 1,
              "mirror load, drives the M5 gate")
        s.fet(N, "MD" + side, gate, "PD", "VSS", "VSS", 1, 0.15, 1, "clamp")
        s.mim("CC" + side, gate, "VSS", MIM_SIDE, MIM_SIDE, BOOST_CAP_UNITS,
              "damps the boost loop, no peaking in the main loop gain")
        s.row()

    s.row("bias from the four currents")
    s.fet(N, "MB1", "IP1", "IP1", "VSS", "VSS", SINK_UNIT_W, SINK_UNIT_L, 1, "sink unit, 10 uA")
    s.fet(N, "MB2", "IP2", "IP2", "YN", "VSS", MB2_W, MB2_L, 1, "M5 density at 10 uA")
    s.fet(N, "MB3", "YN", "IP2", "VSS", "VSS", MB3_W, MB3_L, 1, "triode, sets the fold nodes near 0.22 V")
    s.fet(PL, "MB4", "IN1", "IN1", "VDDA", "VDDA", TAIL_UNIT_W, TAIL_UNIT_L, 1, "tail unit, 10 uA")
    s.fet(PL, "MB5", "IN2", "IN2", "VDDA", "VDDA", TAIL_UNIT_W, TAIL_UNIT_L, 1, "tail unit, 10 uA")
    s.row()
    s.fet(N, "MB6", "VBP", "IP1", "VSS", "VSS", SINK_UNIT_W * BIAS_UNITS, SINK_UNIT_L, BIAS_UNITS,
          "2 units of MB1, slews the M9 gates after PD")
    s.fet(P, "MB7", "VBP", "VBP", "VDDA", "VDDA", MB7_W * BIAS_UNITS, MB7_L, BIAS_UNITS, "M9 density at 20 uA")
    s.fet(N, "MB8", "VCP", "IP1", "VSS", "VSS", SINK_UNIT_W * BIAS_UNITS, SINK_UNIT_L, BIAS_UNITS,
          "2 units of MB1, slews the M7 gates after PD")
    s.fet(P, "MB9", "VCP", "VCP", "YP", "VDDA", MB9_W * BIAS_UNITS, MB9_L, BIAS_UNITS, "M7 density at 20 uA")
    s.fet(P, "MB10", "YP", "VCP", "VDDA", "VDDA", MB10_W * BIAS_UNITS, MB10_L, BIAS_UNITS,
          "triode, sets M9 Vds near 0.25 V")

    s.row("power-down clamps and output preset")
    s.fet(P, "MD1", "PDB", "PD", "VDDA", "VDDA", 1, 0.15, 1, "local PD inverter")
    s.fet(N, "MD2", "PDB", "PD", "VSS", "VSS", 0.5, 0.15, 1, "local PD inverter")
    s.fet(N, "MD3", "IP1", "PD", "VSS", "VSS", 1, 0.15, 1, "clamp")
    s.fet(N, "MD4", "IP2", "PD", "VSS", "VSS", 1, 0.15, 1, "clamp")
    s.fet(P, "MD5", "IN1", "PDB", "VDDA", "VDDA", 1, 0.15, 1, "clamp")
    s.fet(P, "MD6", "IN2", "PDB", "VDDA", "VDDA", 1, 0.15, 1, "clamp")
    s.row()
    s.fet(P, "MD7", "VBP", "PDB", "VDDA", "VDDA", 1, 0.15, 1, "clamp")
    s.fet(P, "MD8", "VCP", "PDB", "VDDA", "VDDA", 1, 0.15, 1, "clamp")
    s.fet(NL, "MD9", "OUTP", "PD", "VCM", "VSS", 1, 0.15, 1, "output preset, slow is fine")
    s.fet(PL, "MD10", "OUTP", "PDB", "VCM", "VDDA", 1, 0.35, 1, "output preset")
    s.fet(NL, "MD11", "OUTN", "PD", "VCM", "VSS", 1, 0.15, 1, "output preset")
    s.fet(PL, "MD12", "OUTN", "PDB", "VCM", "VDDA", 1, 0.35, 1, "output preset")
    return s


if __name__ == "__main__":
    main(sheet())
