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

* the code benches' options (benches/converter.py, FAST): these figures need no tenth of a millivolt
.options klu xtrtol=7 reltol=1e-3
.tran 0.5n 2u
.control
save vdda#branch vddd#branch
run
meas tran vdda_current avg i(vdda) from=1u to=2u
meas tran vddd_current avg i(vddd) from=1u to=2u
let analog_ua = -vdda_current * 1e6
let logic_ua = -vddd_current * 1e6
print analog_ua logic_ua
.endc
.end
