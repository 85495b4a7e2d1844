imacyc DAC decode with a decision left between levels: time with two DAC switches on at once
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

* A comparator output stuck between levels: QP steps through 0.40 to 0.60 of VDD, one clock per level,
* with QN high; then QN does the same with QP low. Each level is set 1 ns before a rising edge. A clean
* decision of each sign follows, so that every DAC line is seen to switch.
.param t1 = {t0 + tc - 1n}
vqp qp_source 0 pwl(0 0 {t1} 0 {t1 + 0.1n} {0.40*vdd} {t1 + tc} {0.40*vdd} {t1 + tc + 0.1n} {0.45*vdd}
+ {t1 + 2*tc} {0.45*vdd} {t1 + 2*tc + 0.1n} {0.50*vdd} {t1 + 3*tc} {0.50*vdd} {t1 + 3*tc + 0.1n} {0.55*vdd}
+ {t1 + 4*tc} {0.55*vdd} {t1 + 4*tc + 0.1n} {0.60*vdd} {t1 + 5*tc} {0.60*vdd} {t1 + 5*tc + 0.1n} 0
+ {t1 + 10*tc} 0 {t1 + 10*tc + 0.1n} {vdd} {t1 + 11*tc} {vdd} {t1 + 11*tc + 0.1n} 0)
vqn qn_source 0 pwl(0 {vdd} {t1 + 5*tc} {vdd} {t1 + 5*tc + 0.1n} {0.40*vdd} {t1 + 6*tc} {0.40*vdd} {t1 + 6*tc + 0.1n} {0.45*vdd}
+ {t1 + 7*tc} {0.45*vdd} {t1 + 7*tc + 0.1n} {0.50*vdd} {t1 + 8*tc} {0.50*vdd} {t1 + 8*tc + 0.1n} {0.55*vdd}
+ {t1 + 9*tc} {0.55*vdd} {t1 + 9*tc + 0.1n} {0.60*vdd} {t1 + 10*tc} {0.60*vdd} {t1 + 10*tc + 0.1n} {vdd}
+ {t1 + 11*tc} {vdd} {t1 + 11*tc + 0.1n} 0 {t1 + 12*tc} 0 {t1 + 12*tc + 0.1n} {vdd})
rqp qp_source qp 1k
rqn qn_source qn 1k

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

vvdd vdd_node 0 {vdd}

.option klu
.options reltol=1e-3
.tran 20p {t0 + 13.5/fclk} 0 0.5n

.control
set num_threads=1
save dup dupb dmid dmidb ddn ddnb vdd_node xmdac.b2p
run
linearize
let vdd = v(vdd_node)[0]
let h = 20e-12

* A DAC gate pair conducts once its n gate is 0.4 V up or its p gate 0.4 V down; no two may at once.
let on_up = (v(dup) gt 0.4) + (v(dupb) lt vdd - 0.4) gt 0
let on_mid = (v(dmid) gt 0.4) + (v(dmidb) lt vdd - 0.4) gt 0
let on_dn = (v(ddn) gt 0.4) + (v(ddnb) lt vdd - 0.4) gt 0
let two = (on_up + on_mid + on_dn) gt 1
let dac_overlap_ns = mean(two)*length(two)*h*1e9
let up_ns = mean(on_up)*length(on_up)*h*1e9
let mid_ns = mean(on_mid)*length(on_mid)*h*1e9
let dn_ns = mean(on_dn)*length(on_dn)*h*1e9

* the stimulus must have reached every DAC line, or the run shows nothing
if up_ns*mid_ns*dn_ns eq 0
  echo "a DAC line never switched: up $&up_ns ns, mid $&mid_ns ns, dn $&dn_ns ns"
  let dac_overlap_ns = 1e3
end
echo "up_ns = $&up_ns"
echo "mid_ns = $&mid_ns"
echo "dn_ns = $&dn_ns"
echo "dac_overlap_ns = $&dac_overlap_ns"
.endc
.end
