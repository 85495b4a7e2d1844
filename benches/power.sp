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
.param from={20n + 23/fclk}
.param to={20n + 35/fclk}
.tran 0.1n {20n + 35.5/fclk}
.meas tran p_vdda avg par('-v(vdda)*i(vdda)') from={from} to={to}
.meas tran p_vddd avg par('-v(vddd)*i(vddd)') from={from} to={to}
.meas tran p_vrefp avg par('-v(vrefp_source)*i(vvrefp)') from={from} to={to}
.meas tran p_vrefn avg par('-v(vrefn_source)*i(vvrefn)') from={from} to={to}
.meas tran p_vcm avg par('-v(vcm_source)*i(vvcm)') from={from} to={to}
.meas tran p_vcmi avg par('-v(vcmi_source)*i(vvcmi)') from={from} to={to}
.meas tran active_mw param='(p_vdda + p_vddd + p_vrefp + p_vrefn + p_vcm + p_vcmi)*1e3'
.control
save vdda vddd vrefp_source vrefn_source vcm_source vcmi_source vdda#branch vddd#branch vvrefp#branch vvrefn#branch vvcm#branch vvcmi#branch
run
.endc
.end
