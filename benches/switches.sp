imacyc switch on-resistance and settling through the stage and sampler cells

vdda vdda 0 {vdd}
von on 0 {vdd}
voff off 0 0
vcommon common 0 {vcm}
vcommoni commoni 0 {vcmi}
vreferencep referencep 0 {vrefp}
vreferencen referencen 0 {vrefn}

* One stage with the chosen switches closed; P1 only gates T12X and stays low.
.subckt closed vdda b1p b2p b1n b2n xp xn vrefp vrefn vcm vcmi outp outn
+ rst=0 t12v=0 t12x=0 t3v=0 t3x=0 b1o=0 b2o=0 dup=0 dmid=0 ddn=0
vrst lrst 0 {vdd*rst}
vrstb lrstb 0 {vdd*(1-rst)}
vt12v lt12v 0 {vdd*t12v}
vt12x lt12x 0 {vdd*t12x}
vt3v lt3v 0 {vdd*t3v}
vt3x lt3x 0 {vdd*t3x}
vb1o lb1o 0 {vdd*b1o}
vb1ob lb1ob 0 {vdd*(1-b1o)}
vb2o lb2o 0 {vdd*b2o}
vb2ob lb2ob 0 {vdd*(1-b2o)}
vdup ldup 0 {vdd*dup}
vdupb ldupb 0 {vdd*(1-dup)}
vdmid ldmid 0 {vdd*dmid}
vdmidb ldmidb 0 {vdd*(1-dmid)}
vddn lddn 0 {vdd*ddn}
vddnb lddnb 0 {vdd*(1-ddn)}
xstage vdda 0 b1p b2p b1n b2n xp xn vrefp vrefn vcm vcmi lrst lrstb lt12v lt12x lt3v lt3x
+ lb1o lb1ob lb2o lb2ob ldup ldupb ldmid ldmidb lddn lddnb 0 outp outn imacyc_stage
.ends

* On-resistance: each switch carries the current of its own 1 mV source
vsweep sig 0 {vcm}
vsweepi sigi 0 {vcmi}

vdropsample samplea sig 1m
xsampleron vdda 0 samplea sig common on 0 off vdda sig sampleb2 sig sampleb2n imacyc_sampler
vdropshort shorta sig 1m
xshorton vdda 0 common common shorta off vdda on 0 sig shortb2 shortb1n shortb2n imacyc_sampler
vdropbottom bottoma sig 1m
xbottomon vdda sig b2bottom sig b2bottom xbottom xbottom referencep referencen common commoni bottoma sig closed b1o=1
vdropdac daca sig 1m
xdacon vdda b1dac sig b1dac b2dac xdac xdac daca referencen common commoni common common closed dup=1
vdropmid mida sig 1m
xmidon vdda b1mid sig b1mid b2mid xmid xmid referencep referencen mida commoni common common closed dmid=1
vdropdown downa sig 1m
xdownon vdda b1down sig b1down b2down xdown xdown referencep downa common commoni common common closed ddn=1
vdropreset reseta sig 1m
xreseton vdda b1reset b2reset b1reset b2reset xreset xreset referencep referencen common commoni reseta sig closed rst=1
vdropclamp clampa sigi 1m
xclampon vdda b1clamp b2clamp b1clamp b2clamp clampa sigi referencep referencen common sigi common common closed rst=1
vdropplate platea sigi 1m
xplateon vdda b1plate b2plate b1plate b2plate platea sigi referencep referencen common sigi common common closed t12x=1 t3v=1 t12v=1
vdrophold holda sigi 1m
xholdon vdda b1hold b2hold b1hold b2hold holda sigi referencep referencen common sigi common common closed t3x=1 t12v=1 t3v=1

* Settling: 0.8 V steps up at 1 ns and down at 61 ns, 0.2 V about VCMI on the summing-node side.
* Each switch drives the stage's own capacitors, with the other plate held by a closed switch.
vstep step 0 pwl(0 {vrefn} 1n {vrefn} 1.1n {vrefp} 61n {vrefp} 61.1n {vrefn})
vstepi stepi 0 pwl(0 {vcmi - 0.1} 1n {vcmi - 0.1} 1.1n {vcmi + 0.1} 61n {vcmi + 0.1} 61.1n {vcmi - 0.1})

* sampler input gates and calibration short, into C1 and C2 with their top plates at VCMI
xsamplerstep vdda 0 step step common on 0 off vdda sample1 sample2 sample3 sample4 imacyc_sampler
xsampleload vdda sample1 sample2 sample3 sample4 xsample xsample referencep referencen common commoni common common closed t12v=1
xshortstep vdda 0 common common step off vdda on 0 short1 short2 short3 short4 imacyc_sampler
xshortload vdda short1 short2 short3 short4 xshort xshort referencep referencen common commoni common common closed t12v=1

* bottom-plate, DAC and output reset switches
xbottom vdda bottom1 bottom2 bottom3 bottom4 xbottomstep xbottomstep referencep referencen common commoni step step closed t12v=1 b1o=1 b2o=1
xdac vdda dac1 dac2 dac3 dac4 xdacstep xdacstep step step common commoni common common closed t12v=1 dup=1
xmid vdda mid1 mid2 mid3 mid4 xmidstep xmidstep referencep referencen step commoni common common closed t12v=1 dmid=1
xdown vdda down1 down2 down3 down4 xdownstep xdownstep step step common commoni common common closed t12v=1 ddn=1
xreset vdda reset1 reset2 reset3 reset4 xresetstep xresetstep referencep referencen common commoni step reset closed rst=1 t3v=1

* top-plate switches, each into its plates with the bottoms held at VCM through closed switches
xplate vdda plate1 plate2 plate3 plate4 xplatestep xplatestep referencep referencen common stepi common common closed t12v=1 b1o=1 b2o=1
xsumming vdda summing1 summing2 summing3 summing4 stepi stepi referencep referencen common commoni common common closed t12x=1 t3v=1 b1o=1 b2o=1
xsample3 vdda c3s1 c3s2 c3s3 c3s4 xc3sample xc3sample referencep referencen common stepi common common closed t3v=1
xhold3 vdda c3h1 c3h2 c3h3 c3h4 stepi stepi referencep referencen common commoni common common closed t3x=1 t12v=1
* The clamp is loaded with C1 and C2 through the summing switch, more than the OTA's input pair it meets in reset.
xclamp vdda clamp1 clamp2 clamp3 clamp4 clampx clampx referencep referencen common stepi common common closed rst=1 t12x=1 t3v=1 b1o=1 b2o=1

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
let r_mid_kohm = vecmax(1e-3 / abs(i(vdropmid))) / 1000
let r_down_kohm = vecmax(1e-3 / abs(i(vdropdown))) / 1000
let r_reset_kohm = vecmax(1e-3 / abs(i(vdropreset))) / 1000
print r_sample_kohm r_short_kohm r_bottom_kohm r_dac_kohm r_mid_kohm r_down_kohm r_reset_kohm
* summing-node side: the plate and C3 paths are two switches in series
dc vsweepi 0.35 0.55 0.005
let r_clamp_kohm = vecmax(1e-3 / abs(i(vdropclamp))) / 1000
let r_summing_plate_kohm = vecmax(1e-3 / abs(i(vdropplate))) / 1000
let r_c3_kohm = vecmax(1e-3 / abs(i(vdrophold))) / 1000
print r_clamp_kohm r_summing_plate_kohm r_c3_kohm

* error 32 ns after each edge; summing-node errors are scaled from their 0.2 V step to 0.8 V
tran 0.02n 100n 0 0.05n
let settle_error_mv = 0
foreach node sample1 sample2 short1 short2 bottom1 bottom2 dac2 mid2 down2 reset
  meas tran up find v($node) at=33.1n
  meas tran down find v($node) at=93.1n
  let error_mv = 1000 * abs(up - high)
  if abs(down - low) gt abs(up - high)
    let error_mv = 1000 * abs(down - low)
  end
  echo "error at $node: $&error_mv mV"
  if error_mv gt settle_error_mv
    let settle_error_mv = error_mv
  end
end
foreach node xplate.xstage.t12p xsumming.xstage.t12p xsample3.xstage.t3p xhold3.xstage.t3p clampx
  meas tran up find v($node) at=33.1n
  meas tran down find v($node) at=93.1n
  let error_mv = 4000 * abs(up - highi)
  if abs(down - lowi) gt abs(up - highi)
    let error_mv = 4000 * abs(down - lowi)
  end
  echo "error at $node: $&error_mv mV"
  if error_mv gt settle_error_mv
    let settle_error_mv = error_mv
  end
end
print settle_error_mv
.endc
.end
