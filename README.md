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

Every figure here comes from one whole sign-off run, `signoff run signoff/imacyc.toml -j 8` at commit 77f8f28, on the schematic netlists of
every block (nothing is drawn or extracted yet). At tt the three forced calibration conversions gave a radix of
1.9482 and DAC steps of 759.0 mV (`levels`), and the coherent 32-point sine at 15/32 of the sample rate, weighted
with the coefficients of its own calibration run, gave a SINAD of 58.35 dB, 9.40 effective bits (`sine`). The
eight DC levels stay within 0.86 LSB of the end-point line at every corner, and inputs 50 mV beyond full scale clip
to codes 0 and 1023. The table below is printed by `tools/results.py` from that run's report and
`signoff/pending`; "open" rows stand in `signoff/pending` with their reasons.

| Row | What it judges | Figure (worst corner) | Verdict |
|---|---|---|---|
| enob | ENOB after calibration, near-Nyquist sine, model fed by block simulations (extracted once drawn) | - | open: not built yet |
| settling | residue against its final value 32 ns into amplify, and at the end of the hold; worst step | 1.259 mV (at most 0.6) at ss_cold; 4 values from 0.04961 to 1.259, 2 outside | missed, open |
| pm_differential | phase margin of the differential loop, worst of amplify, hold and flip-around, real loads | 79.5572 deg (at least 60) at ss_cold; 4 values from 79.557 to 83.257 | met |
| pm_common_mode | phase margin of the common-mode loop, worst of amplify, hold and flip-around, real loads | 86.3811 deg (at least 60) at ss_cold; 4 values from 86.381 to 87.645 | met |
| bias_startup | bias current within 1% of final after a supply ramp and after power-down release, worse of the two | 439.7313 ns (at most 500) at ss_cold; 4 values from 246.91 to 439.73 | met |
| wake_code | first valid code after power-down release against the settled code | 0 LSB (at most 4) at tt; 4 values from 0 to 0 | met |
| wake_time | time from power-down release to the first valid code | 1.833198 us (at most 2) at tt; 4 values from 1.8331 to 1.8332 | met |
| powerdown_current | supply current of the analog blocks in power-down | 3.85887 uA (at most 2) at ff_hot | missed, open |
| comparator_threshold | largest threshold error of either comparator before trim, mismatch run | 28.5196 mV (at most 60) at tt sample 22; 30 values from 4.4825 to 28.52 | met |
| active_power | supply and reference power converting at 1 MS/s | 0.871985 mW (at most 2.2) at tt | met |
| function_typical | coherent near-Nyquist sine on transistors, raw bits weighted with coefficients from a calibration run on the same transistors | 9.401 bit (at least 8.8) at tt | met |
| function_corners | eight DC levels across full scale on transistors, weighted as in the sine run: largest deviation from the end-point line | 0.8571 LSB (at most 2) at tt; 4 values from 2.842e-14 to 0.8571 | met |
| agreement | transistor raw bits weighted with the model's coefficients against the model's codes, eight DC levels | - | open: not built yet |
| sequencer_bench | failed checks of the self-checking bench around the model | - | open: not built yet |
| calibration_clocks | clocks from calibration start to coefficients held | - | open: not built yet |
| reset_unknowns | outputs unknown after reset | - | open: not built yet |
| flow_setup_slack | worst setup slack of the routed sequencer, slow and fast corners | - | open: not built yet |
| flow_hold_slack | worst hold slack of the routed sequencer, slow and fast corners | - | open: not built yet |
| flow_violations | routing, antenna and placement violations of the routed sequencer | - | open: not built yet |
| ota_offset | OTA input-referred offset over mismatch; more leaves the forced calibration record no room | 7.67368 mV (at most 5) at tt sample 21; 30 values from 0.15022 to 7.6737, 3 outside | missed, open |
| ota_saturation | smallest margin past saturation of any OTA device, outputs at VCM | 70.56 mV (at least 50) at ss_cold; 4 values from 70.56 to 142.2 | met |
| switch_settling | error left after 32 ns by each switch into its capacitor, 0.8 V step | 0.0008 mV (at most 0.6) at ff_hot; 4 values from 0 to 0.0008 | met |
| hold_shift | held residue at the fall of P1E against the residue at the fall of P2E, decision toggling | 2.669 mV (at most 0.3) at ff_hot; 4 values from 0.9517 to 2.669, 4 outside | missed, open |
| sampling_path | C2 bottom plates against the input at the end of clock 0 | 1.132 mV (at most 5) at ss_hot; 4 values from 0.3739 to 1.132 | met |
| flip_around | flip-around output against the input at the end of clock 1 | 0.7463 mV (at most 10) at ff_hot; 4 values from 0.5289 to 0.7463 | met |
| forced_residue | r1 of the forced conversions against -D+ and +D- from calibration | 3.111 mV (at most 20) at ff_hot; 4 values from 0.06712 to 3.111 | met |
| switch_phases | switch-line pulses outside their phases, and DAC pulses outside clocks 2 to 10 | 0 (at most 0) at tt; 4 values from 0 to 0 | met |
| clip_low | code of an input 50 mV below full scale | 0 (at most 0) at tt; 4 values from 0 to 0 | met |
| clip_high | code of an input 50 mV above full scale | 1023 (at least 1023) at tt; 4 values from 1023 to 1023 | met |
| controller_bench | failed checks of the controller bench | 0 (at most 0) at tt | met |
| controller_reset | controller outputs unknown after reset | 0 (at most 0) at tt | met |

## Commands

| Command | What it does |
|---|---|
| `make sim` | converts the eight DC levels at tt on the transistors, after the three calibration conversions, and prints the codes |
| `make layout` | draws the MDAC and its three leaves into `build/layout/` (Magic, about 1.5 minutes) |
| `make test` | what CI runs: builds everything from source, runs the short tests, then `signoff run` whole on `signoff/mdac.toml` and `signoff/imacyc.toml`, and prints `signoff/pending` |

The schematics in `xschem/` are the sources, edited in xschem, with the reason for each size written beside the
device; `make netlist` netlists them into `build/xschem/`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). Two configurations are
judged. `signoff/imacyc.toml` runs the benches at the corners of the specification, holds every figure to the locked
limits in `signoff/imacyc.limits.toml`, and tries the planted start-up fault. `signoff/mdac.toml` judges the drawn
MDAC alone: DRC in Magic and KLayout, LVS of each cell, its settling row from `signoff/mdac.limits.toml`, and the
planted layout fault. Its last line is the verdict, and only `SIGNOFF PASS`
means signed off. Items that are not met or not built yet are listed, with their reasons, in `signoff/pending`,
and while any stands there the verdict is `SIGNOFF OPEN`.

The whole run above (`signoff run signoff/imacyc.toml -j 8` on 8 cores) took 2570 s of wall time and 18384 s of
user CPU time (5.1 CPU hours, by `/usr/bin/time`). The longest benches are the sine (29 minutes of wall time) and
the levels (21 to 22 minutes per corner); each whole-converter bench sets `minutes` to its measured time plus
half. This is above the 30 minutes that CI aims at: the code benches run each ngspice job on one thread, and the
whole-converter runs cost about 2 CPU minutes per simulated microsecond.

## Repository

| Path | Contents |
|---|---|
| `xschem/` | the leaf schematics and the MDAC parent (stage network, OTA, CMFB), with their symbols |
| `spice/imacyc.spice`, `spice/imacyc_logic.spice` | the assembly and the controller's crossing (bridges, kit buffers, d_cosim) |
| `rtl/imacyc_ctrl.sv`, `sim/imacyc_ctrl_cosim.sv` | the controller and its co-simulation wrapper |
| `benches/` | the ngspice decks and the whole-converter benches |
| `model/` | the stage model, the calibration solver, the code formula and the figures of merit |
| `layout/` | the Magic Tcl scripts of the MDAC and its leaves, with their shared placing and wiring procedures |
| `tests/` | unit tests, the controller's Icarus bench, the planted faults (`tests/faults/`) |
| `doc/` | datasheet, design review table, design failures |

Tools used: ngspice 45 with XSPICE and the Icarus shim, xschem, Icarus Verilog 13, Python 3.11 with NumPy, and
`signoff`. `tools/plots.py` also needs matplotlib.
