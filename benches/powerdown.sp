imacyc power-down: analog supply current with the clock running
.include spice/imacyc.spice
.include benches/fixture.spice

* In power-down from the operating point on, with RST_N released and the clock toggling.
vrst rst_n 0 pwl(0 0 100n 0 101n {vddd})
vpd pd 0 {vddd}
vshort short 0 0
vforce force 0 0
vfup fup 0 0
vfdn fdn 0 0
vinp inp_source 0 {vcm + 0.15}
vinn inn_source 0 {vcm - 0.15}

.tran 0.1n 2u
.meas tran analog_ua avg par('-i(vdda)*1e6') from=1u to=2u
.meas tran logic_ua avg par('-i(vddd)*1e6') from=1u to=2u
.control
save vdda#branch vddd#branch
run
.endc
.end
