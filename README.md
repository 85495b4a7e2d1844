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
fresh clone of commit cbcbd8f, with the drawn cells simulated from their merged extraction, unless a row names a
single-bench run (`signoff sim signoff/imacyc.toml BENCH --corner C`). Rows not met, and parts not built yet, stand
in `signoff/pending` with their reasons; both configurations end `SIGNOFF OPEN`.

| Row | Figure (bench, corner) | Verdict |
|---|---|---|
| settling | 0.307 mV at ss_cold, 0.080 at tt, 0.057 at ss_hot, 0.033 at ff_hot (`settle`) | met; the MDAC configuration's row stays open until the bias, comparators, taps and sampler are drawn |
| hold_shift | 0.96 mV at ff_hot, 0.89 at tt, 0.55 at ss_cold, 0.23 at ss_hot (`settle`) | missed, open |
| pm_differential, pm_common_mode | at least 60.6 and 82.7 deg, ss_cold, flip-around and amplify (`loop`) | met |
| ota_saturation, ota_saturation_ends, ota_gain_ends | at least 52.1 mV, 52.1 mV and 71.9 dB (`ota_op`, ss_cold, ss_cold, ss_hot) | met |
| ota_offset | 3.15 mV worst of 30 at tt, signed sigma 1.57 mV, so 5 mV lies 3.2 sigma out (`ota_offset`) | met |
| comparator_threshold | 27.0 mV worst of 30 at tt (`comp`, schematic) | met |
| comparator_in_converter | 20.5 mV at ff_hot, 11.5 to 17.5 mV at the other corners, comparators driven by the drawn MDAC (`decision`) | met |
| bias_startup | 385 ns at ss_cold (`startup`) | met |
| powerdown_current | 0.060 uA at ff_hot, each block on its own supply (`powerdown`) | met |
| early_advance | 1.22 ns at ff_hot, 1.54 to 2.50 ns at the other corners (`edges`) | met |
| dac_one_hot | 0 ns at every corner (`onehot`) | met |
| switch_gap, switch_gap_max, switch_overlaps | 1.06 ns at ff_hot; 2.52 ns at ss_cold, 2.35 ns at ss_hot; 0 (`phases`) | switch_gap and switch_overlaps met; switch_gap_max missed at ss_cold, open |
| switch_settling | 0.0002 mV (`switches`) | met |
| wake_code, wake_time | at most 1 LSB and 1.834 us at every corner, four levels (`wake`) | met |
| function_corners | 0.86 LSB at ff_hot, 0.71 at tt, ss_cold and ss_hot (`levels`) | met |
| sampling_path, flip_around, forced_residue, switch_phases | 1.42 mV, 3.06 mV, 3.88 mV, 0 (`levels`, worst corners) | met |
| clip_low, clip_high | 0 and 1023 at every corner (`levels`) | met |
| active_power | 1.66 mW at tt (`power`) | met |
| function_typical | 9.85 bit, SINAD 61.07 dB, 32-point sine at 15/32 fs, calibrated on the same transistors (`sine`, tt) | met |
| DRC, LVS, layout fault | zero errors in Magic and KLayout, four cells matched, C2-on-B1 fault caught by LVS (`signoff/mdac.toml`) | met |

The model, the calibration sequencer, its flow and their rows are not built yet (see `signoff/pending`). The
crossed corners and the mismatch run, in which one of four samples misses the eight-level row at ff_hot, are in the
datasheet.

## Commands

| Command | What it does |
|---|---|
| `make sim` | converts the eight DC levels at tt on the transistors, after the three calibration conversions, and prints the codes |
| `make layout` | draws the MDAC and its three leaves into `build/layout/` (Magic, about 1.5 minutes) |
| `make extract` | extracts the four drawn cells (`signoff extract layout/extract.toml`) and writes the merged netlists that both configurations simulate into `build/merged/` |
| `make crossed` | runs the block benches once more at the crossed corners of `benches/crossed.toml`, outside CI (about 220 CPU minutes) |
| `make mismatch` | runs the eight-level bench at ff_hot with device mismatch, nominal and four samples (`benches/mismatch.toml`), outside CI (about 25 CPU minutes a sample, 126 CPU minutes on eeb344f) |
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
CI run of the results above, from its run folder's first command to its last file (eight jobs at once, so each ran slower than it
would alone; the command benches start several ngspice runs side by side):

| Bench | Runs | Wall time of each run | All runs |
|---|---|---|---|
| levels | 4 corners, 3 ngspice each | 1,460 to 1,750 s | 6,234 s |
| wake | 4 corners, 2 ngspice each | 1,130 to 1,804 s | 5,306 s |
| sine | tt, 5 ngspice | 2,142 s | 2,142 s |
| settle | 4 corners in each configuration, 2 ngspice at a time | 534 to 574 s (imacyc), 221 to 243 s (mdac) | 3,174 s |
| switches | 4 corners | 492 to 587 s | 2,195 s |
| edges | 4 corners | 414 to 500 s | 1,820 s |
| comp | tt, 30 mismatch samples | 44 to 92 s | 1,790 s |
| phases | 4 corners | 387 to 511 s | 1,765 s |
| decision | 4 corners, 2 ngspice at a time | 140 to 246 s | 829 s |
| power | tt | 817 s | 817 s |
| onehot | 4 corners | 164 to 190 s | 702 s |
| powerdown | ff_hot | 146 s | 146 s |
| startup, loop, ota_op, ota_offset, controller | 4, 4, 4, 30 samples, 1 | under 20 s | 220 s |

The whole CI run of the results above (`.ci/run` on a fresh clone of cbcbd8f, 8 jobs, while one or two ngspice runs
of `make mismatch` and `make crossed` shared the machine for most of it) took 62 minutes of wall time and 435 CPU minutes
(user 25,950 s, system 149 s), about twice the 200 CPU minutes it aims at (`ci_cpu_time` in `signoff/pending`).
The run of 1c40e2a took 392 and that of cb87101 486. The levels, wake and sine benches need about 170 simulated
microseconds of the whole converter between them, which alone is 200 to 280 CPU minutes at its speed, and the
option trials that would have cut it broke the converter's decisions (`doc/failures.rst`).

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
