imacyc comparator thresholds by a slow ramp up and back down, with the threshold taps

.param period={1/fclk}
.param start=500n
.param steps=80
.param span=80m
.param turn={start + steps*period}
.param stop={start + 2*steps*period}

* supplies and references
vsupply vdda 0 {vdd}
vlogic vddd 0 {vddd}
vrefp refpsource 0 {vrefp}
vrefn refnsource 0 {vrefn}
rrefp refpsource vrefp 50
rrefn refnsource vrefn 50
crefp vrefp 0 20p
crefn vrefn 0 20p
vpd pd 0 0

xladder vdda 0 vrefp vrefn tp tn pd imacyc_ladder

* LATCH from a 1 ns clock edge through a kit driver
vclock clocksource 0 pulse(0 {vdd} {start - 1n} 1n 1n {period/2 - 1n} {period})
rclock clocksource clockin 50
xdriver clockin 0 0 vdda vdda latch sky130_fd_sc_hd__buf_2

* inputs ramp 2 mV per decision across the threshold and back, each through 1 kOhm and 0.3 pF
vplusp plusp 0 pwl(0 {vcm + (0.2 - span)/2} {start} {vcm + (0.2 - span)/2} {turn} {vcm + (0.2 + span)/2} {stop} {vcm + (0.2 - span)/2})
vplusn plusn 0 pwl(0 {vcm - (0.2 - span)/2} {start} {vcm - (0.2 - span)/2} {turn} {vcm - (0.2 + span)/2} {stop} {vcm - (0.2 - span)/2})
vminusp minusp 0 pwl(0 {vcm + (-0.2 - span)/2} {start} {vcm + (-0.2 - span)/2} {turn} {vcm + (-0.2 + span)/2} {stop} {vcm + (-0.2 - span)/2})
vminusn minusn 0 pwl(0 {vcm - (-0.2 - span)/2} {start} {vcm - (-0.2 - span)/2} {turn} {vcm - (-0.2 + span)/2} {stop} {vcm - (-0.2 - span)/2})
r1 plusp inpp 1k
r2 plusn innp 1k
r3 minusp inpm 1k
r4 minusn innm 1k
c1 inpp 0 0.3p
c2 innp 0 0.3p
c3 inpm 0 0.3p
c4 innm 0 0.3p

xplus vdda 0 inpp innp tp tn latch qp qpb imacyc_comp
xminus vdda 0 inpm innm tn tp latch qn qnb imacyc_comp

* decision loads
xloadqp qp 0 0 vddd vddd qpout sky130_fd_sc_hd__buf_1
xloadqpb qpb 0 0 vddd vddd qpbout sky130_fd_sc_hd__buf_1
xloadqn qn 0 0 vddd vddd qnout sky130_fd_sc_hd__buf_1
xloadqnb qnb 0 0 vddd vddd qnbout sky130_fd_sc_hd__buf_1

.tran 0.1n {stop + 100n} 0 0.5n
.csparam period={period}
.csparam start={start}
.csparam turn={turn}
.csparam half={vdd/2}
.csparam halflogic={vddd/2}
.csparam stop_time={stop + 50n}

.control
set num_threads=1
save v(latch) v(qpout) v(qnout) v(inpp) v(innp) v(inpm) v(innm) v(tp) v(tn) v(plusp)
run

let plus_input = v(inpp) - v(innp)
let minus_input = v(inpm) - v(innm)

meas tran first_edge when v(latch)=$&half rise=1
meas tran tap_plus avg v(tp) from=400n to=490n
meas tran tap_minus avg v(tn) from=400n to=490n

* first low-to-high decision of each comparator after the second clock
let after = first_edge + 2 * period
meas tran plus_rise when v(qpout)=$&halflogic rise=1 td=$&after
meas tran minus_rise when v(qnout)=$&halflogic rise=1 td=$&after
meas tran plus_early find v(qpout) at=$&after
meas tran minus_early find v(qnout) at=$&after

* input at the deciding edge and at the edge before it
let plus_edge = first_edge + floor((plus_rise - first_edge) / period) * period
let minus_edge = first_edge + floor((minus_rise - first_edge) / period) * period
let plus_now = plus_edge - 1n
let plus_before = plus_edge - period - 1n
let minus_now = minus_edge - 1n
let minus_before = minus_edge - period - 1n
meas tran plus_high find plus_input at=$&plus_now
meas tran plus_low find plus_input at=$&plus_before
meas tran minus_high find minus_input at=$&minus_now
meas tran minus_low find minus_input at=$&minus_before

* taps just before the deciding edges, against their idle values
meas tran tap_plus_edge find v(tp) at=$&plus_now
meas tran tap_minus_edge find v(tn) at=$&minus_now
meas tran tap_plus_max max v(tp) from=$&first_edge to=$&plus_rise
meas tran tap_plus_min min v(tp) from=$&first_edge to=$&plus_rise

* on the way back down, the first high-to-low decision after the turn
meas tran plus_fall when v(qpout)=$&halflogic fall=1 td=$&turn
meas tran minus_fall when v(qnout)=$&halflogic fall=1 td=$&turn
let plus_down_edge = first_edge + floor((plus_fall - first_edge) / period) * period
let minus_down_edge = first_edge + floor((minus_fall - first_edge) / period) * period
let plus_down_now = plus_down_edge - 1n
let plus_down_before = plus_down_edge - period - 1n
let minus_down_now = minus_down_edge - 1n
let minus_down_before = minus_down_edge - period - 1n
meas tran plus_down_low find plus_input at=$&plus_down_now
meas tran plus_down_high find plus_input at=$&plus_down_before
meas tran minus_down_low find minus_input at=$&minus_down_now
meas tran minus_down_high find minus_input at=$&minus_down_before

* thresholds halfway between the inputs of the two decisions on either side, each way
let threshold_plus_mv = 500 * (plus_high + plus_low)
let threshold_minus_mv = 500 * (minus_high + minus_low)
let threshold_plus_down_mv = 500 * (plus_down_high + plus_down_low)
let threshold_minus_down_mv = 500 * (minus_down_high + minus_down_low)
let threshold_error_mv = abs(threshold_plus_mv - 200)
foreach error abs(threshold_minus_mv+200) abs(threshold_plus_down_mv-200) abs(threshold_minus_down_mv+200)
  if $error gt threshold_error_mv
    let threshold_error_mv = $error
  end
end
let hysteresis_mv = abs(threshold_plus_mv - threshold_plus_down_mv)
if abs(threshold_minus_mv - threshold_minus_down_mv) gt hysteresis_mv
  let hysteresis_mv = abs(threshold_minus_mv - threshold_minus_down_mv)
end

* each comparator must be back low at the end of the ramp, so its down threshold was in range
meas tran plus_late find v(qpout) at=$&stop_time
meas tran minus_late find v(qnout) at=$&stop_time
if plus_late gt halflogic
  echo "plus comparator still high at the end of its ramp"
  let threshold_error_mv = 1000
end
if minus_late gt halflogic
  echo "minus comparator still high at the end of its ramp"
  let threshold_error_mv = 1000
end

* a comparator already high at the start of its ramp has no threshold in range
if plus_early gt halflogic
  echo "plus comparator high below its ramp"
  let threshold_error_mv = 1000
end
if minus_early gt halflogic
  echo "minus comparator high below its ramp"
  let threshold_error_mv = 1000
end

* resolve time at the deciding edge, within 1 mV of the threshold
let resolve_plus_ns = (plus_rise - plus_edge) * 1e9
let resolve_minus_ns = (minus_rise - minus_edge) * 1e9

* kickback at the plus input pin and at the upper tap, peak to peak
let kickback_tap_mv = 1000 * (tap_plus_max - tap_plus_min)
let input_kick = v(inpp) - v(plusp)
meas tran input_kick_max max input_kick from=$&first_edge to=$&plus_rise
meas tran input_kick_min min input_kick from=$&first_edge to=$&plus_rise
let kickback_input_mv = 1000 * (input_kick_max - input_kick_min)

* tap error left at the next decision, common and differential
let tap_shift_mv = 1000 * abs(tap_plus_edge - tap_plus)
if abs(tap_minus_edge - tap_minus) gt abs(tap_plus_edge - tap_plus)
  let tap_shift_mv = 1000 * abs(tap_minus_edge - tap_minus)
end
meas tran tap_minus_at_plus find v(tn) at=$&plus_now
let tap_residual_mv = 1000 * abs(tap_plus_edge - tap_minus_at_plus - tap_plus + tap_minus)
let tap_difference_mv = 1000 * (tap_plus - tap_minus)

print threshold_plus_mv threshold_minus_mv threshold_plus_down_mv threshold_minus_down_mv threshold_error_mv hysteresis_mv
print resolve_plus_ns resolve_minus_ns kickback_input_mv kickback_tap_mv tap_shift_mv tap_residual_mv tap_difference_mv
.endc
.end
