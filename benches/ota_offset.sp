imacyc OTA input-referred offset, one mismatch sample per run

vdda vdda 0 {vdd}
vss vss 0 0
vcms vcm_src 0 {vcm}
rcm vcm_src vcm 50
ccm vcm 0 20p
vpd pd 0 0

xbias vdda vss pd ip1 ip2 in1 in2 imacyc_bias
xota vdda vss inp inn outp outn cmc vcm pd ip1 ip2 in1 in2 imacyc_ota
coutp outp 0 0.6p
coutn outn 0 0.6p

* Unity-gain buffer at DC: each output drives the opposite input through a
* VCM - VCMI level shift, so OUTP - OUTN settles to the input-referred offset.
vshp outp shp {vcm - vcmi}
vshn outn shn {vcm - vcmi}
rfn shp inn 1k
rfp shn inp 1k

* DC stand-in for the switched-capacitor CMFB: CMC = mean output + VBN - VCM.
* The battery is set once the bias point is known.
rsp outp cms 1e9
rsn outn cms 1e9
vbat cmx cms 0
rcmc cmx cmc 1e9

.control
set num_threads=1
op
let vbatv = v(ip1) - v(vcm)
set vbv = $&vbatv
alter vbat dc = $vbv
op
let offset_signed_mv = 1000 * (v(outp) - v(outn))
let offset_mv = abs(offset_signed_mv)
let cm_out = (v(outp) + v(outn)) / 2
echo "offset_mv = $&offset_mv"
echo "offset_signed_mv = $&offset_signed_mv"
echo "output_cm_v = $&cm_out"
.endc
.end
