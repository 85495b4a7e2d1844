imacyc clock generator driving the MDAC: order of the switch edges at the end of hold and amplify
.include build/xschem/imacyc_mdac.spice

* supplies and references through their pin impedances
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vvrefp vrefp_source 0 {vrefp}
rvrefp vrefp_source vrefp 50
cvrefp vrefp 0 20p
vvrefn vrefn_source 0 {vrefn}
rvrefn vrefn_source vrefn 50
cvrefn vrefn 0 20p
vvcm vcm_source 0 {vcm}
rvcm vcm_source vcm 50
cvcm vcm 0 20p
vvcmi vcmi_source 0 {vcmi}
rvcmi vcmi_source vcmi 50
cvcmi vcmi 0 20p

* clock, 1 ns edges through 50 Ohm; rising edges cross mid-swing at 20 ns + n/fclk
.param tc = {1/fclk}
vclk clk_source 0 pulse(0 {vdd} 19.5n 1n 1n {0.5/fclk - 1n} {1/fclk})
rclk clk_source clk 50
* The operating point converges only in power-down at ss_cold, with the bias off and CLK gated, so PD is
* released at 30 ns; three clocks of run-in, which cover the bias start-up from PD, come before the clocks measured
.param t0 = {20n + 3*tc}
vpd pd 0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
vt0 t0_node 0 {t0}

* mode lines through kit buffers, as the controller drives them: hold in P1, amplify in P2
vhigh high 0 {vddd}
vlow low 0 0
xbhold high 0 0 vddd vddd hold1 sky130_fd_sc_hd__buf_1
xbamp high 0 0 vddd vddd amp2 sky130_fd_sc_hd__buf_1
xblow low 0 0 vddd vddd lowline sky130_fd_sc_hd__buf_1

* decisions change 1 ns before each rising edge, as a comparator's would: +1, 0, -1 and again
* (UP = QP, DN = not QN)
vqp qp_source 0 pwl(0 {vdd} {t0 + tc - 1.1n} {vdd} {t0 + tc - 0.9n} 0 {t0 + 3*tc - 1.1n} 0 {t0 + 3*tc - 0.9n} {vdd}
+ {t0 + 4*tc - 1.1n} {vdd} {t0 + 4*tc - 0.9n} 0)
vqn qn_source 0 pwl(0 {vdd} {t0 + 2*tc - 1.1n} {vdd} {t0 + 2*tc - 0.9n} 0 {t0 + 3*tc - 1.1n} 0 {t0 + 3*tc - 0.9n} {vdd}
+ {t0 + 5*tc - 1.1n} {vdd} {t0 + 5*tc - 0.9n} 0)
xbqp qp_source 0 0 vdda vdda qp sky130_fd_sc_hd__buf_1
xbqn qn_source 0 0 vdda vdda qn sky130_fd_sc_hd__buf_1

xbias vdda 0 pd ip1 ip2 in1 in2 imacyc_bias
xclkgen vdda 0 clk pd lowline lowline lowline lowline hold1 lowline lowline lowline lowline amp2 lowline lowline lowline lowline
+ qp qn s sb cals calsb rst rstb t12v t12x t3v t3x b1o b1ob b2o b2ob dup dupb dmid dmidb ddn ddnb
+ p1 p1b p2 p2b latch imacyc_clkgen
xmdac vdda 0 b1p b2p b1n b2n outp outn vrefp vrefn vcm vcmi pd rst rstb t12v t12x t3v t3x
+ b1o b1ob b2o b2ob dup dupb dmid dmidb ddn ddnb p1 p1b p2 p2b ip1 ip2 in1 in2 imacyc_mdac

* comparator inputs and the sampler's plates as loads
ccompp outp 0 30f
ccompn outn 0 30f
cplates1 b1p 0 20f
cplates2 b2p 0 20f
cplates3 b1n 0 20f
cplates4 b2n 0 20f

vtc tc_node 0 {tc}
vvdd vdd_node 0 {vdd}

.option klu
* Edge times need the sign-off's reltol = 1e-4. At tt, 0.5 ns steps kept every edge within 20 ps of 0.1 ns
* steps for two thirds of the CPU time; reltol = 1e-3 moved edges by up to 0.18 ns and gave 0.1 ns more advance
* at ff_hot.
.tran 20p {t0 + 6.2/fclk} 0 0.5n

.control
set num_threads=1
save t12v t12x t3v t3x b1o b1ob b2o b2ob dup dupb dmid dmidb ddn ddnb p1 p2 xmdac.xstage.t12xe xmdac.xstage.t3xe
+ tc_node t0_node vdd_node
run
linearize
let tc = v(tc_node)[0]
let t0 = v(t0_node)[0]
let vdd = v(vdd_node)[0]
let h = 20e-12
let th = vdd/2

* Each window opens 10 ns before a CLK edge and closes 8 ns after it. A line that is high at the
* opening falls at its first low sample; a complement that is low at the opening rises at its first high one.
let big = 1e6
let advance_min = 1
let ends = 0
let n = 3
while n le 5
  foreach half 1 2
    * half 1 ends P2 at the rising edge, half 2 ends P1 at the falling edge
    if $half = 1
      let tedge = t0 + n*tc
    else
      let tedge = t0 + n*tc + tc/2
    end
    let a = floor((tedge - 10e-9)/h)
    let b = floor((tedge + 8e-9)/h)
    let index = vector(b - a + 1)
    let late_first = 1
    foreach line b1o b2o dup dmid ddn
      let x = v($line) gt th
      let y = x[a,b]
      let k = vecmin(index + y*big)
      if x[a]*(k lt big) > 0
        let t = k*h - 10e-9
        let late_first = (t lt late_first)*t + (t ge late_first)*late_first
        echo "clock $&n half $half: $line falls at $&t"
      end
    end
    foreach line b1ob b2ob dupb dmidb ddnb
      let x = v($line) gt th
      let y = x[a,b]
      let k = vecmin(index + (1 - y)*big)
      if (1 - x[a])*(k lt big) > 0
        let t = k*h - 10e-9
        let late_first = (t lt late_first)*t + (t ge late_first)*late_first
        echo "clock $&n half $half: $line rises at $&t"
      end
    end
    let early_last = -1
    foreach line xmdac.xstage.t12xe xmdac.xstage.t3xe
      let x = v($line) gt th
      let y = x[a,b]
      let k = vecmin(index + y*big)
      if x[a]*(k lt big) > 0
        let t = k*h - 10e-9
        let early_last = (t gt early_last)*t + (t le early_last)*early_last
        echo "clock $&n half $half: $line falls at $&t"
      end
    end
    foreach line t3v t12v p1 p2
      let x = v($line) gt th
      let y = x[a,b]
      let k = vecmin(index + y*big)
      if x[a]*(k lt big) > 0
        let t = k*h - 10e-9
        echo "clock $&n half $half: $line falls at $&t"
      end
    end
    if early_last > -1
      if late_first < 1
        let advance = late_first - early_last
        let advance_min = (advance lt advance_min)*advance + (advance ge advance_min)*advance_min
        let ends = ends + 1
      end
    end
  end
  let n = n + 1
end

* every phase end from clock 3 to 5 must have been seen
if ends < 6
  echo "only $&ends phase ends had both an early and a late edge"
  let advance_min = -1e-6
end
let advance_ns = advance_min*1e9
echo "advance_ns = $&advance_ns"
.endc
.end
