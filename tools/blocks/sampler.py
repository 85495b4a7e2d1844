"""Bottom-plate sampling gates of the first MDAC."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from schematic import Sheet, main

INPUT_N_W = 20
INPUT_P_W = 40
INPUT_FINGERS = 4
SHORT_N_W = 10
SHORT_P_W = 20
SHORT_FINGERS = 2

PORTS = [("VDDA", "inout"), ("VSS", "inout"), ("VINP", "in"), ("VINN", "in"), ("VCM", "in"),
         ("S", "in"), ("SB", "in"), ("CALS", "in"), ("CALSB", "in"),
         ("B1P", "inout"), ("B2P", "inout"), ("B1N", "inout"), ("B2N", "inout")]
PLATES = [("VINP", "B1P"), ("VINP", "B2P"), ("VINN", "B1N"), ("VINN", "B2N")]

NL, PL = "nfet_01v8_lvt", "pfet_01v8_lvt"


def sheet():
    s = Sheet("imacyc_sampler", PORTS, "Bottom-plate sampling gates", __file__, columns=8)

    # The PMOS here have drain and source the other way round from the NMOS beside them, as
    # first drawn. With an even finger count the kit gives the source the larger junction
    # area, so we keep the order to leave the simulated netlist as it is.
    s.row("input gates")
    for k, (source, plate) in enumerate(PLATES, 1):
        s.fet(NL, f"MN{k}", plate, "S", source, "VSS", INPUT_N_W, 0.15, INPUT_FINGERS,
              "twice the MDAC bottom-plate gate")
        s.fet(PL, f"MP{k}", source, "SB", plate, "VDDA", INPUT_P_W, 0.35, INPUT_FINGERS,
              "twice the MDAC bottom-plate gate")

    s.row("common-mode short and bottom-plate reset")
    for k, (_, plate) in enumerate(PLATES, 5):
        s.fet(NL, f"MN{k}", plate, "CALS", "VCM", "VSS", SHORT_N_W, 0.15, SHORT_FINGERS, "as the MDAC bottom-plate gate")
        s.fet(PL, f"MP{k}", "VCM", "CALSB", plate, "VDDA", SHORT_P_W, 0.35, SHORT_FINGERS,
              "as the MDAC bottom-plate gate")

    s.row("estimated wire loads")
    for net in ("B1P", "B2P", "B1N", "B2N"):
        s.wire_load(f"CW{net}", net, "10f")
    return s


if __name__ == "__main__":
    main(sheet())
