imacyc power-down: analog supply current by block, entered from a running conversion
.include build/xschem/imacyc_mdac.spice
.include spice/imacyc_logic.spice

* The assembly's wiring as in spice/imacyc.spice, with each block's VDDA from a source of its own, so that
* its current is read alone. It must follow that file whenever a block's ports change. Zero-volt sense sources
* in series with VDDA slowed the run about eightfold.
.subckt imacyc VDDA VDDD VSS VINP VINN VREFP VREFN VCM VCMI CLK RST_N PD SHORT FORCE FUP FDN
+ RAW19 RAW18 RAW17 RAW16 RAW15 RAW14 RAW13 RAW12 RAW11 RAW10
+ RAW9 RAW8 RAW7 RAW6 RAW5 RAW4 RAW3 RAW2 RAW1 RAW0 VALID
vsupply_bias vdda_bias VSS {vdd}
vsupply_sampler vdda_sampler VSS {vdd}
vsupply_mdac vdda_mdac VSS {vdd}
vsupply_ladder vdda_ladder VSS {vdd}
vsupply_compp vdda_compp VSS {vdd}
vsupply_compn vdda_compn VSS {vdd}
vsupply_clkgen vdda_clkgen VSS {vdd}
xbias vdda_bias VSS PD IP1 IP2 IN1 IN2 imacyc_bias
xsampler vdda_sampler VSS VINP VINN VCM S SB CALS CALSB B1P B2P B1N B2N imacyc_sampler
xmdac vdda_mdac VSS B1P B2P B1N B2N OUTP OUTN VREFP VREFN VCM VCMI PD RST RSTB T12V T12X T3V T3X
+ B1O B1OB B2O B2OB DUP DUPB DMID DMIDB DDN DDNB P1 P1B P2 P2B IP1 IP2 IN1 IN2 imacyc_mdac
xladder vdda_ladder VSS VREFP VREFN TP TN PD imacyc_ladder
xcompp vdda_compp VSS OUTP OUTN TP TN LATCH QP QPB imacyc_comp
xcompn vdda_compn VSS OUTP OUTN TN TP LATCH QN QNB imacyc_comp
xclkgen vdda_clkgen VSS CLK PD SAMP1 SHORT1 RST1 FLIP1 HOLD1 SAMP2 SHORT2 RST2 FLIP2 AMP2 BPR2 FORCE2 FUP2 FDN2
+ QP QN S SB CALS CALSB RST RSTB T12V T12X T3V T3X B1O B1OB B2O B2OB DUP DUPB DMID DMIDB DDN DDNB
+ P1 P1B P2 P2B LATCH imacyc_clkgen
xlogic VDDD VSS CLK RST_N PD QP QN SHORT FORCE FUP FDN SAMP1 SHORT1 RST1 FLIP1 HOLD1
+ SAMP2 SHORT2 RST2 FLIP2 AMP2 BPR2 FORCE2 FUP2 FDN2
+ RAW19 RAW18 RAW17 RAW16 RAW15 RAW14 RAW13 RAW12 RAW11 RAW10
+ RAW9 RAW8 RAW7 RAW6 RAW5 RAW4 RAW3 RAW2 RAW1 RAW0 VALID imacyc_logic
.ends imacyc

.include benches/fixture.spice

* PD is released at 30 ns, because the operating point converges only in power-down, and the converter
* then converts from RST_N release. PD rises again in clock 1 of the first conversion, in P2 while it
* flips around, and the clock keeps running. The current is averaged once the bias lines have decayed.
vrst rst_n 0 pwl(0 0 100n 0 101n {vddd})
vpd pd 0 pwl(0 {vddd} 30n {vddd} 31n 0 {20n + 12.7/fclk} 0 {20n + 12.7/fclk + 1n} {vddd})
vshort short 0 0
vforce force 0 0
vfup fup 0 0
vfdn fdn 0 0
vinp inp_source 0 {vcm + 0.15}
vinn inn_source 0 {vcm - 0.15}

.include benches/fast.spice
.tran 2n 2u
.control
set num_threads=1
save vdda#branch vddd#branch v.xdut.vsupply_bias#branch v.xdut.vsupply_sampler#branch v.xdut.vsupply_mdac#branch
+ v.xdut.vsupply_ladder#branch v.xdut.vsupply_compp#branch v.xdut.vsupply_compn#branch v.xdut.vsupply_clkgen#branch xdut.p2
run

* the converter must have been running before PD
meas tran p2_high max v(xdut.p2) from=900n to=1070n
meas tran p2_low min v(xdut.p2) from=900n to=1070n
meas tran vdda_current avg i(vdda) from=1.6u to=2u
meas tran vddd_current avg i(vddd) from=1.6u to=2u
meas tran bias_current avg i(v.xdut.vsupply_bias) from=1.6u to=2u
meas tran sampler_current avg i(v.xdut.vsupply_sampler) from=1.6u to=2u
meas tran mdac_current avg i(v.xdut.vsupply_mdac) from=1.6u to=2u
meas tran ladder_current avg i(v.xdut.vsupply_ladder) from=1.6u to=2u
meas tran compp_current avg i(v.xdut.vsupply_compp) from=1.6u to=2u
meas tran compn_current avg i(v.xdut.vsupply_compn) from=1.6u to=2u
meas tran clkgen_current avg i(v.xdut.vsupply_clkgen) from=1.6u to=2u
let logic_ua = -vddd_current * 1e6
let bias_ua = -bias_current * 1e6
let sampler_ua = -sampler_current * 1e6
let mdac_ua = -mdac_current * 1e6
let ladder_ua = -ladder_current * 1e6
let comparators_ua = -(compp_current + compn_current) * 1e6
let clkgen_ua = -clkgen_current * 1e6
let analog_ua = bias_ua + sampler_ua + mdac_ua + ladder_ua + comparators_ua + clkgen_ua
if p2_high - p2_low lt 0.5
  echo "the clock generator was not running before PD"
  let analog_ua = 1e3
end
* every analog block must be on its own source; the pin's VDDA feeds nothing
if abs(vdda_current) gt 1e-12
  echo "a block still draws from VDDA"
  let analog_ua = 1e3
end
print analog_ua logic_ua bias_ua sampler_ua mdac_ua ladder_ua comparators_ua clkgen_ua
.endc
.end
