imacyc clock generator driven by the controller, one normal and one forced conversion

.include $ROOT/spice/imacyc_logic.spice

* timing
* Rising CLK edges cross mid-swing at te + n*tc. The controller leaves reset between edges 0 and 1,
* so its wake window fills clocks 2 to 9, conversion 1 runs in clocks 10 to 21 and conversion 2 in 22 to 33.
.param tc = {1/fclk}
.param te = 20.5n
.param tpd = {te+34*tc+10n}
.param tstop = {tpd+210n}

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VDDQ vddq 0 {vdd}
VCM vcm 0 {vcm}
VCMI vcmi 0 {vcmi}

* clock, 1 ns edges through 50 Ohm
VCLK clk_src 0 pulse(0 {vdd} {te-0.5n} 1n 1n {tc/2-1n} {tc})
RCLK clk_src clk 50

* controls from the bench
* FORCE, FUP and SHORT rise in conversion 1 and fall in conversion 2, so conversion 2 is the forced one.
VRST rst_src 0 pwl(0 0 59.5n 0 60.5n {vddd})
RRST rst_src rst_n 50
VPD pd_src 0 pwl(0 0 {tpd-0.5n} 0 {tpd+0.5n} {vdd})
RPD pd_src pd 50
VFORCE force_src 0 pwl(0 0 {te+15*tc} 0 {te+15*tc+1n} {vddd} {te+27*tc} {vddd} {te+27*tc+1n} 0)
RFORCE force_src force 50
RFUP force_src fup 50
RSHORT force_src short 50
VFDN fdn_src 0 0
RFDN fdn_src fdn 50

* comparator decisions
* Each decision changes 1 ns before the rising edge, while P2 is still high, as a comparator's would.
* Conversion 1 gives +0--+00+-+ and conversion 2 gives -++0--0+0- (d1 first); conversion 2 forces d1 to +1.
VQP qp_src 0 pwl(0 0 {te+12*tc-1.1n} 0 {te+12*tc-0.9n} {vdd}
+ {te+13*tc-1.1n} {vdd} {te+13*tc-0.9n} 0 {te+16*tc-1.1n} 0 {te+16*tc-0.9n} {vdd}
+ {te+17*tc-1.1n} {vdd} {te+17*tc-0.9n} 0 {te+19*tc-1.1n} 0 {te+19*tc-0.9n} {vdd}
+ {te+20*tc-1.1n} {vdd} {te+20*tc-0.9n} 0 {te+21*tc-1.1n} 0 {te+21*tc-0.9n} {vdd}
+ {te+24*tc-1.1n} {vdd} {te+24*tc-0.9n} 0 {te+25*tc-1.1n} 0 {te+25*tc-0.9n} {vdd}
+ {te+27*tc-1.1n} {vdd} {te+27*tc-0.9n} 0 {te+31*tc-1.1n} 0 {te+31*tc-0.9n} {vdd}
+ {te+32*tc-1.1n} {vdd} {te+32*tc-0.9n} 0)
VQN qn_src 0 pwl(0 {vdd} {te+14*tc-1.1n} {vdd} {te+14*tc-0.9n} 0
+ {te+16*tc-1.1n} 0 {te+16*tc-0.9n} {vdd} {te+20*tc-1.1n} {vdd} {te+20*tc-0.9n} 0
+ {te+21*tc-1.1n} 0 {te+21*tc-0.9n} {vdd} {te+24*tc-1.1n} {vdd} {te+24*tc-0.9n} 0
+ {te+25*tc-1.1n} 0 {te+25*tc-0.9n} {vdd} {te+28*tc-1.1n} {vdd} {te+28*tc-0.9n} 0
+ {te+30*tc-1.1n} 0 {te+30*tc-0.9n} {vdd} {te+33*tc-1.1n} {vdd} {te+33*tc-0.9n} 0)
XQP qp_src vss_q vss_q vddq vddq qp sky130_fd_sc_hd__buf_1
XQN qn_src vss_q vss_q vddq vddq qn sky130_fd_sc_hd__buf_1
VSSQ vss_q 0 0

* controller
XLOGIC vddd 0 clk rst_n pd qp qn short force fup fdn
+ samp1 short1 rst1 flip1 hold1 samp2 short2 rst2 flip2 amp2 bpr2 force2 fup2 fdn2
+ raw19 raw18 raw17 raw16 raw15 raw14 raw13 raw12 raw11 raw10 raw9 raw8 raw7 raw6 raw5 raw4
+ raw3 raw2 raw1 raw0 valid imacyc_logic

* clock generator
XCLK vdda 0 clk pd samp1 short1 rst1 flip1 hold1 samp2 short2 rst2 flip2 amp2 bpr2 force2 fup2 fdn2
+ qp qn s sb cals calsb rst rstb t12v t12x t3v t3x b1o b1ob b2o b2ob dup dupb dmid dmidb ddn ddnb
+ p1 p1b p2 p2b latch imacyc_clkgen

* switch loads
* Gate loads estimated from the switch sizes in use (sampler input gates n 10/0.15 and p 20/0.35 lvt,
* MDAC signal-side gates n 5/0.15 and p 10/0.35 lvt, top-plate gates n 8/0.15, C3 gates n 4/0.15).
* Wire loads are in the clock generator's schematic.
.subckt nload g d w=1 l=0.15 n=1
XM d g d 0 sky130_fd_pr__nfet_01v8 w={w} l={l} nf=1 m={n} ad={w*0.29} as={w*0.29}
+ pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends
.subckt nlvtload g d w=1 l=0.15 n=1
XM d g d 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l} nf=1 m={n} ad={w*0.29} as={w*0.29}
+ pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends
.subckt plvtload g d b w=1 l=0.35 n=1
XM d g d b sky130_fd_pr__pfet_01v8_lvt w={w} l={l} nf=1 m={n} ad={w*0.29} as={w*0.29}
+ pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends
.subckt pload g d b w=1 l=0.15 n=1
XM d g d b sky130_fd_pr__pfet_01v8 w={w} l={l} nf=1 m={n} ad={w*0.29} as={w*0.29}
+ pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends

XLS s vcm nlvtload w=10 n=4
XLSB sb vcm vdda plvtload w=20 n=4
XLCALS cals vcm nlvtload w=5 n=4
XLCALSB calsb vcm vdda plvtload w=10 n=4
XLRST1 rst vcm nlvtload w=5 n=1
XLRST2 rst vcmi nload w=2 n=2
XLRSTB rstb vcm vdda plvtload w=10 n=1
XLT12V t12v vcmi nload w=8 n=2
XLT12X t12x vcmi nload w=8 n=2
XLT3V t3v vcmi nload w=4 n=2
XLT3X t3x vcmi nload w=4 n=2
XLB1O b1o vcm nlvtload w=5 n=2
XLB1OB b1ob vcm vdda plvtload w=10 n=2
XLB2O b2o vcm nlvtload w=5 n=2
XLB2OB b2ob vcm vdda plvtload w=10 n=2
XLDUP dup vcm nlvtload w=5 n=2
XLDUPB dupb vcm vdda plvtload w=10 n=2
XLDMID dmid vcm nlvtload w=5 n=2
XLDMIDB dmidb vcm vdda plvtload w=10 n=2
XLDDN ddn vcm nlvtload w=5 n=2
XLDDNB ddnb vcm vdda plvtload w=10 n=2
XLP1 p1 vcm nload w=1 n=6
XLP1B p1b vcm vdda pload w=2 n=6
XLP2 p2 vcm nload w=1 n=6
XLP2B p2b vcm vdda pload w=2 n=6
* LATCH drives the two comparators themselves
xlatchp vdda 0 vcm vcmi vcm vcm latch latchqp latchqpb imacyc_comp
xlatchn vdda 0 vcm vcmi vcm vcm latch latchqn latchqnb imacyc_comp

* period and supply as vectors for the measurements below
VTC tc_node 0 {tc}
VTE te_node 0 {te}
VVDD vdd_node 0 {vdd}

* KLU, and a charge tolerance of 0.1 pC, cut the run time by four. Edge times moved by under 10 ps
* against the defaults in a 130 ns comparison, well inside the 20 ps grid of the measurements below.
.option klu chgtol=1e-13
.tran 20p {tstop} 0 2n

.control
set num_threads=1
save clk p1 p2 p1b p2b s sb cals calsb rst rstb t12v t12x t3v t3x b1o b1ob b2o b2ob dup dupb
+ dmid dmidb ddn ddnb latch valid raw19 raw18 raw17 raw16 raw15 raw14 raw13 raw12 raw11 raw10
+ raw9 raw8 raw7 raw6 raw5 raw4 raw3 raw2 raw1 raw0 vdda#branch tc_node te_node vdd_node
run
linearize

let tc = v(tc_node)[0]
let te = v(te_node)[0]
let vdd = v(vdd_node)[0]
let h = 20e-12
let th = vdd/2

* logic levels
foreach line p1 p2 s cals rst b1o b2o dup dmid ddn
  let h_$line = v($line) gt th
  let h_{$line}b = v({$line}b) gt th
end
foreach line t12v t12x t3v t3x latch valid
  let h_$line = v($line) gt th
end
let none = (1 - h_p1)*(1 - h_p2)

* decisions of the two conversions, d1 first, stored as d + 1
compose dec1 values 2 1 0 0 2 1 1 2 0 2
compose dec2 values 0 2 2 1 0 0 1 2 1 0

let violations = 0
let misses = 0
let gap_min = 1
let gap_max = 0
let line_gap_min = 1
let early_min = 1
let skew_max = 0

let n = 0
while n < 34
  * clock index: wake up to clock 9, then conversion clocks 0 to 11
  let wake = n lt 10
  let conv = 1 + (n ge 22)
  let k = n - 10 - 12*(conv - 1)
  let short_mode = conv eq 2
  let forced = conv eq 2
  let nwake = (n + 1) lt 10
  let nk = k + 1
  let nshort = short_mode
  if nk = 12
    let nk = 0
    let nshort = 1 - short_mode
  end

  * mode lines of this clock, and the P1 lines of the next
  let samp1 = (1 - wake)*(k eq 0)*(1 - short_mode)
  let short1 = (1 - wake)*(k eq 0)*short_mode
  let rst1 = wake + (1 - wake)*((k eq 0) + (k eq 1))
  let flip1 = (1 - wake)*(k eq 2)
  let hold1 = (1 - wake)*(k ge 3)
  let samp2 = samp1
  let short2 = short1
  let rst2 = wake + (1 - wake)*((k eq 0) + (k eq 11))
  let flip2 = (1 - wake)*(k eq 1)
  let amp2 = (1 - wake)*(k ge 2)*(k le 10)
  let bpr2 = (1 - wake)*(k eq 11)
  let nsample = (1 - nwake)*(nk eq 0)
  let nrst1 = nwake + (1 - nwake)*((nk eq 0) + (nk eq 1))
  let nflip1 = (1 - nwake)*(nk eq 2)
  let nhold1 = (1 - nwake)*(nk ge 3)

  * decision applied in this clock's P2
  let d = 0
  if amp2 > 0
    if conv = 1
      let d = dec1[k - 2] - 1
    else
      let d = dec2[k - 2] - 1
    end
  end
  let up = d gt 0
  let dn = d lt 0
  if forced*(k eq 2) > 0
    let up = 1
    let dn = 0
  end

  * expected levels: e1 in P1, e2 in P2, f1 in the next clock's P1
  let e1_s = samp1
  let e2_s = samp2
  let f1_s = nsample*(1 - nshort)
  let e1_cals = short1
  let e2_cals = short2 + bpr2
  let f1_cals = nsample*nshort
  let e1_rst = rst1
  let e2_rst = rst2
  let f1_rst = nrst1
  let e1_t12v = samp1 + short1 + hold1
  let e2_t12v = samp2 + short2
  let f1_t12v = nsample + nhold1
  let e1_t12x = flip1
  let e2_t12x = flip2 + amp2
  let f1_t12x = nflip1
  let e1_t3v = 0
  let e2_t3v = 1
  let f1_t3v = 0
  let e1_t3x = hold1
  let e2_t3x = 0
  let f1_t3x = nhold1
  let e1_b1o = flip1 + hold1
  let e2_b1o = flip2 + amp2
  let f1_b1o = nflip1 + nhold1
  let e1_b2o = flip1 + hold1
  let e2_b2o = flip2
  let f1_b2o = nflip1 + nhold1
  let e1_dup = 0
  let e2_dup = amp2*up
  let f1_dup = 0
  let e1_ddn = 0
  let e2_ddn = amp2*dn*(1 - up)
  let f1_ddn = 0
  let e1_dmid = 0
  let e2_dmid = amp2*(1 - up)*(1 - dn)
  let f1_dmid = 0
  let e1_p1 = 1
  let e2_p1 = 0
  let f1_p1 = 1
  let e1_p2 = 0
  let e2_p2 = 1
  let f1_p2 = 0
  let e1_latch = 1
  let e2_latch = 0
  let e1_valid = n eq 22
  let e2_valid = n eq 22

  * windows: P1 half, P2 half, the gap after P1 and the gap after P2
  let t0 = te + n*tc
  let a1 = floor(t0/h)
  let a2 = floor((t0 + tc/2 + 10e-9)/h)
  let b1 = floor((t0 + tc/2)/h)
  let b2 = floor((t0 + tc + 10e-9)/h)
  let g1 = floor((t0 + tc/2 - 5e-9)/h)
  let g2 = floor((t0 + tc/2 + 10e-9)/h)
  let g3 = floor((t0 + tc - 5e-9)/h)
  let g4 = floor((t0 + tc + 10e-9)/h)
  let m1 = floor((t0 + tc/4)/h)
  let m2 = floor((t0 + 3*tc/4)/h)
  let span = length(none[g1,g2])*h

  * phase gaps
  let gap1 = mean(none[g1,g2])*span
  let gap2 = mean(none[g3,g4])*span
  let gap_min = (gap1 lt gap_min)*gap1 + (gap1 ge gap_min)*gap_min
  let gap_min = (gap2 lt gap_min)*gap2 + (gap2 ge gap_min)*gap_min
  let gap_max = (gap1 gt gap_max)*gap1 + (gap1 le gap_max)*gap_max
  let gap_max = (gap2 gt gap_max)*gap2 + (gap2 le gap_max)*gap_max

  * early phases: T3V is P2E in every clock, T12V is P1E in sampling and hold clocks
  let early = mean(h_p2[g3,g4]*(1 - h_t3v[g3,g4]))*span
  let early_min = (early lt early_min)*early + (early ge early_min)*early_min
  if e1_t12v*(1 - e2_t12v) > 0
    let early = mean(h_p1[g1,g2]*(1 - h_t12v[g1,g2]))*span
    let early_min = (early lt early_min)*early + (early ge early_min)*early_min
  end

  * the comparators must fire only after C3's top plate has opened
  if vecmax(h_latch[g3,g4]*h_t3v[g3,g4]) > 0
    echo "violation: LATCH rises before T3V falls in clock $&n"
    let violations = violations + 1
  end

  * table at mid-phase
  foreach line s cals rst t12v t12x t3v t3x b1o b2o dup ddn dmid p1 p2 latch valid
    let hl = h_$line
    if hl[m1] ne (e1_$line gt 0)
      echo "table miss: $line in P1 of clock $&n"
      let misses = misses + 1
    end
    if hl[m2] ne (e2_$line gt 0)
      echo "table miss: $line in P2 of clock $&n"
      let misses = misses + 1
    end
  end
  foreach line s cals rst b1o b2o dup ddn dmid p1 p2
    let hl = h_$line
    let hb = h_{$line}b
    if hb[m1] eq hl[m1]
      echo "table miss: {$line}b is not the complement in P1 of clock $&n"
      let misses = misses + 1
    end
    if hb[m2] eq hl[m2]
      echo "table miss: {$line}b is not the complement in P2 of clock $&n"
      let misses = misses + 1
    end
    let skew = mean(hb[g1,g2] eq hl[g1,g2])*span
    let skew_max = (skew gt skew_max)*skew + (skew le skew_max)*skew_max
    let skew = mean(hb[g3,g4] eq hl[g3,g4])*span
    let skew_max = (skew gt skew_max)*skew + (skew le skew_max)*skew_max
  end

  * pulses inside the other phase, or in a gap with no phase of their own on either side,
  * and how long a line outlasts its phase into a gap or enters a gap ahead of its phase
  let lag1 = 0
  let lead1 = 0
  let lag2 = 0
  let lead2 = 0
  foreach line s cals rst t12v t12x t3v t3x b1o b2o dup ddn dmid p1 p2
    let hl = h_$line
    let x1 = e1_$line gt 0
    let x2 = e2_$line gt 0
    let y1 = f1_$line gt 0
    if x1 = 0
      if vecmax(hl[a1,a2]*h_p1[a1,a2]) > 0
        echo "violation: $line high in P1 of clock $&n"
        let violations = violations + 1
      end
    end
    if x2 = 0
      if vecmax(hl[b1,b2]*h_p2[b1,b2]) > 0
        echo "violation: $line high in P2 of clock $&n"
        let violations = violations + 1
      end
    end
    if x1 + x2 = 0
      if vecmax(hl[g1,g2]*none[g1,g2]) > 0
        echo "violation: $line high in the gap after P1 of clock $&n"
        let violations = violations + 1
      end
    end
    if x2 + y1 = 0
      if vecmax(hl[g3,g4]*none[g3,g4]) > 0
        echo "violation: $line high in the gap after P2 of clock $&n"
        let violations = violations + 1
      end
    end
    let lag = x1*(1 - x2)*mean(hl[g1,g2]*(1 - h_p1[g1,g2]))*span
    let lag1 = (lag gt lag1)*lag + (lag le lag1)*lag1
    let lead = x2*(1 - x1)*mean(hl[g1,g2]*(1 - h_p2[g1,g2]))*span
    let lead1 = (lead gt lead1)*lead + (lead le lead1)*lead1
    let lag = x2*(1 - y1)*mean(hl[g3,g4]*(1 - h_p2[g3,g4]))*span
    let lag2 = (lag gt lag2)*lag + (lag le lag2)*lag2
    let lead = y1*(1 - x2)*mean(hl[g3,g4]*(1 - h_p1[g3,g4]))*span
    let lead2 = (lead gt lead2)*lead + (lead le lead2)*lead2
  end
  let line_gap = gap1 - lag1 - lead1
  let line_gap_min = (line_gap lt line_gap_min)*line_gap + (line_gap ge line_gap_min)*line_gap_min
  let line_gap = gap2 - lag2 - lead2
  let line_gap_min = (line_gap lt line_gap_min)*line_gap + (line_gap ge line_gap_min)*line_gap_min

  let n = n + 1
end

* words: conversion 1 read while VALID is high, conversion 2 just before PD
compose word1 values 1 1 0 1 0 0 0 0 1 1 0 1 0 1 1 1 0 0 1 1
compose word2 values 1 1 1 1 1 1 0 1 0 0 0 0 0 1 1 1 0 1 0 0
let w1 = floor((te + 22*tc + tc/2)/h)
let w2 = floor((te + 34*tc + 5e-9)/h)
if h_valid[w2] = 0
  echo "table miss: no VALID after conversion 2"
  let misses = misses + 1
end
let bit = 19
let i = 0
while bit ge 0
  let word_bit = v(raw$&bit) gt th
  if word_bit[w1] ne word1[i]
    echo "table miss: RAW$&bit after conversion 1"
    let misses = misses + 1
  end
  if word_bit[w2] ne word2[i]
    echo "table miss: RAW$&bit after conversion 2"
    let misses = misses + 1
  end
  let bit = bit - 1
  let i = i + 1
end

* power-down: every line low, complements high, LATCH low
let tpd = te + 34*tc + 10e-9
foreach delay 20e-9 100e-9 190e-9
  let i = floor((tpd + $delay)/h)
  foreach line s cals rst t12v t12x t3v t3x b1o b2o dup ddn dmid p1 p2 latch
    let hl = h_$line
    if hl[i] > 0
      echo "violation: $line high in power-down"
      let violations = violations + 1
    end
  end
  foreach line s cals rst b1o b2o dup ddn dmid p1 p2
    let hl = h_$line
    let hb = h_{$line}b
    if hb[i] = 0
      echo "violation: {$line}b low in power-down"
      let violations = violations + 1
    end
  end
end

* supply power over conversion 1
let c1 = floor((te + 10*tc)/h)
let c2 = floor((te + 22*tc)/h)
let power_mw = -mean(i(vdda)[c1,c2])*vdd*1e3

let gap_ns = line_gap_min*1e9
let phase_gap_ns = gap_min*1e9
let gap_max_ns = gap_max*1e9
let early_ns = early_min*1e9
let skew_ns = skew_max*1e9
echo "gap_ns = $&gap_ns"
echo "phase_gap_ns = $&phase_gap_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "early_ns = $&early_ns"
echo "skew_ns = $&skew_ns"
echo "violations = $&violations"
echo "table_misses = $&misses"
echo "power_mw = $&power_mw"
.endc

.end
