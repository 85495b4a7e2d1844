imacyc wake-up: first code after a power-down released 1 ns after a rising CLK edge
.include spice/imacyc.spice
.include benches/fixture.spice

* The operating point is taken in power-down, which is its leakage state.
* PD falls 1 ns after rising edge 6 (20 ns + 6 clocks); RST_N was released long before.
.param tpd={20n + 6/fclk + 1n}
vrst rst_n 0 pwl(0 0 100n 0 101n {vddd})
vpd pd 0 pwl(0 {vddd} {tpd} {vddd} {tpd + 1n} 0)
vshort short 0 0
vforce force 0 0
vfup fup 0 0
vfdn fdn 0 0

* DC input, +0.3 V differential
vinp inp_source 0 {vcm + 0.15}
vinn inn_source 0 {vcm - 0.15}

* the code benches' options (benches/converter.py, FAST): these figures need no tenth of a millivolt
.options klu xtrtol=7 reltol=1e-3
.tran 0.5n {20n + 52.75/fclk}
.csparam release={tpd}
.csparam half_supply={vddd/2}
.control
save valid raw19 raw18 raw17 raw16 raw15 raw14 raw13 raw12 raw11 raw10 raw9 raw8 raw7 raw6 raw5 raw4 raw3 raw2 raw1 raw0
run
meas tran valid_rise when v(valid)=$&half_supply rise=1
let first_code_us = (valid_rise - release) * 1e6
print first_code_us
wrdata words.txt valid raw19 raw18 raw17 raw16 raw15 raw14 raw13 raw12 raw11 raw10 raw9 raw8 raw7 raw6 raw5 raw4 raw3 raw2 raw1 raw0
.endc
.end
