Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures name the run that showed them.
Runs are ``signoff sim signoff/imacyc.toml BENCH --corner CORNER`` on the schematic netlists unless a scratch deck
is named.

Stage and calibration
---------------------

Forced record pinned at its edge with C2/C1 = 0.96
   With the OTA offset at its 5 mV budget, the forced d1 = -1 record starts 1.8 mV below the back end's upper fixed
   point, so d2 to d10 all come out +1 and the record is rejected as out of range, at every repeat. The offset enters
   twice per cycle (hold and resample) and moves the fixed point by 2g times the offset, which the 32 mV between D
   and full scale does not cover. C2/C1 is now 0.95 (g = 1.95, D = 0.76 V), which keeps a 5 mV offset 9.7 mV away
   from the edge. Shown by ``RangeMargin`` in ``tests/test_calibration.py``.

Out-of-range test rejected good records
   A group was first rejected when any one conversion had d2 to d10 all equal. Dithered records near the edge of the
   range, which are valid, then failed at g = 1.97. A residue that really left the range does so in every
   conversion, so a group is now rejected only when all its conversions are pinned.

No code 0 at the bottom of the range
   With g < 2 the ten weights add up to 511.35 LSB each way, so with zero input at code 512 the lowest reachable code
   was 1 (``levels`` at tt, -0.85 V gave code 1). Zero input now sits between codes 511 and 512, which puts the
   ends at 0 and 1023.

OTA and MDAC
------------

Gain too low at the residue ends
   A plain folded cascode gave 52 to 58 dB with the outputs at 0.4 V and 1.2 V, because low-Vt PMOS have a gm*ro of
   10 to 20 and 0.4 V leaves little room for two NMOS. Regular-Vt PMOS at low current density and gain-boosted NMOS
   cascodes give 81 to 82 dB (scratch operating-point decks at tt and ss_cold).

Bias node out of range
   A regular PMOS diode fed from the bias block sat near 0.45 V at ss_cold, outside the block's output range. VBP and
   VCP are now made inside the OTA from NMOS copies of VBN.

Booster resonance
   The loop gain peaked at 1.5 near 220 MHz with -184 degrees of phase, from the booster's mirror pole near 110 MHz.
   A smaller mirror and cascode and 50 fF on each booster output removed it (``loop`` at tt).

Charge left on the summing nodes
   The bottom-plate and DAC gates opened while T12X or T3X were still closed, and their charge stayed on X (about
   250 fF with the large input pair), giving 10 to 20 mV errors at tt. T12X now opens right after P2E and T3X right
   after P1E, inside the MDAC. Delaying those two edges by a further 0.25 ns, so that the loop stays closed while C3
   samples, made it worse (43.6 mV in ``settle``), because the bottom-plate gates then switch into a closed loop.

Comparator kickback sampled into the hold
   With the comparators firing at the fall of P2E, ``settle`` at tt showed the held residue 7.0 mV away from the
   residue at P2E. A probe run showed the cause: the comparators fired 0.06 ns after T3V opened, their kickback moved
   the outputs by about 17 mV, and the loop was still disturbed (X off by 6.4 mV) when T12X opened 0.26 ns later.
   That charge on X reached C3 in the hold. LATCH now rises with the fall of P2, after T12X has opened, and the shift
   fell to 2.3 mV. What is left is 1.85 mV times the decision of the amplify that made the residue, so it acts as a
   change of the DAC step, which calibration measures. The row ``hold_shift`` (0.3 mV) is still missed.

Settle bench lost the phase at ss_cold
   The bench looked for the fall of the early line (P2E) at most 2 ns after the clock edge that ends the phase; at
   ss_cold and ss_hot the gate chain takes 2.2 ns, so the bench stopped with "no single p2 phase". It now takes the
   first fall after the phase's rise.

Hold settling at the slow corners (open)
   In the hold the C2 bottom plates move from the DAC level to OUT, and the OTA first slews, then settles with a
   tail of about 6 ns at ss_cold. The held residue is still 1.26 mV from its final value at the fall of P1E at
   ss_cold and 0.76 mV at ss_hot (``settle``), against 0.6 mV; amplify settles to 0.14 mV there. The OTA current
   at the slow corners is the corners' work.

Slow start at ss_cold
   After power-down release VBP and VCP slewed from VDDA with 8 uA into about 5 pF, while CMC preset at VCM
   overdrove the sinks and the outputs collapsed. VBP and VCP branches now carry 20 uA and CMC is preset to VCMI.

OTA offset above its budget (open)
   The low-Vt input pair (100/0.7) gives sigma 2.95 mV and a worst of 7.7 mV over 30 samples at tt (scratch mismatch
   run), against 5 mV. A 200/1 pair gave 4.47 mV worst of 15 but cost 29% of the amplify crossover.

Bias, comparators and taps
--------------------------

Bias core stuck at zero current at ss_cold
   With standard-Vt PMOS (|Vt| about 1.1 V) the injector path needs more than 1.62 V. The core, its mirrors and the
   sense device are on low-Vt devices now (``startup`` at ss_cold).

Bias outputs moved with their node voltage
   The PMOS mirror was in triode and the low-Vt cascode had low output resistance, so IP moved 2 to 9% across its
   range. A 48/1 mirror with a standard-Vt 32/1 cascode holds it to 0.3%.

Power-down leakage from short PMOS
   ``pfet_01v8`` at L = 0.15 leaks about 57 nA/um at ff_hot with Vgs = 0. The comparators drew 570 nA in PD until
   every PMOS there went to L = 0.25 (0.9 nA), and the bias drew 66 nA until it got a PMOS header and long-L PD
   inverters (4 to 8 nA). The clock generator still has about 124 um of such PMOS and many kit cells, and the whole
   converter draws 3.9 uA in PD at ff_hot (``powerdown``), against 2 uA (open).

Tap difference 189 mV
   PD switches at both ends of the ladder had unequal resistance. A single wide NMOS at the VREFN end gives 199.1 mV.

Comparator threshold moved with the output common mode
   Driven by the drawn MDAC through the first cycle (``decision``), the comparators changed their decision at
   +230.5 and -216.5 mV at tt and +256.5 and -242.5 mV at ss_hot, against 200 mV, while the comparator bench gave
   +-203 mV. At the decision the outputs' common mode sits 35 to 42 mV below the taps', about 26 mV of it from the
   MDAC's switch-off at the fall of P2 and 7 mV from the comparators' own kick, and the difference jumps by about
   10% of the residue. With one tail under both pairs the threshold followed the common-mode difference by about
   1.4 mV per mV (comparator deck with the inputs 35 mV low: +-253 mV). A 1/1 switch under each input device
   degenerates each pair on its own: +-205 mV on the same deck, and 10.5 to 23.5 mV of error over the corners in
   ``decision``. The four switches more than double the LATCH load, so the LATCH driver was widened.

Comparator hysteresis of 10 mV
   The NAND SR latch loaded the StrongARM outputs differently depending on the stored bit. Inverters in front of a
   NOR latch removed it.

False drift in the start-up bench
   Trapezoidal integration left slowly decaying currents at constant node voltages, which read as a 1% drift. The
   bench uses Gear integration.

Clock generator and controller
------------------------------

Net names that differ only in case
   A wire capacitor CWp1 next to CWP1, and internal nets p1/p2 next to the ports P1/P2, are the same names to
   ngspice, which stopped or tied P2 to 0.42 V. Internal names are now distinct.

Keepers fighting the gates
   Cross-coupled keepers in the drivers overpowered a kit a22oi, so S stayed high and RST low. They were removed, and
   the mode-latch keepers are L = 4 against wider pass gates, which also let mode lines pass at ss_cold.

Gaps stretched at the slow corners
   The largest gap between phases was 3.16 ns at ss_cold and 2.87 ns at ss_hot (``phases``), against 2.5 ns. After
   P2 fell, the gap delay (two clkdlybuf4s50, 1.29 ns at ss_cold against 0.58 ns at ff_hot) and the T12V and T3V
   drivers, sized for switches half as wide as today's, which turned their switches on 0.5 to 0.95 ns after mid-swing
   at ss_cold, set the gap. A gap delay built from gates cannot hold 1 ns at ff_hot and 2.5 ns at ss_cold together:
   clkdlybuf4s50 and clkdlybuf4s25 gave 1.00 and 2.78 ns. The gap cells are now dlygate4sd3, whose delay hardly moves
   over the corners (0.31 ns at ss_cold, 0.27 ns at ff_hot in a scratch chain), and the T12V and T3V pull-ups are 8
   and 12 um. ``phases`` gives 2.43 ns at ss_cold, 2.37 ns at ss_hot and 1.06 to 1.29 ns at ff_hot.

Early advance lost at ss, 1.98 V and -20 C
   The late chain of dlygate4sd3 ran faster at ss, 1.98 V and -20 C than at ff_hot (1.21 against 1.36 ns), while the
   early path's short-channel gates slowed from 0.73 to 0.97 ns, so the early lines led by 0.92 ns there (``edges``
   at the crossed corner ss_cold_high). Each late chain is now six clkdlybuf4s50, which slow down with the corner as
   the early path does: 1.40 ns at ss_cold_high, 1.22 ns at ff_hot and 2.52 ns at ss_cold.

Co-simulation
-------------

Time reversal in the Icarus shim
   With looser tolerances ngspice rejected steps after Icarus had advanced, and the shim printed "time reversal"
   errors. The controller and its wrapper now use a 1 ns time precision and every whole-converter run limits the
   step to 0.5 ns, so a rejected step never reaches back past one Icarus tick.

Output vector wider than 32 bits
   The Icarus shim stalls on a port wider than 32 bits, so the wrapper has one input vector and two output vectors
   (mode lines, and RAW with VALID).

Whole-converter runs too slow
   A conversion first cost about 5 CPU minutes per simulated microsecond. The kit's latches in the clock generator
   gave way to pass-gate latches, the runs use KLU, and the XSPICE parts get the usual truncation tolerance
   (xtrtol = 7) instead of the trtol = 1 that XSPICE otherwise forces, which brings it near 2 minutes. Looser
   settings were tried: reltol = 1e-3 halved the time again but moved the calibrated radix by 0.27% against
   reltol = 1e-4 (``levels`` at tt, 1.9442 against 1.9495), and a looser chgtol gave a wrong first decision.

Code benches past their time limit
   With reltol = 1e-4 in every whole-converter run, a whole ``signoff run`` (8 jobs) stopped the levels and sine
   benches at their 40-minute limits before a word was read. One forced calibration run of 4 us at tt, run alone
   with four option sets, took 329 s of CPU at reltol = 1e-3 and xtrtol = 20, 427 s at 1e-3 and 7, 639 s at 3e-4 and
   7, 646 s at 1e-4 and 20, and more than 1000 s at 1e-4 and 7; against the last, r1 of the forced conversion moved
   by 1.25, 1.15, 0.25 and 0.46 mV. Since the calibration and the conversions it weights run with the same options,
   such an offset in the charge transfer is measured as part of D+ and D-.

Comparator decided by the time step
   With reltol = 1e-3 and xtrtol = 20, the levels calibration at ss_cold found no radix, and the wake run at ss_cold
   gave a first code 80 LSB off. A probe run showed the negative-threshold StrongARM deciding a -641 mV residue as
   above -200 mV: the simulator stepped 0.5 ns across its regeneration. With xtrtol = 7 (or 10) the steps there stay
   near 0.25 ns and the same run decides correctly. The code benches and the wake, power and power-down decks run at
   reltol = 1e-3 and xtrtol = 7; the settle bench, which measures tenths of a millivolt, keeps reltol = 1e-4.

Half the whole-converter time spent between edges
   A 4-conversion run at tt (5 us) took 476 s of CPU with 0.5 ns steps, reltol = 1e-3 and xtrtol = 7: 17,186 time
   points at 4.3 iterations each, and 77% of the time in loading the devices. Counting the time points by their place
   in the clock showed 53% of them spread evenly between the edges, at the 0.5 ns bound, and the rest in the 4 ns
   after each CLK edge, where the clock generator's gates switch one after another. Looser tolerances alone did not
   help: abstol = 1e-10 and vntol = 1e-5 took 512 s, gear integration 675 s, and device bypass 392 s but moved the
   flip-around output by 1.2 mV. With 2 ns steps and xtrtol = 10 the same run took 272 s, every code equal to a run at
   reltol = 1e-4 and 0.5 ns steps (1072 s), and the residues referred to the input within 0.21 mV of it, against
   1.46 mV for the old options. These are scratch runs on one 4-conversion deck at tt, with the machine shared, so
   their CPU times carry some spread. ``levels`` at ss_cold with the new options calibrated to g = 1.9479 and put every
   level within 1 LSB of the end-point line.

Operating point lost in the edge benches at ss_cold
   The ``edges`` and ``onehot`` decks started with PD low, so ngspice had to find the operating point of the clock
   generator, the bias and the drawn MDAC together. At ss_cold every gmin and source stepping failed and ngspice fell
   back to a transient operating point: ``edges`` did not finish within its 30 minutes in a whole run, and
   ``onehot`` reported a DAC line that never switched (1000 ns) at ss_cold and one more corner. Both decks now start
   in power-down, as the converter benches do, release PD at 30 ns and measure after three clocks of run-in; onehot
   ends with a clean decision of each sign, so that every DAC line is seen to switch. ``edges`` at ss_cold then gave
   1.42 ns and ``onehot`` 0 ns at ss_cold and ss_hot. A trial of ``edges`` at reltol = 1e-3 gave 1.78 ns at ss_cold
   and 1.26 ns at ff_hot against 1.42 and 1.16 ns at the sign-off's 1e-4, so ``edges`` keeps 1e-4 and only takes
   0.5 ns steps (every edge within 20 ps of 0.1 ns steps at tt). ``onehot``, which looks for overlaps of whole
   nanoseconds, runs at 1e-3.

Whole-converter runs bound by device evaluation
   A 1 us copy of the ``phases`` run at tt (the netlists of 1c40e2a) took 98.6 s of CPU: 1,519 accepted and 307
   rejected time points at 5.8 Newton iterations each, 77% of the time in loading the devices, and 87% of the perf
   samples in ngspice's device code. A 5 ns step bound (187 against 194 s for 2 us), rshunt = 1e12 (97 s),
   itl4 = 30 (104 s) and gmin = 1e-11 (104 s) changed neither the iterations nor the time. The cost follows the
   device count: the clock generator holds about 580 of the converter's transistors (228 drawn and 50 kit cells),
   the controller's kit buffers 120 and the MDAC 157. With the earlier entries on run time above, this is the third
   recorded attempt at the CPU budget, which stays missed.

   The options were tried once more on the netlists of b5e6a0a, on a 1.27 us copy of the ``power`` deck at tt
   (127 s of CPU, 2,027 accepted and 399 rejected time points). Device bypass took 96 s and chgtol = 1e-13 took
   81 s (1,105 and 46 time points), but both broke the converter: with bypass, ``levels`` at tt returned a word in
   which one comparator pair read both above and below its thresholds, and with the looser charge tolerance
   ``levels`` at ss_cold converted -0.77 V to code 137 and missed both clip rows, while the sampling error at tt
   rose from 0.96 to 3.75 mV. Which devices' small charges matter was not traced, so the default stays. xtrtol = 20 (93 s) is the setting that already misdecided at ss_cold; gear integration
   (215 s) and the sparse solver in place of KLU (206 s) were slower, and abstol or vntol changed nothing.

Power-down bench past its time limit
   In a whole run ``powerdown`` at ff_hot did not finish within 90 minutes, and alone it took 1,432 s of CPU for
   2 us, where other whole-converter runs need 70 to 100 s per microsecond. Scratch copies of its deck cut at 1 us
   showed the cause: with each block's VDDA through a zero-volt sense source in series with the pin's source, 1 us
   had not finished after more than 10 minutes at tt, and without the sense sources it took 73 s (1,857 time points,
   10,711 iterations). Each block now has a supply source of its own from VDDA's level to ground (84 s for the same
   cut), the analog current is their sum, and the bench fails if the pin's VDDA still feeds anything. The whole
   bench now takes 99 s at ff_hot and gives 0.061 uA, as before.

Extraction simulated finger by finger
   Magic writes one device for each gate finger, so the drawn MDAC came to 483 devices where its schematic has 156,
   and the OTA alone to 351. The simulated netlists now come from ``make extract``: Magic's extraction (through
   ``signoff extract``, which names the nets after the schematic) with each set of parallel fingers written as one
   instance of the whole width with nf = fingers and the same total diffusion, as the schematic writes it
   (``tools/merge_fingers.py``). Signoff still matches the merged netlist against the schematic and against Magic's
   capacitance. The first version wrote m = fingers, and a whole run then gave an OTA offset of 11.1 mV, 12 of 30
   samples above 5 mV: the kit's mismatch scales with 1/sqrt(l * w * mult) of an instance, so the 48-finger input
   pair drew the mismatch of a single 10/0.5 finger. With the whole width the same bench gave 2.37 mV worst and a
   signed sigma of 1.05 mV (3.21 mV and 1.41 mV finger by finger, a different draw of the same statistics); MIM
   units merged with m carry mult as well. On ``settle`` at tt the CPU time fell from
   909 s to 502 s, with the amplify error at 0.763 mV against 0.75 mV before and the held-residue shift unchanged at
   3.32 mV. A whole-converter run gained less (a scratch copy of the 2 us ``phases`` run at tt took 200 s against
   249 s), because the clock generator and the controller's bridges hold about 800 of the converter's 1,070
   transistors.

Code 1022 for an input past full scale
   ``levels`` on the drawn MDAC gave code 1022 for +0.85 V at ff_hot and ss_hot. Short converter runs of the
   calibration and that one conversion, with probes, showed the raw word all +1 at ff_hot, ss_hot and tt: the
   residues run up to 1.55 to 1.84 V differential, twice the fixed point D+/(g - 1), and every decision stays +1, so
   neither the OTA's range nor the comparators were the cause. The code formula was. With the scale set by the mean
   of D+ and D-, the all +1 word reaches 1023 only while the calibrated D+ is within 0.074% of that mean, and with
   one forced conversion per group the solved ratio D-/D+ came out 1.00215 at ff_hot against 0.99987 from the forced
   residues, which left the word at 1022.83 before rounding. At tt the all -1 word sat at 0.94, 0.06 LSB from
   code 1. The scale is now set by the smaller step, (g - 1) * 0.8 V, so both saturated words reach 0 and 1023 for
   any ratio, at a cost of at most 0.2% of gain.

Wake figure hidden by its own reference
   The wake bench compared the first code after a release with the third code of the same wake, weighted with
   design coefficients at one level, so a drift common to the three conversions cancelled. It now compares each
   first code with the code of the same level in a run that never powered down, at four levels that include the
   first decision's thresholds, with coefficients from that run's own calibration. At tt (``wake``) the codes agree
   within 1 LSB and the first code comes 1.833 us after the release.

Offset set by the current sources
   The 100/0.7 LVT input pair sat in moderate inversion (0.74 mS at 62 uA), so the sinks and sources weighed in
   with gm3/gm1 = 1.56 and gm9/gm1 = 1.32, and the pair carried 59% of the offset variance (a scratch sensitivity
   deck weighted with Monte Carlo sigmas). A 480/0.5 pair in weak inversion, M9 at 280/1.4 and larger booster
   devices brought the worst of 30 samples from 7.67 to 2.80 mV (``ota_offset`` at tt). Longer M3 and M4 sinks
   would cut it further, but they dropped the flip-around phase margin at ss_cold to 25 to 47 deg and were taken
   back.

Power-down leakage in short PMOS
   Minimum-length pfet_01v8 leak about 52 nA per um at ff_hot, against 66 pA per um for an HVT device of the same
   length. Every short PMOS of the clock generator, the stage's gating, the CMFB logic and the OTA's PD inverter is
   now HVT at 1.6 times the width, the OTA tails are standard Vt so nothing leaks into M4 while PD holds CMC at
   VCMI, and CLK is gated by PD at the clock generator's first gate. ``powerdown`` at ff_hot: 3.86 uA before,
   0.047 uA after (schematic).

Held residue still tied to the decision
   With the early lines 1.26 ns ahead of the first bottom-plate or DAC gate at the MDAC (``edges`` at ff_hot), the
   held residue still moves by about 2 mV whenever d is not 0 (``settle``). Probing the summing nodes at tt showed
   XP - XN stepping by about 3.5 mV when T3V and T12XE open together, and nothing when the DAC switches open later,
   so the charge comes from the summing-node and C3 switches. This is the first recorded attempt at the row
   hold_shift.

Held residue: the summing-node switch and two couplings in the drawing
   A second attempt at the row hold_shift traced the shift at tt (``settle``, forced up 0.25 mV, forced down
   3.32 mV, middle 0.75 mV) to three parts. Zero-volt meters in series with each summing-node switch, on the
   schematic, showed T12X delivering -0.52 fC (P minus N) for d = +1 and +0.50 fC for d = -1 as T12XE falls in
   0.15 ns, against 0.003 to 0.007 fC from T3V: during that edge B2P, held at VREFP through a gate that is mostly
   PMOS, dips 19.5 mV and B2N, held at VREFN mostly through NMOS, 9.1 mV, so the switch's charge splits unevenly and
   the split follows d (about 1.9 mV times d on the schematic). In the drawing, the P1 line beside the XN jog put
   0.29 fF on XN against 0.07 fF on XP (a fixed 1.8 mV), and the C2 stubs coupled 0.42 and 0.49 fF into the other
   side's C3 top plate (about -3.2 mV times d). Slower or faster T12XE edges, T3V opened earlier or later, dummy
   switches, and a series resistor between B2 and the DAC gates either made it worse or traded the d term for a
   term in the residue (a kit resistor of L = 4.3 um left the forced amplifies at -1.46 and +1.57 mV). DAC gate
   sizes can balance the split at tt but not across the supply corners. A metal-4 VSS strip beside each C3 column
   and 2 um more between the OTA and the stage took the two couplings out and left 1.95 mV at tt and 1.72 mV at
   ss_cold, with settling unchanged (0.768 and 1.366 mV); moving P1 away instead put it beside IP1 and raised the
   ss_cold settling error to 2.19 mV. That drawing was run at every corner in the next attempt and is now in the
   release (``settle`` at ff_hot 2.36 mV, ss_hot 1.66 mV).

Held residue: the P1 line and charge twins on the summing nodes
   A third attempt at the row hold_shift fitted the shift of three settle programs (extraction of the MDAC) to a
   fixed part, a part times d and a part times the residue: 1.19 mV, 1.36 mV and 0.8 mV per volt at tt. Of the fixed
   part, 0.87 mV came from the P1 line beside the XN jog in the parent's routing, which coupled 0.207 fF into XN
   against 0.076 fF into XP. A VSS strip between them brought both to about 0.07 fF, and the shift at ff_hot fell
   from 2.36 to 1.23 mV. The part times d is T12X's charge split. A 1 pF kit capacitor on each reference inside the
   MDAC changed nothing (1.10 mV at tt), 200 fF on B2P and B2N made it worse (1.22 mV), and T12X at half its width
   cut it to 0.52 mV at a cost in settling. Small NMOS twins on XP and XN, driven by DUP and DDN with unequal
   lengths so that the falling DAC line returns the split, gave 0.309 mV at tt with settling at 0.906 mV against
   0.768 mV. A full-strength version tracked badly over the corners (1.13 mV at ff_hot, 0.45 mV at ss_cold), so the
   twins are not in this release. Magic also gave both twins on DUP the whole summing-node diffusion as drain and as
   source area, which put 20 to 30 fF more junction on XP and XN in the simulation (0.801 mV settling at tt with
   the areas set by hand).

Held residue: the summing nodes' common mode and T12X's width (fourth attempt)
   A fourth attempt at the row hold_shift reran the settle bench's own decks on the extraction with T12X's width
   changed in the netlist (a scratch copy, every other device as drawn). The signed shifts of the forced-up, forced-
   down and middle holds were +0.87, -0.22 and +0.04 mV at ff_hot with T12X at 16 um, as in ``settle``. At 1 um they
   were -0.78, -0.87 and -0.77 mV: a part that T12X does not make. The summing nodes float from the fall of P2E to the
   closing of T3X, and they end the hold higher than XP and the C3 top plates ended the amplify (probes at ff_hot: XP
   69 to 76 mV and the top plates 55 mV higher with T12X at 1 um, 0 to 7 mV and 35 mV at 16 um). In the drawing XN and
   the C3 top plate on its side carried 2.3 fF more to fixed nets than XP and its C3 top plate: XN's channel track in
   the stage ran the whole width to MT12XN and MT3XN at the right of the switch row, where XP's stopped half way (4.31
   against 2.67 fF to VSS, 3.38 against 2.40 fF to VCMI), and the parent's XN jog with its shield added about 0.8 fF.
   That charge, taken from C3 with the common mode's move, predicts -0.76, -0.87 and -0.78 mV against the -0.78, -0.87
   and -0.77 mV simulated. At 16 um T12X's own charge kept XP within 7 mV of its amplify level, so this part stayed
   small; what T12X adds is its split, about 0.5 mV times d at ff_hot by the same estimate. A first fix balanced the
   wiring and halved T12X: XP's track now runs as far as XN's, a 17 um metal-4 spur on XP runs beside the VSS strip in
   the parent (P minus N from 2.35 to 0.11 fF in the extraction), and T12X is 8/0.15. ``settle`` on the extraction
   gave 0.239 mV at ff_hot, 0.290 at ss_hot, 0.248 at tt and 0.068 at ss_cold, with settling 0.345 mV at ss_cold (was
   0.260), but 0.31 to 0.34 mV at four of the seven crossed corners, where what was left followed d: the DAC switch at
   VREFP, mostly PMOS, is weaker than the one at VREFN, mostly NMOS, so B2 dips further at VREFP when T12X opens. With
   that PMOS at 30/0.35 instead of 20/0.35 (both switches at VREFP) and the spur at 23 um, which leaves XP 0.57 fF
   more than XN and centres the common part over the corners (both chosen on scratch copies of the settle decks at
   eight corners and crossings), ``settle`` gives 0.166 mV at ff_hot, 0.120 at ss_hot, 0.094 at tt and 0.046 at
   ss_cold, settling 0.356 mV at ss_cold. A first trim, a metal-3 band along XP toward the switch row, also picked up
   0.23 fF from T12V, whose step at the start of the hold moved the residue by 1.2 to 2.2 mV; the spur in the parent
   sees no switch line. The cost is phase margin: the flip-around loop at ss_cold has 60.2 deg (61.3 with T12X at 16
   um; 59.6 at 6 um and 58.4 at 4 um, ``loop``), so T12X can go no narrower. The balance alone would leave T12X's
   split uncancelled (about 0.76 mV at tt by the same estimate), and the half width alone missed at ss_hot (0.36 mV)
   and ff_hot (0.30 mV). ``switch_gap_max`` at ss_cold read 2.566 ns after this change, which led to the next note.

Phase gaps read from a run too loose for edge times
   After the T12X change, ``phases`` at ss_cold gave 2.566 ns for ``switch_gap_max`` against 2.454 ns before, and the
   longest gap moved between phase boundaries of the same run by up to 0.3 ns. The run used the code benches' options
   (``benches/fast.spice``: XSPICE's truncation tolerance at 10 and reltol at 1e-3), which were checked for codes and
   residues, never for edge times. Probing the T3V switch showed its gate line itself rising 0.25 ns later at one
   boundary and 0.2 ns earlier at another from one run to the other. The same deck at reltol = 1e-4 gave 1.961 ns
   (1.962 ns for the circuits before the change) and 1.636 ns for the smallest gap, against 1.832 ns; reltol = 1e-3
   with the default truncation tolerance gave 1.974 and 1.653 ns, and xtrtol = 10 with reltol = 1e-4 1.960 and 1.647
   ns. So the gaps of every earlier ``phases`` run, and of ``make crossed``, were up to 0.6 ns long, and the 46 ps
   margin of the note on the OTA resize was not real. ``phases`` now runs with reltol = 1e-3 and the default
   truncation tolerance (5.3 CPU minutes at ss_cold against 1.7). Read that way, the smallest gap was 1.022 ns at
   ff_hot and 0.976 ns at ff, 1.98 V, -20 C, a crossed corner, where the sampler's switch to VCM opens and T12V
   closes, under 1 ns. A dlygate4sd1 in each side's gap delay, after the two dlygate4sd3, lifts it.

Settle bench off its own program on the extraction
   The settle bench sets every decision itself and creeps out from -D over four d = -1 amplifications to reach a
   residue where d = 0 applies. That point moves by about 0.1 V per 0.01 of radix, and on the drawn MDAC at tt it
   came to -0.269 V, outside the window a comparator could decide d = 0 in, so the bench stopped. Its check caught
   it, as meant; the program has to start nearer the levels it needs.

Settling lost to the drawn MDAC
   On the extraction the d = +1 amplify at ss_cold left 1.46 mV after 32 ns (``settle``, before it stopped),
   against 0.27 mV on the schematic. The summing nodes carry 96 to 103 fF of wiring and the outputs 278 fF, where
   the schematics had estimated 4 and 20 fF; most of it is in the OTA's own rows (the 48-finger pair and its well).

OTA cascodes out of saturation at the low residue end
   With an output at 0.4 V the boosted NMOS cascodes M5N and M5P left saturation at the hot corners, and the
   differential gain fell to 54.2 dB at ss_hot and 27.8 dB at ff_hot (``ota_op``, extracted), against 66 dB. The
   fold-node target YN from the MB2/MB3 self-cascode tracks the sinks' Vdsat (0.21 V at ss_cold, 0.40 V at ff_hot),
   while the window it must sit in stays near 0.21 V at every corner, and the bias current at ff_hot is 1.5 times
   that at tt. The window was widened: sink unit 16/1 instead of 8/2, M5 120/0.5 instead of 20/0.5, MB3 5.2/4, MA5
   and MA6 8 um, MB10 6 um. Gain at the ends is now 74.2 dB at ss_hot and 85.6 dB at ff_hot, with at least 52.5 mV
   of saturation margin everywhere, at a cost of 6 to 11.5 deg of phase margin (61.7 deg at ss_cold, flip-around)
   and 7% of crossover. A YN that follows one sink's Vdsat plus a fixed offset would let M5 shrink again.

Settling set by the input pair's gate
   On the drawn MDAC at ss_hot the forced d = +1 amplify left 1.97 mV after 32 ns (``settle``), and the time went
   to the small-signal tail, not to slewing: after about 6 ns of slew the residue settled from 279 mV with a time
   constant of 5.3 to 5.5 ns, and even without slew 0.76 V would leave 2.1 mV at 32 ns. The 480/0.5 input pair put
   about 600 fF of gate on each summing node (the kit gives about 2.5 fF per square micron), so the amplify feedback
   factor was 0.21 rather than the planned 0.42 and the loop crossed over at 29 MHz with 80 deg of phase margin.
   The pair is now 360/0.35, the tail 180 uA, and the fold cascodes' current (M9 400/1.4) stays above half the tail
   so that none turns off while slewing, with M3, MB6, MB7 and the booster compensation following. On the
   extraction: settling 0.49 mV at ss_hot, 0.16 mV at tt, 0.04 mV at ff_hot, hold error at most 0.06 mV everywhere,
   flip-around margin 64.4 deg at ss_cold, active power 1.64 mW at tt. Smaller pairs cut the gate further but broke
   the offset row (240/0.35: 5.42 mV worst of 30), and the OTA offset is now 3.53 mV worst (signed sigma 1.79 mV).
   Several steps on the way were caught by their rows: M9 out of saturation at ss_cold (48.4 mV, fixed with the wider
   M9), M5 at the ff_hot residue ends (39.8 mV in a scratch run, fixed with L = 0.35), the output common mode at
   0.885 V once M3 was too small for M4's share, and an LU.3 error with MB7 in five fingers.

Fold-node ring at ss_cold
   With the resized OTA, ss_cold still left 1.05 mV at 32 ns (``settle``). A probe copy of the run showed a ring
   near 45 MHz with a damping ratio of about 0.5 on the fold nodes and booster outputs, started by the fold nodes'
   swing while the OTA slewed, and strongest on the side whose output falls to 0.45 V. The main loop was clean (71
   deg at 51.6 MHz in ``loop``, also with the outputs 0.76 V apart), and more booster compensation only lowered the
   ring's frequency, so it belongs to the booster and fold-node loop. Boosters 1.5 times as fast gave 0.30 mV at
   32 ns only through the ring's phase (its envelope was still 1.15 mV at 28 ns), and twice as fast cost the
   flip-around margin (53.4 deg). A kit poly resistor of about 13 kOhm in series with each booster compensation
   capacitor damps it to a ratio of about 0.7: envelope 1.10, 0.41 and 0.15 mV at 24, 28 and 32 ns, settling
   0.161 mV at ss_cold, 0.050 mV at ss_hot, 0.068 mV at tt and 0.029 mV at ff_hot, with the flip-around margin at
   61.8 deg at ss_cold (20 kOhm left 60.9 deg). This was the third recorded attempt at the row settling, which is
   now met.

OTA offset from the boosters
   A scratch study of the OTA offset with an ideal input pair had pointed at the sinks M3 (0.82 mV sigma left),
   but an ideal pair has no output conductance. With the real pair at L = 0.35 the fold node's conductance is
   0.14 of the pair's gm, so a booster's offset, which moves the fold node, comes back as current: the boosters
   held 21% of the variance and the sinks 12% (threshold sensitivities of each device on a scratch deck at tt,
   1.76 mV in all against 1.79 mV from 30 samples). Larger sinks failed their own way. At L = 2 their threshold
   is 38 mV lower than that of the L = 1 mirror input, so the mirror ratio moved and M3 lost margin, and the whole
   mirror family at L = 2 raised the booster loop gain until the flip-around margin fell to 40.9 deg at ss_cold.
   A booster mirror at 10/4 kept the phase margin but left a slow tail, 1.64 mV of settling at ss_cold, which
   ``loop`` cannot see. The fix is in the booster pair (standard Vt, 20/1, about half the mismatch of LVT for the
   same gm), its sinks MA3/MA4 at 44/2 with MA5/MA6 at 12/0.5 to keep their margin at ss_cold, and the input pair
   at 480/0.35: sigma 1.57 mV and worst 3.15 mV of 30, flip-around margin 60.6 deg and settling 0.307 mV at
   ss_cold (branch runs of 97ee997, extracted).

Top level compressed by the stage offset over mismatch (open)
   In ``make mismatch`` on eeb344f (ff_hot, four samples), sample 3 calibrated with a stage offset of 12.0 mV at
   the input and converted the eight levels with 142 or 143 codes between neighbours, except the last step, to
   +0.77 V, which was 136: INL 5.29 LSB against the 2 LSB of ``function_corners``. Its flip-around error was
   8.5 mV against 3.1 mV without mismatch. At +0.77 V the flip-around output is the input plus the stage's output
   offset, and 0.77 V plus some 12 mV reaches the end of the OTA's 0.8 V range, where its gain falls. Samples with
   offsets up to 8.9 mV (3a2860c) and 6.7 mV (eeb344f) kept INL within 1 LSB, so the margin runs out between 7 and
   12 mV of stage offset. How much of that offset is the OTA's and how much the switches' charge was not split
   yet; that split, and more output range at the top end, are the next steps.

Cascode headroom at ff, 1.62 V and 85 C
   At the crossed corner ff_hot_low the PMOS output cascode M7 kept 17 mV of saturation margin and the gain at the
   residue ends was 64.0 dB (``ota_op``, OTA of eeb344f), against 50 mV and 66 dB. At 1.62 V the two PMOS above a
   1.2 V output share 0.42 V, and at ff and 85 C their Vdsat took 0.335 V of it (0.184 V for M7 at 200/1, 0.151 V
   for M9), so only about 100 mV was left, of which the self-cascode bias gave M9 85 mV. Driving MB10 from VBP as a
   replica of M9 in triode gave 43 mV for M7 and 63 mV for M9 there at best, but left M9 at 47 mV at ss_cold, and a
   smaller MB10 let the bias collapse. The fix is a wider cascode, M7 at 480/1, which needs no more current, and
   MB10 at 9/1 to split the headroom again: M7 67.8 mV and M9 90.3 mV at ff_hot_low, M9 57.6 mV at ss_cold, gain at
   the ends 72.7 dB at ff_hot_low (``ota_op``, extracted). The wider cascode moved the flip-around margin at ss_cold
   from 60.6 to 61.3 deg (``loop``). The case is kept as the rows ota_saturation_low_supply and
   ota_gain_low_supply, which run ``ota_op`` with the supply at 1.62 V at every corner.

Settle bench started away from the CMFB's steady state
   With the OTA mended, ``settle`` still stopped at ff_hot_low: the output common mode was 0.670 V in reset and
   0.738 V at the flip-around. The bench started with CMC at the CMFB's reference V(IP1) and the outputs at VCM,
   but the steady state lies where the OTA's currents balance, 17.5 mV lower at that corner (3.3 mV higher at
   ss_cold). The sense capacitors, about 90 fF against some 1.3 pF of M4 gate on CMC (estimated from the gate
   area), let the outputs move several times that offset, 130 mV at the first reading, before the refresh
   capacitors pulled them back, several clocks later. The bench now takes the
   shift from the OTA and its bias with the CMFB's steady-state relation as a stand-in, the fixture of ``ota_op``,
   and starts there. The common mode then stays within 43 mV of VCM at ff_hot_low, and settling is 0.060 mV there.
   The ``decision`` bench takes its start from the same function and still passed the reference alone, so it
   stopped at every corner of the first whole run of 5d4d43c; it now starts from the same steady state.

Phase gap stretched by the OTA resize
   After the offset resize (97ee997) the whole run of 6a8ac7f gave 2.521 ns for ``switch_gap_max`` at ss_cold,
   against 2.5 ns. The longest gap is from the B2 bottom-plate switch on OUTN (xmdac.xm113/xm16) turning off to the
   T3V switch (xmdac.xm55) turning on, at one transition of the ``phases`` run; the same transition gave 2.399 ns
   before. Each switch is judged against the level it passes, so the B2 gate's turn-off moves with the output the
   new OTA leaves there. With the wider cascode M7 the same transition gives 2.388 ns and the largest gap is
   2.454 ns, B2 on OUTP off to T3V on (``phases`` at ss_cold, extracted; 2.305 ns at ss_hot, 1.837 at tt, 1.280 at
   ff_hot). The row is met again, but by 46 ps, and which move of the output level shortened the gap was not
   traced. A trim of that gap in the clock generator stays the way to a real margin, and a later B2 fall would
   also shorten the smallest gap, 1.06 ns at ff_hot against 1 ns.

Layout
   The kit generator's ``w`` is per finger, so it is passed W/nf. nf = 2 devices at L = 0.15 alternate their gate
   contacts, and a joining poly bar trips Magic's subcell overlap rule, so such devices are drawn as finger-sized
   instances. The MIM units first stood 1.34 um too close to unrelated metal 3 (capm.11, 1,820 errors) and now sit
   on a 6.8 by 3.9 um pitch. Tap strips along every row cleared the latch-up rules, and a band taller than 30 um
   gets an n-tap in every gap between devices (LU.3), which Magic's own check did not report and the full rules
   did. The estimated wire loads had to leave the drawn leaves, because LVS refuses ideal capacitors.
