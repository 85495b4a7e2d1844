imacyc datasheet
================

imacyc converts one image-sensor column to 10 bits at 1 MS/s from a 12 MHz clock. One fully differential 1.5-bit
stage samples the column in clock 0, holds it by flip-around in clock 1, and then amplifies its own residue nine
times (clocks 2 to 10). Each amplification gives ``g * v - d * D(d)`` with a radix g of about 1.95 (C2/C1 = 19/20)
and a DAC step D of about 0.76 V. Two StrongARM comparators at plus and minus 200 mV give the ten decisions
d1 to d10, which the controller packs into RAW. Because g is below 2, every decision is redundant by about 4%, and a
comparator threshold error of up to about 200 mV costs nothing.

The radix and the two DAC steps are measured, not trimmed. With the input shorted to VCM, the converter runs three
conversions with d1 forced to +1, 0 and -1. The three must describe the same input, which fixes g (bisection over
1.90 to 2.05) and D-/D+ (a linear solve). The common scale sets the smaller step to (g - 1) times full scale, so
that plus and minus full scale land on codes 0 and 1023 and a word of all +1 or all -1 decisions reaches the end
code whatever the ratio. The code is then ``511.5 + sum(d_k * D(d_k) * g^-k) / LSB``, rounded and clipped, with a separate weight
for each sign of each decision. In this release the solve runs in Python (``model/calibration.py``); the
sequencer that will run it on chip is not built yet.

The MDAC is drawn, and every figure below that involves it comes from its extraction; the bias, comparators, taps,
sampler and clock generator are still simulated from their schematics. Each figure names the run that made it.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDDA, VDDD, VSS
     - supply
     - analog and logic supplies, 1.62 to 1.98 V, wired apart; ground
   * - VINP, VINN
     - in
     - differential input, 0.4 to 1.2 V each, full scale 1.6 Vpp differential about VCM
   * - VREFP, VREFN, VCM, VCMI
     - in
     - 1.2 V, 0.4 V, 0.8 V and 0.45 V; each needs 20 pF of decoupling at the pin and a source of 50 Ohm or less
   * - CLK
     - in
     - 12 MHz, 0 to VDDA; high is P1, low is P2
   * - RST_N, PD
     - in
     - asynchronous reset (active low) and power-down (active high)
   * - SHORT, FORCE, FUP, FDN
     - in
     - calibration controls, taken once per conversion on the falling CLK edge before clock 0: sample VCM instead
       of the input, and force d1 to +1 (FUP), -1 (FDN) or 0 (neither)
   * - RAW[19:0]
     - out
     - d1 in RAW[19:18] to d10 in RAW[1:0], each as {QP, QN}: +1 is 11, 0 is 01, -1 is 00
   * - VALID
     - out
     - high for one clock when RAW holds a new word

Timing
------

A conversion takes clocks 0 to 11 and conversions run back to back. The input is sampled at the end of clock 0.
RAW and VALID change on the rising edge that starts the next clock 0. After RST_N or PD is released, the controller
waits two edges to synchronise and eight clocks for the bias and the common-mode loop, so the first word comes
22 clocks after a release that falls just after a rising edge. A PD pulse of any length restarts that wait, and the
conversion it cut short gives no VALID.

Power-down stops the bias core and its start-up path, the clock generator and the taps, and presets the OTA outputs
and the CMFB capacitors. The calibration coefficients live outside the analog blocks and are kept.

Performance
-----------

Figures from the whole CI run on a fresh clone of commit f2dcfe8, whose circuits are those of ef596af (a whole
run of ef596af gave the same figures), with the drawn cells simulated from their merged extraction and the other
blocks from their schematics, unless a row names a single-bench run. Each names its bench and corner.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Parameter
     - Value
     - Condition (bench)
     - Specification
   * - Resolution, sample rate
     - 10 bit, 1 MS/s
     - 12 clocks of 12 MHz
     -
   * - Effective bits, transistors
     - 9.46 bit, SINAD 58.7 dB
     - tt, 32-point sine at 15/32 of the sample rate, -0.5 dBFS (``sine``); changing any one
       of the 32 codes by 1 LSB moves it by -0.31 to +0.13 bit
     - at least 8.8 bit
   * - Largest deviation from the end-point line
     - 1 LSB
     - ss_cold, eight DC levels (``levels``)
     - at most 2 LSB
   * - Active power
     - 1.66 mW
     - tt, converting (``power``)
     - at most 2.2 mW
   * - Residue settling 32 ns into amplify, and at the end of the hold
     - 0.356 mV; 0.039 mV at ff_hot
     - ss_cold, forced d = +1 amplify (``settle``)
     - at most 0.6 mV
   * - Held residue against the residue that made it
     - 0.166 mV; 0.046 mV at ss_cold
     - ff_hot (``settle``)
     - at most 0.3 mV (project row)
   * - Phase margin, differential and common-mode loops
     - 60.2 and 84.2 deg
     - ss_cold, flip-around and amplify (``loop``)
     - at least 60 deg
   * - OTA gain at the residue ends (outputs at 0.4 and 1.2 V)
     - 77.5 dB; 72.7 dB with the supply at 1.62 V
     - ss_hot; ff and 85 C at 1.62 V (``ota_op``)
     - at least 66 dB (project row)
   * - OTA input offset
     - 4.53 mV, signed sigma 1.85 mV
     - tt, worst of 30 mismatch samples (``ota_offset``)
     - at most 5 mV (project row)
   * - Comparator threshold error
     - 27.0 mV
     - tt, worst of 30 mismatch samples, schematic (``comp``)
     - at most 60 mV
   * - Comparator threshold error in the converter
     - 20.5 mV
     - ff_hot, comparators driven by the drawn MDAC in the first cycle (``decision``)
     - at most 60 mV (project row)
   * - Bias start-up
     - 385 ns
     - ss_cold, supply ramp and PD release (``startup``)
     - at most 500 ns
   * - Power-down current, analog supply
     - 0.069 uA
     - ff_hot, entered from a running conversion (``powerdown``)
     - at most 2 uA
   * - Early advance at the MDAC
     - 1.24 ns
     - ff_hot (``edges``)
     - at least 1 ns (project row)
   * - Largest gap between switch phases
     - 2.16 ns; 2.10 ns at ss_hot
     - ss_cold, each switch at its own threshold (``phases``)
     - at most 2.5 ns (project row)
   * - First valid code after power-down release
     - 1.834 us, at most 1 LSB from the code of a converter that never powered down
     - every corner, four levels (``wake``)
     - at most 2 us, 4 LSB

The full list of rows, met and open, is in the README.

Crossed corners
---------------

The sign-off corners pair slow silicon with low supply and fast silicon with high supply. ``make crossed`` runs the
block benches once more, outside CI, at the other combinations the supply and temperature ranges allow, with the
passives against the transistors and at the skewed processes (``benches/crossed.toml``; drawn OTA, CMFB, stage and
MDAC from their extraction). The benches that this release's changes reach were run again on its circuits, one by
one rather than through ``make crossed``: ``settle`` and ``decision`` on 09931b3; ``phases`` on 09931b3 at ff, 1.98 V,
-20 C and at ss with res and cap low, and on e033bc7 (the same, with the DAC switches at VREFP still 20/0.35) at the
other five; ``loop`` on e033bc7; ``edges`` on e033bc7 but at sf on 09931b3 (the wider switches add load only to
the DAC lines, and edges was not run again with them at the other six). ``ota_op``, ``startup``, ``switches`` and ``onehot`` are from the run
of c24eb05, whose OTA, bias and decode are those of this release. Every row holds at all seven crossings. The held
residue's shift, missed at every crossing before (0.39 to 1.39 mV on c24eb05), is at most 0.230 mV, at ff, 1.62 V,
85 C. The gaps are read with ``phases``' own options (doc/failures.rst); the smallest is 1.063 ns at ff, 1.98 V,
-20 C, where 0.976 ns was read before the third gap delay, and the largest 2.158 ns at ss with res and cap low.

.. list-table::
   :header-rows: 1
   :widths: 18 16 11 14 12 11 18

   * - Crossing
     - OTA at the residue ends (``ota_op``)
     - Early advance (``edges``)
     - Smallest and largest gap (``phases``)
     - Comparator error (``decision``)
     - Phase margin (``loop``)
     - Settling, held-residue shift (``settle``)
   * - ss, 1.98 V, -20 C
     - 55.2 mV, 87.0 dB
     - 1.44 ns
     - 1.146, 1.300 ns
     - 11.5 mV
     - 62.8 deg
     - 0.070 mV, 0.201 mV
   * - ff, 1.62 V, 85 C
     - 65.4 mV, 72.7 dB
     - 1.80 ns
     - 1.574, 1.769 ns
     - 22.5 mV
     - 71.4 deg
     - 0.069 mV, 0.230 mV
   * - ff, 1.98 V, -20 C
     - 74.6 mV, 86.8 dB
     - 1.12 ns
     - 1.063, 1.190 ns
     - 20.5 mV
     - 69.1 deg
     - 0.020 mV, 0.120 mV
   * - ss, res and cap low, 1.62 V, -20 C
     - 67.8 mV, 81.9 dB
     - 2.54 ns
     - 1.838, 2.158 ns
     - 8.5 mV
     - 62.5 deg
     - 0.066 mV, 0.204 mV
   * - ff, res and cap high, 1.98 V, 85 C
     - 84.4 mV, 84.3 dB
     - 1.24 ns
     - 1.110, 1.258 ns
     - 19.5 mV
     - 69.9 deg
     - 0.031 mV, 0.085 mV
   * - sf, 1.8 V, 27 C
     - 74.8 mV, 85.1 dB
     - 1.62 ns
     - 1.596, 1.765 ns
     - 12.5 mV
     - 66.7 deg
     - 0.075 mV, 0.119 mV
   * - fs, 1.8 V, 27 C
     - 77.1 mV, 83.8 dB
     - 1.54 ns
     - 1.439, 1.661 ns
     - 22.5 mV
     - 69.1 deg
     - 0.086 mV, 0.082 mV

The phase margin is the differential loop's, worst of amplify, hold and flip-around; the common-mode loop had at
least 84.3 deg at every crossing. The earlier run of this list, on eeb344f, failed at ff, 1.62 V and 85 C. There the PMOS output cascode kept only
17 mV of its Vds above saturation with an output at 1.18 V and the gain at the residue ends fell to 64.0 dB,
because at 1.62 V the cascode and the current source above it share 0.42 V and their Vdsat took 0.335 V of it.
The cascode is now 480/1 instead of 200/1, and MB10 of its bias 9/1 instead of 6/1, which gives 67.8 mV to the
cascode and 90.3 mV to the source there. The rows ota_saturation_low_supply and ota_gain_low_supply keep the case
in CI by running ``ota_op`` at 1.62 V at every corner. The settle bench also stopped at that corner, because it
started with CMC at the CMFB's reference and the outputs at VCM, while the steady state lay 17.5 mV lower, and the
small sense capacitors against the M4 gates let the outputs move several times as far (130 mV in reset). It now
starts from the steady state that the OTA and its bias give with the CMFB's relation as a stand-in. The comparator
error is the decision bench's first-cycle threshold error without mismatch.

Mismatch
--------

``make mismatch`` runs the eight-level bench at ff_hot with device mismatch, outside CI (``benches/mismatch.toml``).
Each sample calibrates on its own forced conversions and converts the same eight levels. ff_hot is the corner where
the forced first residues come closest to the end of the OTA's range. The run below was made on commit 09931b3
(after it only the MDAC's drawing script changed, with the same extraction), with two samples at a time beside a
CI run; it took 55 minutes of wall time, and its CPU time was not measured. Every calibration found its records in
range, the forced residues stayed within 771 mV of zero against the OTA's 800 mV, both ends of the range still
reached codes 0 and 1023, and every sample met the 2 LSB of the eight-level row (``levels_mismatch``, 1.14 LSB
worst). The run exits 1 all the same, because the same bench's row ``agreement`` waits for the converter model.

.. list-table::
   :header-rows: 1
   :widths: 16 14 16 16 22 16

   * - Run
     - Radix
     - Offset (mV, input)
     - D+ / D- (mV)
     - Forced r1 (mV)
     - INL (LSB)
   * - nominal
     - 1.95072
     - 0.00
     - 760.6 / 761.5
     - -759.4 / +759.4
     - 0.71
   * - sample 1
     - 1.95095
     - 2.67
     - 760.8 / 761.2
     - -756.6 / +762.0
     - 1.14
   * - sample 2
     - 1.95106
     - 11.93
     - 760.8 / 762.2
     - -748.1 / +770.8
     - 0.71
   * - sample 3
     - 1.95086
     - 9.39
     - 760.7 / 762.0
     - -750.4 / +767.9
     - 0.57
   * - sample 4
     - 1.95065
     - 0.91
     - 760.5 / 761.4
     - -758.4 / +760.2
     - 0.57

Sample 2 has the largest stage offset, 11.9 mV at the input, and stays within 1 LSB. In the run of eeb344f a
sample with 12.0 mV put the +0.77 V level 6 LSB low (INL 5.29 LSB), because its flip-around output reached the end
of the OTA's 0.8 V range, where the OTA of that commit lost its gain. Its PMOS cascode M7 has been widened since
(5d4d43c), which leaves the devices above a 1.2 V output more headroom; whether that is what keeps sample 2 within
1 LSB was not checked, and the new OTA's extraction numbers its devices differently, so the draws of the two runs
fall on other devices and do not compare sample for sample. The stage offset comes out larger than
the OTA's own (4.53 mV worst of 30, ``ota_offset``), and how much of it the switches' charge adds has not been split
yet. Four samples show that the calibration works over mismatch; they are too few for a yield.

Area
----

The MDAC is drawn (``make layout``), and the areas below are the cells' bounding boxes as ``signoff run
signoff/mdac.toml`` reports them. The other blocks are not drawn yet.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Contents
   * - imacyc_stage
     - 14,920 um2
     - C1, C2, C3 of both sides as 118 single MIM units in one common-centroid array with a ring of dummies,
       the summing-node, bottom-plate, DAC and reset switches, the early-edge gating
   * - imacyc_ota
     - 57,215 um2
     - input pair interdigitated finger by finger with end dummies in its own ringed well, mirrored folding and
       output rows, boosters in ringed wells
   * - imacyc_cmfb
     - 8,067 um2
     - sense and refresh capacitors and their switches, mirrored about the output nets
   * - imacyc_mdac
     - 110,346 um2
     - the three leaves and their wiring, every port labelled on metal

The OTA takes the largest share, mostly the 480/0.35 input pair, its 90 um tails and the 400/1.4 current sources.
The extraction of eeb344f puts 85 to 92 fF of wiring on each summing node and 328 to 332 fF on each output.

.. image:: plots/imacyc_mdac_layout.png

Plots
-----

The four layout pictures in ``plots/`` are KLayout views of the drawn cells, made by ``make layout-plots``. ``plots/sine_tt.png`` and
``plots/levels_tt.png`` are made by ``tools/plots.py`` from the sine and levels runs of the
whole CI run named in the performance table.

.. image:: plots/sine_tt.png
.. image:: plots/levels_tt.png
