Design review
=============

The plan was reviewed before any circuit existed, by reading it against the specification and working concrete
cases through it (R1 to R14). A second reading of the plan added the cases C1 to C4, and the first whole-converter
runs found S1. Each row gives the failing case, its severity, the fix and the test or run that now covers it. Bench
names are those of ``signoff/imacyc.toml``; where the part is not built yet, the row says so, and the item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 27 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - C2's DAC switch followed the SR latches in every P2, so clock 0 pulled C2's bottom plate to VCM while
       sampling and clock 1 clamped the flip-around output; the calibration force had no path to the switch.
     - high
     - DAC switch = P2 AND AMP AND (forced or latched decision), inside the clock generator.
     - ``levels`` at every corner, rows ``sampling_path``, ``flip_around`` and ``forced_residue``: B2P-B2N against
       the input at the end of clock 0 and the flip-around output at the end of clock 1 for levels up to +-0.77 V,
       and r1 of the forced conversions against -D+ and +D- from calibration. The same runs count DAC pulses outside
       clocks 2 to 10 (``switch_phases``).
   * - R2
     - With C1 = C2 the back end follows residues only to D/(g - 1), about D, so a 3 mV OTA offset sent the forced
       record over range.
     - high
     - C2/C1 below 1 (now 0.95, see C1), stage offset and clipping in the model, out-of-range records flagged.
     - Solver tests with records at the edge (``tests/test_calibration.py``). ``make mismatch``: four mismatch
       samples of the whole converter at ff_hot calibrated in range with stage offsets up to 8.9 mV and forced
       residues within 768 mV (datasheet, run on 3a2860c). Model sweep and the sequencer's saturated-record case:
       not built yet.
   * - R3
     - With the input shorted the DAC step cancels, and the fixed-point iteration for g runs away.
     - high
     - g by bisection over 1.90 to 2.05 in 16 steps, D-/D+ by a linear solve, scale by convention.
     - ``tests/test_calibration.py``: g within 1e-4 at g = 1.95 and 1.97 with +-10 mV offsets and unequal D+ and
       D-. The cases at g = 2.00 are listed misses: there a forced record always leaves the range when D+ and D-
       differ.
   * - R4
     - Calibration started before the bias had settled, and a PD during a group resumed with lost charge.
     - high
     - Wake window after RST_N, CAL and every PD release; 17 conversions per group, the first dropped; a PD
       restarts the group.
     - Controller: wake window in ``tests/rtl/imacyc_ctrl_tb.sv``. Sequencer cases and the supply-ramp run: not
       built yet.
   * - R5
     - PD left the start-up injector free, so a start-up strong enough to start the core in time drew several uA
       in power-down.
     - high
     - PD disables the injector and forces its sense node off; the start-up senses a level.
     - ``powerdown`` at ff_hot, ``startup`` from PD release at every corner (440 ns worst, ss_cold). The bias block
       draws 4 to 8 nA in PD at ff_hot (scratch run); the converter's 3.86 uA there (row open) comes from the clock
       generator's leakage.
   * - R6
     - An asynchronous PD released just after a rising edge made the first code come at 2.00 to 2.17 us.
     - high
     - Wake window of 8 clocks from the synchronised edge; first code within 23 clocks.
     - ``wake`` at every corner, PD released 1 ns after a rising CLK edge.
   * - R7
     - A short wake window left the switched-capacitor CMFB 120 mV off at the first sample.
     - medium
     - Bias settles in 400 ns; PD presets the OTA outputs and the CMFB capacitors.
     - ``wake`` at every corner, from the power-down leakage state.
   * - R8
     - Only the amplify loop was to be checked, while hold and flip-around have larger feedback factors; the hold
       had no settling check.
     - medium
     - Loop bench reports the worst of amplify, hold and flip-around; settle adds the hold error at P1E.
     - ``loop`` and ``settle`` at every corner. The hold check found a miss: 1.26 mV at ss_cold and 0.76 mV at
       ss_hot against 0.6 mV (row ``settling`` open); the phase margins are 79.6 and 86.4 deg at worst.
   * - R9
     - Transmission gates at 0.8 V do not conduct at ss_cold, 1.62 V.
     - high
     - Summing-node side at VCMI = 0.45 V with NMOS switches; signal-side gates on LVT devices.
     - ``switches`` at every corner; ``settle`` with d = 0 steps at every corner.
   * - R10
     - An OTA input common mode of 0.8 V left no tail headroom at ss_cold.
     - medium
     - PMOS input pair at VCMI = 0.45 V.
     - ``ota_op`` at every corner (row ``ota_saturation``): every OTA device at least 50 mV past saturation, the
       power-down switches and the two deliberately triode halves of the self-cascode bias stacks aside.
   * - R11
     - The decision reached C2 about 0.3 ns after P2E, while C2's top plate was still on the summing node.
     - high
     - Each decision passes a latch that opens only after P2 has fallen.
     - ``settle`` at every corner with the comparators driving C2 and d toggling every cycle, row ``hold_shift``:
       held output against the residue at P2E. Missed at 0.95 to 2.67 mV over the corners at first; met since the
       fourth attempt (doc/failures.rst), at most 0.17 mV (ff_hot).
   * - R12
     - P1 and P2 mode lines launched on one edge opened a phase in the wrong mode, depending on bridge delays.
     - medium
     - Every mode line is retimed by a latch transparent while its phase is low; bridge delays are set.
     - ``levels`` at every corner, row ``switch_phases``: every switch line against the table in the middle of each
       phase, and no two conflicting switches closed together for more than 50 ps. ``clkgen`` checks the same at
       block level (run by hand).
   * - R13
     - The sine run alone exceeded the run limit, and CI took twice the planned CPU time.
     - medium
     - The sine runs as four parallel runs of eight conversions; faults aim at short benches.
     - Run times in the README: the whole sign-off took 43 minutes on 8 cores, 5.1 CPU hours, above the 30-minute
       aim; the sine alone 29 minutes.
   * - R14
     - The ENOB budget understated quantisation, compression and later-cycle noise.
     - low
     - Compression 0.1 %, quantisation 0.55 mV, later cycles 0.25 mV.
     - Model runs: not built yet.
   * - C1
     - At C2/C1 = 0.96 a 5 mV OTA offset leaves the forced d1 = -1 record 1.8 mV from the back end's fixed point,
       so d2 to d10 are all +1 and calibration repeats forever.
     - high
     - C2/C1 = 0.95 (40 mV of margin); OTA offset held to 5 mV over mismatch; the sequencer must limit repeats and
       raise an error.
     - ``RangeMargin`` in ``tests/test_calibration.py``; ``ota_offset`` over 30 samples. Repeat limit: not built
       yet.
   * - C2
     - P1 mode lines launched on the rising edge could miss their retiming latch, which closes when P1 rises.
     - medium
     - P1 mode lines launch on the falling CLK edge and P2 lines on the rising edge, half a clock each.
     - ``tests/rtl/imacyc_ctrl_tb.sv`` checks the launch edges. Output constraints in the flow: not built yet.
   * - C3
     - One stored weight per position cannot apply two DAC steps; 5 LSB of D+ - D- left a 2.5 LSB step.
     - high
     - A weight for each sign of each position, in the model and in the code formula.
     - ``Codes.test_signed_steps`` in ``tests/test_calibration.py``; ``levels`` and ``sine`` weight by sign. The
       calibration RTL is not built yet.
   * - C4
     - A PD pulse shorter than a clock stopped the analog blocks but never reached the controller.
     - high
     - The PD synchroniser is set asynchronously and released synchronously.
     - Short-pulse case in ``tests/rtl/imacyc_ctrl_tb.sv``.
   * - S1
     - The comparators fired at the fall of P2E, 0.06 ns after C3's sampling switch opened. Their kickback (about
       17 mV on the outputs) was partly sampled by C3 and left the summing nodes 6 mV off when T12X opened, so the
       held residue moved by 7 mV (``settle`` at tt).
     - medium
     - LATCH rises with the fall of P2, after T12X has opened, so the kickback moves no stored charge.
     - ``settle``, row ``hold_shift`` (7.0 mV before, 2.3 mV after, at tt).

Review of the first whole-converter landing
-------------------------------------------

The landed schematics and benches were read again as at a design review, and the short benches were run at
ss_cold, ff_hot and tt (R15 to R27). The revised plan was then read once more for its CPU budget and parasitics
(P1, P3, P5). Figures are from ``signoff sim signoff/imacyc.toml BENCH --corner CORNER`` on the schematic unless
the row says extracted, which means the drawn MDAC's extraction through its layout keys.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 27 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - The settle bench read its last hold point 0.2 ns before the P1E edge and fitted a geometric tail to three
       samples, which turned steps of 0.15 mV into a 1.26 mV error at ss_cold and gave exactly 0 on a tail that
       was not monotonic.
     - high
     - Each worst step is run twice from the same start, once with its phase ten times longer, so the final value
       is simulated. Every value is read 1 ns before the early line starts to fall. The MDAC, its bias and the
       comparators are driven through kit buffers.
     - ``settle`` (rows ``settling`` and ``hold_shift``, and the MDAC configuration's ``settling``);
       ``tests/test_waves.py`` on a known exponential, a ringing tail, a tail that is not monotonic and missing
       input.
   * - R16
     - 3.86 uA in power-down at ff_hot, mostly minimum-length PMOS leakage in the clock generator, the OTA tail
       leaking into M4, and CLK still toggling the input gate.
     - high
     - CLK gated by PD at the clock generator's first gate; every short PMOS in the clock generator, the stage's
       gating, the CMFB logic and the OTA's PD inverter on HVT at 1.6 times the width; OTA and booster tails on
       standard Vt.
     - ``powerdown`` at every corner, entered from a running conversion, current of each block: 0.047 uA at ff_hot
       on the schematic (MDAC 0.033, clock generator 0.009 uA).
   * - R17
     - The early lines led by only 0.38 ns at ff_hot, so DAC charge reached the summing node before T12X opened,
       and the held residue moved with the decision.
     - high
     - Two more delay cells in each early chain and T12X, T3X from the early lines: 1.38 ns of advance at ff_hot
       (``clkgen``), and the last early gate leads the first bottom-plate or DAC gate at the MDAC by 1.26 ns at
       ff_hot and 1.62 ns at ss_cold.
     - ``edges`` at every corner (row ``early_advance``); each late chain is now six clkdlybuf4s50, which slow with
       the corner as the early path does (1.22 ns at ff_hot, 1.40 ns at ss, 1.98 V and -20 C). The held residue
       still moved by about 2 mV whenever d was not 0: the advance was not the main cause. Three attempts at the row
       ``hold_shift`` (doc/failures.rst) took the drawing's couplings out with VSS strips and left T12X's charge
       split, 0.63 to 0.89 mV. The fourth balanced the summing nodes' wiring, halved T12X and widened the DAC
       switches at VREFP: at most 0.17 mV at the four corners (``settle``). By hand on the settle deck at 1.8 V and
       27 C, sf gave 2.28 mV and fs 1.60 mV of shift before those strips.
   * - R18
     - OTA offset sigma 3.0 mV, worst 7.67 mV of 30, from the LVT input pair in moderate inversion.
     - medium
     - Input pair 480/0.5 in weak inversion, M9 280/1.4, booster pairs 32/1 and mirrors 10/2. For settling on the
       drawn MDAC the pair became 360/0.35, which brought the sigma back to 1.79 mV. Split by each device's
       threshold sensitivity, 61% of the variance was the pair's, 21% the boosters' (their offset moves the fold
       node, where the short pair's own output conductance turns it into current) and 12% the sinks M3. The pair
       is now 480/0.35, the booster pairs standard-Vt 20/1, their sinks MA3/MA4 44/2 and MA5/MA6 12/0.5.
     - ``ota_offset`` over 30 samples at tt on the extraction: 3.15 mV worst, signed sigma 1.57 mV, so 5 mV lies
       3.2 sigma out (branch run of 97ee997; 3.53 mV and 1.79 mV before). It costs margin elsewhere at ss_cold:
       flip-around phase margin 60.6 deg, settling 0.307 mV, start-up 385 ns (``loop``, ``settle``, ``startup``;
       the whole run's figures are in the README). After the wider cascode M7 of 5d4d43c the redrawn OTA's
       extraction numbers its devices differently, so the 30 samples draw their mismatch onto other devices: 4.53 mV
       worst, signed sigma 1.85 mV, 5 mV at 2.7 sigma (CI run of c24eb05). On the schematic, whose order did not
       change, the old and new cascode both give 3.12 mV worst and sigma 1.75 mV (single-bench runs with
       ``--schematic``), so the change is the draw and not the circuit, and the 3.2 sigma above was a favourable
       draw.
   * - R19
     - Non-overlap was judged at VDD/2, and the stage's own T12XE and T3XE gating was in no bench.
     - medium
     - Every MDAC and sampler switch is judged on and off at its own threshold against the level it passes, in a
       whole conversion.
     - ``phases`` at every corner (rows ``switch_gap``, ``switch_gap_max``, ``switch_overlaps``);
       ``tests/test_phases.py``. The largest gap was 3.19 ns at ss_cold; with gap cells whose delay hardly moves
       over the corners (dlygate4sd3) and wider T12V and T3V pull-ups it is 2.43 ns there.
   * - R20
     - The wake bench compared the first codes with the third conversion of the same wake, so a common drift
       cancelled.
     - medium
     - Each first code against the code of the same level in a run that never powered down, at -0.7, -0.2, 0.2
       and 0.7 V, weighted with that run's own calibration; the four wakes run one after another in one transient.
     - ``wake`` at every corner (rows ``wake_code``, ``wake_time``); ``tests/test_converter.py`` on the release
       schedule, the PD line and the first VALID after each release.
   * - R21
     - The OTA's gain at the residue ends was assumed, never measured.
     - medium
     - DC gain and saturation margins with each output at 0.4 V and 1.2 V.
     - ``ota_op`` at every corner (rows ``ota_gain_ends``, ``ota_saturation_ends``). The first run on the extracted
       OTA found 27.8 dB at ff_hot; with the fold-node window widened the gain at the ends is at least 74.2 dB and
       every device keeps 52.5 mV of saturation (extracted).
   * - R22
     - The bias current followed the corner (6.79 uA at ss_cold against 10 uA), and start-up took 440 ns.
     - medium
     - R1 at the kit's 1.41 um width, sized for 10 uA units at ss_cold; IP1 doubled to 20 uA.
     - ``startup`` at every corner: 373 ns at ss_cold, 286 ns at tt (schematic); ``power`` at tt.
   * - R23
     - Nothing made the DAC decode one-hot.
     - medium
     - Each DAC gate is a NAND that also takes the other two lines' complements, so a line rises only while the
       other two are off.
     - ``onehot`` with the comparator inputs stepped through their threshold, then a clean decision of each sign
       (row ``dac_one_hot``). The deck gives 0 for the old decode too, because a mid-level input regenerates before
       P2, so it shows the new decode clean but does not reproduce the old fault. It starts in power-down, where the
       operating point converges at ss_cold.
   * - R24
     - ``loop.sp`` and ``switches.sp`` carried copies of the MDAC's devices and sizes.
     - high
     - Both benches instantiate the cells. The loop bench wires the stage, OTA and CMFB as the MDAC does, with its
       probe at the OTA outputs, and adds the parent routing read from the MDAC's extraction.
     - ``loop`` and ``switches`` at every corner, on the extracted leaves.
   * - R25
     - The schematics were written by a Python program and could not be edited in xschem.
     - medium
     - The writer and its block descriptions are gone; the schematics are the sources. The MDAC is the parent of
       the stage network, OTA and CMFB, and the wire-load estimates sat in the leaves until they were drawn.
     - ``make netlist``; the planted start-up fault now patches the bias schematic.
   * - R26
     - The whole sign-off took 43 minutes and 306 CPU minutes on 8 cores.
     - high
     - 2 ns steps and xtrtol = 10 for the whole-converter runs (476 to 272 s of CPU for four conversions at tt,
       every code kept), the wake levels in one transient, the beyond-scale inputs inside the level runs, the
       settle bench on the MDAC alone.
     - The README's run times. The drawn cells are now simulated with their fingers merged (``make extract``;
       ``settle`` at tt 909 to 502 s), and the power-down bench gives each block a supply of its own (1,432 to 99 s
       at ff_hot). Open: a whole CI run took 392 CPU minutes on 1c40e2a, 486 on cb87101 with the ``decision`` bench added, and 435 on cbcbd8f, because the whole converter costs about
       100 s of CPU per simulated microsecond and the levels, wake and sine benches need about 170 us. Looser step
       bounds, rshunt, itl4 and gmin changed neither the Newton iterations (5.8 per time point) nor the time; the
       cost follows the device count, most of it in the clock generator. Device bypass and a looser charge
       tolerance cut the time by a quarter and by a third but broke decisions in ``levels`` (doc/failures.rst).
   * - R27
     - In the converter the first decision changes near +-0.24 V rather than +-0.20 V, because of kickback into the
       open-loop OTA outputs when the comparators latch.
     - medium
     - The cause was the comparator, not the kickback alone: at the decision the OTA outputs' common mode sits 35 to
       42 mV below the taps', mostly from the MDAC's own switch-off at the fall of P2, and with one tail shared by
       the input and reference pairs the threshold moved about 1.4 mV per mV of that difference. A 1/1 tail switch
       under each input device now degenerates each pair on its own (inputs 35 mV low: +-205 against +-253 mV on
       the comparator deck). The LATCH driver in the clock generator is twice as wide for the larger tail load.
     - ``decision`` at every corner (row ``comparator_in_converter``): the comparators driven by the drawn MDAC
       through the first cycle, each threshold found by bisection to 1 mV; 30.5 to 56.5 mV of error before the fix,
       10.5 to 23.5 mV after. ``comp`` over 30 samples: 27.0 mV worst. ``tests/test_decision.py``.
   * - P1
     - The planned benches add up to about 400 CPU minutes.
     - high
     - As R26.
     - As R26.
   * - P3
     - With only the leaves drawn, the parent's routing would have been ideal wire.
     - medium
     - The MDAC parent has its own layout key, so every bench that instantiates it simulates its whole flat
       extraction; the loop bench adds the parent routing (XP 1.8, XN 2.5, OUTP 13.4, OUTN 18.7, CMC 34.3 fF).
     - ``signoff/imacyc.toml`` layout keys; ``loop``.
   * - P5
     - A constant-gm core holds gm, not current.
     - medium
     - As R22: the units are 10 uA at ss_cold and 14.7 uA at tt, and power is judged at tt.
     - ``startup``, ``power``.
