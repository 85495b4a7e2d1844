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
     - Solver tests with records at the edge (``tests/test_calibration.py``). Model sweep and the sequencer's
       saturated-record case: not built yet.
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
       held output against the residue at P2E. Missed at 0.95 to 2.67 mV over the corners (row open), the rest of
       S1, which at tt tracks the decision and is measured by calibration as part of D+ and D-.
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
