# imacyc

imacyc is a 10-bit cyclic (algorithmic) ADC for the column read-out of a CMOS image sensor, on SKY130. One fully
differential 1.5-bit stage samples the column, then amplifies its own residue nine times, and a final decision ends
the word: 12 clocks of 12 MHz per sample, so 1 MS/s. The stage's radix and DAC steps are not trimmed in analog. With
its input shorted the converter runs three conversions with the first decision forced to +1, 0 and -1, and the
raw bits are then weighted with the radix and the two DAC steps solved from them. The converter can be powered
down between rows and converts again within 2 us of release.

```
            column line                    1.5-bit stage, used 10 times
 VINP/VINN ----------> sampler --> B1, B2 --> MDAC (C1 20, C2 19, C3 20 units; folded-cascode OTA, SC CMFB) --> OUTP/OUTN
                         ^  (VCM short)          ^ DAC: VREFP / VCM / VREFN                                     |
                         |                       |                                                              v
            CLK -----> clock generator <---- decision latches <---- QP, QN <---- two StrongARM comparators <---+
                         ^   (P1, P2, P1E, P2E,        |                           ^ taps VCM +-100 mV (res_high_po)
                         |    mode latches, drivers)   |
                     mode lines                        v
                  controller (SystemVerilog) -----> RAW[19:0], VALID      bias: constant-gm core, start-up, PD
```

Every analog block is a transistor-level xschem schematic on the SKY130 PDK, the assembly is hand-written SPICE, and
the controller is SystemVerilog run in Icarus inside ngspice (d_cosim). The calibration solver and the code formula
are Python in `model/`. The MDAC is not drawn yet, so every figure below comes from the schematic netlists.

## Results

RESULTS_TABLE

## Commands

| Command | What it does |
|---|---|
| `make sim` | converts the eight DC levels at tt on the transistors, after the three calibration conversions, and prints the codes |
| `make test` | what CI runs: builds everything from source, runs the short tests, then `signoff run signoff/imacyc.toml` whole, and prints `signoff/pending` |

`make schematics` rewrites `xschem/*.sch` from `tools/blocks/`, which hold every device size with its reason, and
`make netlist` netlists them into `build/xschem/`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs the benches of
`signoff/imacyc.toml` at the corners of the specification, holds every figure to the locked limits in
`signoff/imacyc.limits.toml`, and tries the planted fault. Its last line is the verdict, and only `SIGNOFF PASS`
means signed off. Items that are not met or not built yet are listed, with their reasons, in `signoff/pending`,
and while any stands there the verdict is `SIGNOFF OPEN`.

SIGNOFF_TIME

## Repository

| Path | Contents |
|---|---|
| `tools/schematic.py`, `tools/blocks/` | the schematic generator and one description per block |
| `xschem/` | the leaf and MDAC schematics (generated, with their symbols) |
| `spice/imacyc.spice`, `spice/imacyc_logic.spice` | the assembly and the controller's crossing (bridges, kit buffers, d_cosim) |
| `rtl/imacyc_ctrl.sv`, `sim/imacyc_ctrl_cosim.sv` | the controller and its co-simulation wrapper |
| `benches/` | the ngspice decks and the whole-converter benches |
| `model/` | the stage model, the calibration solver, the code formula and the figures of merit |
| `tests/` | unit tests, the controller's Icarus bench, the planted fault |
| `doc/` | datasheet, design review table, design failures |

Tools used: ngspice 45 with XSPICE and the Icarus shim, xschem, Icarus Verilog 13, Python 3.11 with NumPy, and
`signoff`. `tools/plots.py` also needs matplotlib.
