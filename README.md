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
are Python in `model/`. The MDAC (stage network, OTA and CMFB) is drawn by Magic Tcl scripts in `layout/`, DRC and
LVS clean, and every bench that instantiates it or one of its leaves simulates the extraction; the other blocks are
simulated from their schematics.

## Results

The figures below come from one whole CI run (`.ci/run`, which runs `signoff run` on both configurations) on a
fresh clone of commit f2dcfe8, whose circuits are those of ef596af (a whole run of ef596af gave the same figures),
with the drawn cells simulated from their merged extraction, unless a row names a single-bench run (`signoff sim
signoff/imacyc.toml BENCH --corner C`). Rows not met, and parts not built yet, stand in `signoff/pending` with their
reasons; both configurations end `SIGNOFF OPEN`.

| Row | Figure (bench, corner) | Verdict |
|---|---|---|
| settling | 0.356 mV at ss_cold, 0.075 at tt, 0.084 at ss_hot, 0.039 at ff_hot (`settle`) | met; the MDAC configuration's row stays open until the bias, comparators, taps and sampler are drawn |
| hold_shift | 0.166 mV at ff_hot, 0.120 at ss_hot, 0.094 at tt, 0.046 at ss_cold (`settle`) | met |
| pm_differential, pm_common_mode | at least 60.2 and 84.2 deg, ss_cold, flip-around and amplify (`loop`) | met |
| ota_saturation, ota_saturation_ends, ota_gain_ends | at least 52.1 mV, 52.1 mV and 77.5 dB (`ota_op`, ss_cold, ss_cold, ss_hot) | met |
| ota_saturation_low_supply, ota_gain_low_supply | at least 52.1 mV (ss_cold) and 72.7 dB (ff_hot at 1.62 V), each corner's process and temperature at 1.62 V (`ota_op`) | met |
| ota_offset | 4.53 mV worst of 30 at tt, signed sigma 1.85 mV, so 5 mV lies 2.7 sigma out (`ota_offset`) | met |
| comparator_threshold | 27.0 mV worst of 30 at tt (`comp`, schematic) | met |
| comparator_in_converter | 20.5 mV at ff_hot, 9.5 to 16.5 mV at the other corners, comparators driven by the drawn MDAC (`decision`) | met |
| bias_startup | 385 ns at ss_cold (`startup`) | met |
| powerdown_current | 0.069 uA at ff_hot, each block on its own supply (`powerdown`) | met |
| early_advance | 1.24 ns at ff_hot, 1.58 to 2.52 ns at the other corners (`edges`) | met |
| dac_one_hot | 0 ns at every corner (`onehot`) | met |
| switch_gap, switch_gap_max, switch_overlaps | 1.11 ns at ff_hot; 2.16 ns at ss_cold, 2.10 ns at ss_hot; 0 (`phases`, with its own tighter options) | met |
| switch_settling | 0.0001 mV (`switches`) | met |
| wake_code, wake_time | at most 1 LSB and 1.834 us at every corner, four levels (`wake`) | met |
| function_corners | 1 LSB at ss_cold, 0.71 at tt and ff_hot, 0 at ss_hot (`levels`) | met |
| sampling_path, flip_around, forced_residue, switch_phases | 1.75 mV, 2.73 mV, 2.09 mV, 0 (`levels`, worst corners) | met |
| clip_low, clip_high | 0 and 1023 at every corner (`levels`) | met |
| active_power | 1.66 mW at tt (`power`) | met |
| function_typical | 9.46 bit, SINAD 58.7 dB, 32-point sine at 15/32 fs, calibrated on the same transistors (`sine`, tt); changing any one of the 32 codes by 1 LSB moves it by -0.31 to +0.13 bit | met |
| DRC, LVS, layout fault | zero errors in Magic and KLayout, four cells matched, C2-on-B1 fault caught by LVS (`signoff/mdac.toml`) | met |

The model, the calibration sequencer, its flow and their rows are not built yet (see `signoff/pending`). The
crossed corners and the mismatch run (four samples at ff_hot, all within the eight-level row's 2 LSB on 09931b3)
are in the datasheet.

## Commands

| Command | What it does |
|---|---|
| `make sim` | converts the eight DC levels at tt on the transistors, after the three calibration conversions, and prints the codes |
| `make layout` | draws the MDAC and its three leaves into `build/layout/` (Magic, about 1.5 minutes) |
| `make extract` | extracts the four drawn cells (`signoff extract layout/extract.toml`) and writes the merged netlists that both configurations simulate into `build/merged/` |
| `make crossed` | runs the block benches once more at the crossed corners of `benches/crossed.toml`, outside CI (about 165 CPU minutes on c24eb05) |
| `make mismatch` | runs the eight-level bench at ff_hot with device mismatch, nominal and four samples (`benches/mismatch.toml`), outside CI (55 minutes of wall time with two samples at a time on 09931b3, beside a CI run); it exits 1 while the row agreement has no value |
| `make test` | what CI runs: builds everything from source, runs the short tests, then `signoff run` whole on `signoff/mdac.toml` and `signoff/imacyc.toml`, and prints `signoff/pending` |

The schematics in `xschem/` are the sources, edited in xschem, with the reason for each size written beside the
device; `make netlist` netlists them into `build/xschem/`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). Two configurations are
judged. `signoff/imacyc.toml` runs the benches at the corners of the specification, holds every figure to the locked
limits in `signoff/imacyc.limits.toml`, and tries the planted start-up fault. `signoff/mdac.toml` judges the drawn
MDAC alone: DRC in Magic and KLayout, LVS of each cell, its settling row from `signoff/mdac.limits.toml`, and the
planted layout fault. The last line of each run is its verdict, and only `SIGNOFF PASS` means signed off. Items that are not met or not built yet are listed, with their reasons, in `signoff/pending`,
and while any stands there the verdict is `SIGNOFF OPEN`.

### Run time

The drawn cells are simulated from Magic's extraction with each device's parallel fingers written as one instance
of the whole width (`make extract`, `tools/merge_fingers.py`), as their schematics write them; finger by finger
the MDAC came to 483 devices against 157. Whole-converter runs use 2 ns steps and the options in
`benches/fast.spice`, and cost 70 to 100 s of CPU per simulated microsecond, most of it in the clock generator and
the controller's bridges (about 800 of the converter's 1,070 transistors). The wall time of each bench in the whole
CI run of the results above (f2dcfe8), from its run folder's first command to its last file (eight jobs at once,
so each ran slower than it would alone; the command benches start several ngspice runs side by side):

| Bench | Runs | Wall time of each run | All runs |
|---|---|---|---|
| levels | 4 corners, 3 ngspice each | 773 to 972 s | 3,414 s |
| wake | 4 corners, 2 ngspice each | 722 to 1,011 s | 3,262 s |
| phases | 4 corners | 374 to 503 s | 1,723 s |
| settle | 4 corners in each configuration, 2 ngspice at a time | 249 to 268 s (imacyc), 117 to 123 s (mdac) | 1,517 s |
| switches | 4 corners | 260 to 318 s | 1,134 s |
| sine | tt, 5 ngspice | 1,114 s | 1,114 s |
| comp | tt, 30 mismatch samples | 29 to 51 s | 1,091 s |
| edges | 4 corners | 110 to 151 s | 527 s |
| power | tt | 456 s | 456 s |
| onehot | 4 corners | 60 to 80 s | 275 s |
| decision | 4 corners, 2 ngspice at a time | 38 to 50 s | 186 s |
| powerdown | ff_hot | 87 s | 87 s |
| startup, loop, ota_op, ota_offset, controller | 4, 4, 8 (4 corners at their own supply and at 1.62 V), 30 samples, 1 | under 12 s | 142 s |

The whole CI run of the results above (`.ci/run` on a fresh clone of f2dcfe8, empty HOME, 8 jobs, nothing else on
the machine) took 34 minutes of wall time and 257 CPU minutes (user 15,290 s, system 130 s, `/usr/bin/time -v`),
still over the 200 CPU minutes it aims at (`ci_cpu_time` in `signoff/pending`). The run of ef596af took 264, with
`make mismatch` beside it, and the run of 6dac110 took 447; what made the later runs cheaper was not traced.

## Repository

| Path | Contents |
|---|---|
| `xschem/` | the leaf schematics and the MDAC parent (stage network, OTA, CMFB), with their symbols |
| `spice/imacyc.spice`, `spice/imacyc_logic.spice` | the assembly and the controller's crossing (bridges, kit buffers, d_cosim) |
| `rtl/imacyc_ctrl.sv`, `sim/imacyc_ctrl_cosim.sv` | the controller and its co-simulation wrapper |
| `benches/` | the ngspice decks and the whole-converter benches; `benches/crossed.toml` adds the crossed corners for `make crossed`, `benches/mismatch.toml` the mismatch samples for `make mismatch` |
| `model/` | the stage model, the calibration solver, the code formula and the figures of merit |
| `layout/` | the Magic Tcl scripts of the MDAC and its leaves, with their shared placing and wiring procedures; `layout/extract.toml` names the drawn cells for `signoff extract` |
| `tools/` | the finger merging of the extraction, the layout pictures, the plots and the README's results table |
| `tests/` | unit tests, the controller's Icarus bench, the planted faults (`tests/faults/`) |
| `doc/` | datasheet, design review table, design failures |

Tools used: ngspice 45 with XSPICE and the Icarus shim, xschem, Icarus Verilog 13, Magic, Netgen, KLayout, Python 3.11
with NumPy, and `signoff`. `tools/plots.py` also needs matplotlib.
