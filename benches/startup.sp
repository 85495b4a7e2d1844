imacyc bias start-up from a supply ramp and from power-down release

* supply ramp from 10 ns to 110 ns, power-down from 2 us to 3 us
* The OTA ramps with the bias on a supply of its own, so the bias current is seen alone.
vsupply vramp 0 pwl(0 0 10n 0 110n {vdd})
rsupply vramp vdda 1
vloads vrampload 0 pwl(0 0 10n 0 110n {vdd})
rloads vrampload vddl 1
vpd pdsource 0 pwl(0 0 2000n 0 2001n {vdd} 3000n {vdd} 3001n 0)
rpd pdsource pd 50

xbias vdda 0 pd ip1 ip2 in1 in2 imacyc_bias

* the OTA as the load, inputs at VCMI and outputs held at VCM
* The currents are sensed right at the bias pins, ahead of the wiring.
vsense1 ip1 otaip1 0
vsense2 ip2 otaip2 0
vsense3 otain1 in1 0
vsense4 otain2 in2 0
vinputs otainput 0 {vcmi}
voutputs otaoutput 0 {vcm}
vcommon common 0 {vcm}
vcontrol control 0 {vcm - 0.2}
xota vddl 0 otainput otainput otaoutput otaoutput control common pd otaip1 otaip2 otain1 otain2 imacyc_ota
cwire1 otaip1 0 50f
cwire2 otaip2 0 50f
cwire3 otain1 0 50f
cwire4 otain2 0 50f

* Trapezoidal integration leaves a slow false drift in the OTA's mirror currents, so use gear.
.options method=gear
.tran 0.2n 5000n 0 0.5n
.csparam supply_volts={vdd}

.control
set num_threads=1
save i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vsupply)
run

let ip1 = i(vsense1)
let ip2 = i(vsense2)
let in1 = i(vsense3)
let in2 = i(vsense4)

* final currents at the end of each window
meas tran ip1_ramp avg ip1 from=1900n to=2000n
meas tran ip2_ramp avg ip2 from=1900n to=2000n
meas tran in1_ramp avg in1 from=1900n to=2000n
meas tran in2_ramp avg in2 from=1900n to=2000n
meas tran ip1_release avg ip1 from=4900n to=5000n
meas tran ip2_release avg ip2 from=4900n to=5000n
meas tran in1_release avg in1 from=4900n to=5000n
meas tran in2_release avg in2 from=4900n to=5000n
meas tran supply_active avg i(vsupply) from=1500n to=2000n
meas tran supply_powerdown avg i(vsupply) from=2900n to=3000n

* last time any output is outside 1% of its final value, from the start of the ramp and from the PD edge
let out_ramp = (abs(ip1/ip1_ramp - 1) gt 0.01) + (abs(ip2/ip2_ramp - 1) gt 0.01) + (abs(in1/in1_ramp - 1) gt 0.01) + (abs(in2/in2_ramp - 1) gt 0.01)
let out_release = (abs(ip1/ip1_release - 1) gt 0.01) + (abs(ip2/ip2_release - 1) gt 0.01) + (abs(in1/in1_release - 1) gt 0.01) + (abs(in2/in2_release - 1) gt 0.01)
let ramp_window = time lt 2000n
let release_window = time gt 3000n
let settle_ramp_ns = (vecmax(time * ramp_window * (out_ramp gt 0)) - 10n) * 1e9
let settle_release_ns = (vecmax(time * release_window * (out_release gt 0)) - 3000.5n) * 1e9

* a core that never started, or a final value that still moves, fails the row
let started = (abs(ip1_ramp) gt 1u) * (abs(ip2_ramp) gt 1u) * (abs(in1_ramp) gt 1u) * (abs(in2_ramp) gt 1u)
let started = started * (abs(ip1_release) gt 1u) * (abs(ip2_release) gt 1u) * (abs(in1_release) gt 1u) * (abs(in2_release) gt 1u)
let drift = abs(ip1_release/ip1_ramp - 1) + abs(ip2_release/ip2_ramp - 1) + abs(in1_release/in1_ramp - 1) + abs(in2_release/in2_ramp - 1)
if started eq 0
  echo "bias did not start"
  let settle_ramp_ns = 1e4
  let settle_release_ns = 1e4
end
if drift gt 0.005
  echo "final currents differ between the two windows"
  let settle_ramp_ns = 1e4
  let settle_release_ns = 1e4
end
let settle_ns = settle_ramp_ns
if settle_release_ns gt settle_ns
  let settle_ns = settle_release_ns
end

let output_ua = abs(ip1_ramp) * 1e6
let bias_power_uw = abs(supply_active) * supply_volts * 1e6
let powerdown_na = abs(supply_powerdown) * 1e9
print settle_ramp_ns settle_release_ns settle_ns
print output_ua bias_power_uw powerdown_na
.endc
.end
