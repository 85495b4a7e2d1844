imacyc switch on-resistance and settling at the corner supply

* MDAC switch sizes as drawn in its schematic: widths in um and finger counts
.param bottom_nw=10 bottom_pw=20 bottom_nf=2
.param dac_nw=10 dac_pw=20 dac_nf=2
.param reset_nw=10 reset_pw=20 reset_nf=2
.param plate_w=8 plate_nf=2
.param summing_w=16 summing_nf=2
.param clamp_w=4 clamp_nf=1

* MDAC loads in units of 2.35 um square (C1 = 20, C2 = 19, C3 = 20)
* The output also carries its wiring and the comparators, and the summing node the OTA input pair.
.param unit_side=2.35
.param output_load=100f
.param summing_load=500f

vsupply vdda 0 {vdd}
von on 0 {vdd}
voff off 0 0
vcommon common 0 {vcm}

* on-resistance: each switch carries the current of its own 1 mV source
vsweep sig 0 {vcm}
vsweepi sigi 0 {vcmi}

vdropsample samplea sig 1m
xsampleron vdda 0 samplea common common on 0 off vdda sig sampleb2 samplen1 samplen2 imacyc_sampler
vdropshort shorta sig 1m
xshorton vdda 0 common common shorta off vdda on 0 sig shortb2 shortn1 shortn2 imacyc_sampler
vdropbottom bottoma sig 1m
xbottomn bottoma on sig 0 sky130_fd_pr__nfet_01v8_lvt W={bottom_nw} L=0.15 nf={bottom_nf} ad={int((bottom_nf+1)/2)*bottom_nw/bottom_nf*0.29} as={int((bottom_nf+2)/2)*bottom_nw/bottom_nf*0.29} pd={2*int((bottom_nf+1)/2)*(bottom_nw/bottom_nf+0.29)} ps={2*int((bottom_nf+2)/2)*(bottom_nw/bottom_nf+0.29)}
xbottomp bottoma off sig vdda sky130_fd_pr__pfet_01v8_lvt W={bottom_pw} L=0.35 nf={bottom_nf} ad={int((bottom_nf+1)/2)*bottom_pw/bottom_nf*0.29} as={int((bottom_nf+2)/2)*bottom_pw/bottom_nf*0.29} pd={2*int((bottom_nf+1)/2)*(bottom_pw/bottom_nf+0.29)} ps={2*int((bottom_nf+2)/2)*(bottom_pw/bottom_nf+0.29)}
vdropdac daca sig 1m
xdacn daca on sig 0 sky130_fd_pr__nfet_01v8_lvt W={dac_nw} L=0.15 nf={dac_nf} ad={int((dac_nf+1)/2)*dac_nw/dac_nf*0.29} as={int((dac_nf+2)/2)*dac_nw/dac_nf*0.29} pd={2*int((dac_nf+1)/2)*(dac_nw/dac_nf+0.29)} ps={2*int((dac_nf+2)/2)*(dac_nw/dac_nf+0.29)}
xdacp daca off sig vdda sky130_fd_pr__pfet_01v8_lvt W={dac_pw} L=0.35 nf={dac_nf} ad={int((dac_nf+1)/2)*dac_pw/dac_nf*0.29} as={int((dac_nf+2)/2)*dac_pw/dac_nf*0.29} pd={2*int((dac_nf+1)/2)*(dac_pw/dac_nf+0.29)} ps={2*int((dac_nf+2)/2)*(dac_pw/dac_nf+0.29)}
vdropreset reseta sig 1m
xresetn reseta on sig 0 sky130_fd_pr__nfet_01v8_lvt W={reset_nw} L=0.15 nf={reset_nf} ad={int((reset_nf+1)/2)*reset_nw/reset_nf*0.29} as={int((reset_nf+2)/2)*reset_nw/reset_nf*0.29} pd={2*int((reset_nf+1)/2)*(reset_nw/reset_nf+0.29)} ps={2*int((reset_nf+2)/2)*(reset_nw/reset_nf+0.29)}
xresetp reseta off sig vdda sky130_fd_pr__pfet_01v8_lvt W={reset_pw} L=0.35 nf={reset_nf} ad={int((reset_nf+1)/2)*reset_pw/reset_nf*0.29} as={int((reset_nf+2)/2)*reset_pw/reset_nf*0.29} pd={2*int((reset_nf+1)/2)*(reset_pw/reset_nf+0.29)} ps={2*int((reset_nf+2)/2)*(reset_pw/reset_nf+0.29)}
vdropplate platea sigi 1m
xplate platea on sigi 0 sky130_fd_pr__nfet_01v8 W={plate_w} L=0.15 nf={plate_nf} ad={int((plate_nf+1)/2)*plate_w/plate_nf*0.29} as={int((plate_nf+2)/2)*plate_w/plate_nf*0.29} pd={2*int((plate_nf+1)/2)*(plate_w/plate_nf+0.29)} ps={2*int((plate_nf+2)/2)*(plate_w/plate_nf+0.29)}
vdropsumming summinga sigi 1m
xsumming summinga on sigi 0 sky130_fd_pr__nfet_01v8 W={summing_w} L=0.15 nf={summing_nf} ad={int((summing_nf+1)/2)*summing_w/summing_nf*0.29} as={int((summing_nf+2)/2)*summing_w/summing_nf*0.29} pd={2*int((summing_nf+1)/2)*(summing_w/summing_nf+0.29)} ps={2*int((summing_nf+2)/2)*(summing_w/summing_nf+0.29)}
vdropclamp clampa sigi 1m
xclamp clampa on sigi 0 sky130_fd_pr__nfet_01v8 W={clamp_w} L=0.15 nf={clamp_nf} ad={int((clamp_nf+1)/2)*clamp_w/clamp_nf*0.29} as={int((clamp_nf+2)/2)*clamp_w/clamp_nf*0.29} pd={2*int((clamp_nf+1)/2)*(clamp_w/clamp_nf+0.29)} ps={2*int((clamp_nf+2)/2)*(clamp_w/clamp_nf+0.29)}

* settling: 0.8 V steps up at 1 ns and down at 61 ns, 0.2 V on the summing-node side
vstep step 0 pwl(0 {vrefn} 1n {vrefn} 1.1n {vrefp} 61n {vrefp} 61.1n {vrefn})
vstepi stepi 0 pwl(0 {vcmi - 0.1} 1n {vcmi - 0.1} 1.1n {vcmi + 0.1} 61n {vcmi + 0.1} 61.1n {vcmi - 0.1})

xsamplerstep vdda 0 step step common on 0 off vdda sample1 sample2 sample3 sample4 imacyc_sampler
xcsample1 sample1 0 sky130_fd_pr__cap_mim_m3_1 W={unit_side} L={unit_side} MF=20
xcsample2 sample2 0 sky130_fd_pr__cap_mim_m3_1 W={unit_side} L={unit_side} MF=19
xcsample3 sample3 0 sky130_fd_pr__cap_mim_m3_1 W={unit_side} L={unit_side} MF=20
xcsample4 sample4 0 sky130_fd_pr__cap_mim_m3_1 W={unit_side} L={unit_side} MF=19
xshortstep vdda 0 common common step off vdda on 0 short1 short2 short3 short4 imacyc_sampler
xcshort1 short1 0 sky130_fd_pr__cap_mim_m3_1 W={unit_side} L={unit_side} MF=20
xcshort2 short2 0 sky130_fd_pr__cap_mim_m3_1 W={unit_side} L={unit_side} MF=19
xcshort3 short3 0 sky130_fd_pr__cap_mim_m3_1 W={unit_side} L={unit_side} MF=20
xcshort4 short4 0 sky130_fd_pr__cap_mim_m3_1 W={unit_side} L={unit_side} MF=19

xbottomstepn step on bottom 0 sky130_fd_pr__nfet_01v8_lvt W={bottom_nw} L=0.15 nf={bottom_nf} ad={int((bottom_nf+1)/2)*bottom_nw/bottom_nf*0.29} as={int((bottom_nf+2)/2)*bottom_nw/bottom_nf*0.29} pd={2*int((bottom_nf+1)/2)*(bottom_nw/bottom_nf+0.29)} ps={2*int((bottom_nf+2)/2)*(bottom_nw/bottom_nf+0.29)}
xbottomstepp step off bottom vdda sky130_fd_pr__pfet_01v8_lvt W={bottom_pw} L=0.35 nf={bottom_nf} ad={int((bottom_nf+1)/2)*bottom_pw/bottom_nf*0.29} as={int((bottom_nf+2)/2)*bottom_pw/bottom_nf*0.29} pd={2*int((bottom_nf+1)/2)*(bottom_pw/bottom_nf+0.29)} ps={2*int((bottom_nf+2)/2)*(bottom_pw/bottom_nf+0.29)}
xcbottom bottom 0 sky130_fd_pr__cap_mim_m3_1 W={unit_side} L={unit_side} MF=20
xdacstepn step on dac 0 sky130_fd_pr__nfet_01v8_lvt W={dac_nw} L=0.15 nf={dac_nf} ad={int((dac_nf+1)/2)*dac_nw/dac_nf*0.29} as={int((dac_nf+2)/2)*dac_nw/dac_nf*0.29} pd={2*int((dac_nf+1)/2)*(dac_nw/dac_nf+0.29)} ps={2*int((dac_nf+2)/2)*(dac_nw/dac_nf+0.29)}
xdacstepp step off dac vdda sky130_fd_pr__pfet_01v8_lvt W={dac_pw} L=0.35 nf={dac_nf} ad={int((dac_nf+1)/2)*dac_pw/dac_nf*0.29} as={int((dac_nf+2)/2)*dac_pw/dac_nf*0.29} pd={2*int((dac_nf+1)/2)*(dac_pw/dac_nf+0.29)} ps={2*int((dac_nf+2)/2)*(dac_pw/dac_nf+0.29)}
xcdac dac 0 sky130_fd_pr__cap_mim_m3_1 W={unit_side} L={unit_side} MF=19
xresetstepn step on reset 0 sky130_fd_pr__nfet_01v8_lvt W={reset_nw} L=0.15 nf={reset_nf} ad={int((reset_nf+1)/2)*reset_nw/reset_nf*0.29} as={int((reset_nf+2)/2)*reset_nw/reset_nf*0.29} pd={2*int((reset_nf+1)/2)*(reset_nw/reset_nf+0.29)} ps={2*int((reset_nf+2)/2)*(reset_nw/reset_nf+0.29)}
xresetstepp step off reset vdda sky130_fd_pr__pfet_01v8_lvt W={reset_pw} L=0.35 nf={reset_nf} ad={int((reset_nf+1)/2)*reset_pw/reset_nf*0.29} as={int((reset_nf+2)/2)*reset_pw/reset_nf*0.29} pd={2*int((reset_nf+1)/2)*(reset_pw/reset_nf+0.29)} ps={2*int((reset_nf+2)/2)*(reset_pw/reset_nf+0.29)}
xcreset reset 0 sky130_fd_pr__cap_mim_m3_1 W={unit_side} L={unit_side} MF=20
cwreset reset 0 {output_load}

xplatestep stepi on plate 0 sky130_fd_pr__nfet_01v8 W={plate_w} L=0.15 nf={plate_nf} ad={int((plate_nf+1)/2)*plate_w/plate_nf*0.29} as={int((plate_nf+2)/2)*plate_w/plate_nf*0.29} pd={2*int((plate_nf+1)/2)*(plate_w/plate_nf+0.29)} ps={2*int((plate_nf+2)/2)*(plate_w/plate_nf+0.29)}
xcplate plate 0 sky130_fd_pr__cap_mim_m3_1 W={unit_side} L={unit_side} MF=39
xsummingstep stepi on summing 0 sky130_fd_pr__nfet_01v8 W={summing_w} L=0.15 nf={summing_nf} ad={int((summing_nf+1)/2)*summing_w/summing_nf*0.29} as={int((summing_nf+2)/2)*summing_w/summing_nf*0.29} pd={2*int((summing_nf+1)/2)*(summing_w/summing_nf+0.29)} ps={2*int((summing_nf+2)/2)*(summing_w/summing_nf+0.29)}
xcsumming summing 0 sky130_fd_pr__cap_mim_m3_1 W={unit_side} L={unit_side} MF=39
xclampstep stepi on clamp 0 sky130_fd_pr__nfet_01v8 W={clamp_w} L=0.15 nf={clamp_nf} ad={int((clamp_nf+1)/2)*clamp_w/clamp_nf*0.29} as={int((clamp_nf+2)/2)*clamp_w/clamp_nf*0.29} pd={2*int((clamp_nf+1)/2)*(clamp_w/clamp_nf+0.29)} ps={2*int((clamp_nf+2)/2)*(clamp_w/clamp_nf+0.29)}
cwclamp clamp 0 {summing_load}

.csparam low={vrefn}
.csparam high={vrefp}
.csparam lowi={vcmi - 0.1}
.csparam highi={vcmi + 0.1}

.control
set num_threads=1

* on-resistance over the signal range
dc vsweep 0.4 1.2 0.01
let r_sample_kohm = vecmax(1e-3 / abs(i(vdropsample))) / 1000
let r_short_kohm = vecmax(1e-3 / abs(i(vdropshort))) / 1000
let r_bottom_kohm = vecmax(1e-3 / abs(i(vdropbottom))) / 1000
let r_dac_kohm = vecmax(1e-3 / abs(i(vdropdac))) / 1000
let r_reset_kohm = vecmax(1e-3 / abs(i(vdropreset))) / 1000
print r_sample_kohm r_short_kohm r_bottom_kohm r_dac_kohm r_reset_kohm
dc vsweepi 0.35 0.55 0.005
let r_plate_kohm = vecmax(1e-3 / abs(i(vdropplate))) / 1000
let r_summing_kohm = vecmax(1e-3 / abs(i(vdropsumming))) / 1000
let r_clamp_kohm = vecmax(1e-3 / abs(i(vdropclamp))) / 1000
print r_plate_kohm r_summing_kohm r_clamp_kohm

* longest time constant, at 12.5 fF a unit
let tau_ps = dc1.r_sample_kohm * 250
if dc1.r_dac_kohm * 237.5 gt tau_ps
  let tau_ps = dc1.r_dac_kohm * 237.5
end
if dc1.r_short_kohm * 250 gt tau_ps
  let tau_ps = dc1.r_short_kohm * 250
end
if dc1.r_bottom_kohm * 250 gt tau_ps
  let tau_ps = dc1.r_bottom_kohm * 250
end
if dc1.r_reset_kohm * 350 gt tau_ps
  let tau_ps = dc1.r_reset_kohm * 350
end
if r_plate_kohm * 487.5 gt tau_ps
  let tau_ps = r_plate_kohm * 487.5
end
if r_summing_kohm * 487.5 gt tau_ps
  let tau_ps = r_summing_kohm * 487.5
end
if r_clamp_kohm * 500 gt tau_ps
  let tau_ps = r_clamp_kohm * 500
end
let switch_tau_ns = tau_ps / 1000
print switch_tau_ns

* error 32 ns after each edge
tran 0.02n 100n 0 0.05n
meas tran sample_up find v(sample1) at=33.1n
meas tran sample_down find v(sample1) at=93.1n
meas tran short_up find v(short1) at=33.1n
meas tran short_down find v(short1) at=93.1n
meas tran bottom_up find v(bottom) at=33.1n
meas tran bottom_down find v(bottom) at=93.1n
meas tran dac_up find v(dac) at=33.1n
meas tran dac_down find v(dac) at=93.1n
meas tran reset_up find v(reset) at=33.1n
meas tran reset_down find v(reset) at=93.1n
meas tran plate_up find v(plate) at=33.1n
meas tran plate_down find v(plate) at=93.1n
meas tran summing_up find v(summing) at=33.1n
meas tran summing_down find v(summing) at=93.1n
meas tran clamp_up find v(clamp) at=33.1n
meas tran clamp_down find v(clamp) at=93.1n

* summing-node errors are scaled from their 0.2 V step to 0.8 V
let settle_sample_mv = 1000 * abs(sample_up - high)
if abs(sample_down - low) gt abs(sample_up - high)
  let settle_sample_mv = 1000 * abs(sample_down - low)
end
let settle_short_mv = 1000 * abs(short_up - high)
if abs(short_down - low) gt abs(short_up - high)
  let settle_short_mv = 1000 * abs(short_down - low)
end
let settle_bottom_mv = 1000 * abs(bottom_up - high)
if abs(bottom_down - low) gt abs(bottom_up - high)
  let settle_bottom_mv = 1000 * abs(bottom_down - low)
end
let settle_dac_mv = 1000 * abs(dac_up - high)
if abs(dac_down - low) gt abs(dac_up - high)
  let settle_dac_mv = 1000 * abs(dac_down - low)
end
let settle_reset_mv = 1000 * abs(reset_up - high)
if abs(reset_down - low) gt abs(reset_up - high)
  let settle_reset_mv = 1000 * abs(reset_down - low)
end
let settle_plate_mv = 4000 * abs(plate_up - highi)
if abs(plate_down - lowi) gt abs(plate_up - highi)
  let settle_plate_mv = 4000 * abs(plate_down - lowi)
end
let settle_summing_mv = 4000 * abs(summing_up - highi)
if abs(summing_down - lowi) gt abs(summing_up - highi)
  let settle_summing_mv = 4000 * abs(summing_down - lowi)
end
let settle_clamp_mv = 4000 * abs(clamp_up - highi)
if abs(clamp_down - lowi) gt abs(clamp_up - highi)
  let settle_clamp_mv = 4000 * abs(clamp_down - lowi)
end
let settle_error_mv = settle_sample_mv
if settle_short_mv gt settle_error_mv
  let settle_error_mv = settle_short_mv
end
if settle_bottom_mv gt settle_error_mv
  let settle_error_mv = settle_bottom_mv
end
if settle_dac_mv gt settle_error_mv
  let settle_error_mv = settle_dac_mv
end
if settle_reset_mv gt settle_error_mv
  let settle_error_mv = settle_reset_mv
end
if settle_plate_mv gt settle_error_mv
  let settle_error_mv = settle_plate_mv
end
if settle_summing_mv gt settle_error_mv
  let settle_error_mv = settle_summing_mv
end
if settle_clamp_mv gt settle_error_mv
  let settle_error_mv = settle_clamp_mv
end
print settle_sample_mv settle_short_mv settle_bottom_mv settle_dac_mv settle_reset_mv settle_plate_mv settle_summing_mv settle_clamp_mv
print settle_error_mv
.endc
.end
