imacyc active power: every supply and reference, converting at 1 MS/s
.include spice/imacyc.spice
.include benches/fixture.spice

vrst rst_n 0 pwl(0 0 {20n + 1/fclk + 5n} 0 {20n + 1/fclk + 6n} {vddd})
vpd pd 0 0
vshort short 0 0
vforce force 0 0
vfup fup 0 0
vfdn fdn 0 0
vinp inp_source 0 {vcm + 0.15}
vinn inn_source 0 {vcm - 0.15}

* Second conversion: clocks 0 to 11 from rising edge 23
.csparam period={1/fclk}
.include benches/fast.spice
.tran 2n {20n + 35.5/fclk}
.control
save vdda vddd vrefp_source vrefn_source vcm_source vcmi_source vdda#branch vddd#branch vvrefp#branch vvrefn#branch vvcm#branch vvcmi#branch
run
let start = 20n + 23 * period
let stop = 20n + 35 * period
let p_vdda_w = -v(vdda)*i(vdda)
meas tran p_vdda avg p_vdda_w from=$&start to=$&stop
let p_vddd_w = -v(vddd)*i(vddd)
meas tran p_vddd avg p_vddd_w from=$&start to=$&stop
let p_vrefp_w = -v(vrefp_source)*i(vvrefp)
meas tran p_vrefp avg p_vrefp_w from=$&start to=$&stop
let p_vrefn_w = -v(vrefn_source)*i(vvrefn)
meas tran p_vrefn avg p_vrefn_w from=$&start to=$&stop
let p_vcm_w = -v(vcm_source)*i(vvcm)
meas tran p_vcm avg p_vcm_w from=$&start to=$&stop
let p_vcmi_w = -v(vcmi_source)*i(vvcmi)
meas tran p_vcmi avg p_vcmi_w from=$&start to=$&stop
let active_mw = (p_vdda + p_vddd + p_vrefp + p_vrefn + p_vcm + p_vcmi) * 1e3
let analog_mw = p_vdda * 1e3
let logic_buffers_mw = p_vddd * 1e3
let references_mw = (p_vrefp + p_vrefn + p_vcm + p_vcmi) * 1e3
print active_mw analog_mw logic_buffers_mw references_mw
.endc
.end
