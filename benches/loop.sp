imacyc MDAC loop gain: differential and common-mode, amplify, C3 hold and flip-around

* Supplies and references through their pin impedances
vdda vdda 0 {vdd}
vss vss 0 0
vrp vrp_src 0 {vrefp}
rrp vrp_src vrefp 50
crp vrefp 0 20p
vrn vrn_src 0 {vrefn}
rrn vrn_src vrefn 50
crn vrefn 0 20p
vcms vcm_src 0 {vcm}
rcm vcm_src vcm 50
ccm vcm 0 20p
vcmis vcmi_src 0 {vcmi}
rcmi vcmi_src vcmi 50
ccmi vcmi 0 20p
vpd pd 0 0

* Switch lines of the configuration under test (1 = on)
.param s_t12v=0 s_t12x=1 s_t3v=1 s_t3x=0 s_b1o=1 s_b2o=0 s_dmid=1 s_p1=0 s_latch=0
vt12v t12v 0 {vdd*s_t12v}
vt12x t12x 0 {vdd*s_t12x}
vt3v t3v 0 {vdd*s_t3v}
vt3x t3x 0 {vdd*s_t3x}
vrst rst 0 0
vrstb rstb 0 {vdd}
vb1o b1o 0 {vdd*s_b1o}
vb1ob b1ob 0 {vdd*(1-s_b1o)}
vb2o b2o 0 {vdd*s_b2o}
vb2ob b2ob 0 {vdd*(1-s_b2o)}
vdup dup 0 0
vdupb dupb 0 {vdd}
vddn ddn 0 0
vddnb ddnb 0 {vdd}
vdmid dmid 0 {vdd*s_dmid}
vdmidb dmidb 0 {vdd*(1-s_dmid)}
vp1 p1 0 {vdd*s_p1}
vp1b p1b 0 {vdd*(1-s_p1)}
vp2 p2 0 {vdd*(1-s_p1)}
vp2b p2b 0 {vdd*s_p1}
vlatch latch 0 {vdd*s_latch}

* Bias, and the MDAC's leaves wired as imacyc_mdac wires them, with the probe at the OTA outputs
xbias vdda vss pd ip1 ip2 in1 in2 imacyc_bias
xstage vdda vss b1p b2p b1n b2n xp xn vrefp vrefn vcm vcmi rst rstb t12v t12x t3v t3x b1o b1ob b2o b2ob
+ dup dupb dmid dmidb ddn ddnb p1 outp outn imacyc_stage
xota vdda vss xn xp oap oan cmc vcm pd ip1 ip2 in1 in2 imacyc_ota
xcmfb vdda vss outp outn cmc vcm ip1 vcmi pd p1 p1b p2 p2b imacyc_cmfb

* Parent routing of the drawn MDAC, which the leaves' own extractions lack: the wiring capacitance of each net in
* the MDAC's flat extraction less that in the leaves' (signoff extract on the drawing of commit 64d5077).
cwxp xp vss 2.0f
cwxn xn vss 2.8f
cwoutp outp vss 13.8f
cwoutn outn vss 19.0f
cwcmc cmc vss 34.6f

* Comparators, taps and the sampler's open switches as loads
xtaps vdda vss vrefp vrefn tp tn pd imacyc_ladder
xcompp vdda vss outp outn tp tn latch qp qpb imacyc_comp
xcompm vdda vss outp outn tn tp latch qm qmb imacyc_comp
rcolp vcm vinp 5k
rcoln vcm vinn 5k
ccolp vinp 0 1p
ccoln vinn 0 1p
vs s 0 0
vsb sb 0 {vdd}
vcals cals 0 0
vcalsb calsb 0 {vdd}
xsamp vdda vss vinp vinn vcm s sb cals calsb b1p b2p b1n b2n imacyc_sampler

* Loop-breaking probes at the OTA outputs (Middlebrook double injection)
vprp outp oap dc 0 ac 0
vprn outn oan dc 0 ac 0
iinp 0 oap dc 0 ac 0
iinn 0 oan dc 0 ac 0

* DC fixture: the summing nodes and CMC only have capacitors in a configuration.
* 1 GOhm paths give them the operating point that the switched circuit settles to,
* with no effect above a few Hz. The battery is set to VBN - VCM once the bias is known.
rdcxp xp vcmi 1e9
rdcxn xn vcmi 1e9
rdcop outp cms 1e9
rdcon outn cms 1e9
vbat cmx cms 0
rdcc cmx cmc 1e9

.control
set num_threads=1
op
let vbatv = v(ip1) - v(vcm)
set vbv = $&vbatv
alter vbat dc = $vbv

* amp
alterparam s_t12v=0
alterparam s_t12x=1
alterparam s_t3v=1
alterparam s_t3x=0
alterparam s_b1o=1
alterparam s_b2o=0
alterparam s_dmid=1
alterparam s_p1=0
alterparam s_latch=0
reset
alter vbat dc = $vbv
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @vprn[acphase] = 180
ac dec 40 1e5 1e10
let tv = -(v(oap) - v(oan)) / (v(outp) - v(outn))
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iinp[acmag] = 1
alter @iinn[acmag] = 1
alter @iinn[acphase] = 180
ac dec 40 1e5 1e10
let ti = (2 + i(vprp) - i(vprn)) / (i(vprn) - i(vprp))
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tmag = mag(t)
let tph = 180 / pi * cph(t)
meas ac fc_dm when tmag = 1 fall = last
meas ac ph_dm find tph at = fc_dm
alter @iinp[acmag] = 0
alter @iinn[acmag] = 0
alter @iinn[acphase] = 0
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @vprn[acphase] = 0
ac dec 40 1e5 1e10
let tv = -(v(oap) + v(oan)) / (v(outp) + v(outn))
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iinp[acmag] = 1
alter @iinn[acmag] = 1
ac dec 40 1e5 1e10
let ti = (2 + i(vprp) + i(vprn)) / (-(i(vprp) + i(vprn)))
let t = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let tmag = mag(t)
let tph = 180 / pi * cph(t)
meas ac fc_cm when tmag = 1 fall = last
meas ac ph_cm find tph at = fc_cm
alter @iinp[acmag] = 0
alter @iinn[acmag] = 0
let pm = 180 + ac2.ph_dm
let pm = pm - 360 * floor(pm / 360)
let pmc = 180 + ph_cm
let pmc = pmc - 360 * floor(pmc / 360)
let fcd = ac2.fc_dm / 1e6
let fcc = fc_cm / 1e6
echo "pm_dm_amp_deg = $&pm"
echo "fc_dm_amp_mhz = $&fcd"
echo "pm_cm_amp_deg = $&pmc"
set dm_amp = $&pm
set cm_amp = $&pmc
echo "fc_cm_amp_mhz = $&fcc"

* hold
alterparam s_t12v=1
alterparam s_t12x=0
alterparam s_t3v=0
alterparam s_t3x=1
alterparam s_b1o=1
alterparam s_b2o=1
alterparam s_dmid=0
alterparam s_p1=1
alterparam s_latch=1
reset
alter vbat dc = $vbv
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @vprn[acphase] = 180
ac dec 40 1e5 1e10
let tv = -(v(oap) - v(oan)) / (v(outp) - v(outn))
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iinp[acmag] = 1
alter @iinn[acmag] = 1
alter @iinn[acphase] = 180
ac dec 40 1e5 1e10
let ti = (2 + i(vprp) - i(vprn)) / (i(vprn) - i(vprp))
let t = (ac5.tv * ti - 1) / (ac5.tv + ti + 2)
let tmag = mag(t)
let tph = 180 / pi * cph(t)
meas ac fc_dm when tmag = 1 fall = last
meas ac ph_dm find tph at = fc_dm
alter @iinp[acmag] = 0
alter @iinn[acmag] = 0
alter @iinn[acphase] = 0
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @vprn[acphase] = 0
ac dec 40 1e5 1e10
let tv = -(v(oap) + v(oan)) / (v(outp) + v(outn))
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iinp[acmag] = 1
alter @iinn[acmag] = 1
ac dec 40 1e5 1e10
let ti = (2 + i(vprp) + i(vprn)) / (-(i(vprp) + i(vprn)))
let t = (ac7.tv * ti - 1) / (ac7.tv + ti + 2)
let tmag = mag(t)
let tph = 180 / pi * cph(t)
meas ac fc_cm when tmag = 1 fall = last
meas ac ph_cm find tph at = fc_cm
alter @iinp[acmag] = 0
alter @iinn[acmag] = 0
let pm = 180 + ac6.ph_dm
let pm = pm - 360 * floor(pm / 360)
let pmc = 180 + ph_cm
let pmc = pmc - 360 * floor(pmc / 360)
let fcd = ac6.fc_dm / 1e6
let fcc = fc_cm / 1e6
echo "pm_dm_hold_deg = $&pm"
echo "fc_dm_hold_mhz = $&fcd"
echo "pm_cm_hold_deg = $&pmc"
set dm_hold = $&pm
set cm_hold = $&pmc
echo "fc_cm_hold_mhz = $&fcc"

* flip
alterparam s_t12v=0
alterparam s_t12x=1
alterparam s_t3v=1
alterparam s_t3x=0
alterparam s_b1o=1
alterparam s_b2o=1
alterparam s_dmid=0
alterparam s_p1=0
alterparam s_latch=0
reset
alter vbat dc = $vbv
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @vprn[acphase] = 180
ac dec 40 1e5 1e10
let tv = -(v(oap) - v(oan)) / (v(outp) - v(outn))
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iinp[acmag] = 1
alter @iinn[acmag] = 1
alter @iinn[acphase] = 180
ac dec 40 1e5 1e10
let ti = (2 + i(vprp) - i(vprn)) / (i(vprn) - i(vprp))
let t = (ac9.tv * ti - 1) / (ac9.tv + ti + 2)
let tmag = mag(t)
let tph = 180 / pi * cph(t)
meas ac fc_dm when tmag = 1 fall = last
meas ac ph_dm find tph at = fc_dm
alter @iinp[acmag] = 0
alter @iinn[acmag] = 0
alter @iinn[acphase] = 0
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @vprn[acphase] = 0
ac dec 40 1e5 1e10
let tv = -(v(oap) + v(oan)) / (v(outp) + v(outn))
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iinp[acmag] = 1
alter @iinn[acmag] = 1
ac dec 40 1e5 1e10
let ti = (2 + i(vprp) + i(vprn)) / (-(i(vprp) + i(vprn)))
let t = (ac11.tv * ti - 1) / (ac11.tv + ti + 2)
let tmag = mag(t)
let tph = 180 / pi * cph(t)
meas ac fc_cm when tmag = 1 fall = last
meas ac ph_cm find tph at = fc_cm
alter @iinp[acmag] = 0
alter @iinn[acmag] = 0
let pm = 180 + ac10.ph_dm
let pm = pm - 360 * floor(pm / 360)
let pmc = 180 + ph_cm
let pmc = pmc - 360 * floor(pmc / 360)
let fcd = ac10.fc_dm / 1e6
let fcc = fc_cm / 1e6
echo "pm_dm_flip_deg = $&pm"
echo "fc_dm_flip_mhz = $&fcd"
echo "pm_cm_flip_deg = $&pmc"
set dm_flip = $&pm
set cm_flip = $&pmc
echo "fc_cm_flip_mhz = $&fcc"

compose dm_all values $dm_amp $dm_hold $dm_flip
compose cm_all values $cm_amp $cm_hold $cm_flip
let worst_dm = vecmin(dm_all)
let worst_cm = vecmin(cm_all)
echo "pm_dm_deg = $&worst_dm"
echo "pm_cm_deg = $&worst_cm"
.endc
.end
