v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {imacyc OTA: folded cascode, PMOS input at VCMI} -640 -180 0 0 0.4 0.4 {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -600 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 60 0 0 {name=p3 lab=INP}
C {ipin.sym} -600 90 0 0 {name=p4 lab=INN}
C {opin.sym} -600 120 0 0 {name=p5 lab=OUTP}
C {opin.sym} -600 150 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -600 180 0 0 {name=p7 lab=CMC}
C {ipin.sym} -600 210 0 0 {name=p8 lab=VCM}
C {ipin.sym} -600 240 0 0 {name=p9 lab=PD}
C {ipin.sym} -600 270 0 0 {name=p10 lab=IP1}
C {ipin.sym} -600 300 0 0 {name=p11 lab=IP2}
C {ipin.sym} -600 330 0 0 {name=p12 lab=IN1}
C {ipin.sym} -600 360 0 0 {name=p13 lab=IN2}
T {input pair and tail} -40 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 100 0 0 {name=M1 L=0.35 W=480 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l1 lab=FN}
C {lab_pin.sym} -20 100 0 1 {name=l2 lab=INP}
C {lab_pin.sym} 20 70 0 0 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=TAIL}
T {weak inversion; 480/0.35 has two thirds the gate load on X of 480/0.5, which set beta, and puts the 5 mV offset row past 3 sigma (360/0.35 left 2.8)} -40 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 100 0 0 {name=M2 L=0.35 W=480 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 130 0 0 {name=l5 lab=FP}
C {lab_pin.sym} 380 100 0 1 {name=l6 lab=INN}
C {lab_pin.sym} 420 70 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 420 100 0 0 {name=l8 lab=TAIL}
T {matched to M1} 360 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=M0A L=1 W=90 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 130 0 0 {name=l9 lab=TAIL}
C {lab_pin.sym} 780 100 0 1 {name=l10 lab=IN1}
C {lab_pin.sym} 820 70 0 0 {name=l11 lab=VDDA}
C {lab_pin.sym} 820 100 0 0 {name=l12 lab=VDDA}
T {9 units of MB4, half the tail, for the settling gm; standard Vt, so no leakage path in PD} 760 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=M0B L=1 W=90 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 130 0 0 {name=l13 lab=TAIL}
C {lab_pin.sym} 1180 100 0 1 {name=l14 lab=IN2}
C {lab_pin.sym} 1220 70 0 0 {name=l15 lab=VDDA}
C {lab_pin.sym} 1220 100 0 0 {name=l16 lab=VDDA}
T {9 units of MB5, half the tail} 1160 180 0 0 0.15 0.15 {}
T {folding sinks and cascodes} -40 360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 460 0 0 {name=M3N L=1 W=240 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l17 lab=FN}
C {lab_pin.sym} -20 460 0 1 {name=l18 lab=IP1}
C {lab_pin.sym} 20 490 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 460 0 0 {name=l20 lab=VSS}
T {15 units of MB1; M4 takes the rest of half the tail and M9, about 4 units as before} -40 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 460 0 0 {name=M4N L=1 W=80 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l21 lab=FN}
C {lab_pin.sym} 380 460 0 1 {name=l22 lab=CMC}
C {lab_pin.sym} 420 490 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 420 460 0 0 {name=l24 lab=VSS}
T {5 units of MB1 on the CMFB line} 360 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 460 0 0 {name=M5N L=0.35 W=120 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l25 lab=OUTN}
C {lab_pin.sym} 780 460 0 1 {name=l26 lab=GN}
C {lab_pin.sym} 820 490 0 0 {name=l27 lab=FN}
C {lab_pin.sym} 820 460 0 0 {name=l28 lab=VSS}
T {boosted; short and wide for 50 mV margin at 0.4 V out at ff_hot with 100 uA, and less gate for the booster to drive} 760 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 460 0 0 {name=M7N L=1 W=480 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 490 0 0 {name=l29 lab=OUTN}
C {lab_pin.sym} 1180 460 0 1 {name=l30 lab=VCP}
C {lab_pin.sym} 1220 430 0 0 {name=l31 lab=SN}
C {lab_pin.sym} 1220 460 0 0 {name=l32 lab=VDDA}
T {wide for a low Vdsat, so M7 and M9 share the 0.42 V above 1.2 V out at 1.62 V with 50 mV each, ff and hot included} 1160 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 460 0 0 {name=M9N L=1.4 W=400 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 490 0 0 {name=l33 lab=SN}
C {lab_pin.sym} 1580 460 0 1 {name=l34 lab=VBP}
C {lab_pin.sym} 1620 430 0 0 {name=l35 lab=VDDA}
C {lab_pin.sym} 1620 460 0 0 {name=l36 lab=VDDA}
T {low density, Vdsat under 0.12 V; 2.5 times MB7, about 100 uA} 1560 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=M3P L=1 W=240 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l37 lab=FP}
C {lab_pin.sym} -20 780 0 1 {name=l38 lab=IP1}
C {lab_pin.sym} 20 810 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 20 780 0 0 {name=l40 lab=VSS}
T {15 units of MB1; M4 takes the rest of half the tail and M9, about 4 units as before} -40 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 780 0 0 {name=M4P L=1 W=80 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 750 0 0 {name=l41 lab=FP}
C {lab_pin.sym} 380 780 0 1 {name=l42 lab=CMC}
C {lab_pin.sym} 420 810 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 420 780 0 0 {name=l44 lab=VSS}
T {5 units of MB1 on the CMFB line} 360 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 780 0 0 {name=M5P L=0.35 W=120 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 750 0 0 {name=l45 lab=OUTP}
C {lab_pin.sym} 780 780 0 1 {name=l46 lab=GP}
C {lab_pin.sym} 820 810 0 0 {name=l47 lab=FP}
C {lab_pin.sym} 820 780 0 0 {name=l48 lab=VSS}
T {boosted; short and wide for 50 mV margin at 0.4 V out at ff_hot with 100 uA, and less gate for the booster to drive} 760 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 780 0 0 {name=M7P L=1 W=480 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 810 0 0 {name=l49 lab=OUTP}
C {lab_pin.sym} 1180 780 0 1 {name=l50 lab=VCP}
C {lab_pin.sym} 1220 750 0 0 {name=l51 lab=SP}
C {lab_pin.sym} 1220 780 0 0 {name=l52 lab=VDDA}
T {wide for a low Vdsat, so M7 and M9 share the 0.42 V above 1.2 V out at 1.62 V with 50 mV each, ff and hot included} 1160 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 780 0 0 {name=M9P L=1.4 W=400 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 810 0 0 {name=l53 lab=SP}
C {lab_pin.sym} 1580 780 0 1 {name=l54 lab=VBP}
C {lab_pin.sym} 1620 750 0 0 {name=l55 lab=VDDA}
C {lab_pin.sym} 1620 780 0 0 {name=l56 lab=VDDA}
T {low density, Vdsat under 0.12 V; 2.5 times MB7, about 100 uA} 1560 860 0 0 0.15 0.15 {}
T {gain boost of the NMOS cascodes} -40 1100 0 0 0.3 0.3 {}
T {Each booster holds its fold node at YN.} -40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1225 0 0 {name=MA0N L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1255 0 0 {name=l57 lab=ATN}
C {lab_pin.sym} -20 1225 0 1 {name=l58 lab=IN1}
C {lab_pin.sym} 20 1195 0 0 {name=l59 lab=VDDA}
C {lab_pin.sym} 20 1225 0 0 {name=l60 lab=VDDA}
T {booster tail, units of MB4} -40 1305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1225 0 0 {name=MA1N L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1255 0 0 {name=l61 lab=AF1N}
C {lab_pin.sym} 380 1225 0 1 {name=l62 lab=FN}
C {lab_pin.sym} 420 1195 0 0 {name=l63 lab=ATN}
C {lab_pin.sym} 420 1225 0 0 {name=l64 lab=ATN}
T {booster pair; standard Vt has half the mismatch of LVT per area, and 20 um keeps the LVT gm, so the boost loop is as fast} 360 1305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1225 0 0 {name=MA2N L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1255 0 0 {name=l65 lab=AF2N}
C {lab_pin.sym} 780 1225 0 1 {name=l66 lab=YN}
C {lab_pin.sym} 820 1195 0 0 {name=l67 lab=ATN}
C {lab_pin.sym} 820 1225 0 0 {name=l68 lab=ATN}
T {matched to MA1, YN is the fold target} 760 1305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1225 0 0 {name=MA3N L=2 W=44 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1195 0 0 {name=l69 lab=AF1N}
C {lab_pin.sym} 1180 1225 0 1 {name=l70 lab=IP1}
C {lab_pin.sym} 1220 1255 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1220 1225 0 0 {name=l72 lab=VSS}
T {L = 2 for offset; 44 um carries what two MB1 units do, 4% more at tt} 1160 1305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1225 0 0 {name=MA4N L=2 W=44 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1195 0 0 {name=l73 lab=AF2N}
C {lab_pin.sym} 1580 1225 0 1 {name=l74 lab=IP1}
C {lab_pin.sym} 1620 1255 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1620 1225 0 0 {name=l76 lab=VSS}
T {matched to MA3} 1560 1305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1545 0 0 {name=MA5N L=0.5 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1515 0 0 {name=l77 lab=GN}
C {lab_pin.sym} -20 1545 0 1 {name=l78 lab=IP2}
C {lab_pin.sym} 20 1575 0 0 {name=l79 lab=AF1N}
C {lab_pin.sym} 20 1545 0 0 {name=l80 lab=VSS}
T {12 um lifts AF1 so that the longer MA3 and MA4 keep 50 mV at ss_cold} -40 1625 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1545 0 0 {name=MA6N L=0.5 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1515 0 0 {name=l81 lab=ADN}
C {lab_pin.sym} 380 1545 0 1 {name=l82 lab=IP2}
C {lab_pin.sym} 420 1575 0 0 {name=l83 lab=AF2N}
C {lab_pin.sym} 420 1545 0 0 {name=l84 lab=VSS}
T {matched to MA5} 360 1625 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1545 0 0 {name=MA7N L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1575 0 0 {name=l85 lab=ADN}
C {lab_pin.sym} 780 1545 0 1 {name=l86 lab=ADN}
C {lab_pin.sym} 820 1515 0 0 {name=l87 lab=VDDA}
C {lab_pin.sym} 820 1545 0 0 {name=l88 lab=VDDA}
T {mirror load, area for offset; longer slows the settling tail} 760 1625 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1545 0 0 {name=MA8N L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1575 0 0 {name=l89 lab=GN}
C {lab_pin.sym} 1180 1545 0 1 {name=l90 lab=ADN}
C {lab_pin.sym} 1220 1515 0 0 {name=l91 lab=VDDA}
C {lab_pin.sym} 1220 1545 0 0 {name=l92 lab=VDDA}
T {mirror load, drives the M5 gate} 1160 1625 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1545 0 0 {name=MDN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1515 0 0 {name=l93 lab=GN}
C {lab_pin.sym} 1580 1545 0 1 {name=l94 lab=PD}
C {lab_pin.sym} 1620 1575 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1620 1545 0 0 {name=l96 lab=VSS}
T {clamp} 1560 1625 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1545 0 0 {name=CCN model=cap_mim_m3_1 W=2.35 L=2.35 MF=8 spiceprefix=X}
C {lab_pin.sym} 2000 1515 0 0 {name=l97 lab=CN}
C {lab_pin.sym} 2000 1575 0 0 {name=l98 lab=VSS}
T {damps the boost loop; 8 units keep the flip-around margin at ss_cold with the faster main loop} 1960 1625 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2400 1545 0 0 {name=RZN W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 1515 0 0 {name=l229 lab=GN}
C {lab_pin.sym} 2400 1575 0 0 {name=l230 lab=CN}
C {lab_pin.sym} 2380 1545 0 1 {name=l231 lab=VSS}
T {about 13k at ss_cold with CCN: damps the booster and fold-node ring left by slewing; more costs flip-around margin} 2360 1625 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1865 0 0 {name=MA0P L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1895 0 0 {name=l99 lab=ATP}
C {lab_pin.sym} -20 1865 0 1 {name=l100 lab=IN1}
C {lab_pin.sym} 20 1835 0 0 {name=l101 lab=VDDA}
C {lab_pin.sym} 20 1865 0 0 {name=l102 lab=VDDA}
T {booster tail, units of MB4} -40 1945 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1865 0 0 {name=MA1P L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1895 0 0 {name=l103 lab=AF1P}
C {lab_pin.sym} 380 1865 0 1 {name=l104 lab=FP}
C {lab_pin.sym} 420 1835 0 0 {name=l105 lab=ATP}
C {lab_pin.sym} 420 1865 0 0 {name=l106 lab=ATP}
T {booster pair; standard Vt has half the mismatch of LVT per area, and 20 um keeps the LVT gm, so the boost loop is as fast} 360 1945 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1865 0 0 {name=MA2P L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1895 0 0 {name=l107 lab=AF2P}
C {lab_pin.sym} 780 1865 0 1 {name=l108 lab=YN}
C {lab_pin.sym} 820 1835 0 0 {name=l109 lab=ATP}
C {lab_pin.sym} 820 1865 0 0 {name=l110 lab=ATP}
T {matched to MA1, YN is the fold target} 760 1945 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1865 0 0 {name=MA3P L=2 W=44 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1835 0 0 {name=l111 lab=AF1P}
C {lab_pin.sym} 1180 1865 0 1 {name=l112 lab=IP1}
C {lab_pin.sym} 1220 1895 0 0 {name=l113 lab=VSS}
C {lab_pin.sym} 1220 1865 0 0 {name=l114 lab=VSS}
T {L = 2 for offset; 44 um carries what two MB1 units do, 4% more at tt} 1160 1945 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1865 0 0 {name=MA4P L=2 W=44 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1835 0 0 {name=l115 lab=AF2P}
C {lab_pin.sym} 1580 1865 0 1 {name=l116 lab=IP1}
C {lab_pin.sym} 1620 1895 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 1620 1865 0 0 {name=l118 lab=VSS}
T {matched to MA3} 1560 1945 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2185 0 0 {name=MA5P L=0.5 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2155 0 0 {name=l119 lab=GP}
C {lab_pin.sym} -20 2185 0 1 {name=l120 lab=IP2}
C {lab_pin.sym} 20 2215 0 0 {name=l121 lab=AF1P}
C {lab_pin.sym} 20 2185 0 0 {name=l122 lab=VSS}
T {12 um lifts AF1 so that the longer MA3 and MA4 keep 50 mV at ss_cold} -40 2265 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2185 0 0 {name=MA6P L=0.5 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2155 0 0 {name=l123 lab=ADP}
C {lab_pin.sym} 380 2185 0 1 {name=l124 lab=IP2}
C {lab_pin.sym} 420 2215 0 0 {name=l125 lab=AF2P}
C {lab_pin.sym} 420 2185 0 0 {name=l126 lab=VSS}
T {matched to MA5} 360 2265 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 2185 0 0 {name=MA7P L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 2215 0 0 {name=l127 lab=ADP}
C {lab_pin.sym} 780 2185 0 1 {name=l128 lab=ADP}
C {lab_pin.sym} 820 2155 0 0 {name=l129 lab=VDDA}
C {lab_pin.sym} 820 2185 0 0 {name=l130 lab=VDDA}
T {mirror load, area for offset; longer slows the settling tail} 760 2265 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2185 0 0 {name=MA8P L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2215 0 0 {name=l131 lab=GP}
C {lab_pin.sym} 1180 2185 0 1 {name=l132 lab=ADP}
C {lab_pin.sym} 1220 2155 0 0 {name=l133 lab=VDDA}
C {lab_pin.sym} 1220 2185 0 0 {name=l134 lab=VDDA}
T {mirror load, drives the M5 gate} 1160 2265 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2185 0 0 {name=MDP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2155 0 0 {name=l135 lab=GP}
C {lab_pin.sym} 1580 2185 0 1 {name=l136 lab=PD}
C {lab_pin.sym} 1620 2215 0 0 {name=l137 lab=VSS}
C {lab_pin.sym} 1620 2185 0 0 {name=l138 lab=VSS}
T {clamp} 1560 2265 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 2185 0 0 {name=CCP model=cap_mim_m3_1 W=2.35 L=2.35 MF=8 spiceprefix=X}
C {lab_pin.sym} 2000 2155 0 0 {name=l139 lab=CP}
C {lab_pin.sym} 2000 2215 0 0 {name=l140 lab=VSS}
T {damps the boost loop; 8 units keep the flip-around margin at ss_cold with the faster main loop} 1960 2265 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2400 2185 0 0 {name=RZP W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 2155 0 0 {name=l232 lab=GP}
C {lab_pin.sym} 2400 2215 0 0 {name=l233 lab=CP}
C {lab_pin.sym} 2380 2185 0 1 {name=l234 lab=VSS}
T {about 13k at ss_cold with CCP: damps the booster and fold-node ring left by slewing; more costs flip-around margin} 2360 2265 0 0 0.15 0.15 {}
T {bias from the four currents} -40 2505 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2605 0 0 {name=MB1 L=1 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2575 0 0 {name=l141 lab=IP1}
C {lab_pin.sym} -20 2605 0 1 {name=l142 lab=IP1}
C {lab_pin.sym} 20 2635 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 20 2605 0 0 {name=l144 lab=VSS}
T {2 sink units of 16/1, IP1 is 20 uA} -40 2685 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2605 0 0 {name=MB2 L=1 W=8.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2575 0 0 {name=l145 lab=IP2}
C {lab_pin.sym} 380 2605 0 1 {name=l146 lab=IP2}
C {lab_pin.sym} 420 2635 0 0 {name=l147 lab=YN}
C {lab_pin.sym} 420 2605 0 0 {name=l148 lab=VSS}
T {sets IP2 one Vgs over YN for MA5 and MA6} 360 2685 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2605 0 0 {name=MB3 L=4 W=5.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2575 0 0 {name=l149 lab=YN}
C {lab_pin.sym} 780 2605 0 1 {name=l150 lab=IP2}
C {lab_pin.sym} 820 2635 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 820 2605 0 0 {name=l152 lab=VSS}
T {triode, YN 0.12 V at ss_cold to 0.24 V at ff_hot, so the sinks and M5 both keep 50 mV at 0.38 V out} 760 2685 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2605 0 0 {name=MB4 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2635 0 0 {name=l153 lab=IN1}
C {lab_pin.sym} 1180 2605 0 1 {name=l154 lab=IN1}
C {lab_pin.sym} 1220 2575 0 0 {name=l155 lab=VDDA}
C {lab_pin.sym} 1220 2605 0 0 {name=l156 lab=VDDA}
T {tail unit, 10 uA} 1160 2685 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2605 0 0 {name=MB5 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2635 0 0 {name=l157 lab=IN2}
C {lab_pin.sym} 1580 2605 0 1 {name=l158 lab=IN2}
C {lab_pin.sym} 1620 2575 0 0 {name=l159 lab=VDDA}
C {lab_pin.sym} 1620 2605 0 0 {name=l160 lab=VDDA}
T {tail unit, 10 uA} 1560 2685 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2925 0 0 {name=MB6 L=1 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2895 0 0 {name=l161 lab=VBP}
C {lab_pin.sym} -20 2925 0 1 {name=l162 lab=IP1}
C {lab_pin.sym} 20 2955 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 20 2925 0 0 {name=l164 lab=VSS}
T {4 units of MB1: M9 carries more than half the tail, so no cascode turns off while slewing} -40 3005 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2925 0 0 {name=MB7 L=1.4 W=160 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2955 0 0 {name=l165 lab=VBP}
C {lab_pin.sym} 380 2925 0 1 {name=l166 lab=VBP}
C {lab_pin.sym} 420 2895 0 0 {name=l167 lab=VDDA}
C {lab_pin.sym} 420 2925 0 0 {name=l168 lab=VDDA}
T {M9 density at 40 uA} 360 3005 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2925 0 0 {name=MB8 L=1 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2895 0 0 {name=l169 lab=VCP}
C {lab_pin.sym} 780 2925 0 1 {name=l170 lab=IP1}
C {lab_pin.sym} 820 2955 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 820 2925 0 0 {name=l172 lab=VSS}
T {2 units of MB1, slews the M7 gates after PD} 760 3005 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2925 0 0 {name=MB9 L=1 W=140 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2955 0 0 {name=l173 lab=VCP}
C {lab_pin.sym} 1180 2925 0 1 {name=l174 lab=VCP}
C {lab_pin.sym} 1220 2895 0 0 {name=l175 lab=YP}
C {lab_pin.sym} 1220 2925 0 0 {name=l176 lab=VDDA}
T {wide, keeps MB8 in saturation at ss_hot} 1160 3005 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2925 0 0 {name=MB10 L=1 W=9 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2955 0 0 {name=l177 lab=YP}
C {lab_pin.sym} 1580 2925 0 1 {name=l178 lab=VCP}
C {lab_pin.sym} 1620 2895 0 0 {name=l179 lab=VDDA}
C {lab_pin.sym} 1620 2925 0 0 {name=l180 lab=VDDA}
T {triode; sets the split of that headroom, M9 at least 57 mV at ss_cold and M7 67 mV at ff, 1.62 V, 85 C} 1560 3005 0 0 0.15 0.15 {}
T {power-down clamps and output preset} -40 3185 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 3285 0 0 {name=MD1 L=0.15 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 3315 0 0 {name=l181 lab=PDB}
C {lab_pin.sym} -20 3285 0 1 {name=l182 lab=PD}
C {lab_pin.sym} 20 3255 0 0 {name=l183 lab=VDDA}
C {lab_pin.sym} 20 3285 0 0 {name=l184 lab=VDDA}
T {local PD inverter} -40 3365 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 3285 0 0 {name=MD2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3255 0 0 {name=l185 lab=PDB}
C {lab_pin.sym} 380 3285 0 1 {name=l186 lab=PD}
C {lab_pin.sym} 420 3315 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 420 3285 0 0 {name=l188 lab=VSS}
T {local PD inverter} 360 3365 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 3285 0 0 {name=MD3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 3255 0 0 {name=l189 lab=IP1}
C {lab_pin.sym} 780 3285 0 1 {name=l190 lab=PD}
C {lab_pin.sym} 820 3315 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 820 3285 0 0 {name=l192 lab=VSS}
T {clamp} 760 3365 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3285 0 0 {name=MD4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3255 0 0 {name=l193 lab=IP2}
C {lab_pin.sym} 1180 3285 0 1 {name=l194 lab=PD}
C {lab_pin.sym} 1220 3315 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 1220 3285 0 0 {name=l196 lab=VSS}
T {clamp} 1160 3365 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 3285 0 0 {name=MD5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 3315 0 0 {name=l197 lab=IN1}
C {lab_pin.sym} 1580 3285 0 1 {name=l198 lab=PDB}
C {lab_pin.sym} 1620 3255 0 0 {name=l199 lab=VDDA}
C {lab_pin.sym} 1620 3285 0 0 {name=l200 lab=VDDA}
T {clamp} 1560 3365 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 3285 0 0 {name=MD6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 3315 0 0 {name=l201 lab=IN2}
C {lab_pin.sym} 1980 3285 0 1 {name=l202 lab=PDB}
C {lab_pin.sym} 2020 3255 0 0 {name=l203 lab=VDDA}
C {lab_pin.sym} 2020 3285 0 0 {name=l204 lab=VDDA}
T {clamp} 1960 3365 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3605 0 0 {name=MD7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3635 0 0 {name=l205 lab=VBP}
C {lab_pin.sym} -20 3605 0 1 {name=l206 lab=PDB}
C {lab_pin.sym} 20 3575 0 0 {name=l207 lab=VDDA}
C {lab_pin.sym} 20 3605 0 0 {name=l208 lab=VDDA}
T {clamp} -40 3685 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 3605 0 0 {name=MD8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3635 0 0 {name=l209 lab=VCP}
C {lab_pin.sym} 380 3605 0 1 {name=l210 lab=PDB}
C {lab_pin.sym} 420 3575 0 0 {name=l211 lab=VDDA}
C {lab_pin.sym} 420 3605 0 0 {name=l212 lab=VDDA}
T {clamp} 360 3685 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 3605 0 0 {name=MD9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 3575 0 0 {name=l213 lab=OUTP}
C {lab_pin.sym} 780 3605 0 1 {name=l214 lab=PD}
C {lab_pin.sym} 820 3635 0 0 {name=l215 lab=VCM}
C {lab_pin.sym} 820 3605 0 0 {name=l216 lab=VSS}
T {output preset, slow is fine} 760 3685 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 3605 0 0 {name=MD10 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 3635 0 0 {name=l217 lab=OUTP}
C {lab_pin.sym} 1180 3605 0 1 {name=l218 lab=PDB}
C {lab_pin.sym} 1220 3575 0 0 {name=l219 lab=VCM}
C {lab_pin.sym} 1220 3605 0 0 {name=l220 lab=VDDA}
T {output preset} 1160 3685 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 3605 0 0 {name=MD11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 3575 0 0 {name=l221 lab=OUTN}
C {lab_pin.sym} 1580 3605 0 1 {name=l222 lab=PD}
C {lab_pin.sym} 1620 3635 0 0 {name=l223 lab=VCM}
C {lab_pin.sym} 1620 3605 0 0 {name=l224 lab=VSS}
T {output preset} 1560 3685 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 3605 0 0 {name=MD12 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 3635 0 0 {name=l225 lab=OUTN}
C {lab_pin.sym} 1980 3605 0 1 {name=l226 lab=PDB}
C {lab_pin.sym} 2020 3575 0 0 {name=l227 lab=VCM}
C {lab_pin.sym} 2020 3605 0 0 {name=l228 lab=VDDA}
T {output preset} 1960 3685 0 0 0.15 0.15 {}
