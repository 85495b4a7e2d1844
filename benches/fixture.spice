* imacyc converter fixture: supplies, references, clock, column lines and the converter
* The first rising CLK edge is centred on 20 ns; benches/converter.py counts edges from it.

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* references, 50 Ohm and 20 pF at each pin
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

* clock, 1 ns edges through 50 Ohm
vclk clk_source 0 pulse(0 {vdd} 19.5n 1n 1n {0.5/fclk - 1n} {1/fclk})
rclk clk_source clk 50

* column lines
rcolp inp_source vinp 5k
ccolp vinp 0 1p
rcoln inn_source vinn 5k
ccoln vinn 0 1p

xdut vdda vddd 0 vinp vinn vrefp vrefn vcm vcmi clk rst_n pd short force fup fdn
+ raw19 raw18 raw17 raw16 raw15 raw14 raw13 raw12 raw11 raw10
+ raw9 raw8 raw7 raw6 raw5 raw4 raw3 raw2 raw1 raw0 valid imacyc
