v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {imacyc CMFB: switched-capacitor sense and refresh} -640 -180 0 0 0.4 0.4 {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -600 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 60 0 0 {name=p3 lab=OUTP}
C {ipin.sym} -600 90 0 0 {name=p4 lab=OUTN}
C {opin.sym} -600 120 0 0 {name=p5 lab=CMC}
C {ipin.sym} -600 150 0 0 {name=p6 lab=VCM}
C {ipin.sym} -600 180 0 0 {name=p7 lab=VBN}
C {ipin.sym} -600 210 0 0 {name=p8 lab=VCMI}
C {ipin.sym} -600 240 0 0 {name=p9 lab=PD}
C {ipin.sym} -600 270 0 0 {name=p10 lab=P1}
C {ipin.sym} -600 300 0 0 {name=p11 lab=P1B}
C {ipin.sym} -600 330 0 0 {name=p12 lab=P2}
C {ipin.sym} -600 360 0 0 {name=p13 lab=P2B}
T {sense} -40 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=CSP model=cap_mim_m3_1 W=2.35 L=2.35 MF=4 spiceprefix=X}
C {lab_pin.sym} 0 70 0 0 {name=l1 lab=CMC}
C {lab_pin.sym} 0 130 0 0 {name=l2 lab=OUTP}
T {sense, sets the CM loop divider against the M4 gates} -40 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 100 0 0 {name=CSN model=cap_mim_m3_1 W=2.35 L=2.35 MF=4 spiceprefix=X}
C {lab_pin.sym} 400 70 0 0 {name=l3 lab=CMC}
C {lab_pin.sym} 400 130 0 0 {name=l4 lab=OUTN}
T {matched to CSP} 360 180 0 0 0.15 0.15 {}
T {refresh} -40 360 0 0 0.3 0.3 {}
T {Set A charges on P1 and set B on P2.} -40 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 485 0 0 {name=CRAP model=cap_mim_m3_1 W=2.35 L=2.35 MF=2 spiceprefix=X}
C {lab_pin.sym} 0 455 0 0 {name=l5 lab=ACP}
C {lab_pin.sym} 0 515 0 0 {name=l6 lab=AOP}
T {refresh, half of the sense cap} -40 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 485 0 0 {name=MNAP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 455 0 0 {name=l7 lab=AOP}
C {lab_pin.sym} 380 485 0 1 {name=l8 lab=RA}
C {lab_pin.sym} 420 515 0 0 {name=l9 lab=VCM}
C {lab_pin.sym} 420 485 0 0 {name=l10 lab=VSS}
T {refresh to VCM, any size settles} 360 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 485 0 0 {name=MPAP1 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 515 0 0 {name=l11 lab=AOP}
C {lab_pin.sym} 780 485 0 1 {name=l12 lab=RAB}
C {lab_pin.sym} 820 455 0 0 {name=l13 lab=VCM}
C {lab_pin.sym} 820 485 0 0 {name=l14 lab=VDDA}
T {PMOS half, LVT minimum length} 760 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 485 0 0 {name=MNAP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 455 0 0 {name=l15 lab=ACP}
C {lab_pin.sym} 1180 485 0 1 {name=l16 lab=RA}
C {lab_pin.sym} 1220 515 0 0 {name=l17 lab=VREF}
C {lab_pin.sym} 1220 485 0 0 {name=l18 lab=VSS}
T {refresh to the M4 bias} 1160 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 485 0 0 {name=MPAP2 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 515 0 0 {name=l19 lab=ACP}
C {lab_pin.sym} 1580 485 0 1 {name=l20 lab=RAB}
C {lab_pin.sym} 1620 455 0 0 {name=l21 lab=VREF}
C {lab_pin.sym} 1620 485 0 0 {name=l22 lab=VDDA}
T {PMOS half, LVT minimum length} 1560 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 485 0 0 {name=MNAP3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 455 0 0 {name=l23 lab=AOP}
C {lab_pin.sym} 1980 485 0 1 {name=l24 lab=P2}
C {lab_pin.sym} 2020 515 0 0 {name=l25 lab=OUTP}
C {lab_pin.sym} 2020 485 0 0 {name=l26 lab=VSS}
T {connect to the output} 1960 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 485 0 0 {name=MPAP3 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 515 0 0 {name=l27 lab=AOP}
C {lab_pin.sym} 2380 485 0 1 {name=l28 lab=P2B}
C {lab_pin.sym} 2420 455 0 0 {name=l29 lab=OUTP}
C {lab_pin.sym} 2420 485 0 0 {name=l30 lab=VDDA}
T {PMOS half, LVT minimum length} 2360 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 485 0 0 {name=MNAP4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 455 0 0 {name=l31 lab=ACP}
C {lab_pin.sym} 2780 485 0 1 {name=l32 lab=P2}
C {lab_pin.sym} 2820 515 0 0 {name=l33 lab=CMC}
C {lab_pin.sym} 2820 485 0 0 {name=l34 lab=VSS}
T {connect to CMC} 2760 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 485 0 0 {name=MPAP4 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 515 0 0 {name=l35 lab=ACP}
C {lab_pin.sym} 3180 485 0 1 {name=l36 lab=P2B}
C {lab_pin.sym} 3220 455 0 0 {name=l37 lab=CMC}
C {lab_pin.sym} 3220 485 0 0 {name=l38 lab=VDDA}
T {PMOS half, LVT minimum length} 3160 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 805 0 0 {name=CRAN model=cap_mim_m3_1 W=2.35 L=2.35 MF=2 spiceprefix=X}
C {lab_pin.sym} 0 775 0 0 {name=l39 lab=ACN}
C {lab_pin.sym} 0 835 0 0 {name=l40 lab=AON}
T {refresh, half of the sense cap} -40 885 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 805 0 0 {name=MNAN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 775 0 0 {name=l41 lab=AON}
C {lab_pin.sym} 380 805 0 1 {name=l42 lab=RA}
C {lab_pin.sym} 420 835 0 0 {name=l43 lab=VCM}
C {lab_pin.sym} 420 805 0 0 {name=l44 lab=VSS}
T {refresh to VCM, any size settles} 360 885 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 805 0 0 {name=MPAN1 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 835 0 0 {name=l45 lab=AON}
C {lab_pin.sym} 780 805 0 1 {name=l46 lab=RAB}
C {lab_pin.sym} 820 775 0 0 {name=l47 lab=VCM}
C {lab_pin.sym} 820 805 0 0 {name=l48 lab=VDDA}
T {PMOS half, LVT minimum length} 760 885 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 805 0 0 {name=MNAN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 775 0 0 {name=l49 lab=ACN}
C {lab_pin.sym} 1180 805 0 1 {name=l50 lab=RA}
C {lab_pin.sym} 1220 835 0 0 {name=l51 lab=VREF}
C {lab_pin.sym} 1220 805 0 0 {name=l52 lab=VSS}
T {refresh to the M4 bias} 1160 885 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 805 0 0 {name=MPAN2 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 835 0 0 {name=l53 lab=ACN}
C {lab_pin.sym} 1580 805 0 1 {name=l54 lab=RAB}
C {lab_pin.sym} 1620 775 0 0 {name=l55 lab=VREF}
C {lab_pin.sym} 1620 805 0 0 {name=l56 lab=VDDA}
T {PMOS half, LVT minimum length} 1560 885 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 805 0 0 {name=MNAN3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 775 0 0 {name=l57 lab=AON}
C {lab_pin.sym} 1980 805 0 1 {name=l58 lab=P2}
C {lab_pin.sym} 2020 835 0 0 {name=l59 lab=OUTN}
C {lab_pin.sym} 2020 805 0 0 {name=l60 lab=VSS}
T {connect to the output} 1960 885 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 805 0 0 {name=MPAN3 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 835 0 0 {name=l61 lab=AON}
C {lab_pin.sym} 2380 805 0 1 {name=l62 lab=P2B}
C {lab_pin.sym} 2420 775 0 0 {name=l63 lab=OUTN}
C {lab_pin.sym} 2420 805 0 0 {name=l64 lab=VDDA}
T {PMOS half, LVT minimum length} 2360 885 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 805 0 0 {name=MNAN4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 775 0 0 {name=l65 lab=ACN}
C {lab_pin.sym} 2780 805 0 1 {name=l66 lab=P2}
C {lab_pin.sym} 2820 835 0 0 {name=l67 lab=CMC}
C {lab_pin.sym} 2820 805 0 0 {name=l68 lab=VSS}
T {connect to CMC} 2760 885 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 805 0 0 {name=MPAN4 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 835 0 0 {name=l69 lab=ACN}
C {lab_pin.sym} 3180 805 0 1 {name=l70 lab=P2B}
C {lab_pin.sym} 3220 775 0 0 {name=l71 lab=CMC}
C {lab_pin.sym} 3220 805 0 0 {name=l72 lab=VDDA}
T {PMOS half, LVT minimum length} 3160 885 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1125 0 0 {name=CRBP model=cap_mim_m3_1 W=2.35 L=2.35 MF=2 spiceprefix=X}
C {lab_pin.sym} 0 1095 0 0 {name=l73 lab=BCP}
C {lab_pin.sym} 0 1155 0 0 {name=l74 lab=BOP}
T {refresh, half of the sense cap} -40 1205 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1125 0 0 {name=MNBP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1095 0 0 {name=l75 lab=BOP}
C {lab_pin.sym} 380 1125 0 1 {name=l76 lab=RB}
C {lab_pin.sym} 420 1155 0 0 {name=l77 lab=VCM}
C {lab_pin.sym} 420 1125 0 0 {name=l78 lab=VSS}
T {refresh to VCM, any size settles} 360 1205 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1125 0 0 {name=MPBP1 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1155 0 0 {name=l79 lab=BOP}
C {lab_pin.sym} 780 1125 0 1 {name=l80 lab=RBB}
C {lab_pin.sym} 820 1095 0 0 {name=l81 lab=VCM}
C {lab_pin.sym} 820 1125 0 0 {name=l82 lab=VDDA}
T {PMOS half, LVT minimum length} 760 1205 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1125 0 0 {name=MNBP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1095 0 0 {name=l83 lab=BCP}
C {lab_pin.sym} 1180 1125 0 1 {name=l84 lab=RB}
C {lab_pin.sym} 1220 1155 0 0 {name=l85 lab=VREF}
C {lab_pin.sym} 1220 1125 0 0 {name=l86 lab=VSS}
T {refresh to the M4 bias} 1160 1205 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1125 0 0 {name=MPBP2 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1155 0 0 {name=l87 lab=BCP}
C {lab_pin.sym} 1580 1125 0 1 {name=l88 lab=RBB}
C {lab_pin.sym} 1620 1095 0 0 {name=l89 lab=VREF}
C {lab_pin.sym} 1620 1125 0 0 {name=l90 lab=VDDA}
T {PMOS half, LVT minimum length} 1560 1205 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1125 0 0 {name=MNBP3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1095 0 0 {name=l91 lab=BOP}
C {lab_pin.sym} 1980 1125 0 1 {name=l92 lab=P1}
C {lab_pin.sym} 2020 1155 0 0 {name=l93 lab=OUTP}
C {lab_pin.sym} 2020 1125 0 0 {name=l94 lab=VSS}
T {connect to the output} 1960 1205 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1125 0 0 {name=MPBP3 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1155 0 0 {name=l95 lab=BOP}
C {lab_pin.sym} 2380 1125 0 1 {name=l96 lab=P1B}
C {lab_pin.sym} 2420 1095 0 0 {name=l97 lab=OUTP}
C {lab_pin.sym} 2420 1125 0 0 {name=l98 lab=VDDA}
T {PMOS half, LVT minimum length} 2360 1205 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 1125 0 0 {name=MNBP4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 1095 0 0 {name=l99 lab=BCP}
C {lab_pin.sym} 2780 1125 0 1 {name=l100 lab=P1}
C {lab_pin.sym} 2820 1155 0 0 {name=l101 lab=CMC}
C {lab_pin.sym} 2820 1125 0 0 {name=l102 lab=VSS}
T {connect to CMC} 2760 1205 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 1125 0 0 {name=MPBP4 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 1155 0 0 {name=l103 lab=BCP}
C {lab_pin.sym} 3180 1125 0 1 {name=l104 lab=P1B}
C {lab_pin.sym} 3220 1095 0 0 {name=l105 lab=CMC}
C {lab_pin.sym} 3220 1125 0 0 {name=l106 lab=VDDA}
T {PMOS half, LVT minimum length} 3160 1205 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1445 0 0 {name=CRBN model=cap_mim_m3_1 W=2.35 L=2.35 MF=2 spiceprefix=X}
C {lab_pin.sym} 0 1415 0 0 {name=l107 lab=BCN}
C {lab_pin.sym} 0 1475 0 0 {name=l108 lab=BON}
T {refresh, half of the sense cap} -40 1525 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1445 0 0 {name=MNBN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1415 0 0 {name=l109 lab=BON}
C {lab_pin.sym} 380 1445 0 1 {name=l110 lab=RB}
C {lab_pin.sym} 420 1475 0 0 {name=l111 lab=VCM}
C {lab_pin.sym} 420 1445 0 0 {name=l112 lab=VSS}
T {refresh to VCM, any size settles} 360 1525 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1445 0 0 {name=MPBN1 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1475 0 0 {name=l113 lab=BON}
C {lab_pin.sym} 780 1445 0 1 {name=l114 lab=RBB}
C {lab_pin.sym} 820 1415 0 0 {name=l115 lab=VCM}
C {lab_pin.sym} 820 1445 0 0 {name=l116 lab=VDDA}
T {PMOS half, LVT minimum length} 760 1525 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1445 0 0 {name=MNBN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1415 0 0 {name=l117 lab=BCN}
C {lab_pin.sym} 1180 1445 0 1 {name=l118 lab=RB}
C {lab_pin.sym} 1220 1475 0 0 {name=l119 lab=VREF}
C {lab_pin.sym} 1220 1445 0 0 {name=l120 lab=VSS}
T {refresh to the M4 bias} 1160 1525 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1445 0 0 {name=MPBN2 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1475 0 0 {name=l121 lab=BCN}
C {lab_pin.sym} 1580 1445 0 1 {name=l122 lab=RBB}
C {lab_pin.sym} 1620 1415 0 0 {name=l123 lab=VREF}
C {lab_pin.sym} 1620 1445 0 0 {name=l124 lab=VDDA}
T {PMOS half, LVT minimum length} 1560 1525 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1445 0 0 {name=MNBN3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1415 0 0 {name=l125 lab=BON}
C {lab_pin.sym} 1980 1445 0 1 {name=l126 lab=P1}
C {lab_pin.sym} 2020 1475 0 0 {name=l127 lab=OUTN}
C {lab_pin.sym} 2020 1445 0 0 {name=l128 lab=VSS}
T {connect to the output} 1960 1525 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1445 0 0 {name=MPBN3 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1475 0 0 {name=l129 lab=BON}
C {lab_pin.sym} 2380 1445 0 1 {name=l130 lab=P1B}
C {lab_pin.sym} 2420 1415 0 0 {name=l131 lab=OUTN}
C {lab_pin.sym} 2420 1445 0 0 {name=l132 lab=VDDA}
T {PMOS half, LVT minimum length} 2360 1525 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 1445 0 0 {name=MNBN4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 1415 0 0 {name=l133 lab=BCN}
C {lab_pin.sym} 2780 1445 0 1 {name=l134 lab=P1}
C {lab_pin.sym} 2820 1475 0 0 {name=l135 lab=CMC}
C {lab_pin.sym} 2820 1445 0 0 {name=l136 lab=VSS}
T {connect to CMC} 2760 1525 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 1445 0 0 {name=MPBN4 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 1475 0 0 {name=l137 lab=BCN}
C {lab_pin.sym} 3180 1445 0 1 {name=l138 lab=P1B}
C {lab_pin.sym} 3220 1415 0 0 {name=l139 lab=CMC}
C {lab_pin.sym} 3220 1445 0 0 {name=l140 lab=VDDA}
T {PMOS half, LVT minimum length} 3160 1525 0 0 0.15 0.15 {}
T {reference and power-down preset} -40 1765 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1865 0 0 {name=MNR1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1835 0 0 {name=l141 lab=VREF}
C {lab_pin.sym} -20 1865 0 1 {name=l142 lab=PDB}
C {lab_pin.sym} 20 1895 0 0 {name=l143 lab=VBN}
C {lab_pin.sym} 20 1865 0 0 {name=l144 lab=VSS}
T {bias reference while running} -40 1945 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1865 0 0 {name=MPR1 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1895 0 0 {name=l145 lab=VREF}
C {lab_pin.sym} 380 1865 0 1 {name=l146 lab=PD}
C {lab_pin.sym} 420 1835 0 0 {name=l147 lab=VBN}
C {lab_pin.sym} 420 1865 0 0 {name=l148 lab=VDDA}
T {PMOS half, LVT minimum length} 360 1945 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1865 0 0 {name=MNR2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1835 0 0 {name=l149 lab=VREF}
C {lab_pin.sym} 780 1865 0 1 {name=l150 lab=PD}
C {lab_pin.sym} 820 1895 0 0 {name=l151 lab=VCMI}
C {lab_pin.sym} 820 1865 0 0 {name=l152 lab=VSS}
T {preset: refresh caps to VCM - VCMI in PD} 760 1945 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1865 0 0 {name=MPR2 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1895 0 0 {name=l153 lab=VREF}
C {lab_pin.sym} 1180 1865 0 1 {name=l154 lab=PDB}
C {lab_pin.sym} 1220 1835 0 0 {name=l155 lab=VCMI}
C {lab_pin.sym} 1220 1865 0 0 {name=l156 lab=VDDA}
T {PMOS half, LVT minimum length} 1160 1945 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1865 0 0 {name=MNR3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1835 0 0 {name=l157 lab=CMC}
C {lab_pin.sym} 1580 1865 0 1 {name=l158 lab=PD}
C {lab_pin.sym} 1620 1895 0 0 {name=l159 lab=VCMI}
C {lab_pin.sym} 1620 1865 0 0 {name=l160 lab=VSS}
T {preset CMC below its working level} 1560 1945 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1865 0 0 {name=MPR3 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1895 0 0 {name=l161 lab=CMC}
C {lab_pin.sym} 1980 1865 0 1 {name=l162 lab=PDB}
C {lab_pin.sym} 2020 1835 0 0 {name=l163 lab=VCMI}
C {lab_pin.sym} 2020 1865 0 0 {name=l164 lab=VDDA}
T {PMOS half, LVT minimum length} 1960 1945 0 0 0.15 0.15 {}
T {refresh phases} -40 2125 0 0 0.3 0.3 {}
T {Each refresh set is also held on while PD is high. The logic PMOS are HVT, for leakage in power-down.} -40 2165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 2250 0 0 {name=ML1 L=0.15 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 2280 0 0 {name=l165 lab=PDB}
C {lab_pin.sym} -20 2250 0 1 {name=l166 lab=PD}
C {lab_pin.sym} 20 2220 0 0 {name=l167 lab=VDDA}
C {lab_pin.sym} 20 2250 0 0 {name=l168 lab=VDDA}
T {local PD inverter} -40 2330 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2250 0 0 {name=ML2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2220 0 0 {name=l169 lab=PDB}
C {lab_pin.sym} 380 2250 0 1 {name=l170 lab=PD}
C {lab_pin.sym} 420 2280 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 420 2250 0 0 {name=l172 lab=VSS}
T {minimum, logic only} 360 2330 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 2570 0 0 {name=MLA1 L=0.15 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 2600 0 0 {name=l173 lab=NA}
C {lab_pin.sym} -20 2570 0 1 {name=l174 lab=P1}
C {lab_pin.sym} 20 2540 0 0 {name=l175 lab=VDDA}
C {lab_pin.sym} 20 2570 0 0 {name=l176 lab=VDDA}
T {NOR of P1 and PD} -40 2650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 2570 0 0 {name=MLA2 L=0.15 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 2600 0 0 {name=l177 lab=RAB}
C {lab_pin.sym} 380 2570 0 1 {name=l178 lab=PD}
C {lab_pin.sym} 420 2540 0 0 {name=l179 lab=NA}
C {lab_pin.sym} 420 2570 0 0 {name=l180 lab=VDDA}
T {NOR stack} 360 2650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2570 0 0 {name=MLA3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2540 0 0 {name=l181 lab=RAB}
C {lab_pin.sym} 780 2570 0 1 {name=l182 lab=P1}
C {lab_pin.sym} 820 2600 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 820 2570 0 0 {name=l184 lab=VSS}
T {NOR pull-down} 760 2650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2570 0 0 {name=MLA4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2540 0 0 {name=l185 lab=RAB}
C {lab_pin.sym} 1180 2570 0 1 {name=l186 lab=PD}
C {lab_pin.sym} 1220 2600 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 1220 2570 0 0 {name=l188 lab=VSS}
T {NOR pull-down} 1160 2650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 2570 0 0 {name=MLA5 L=0.15 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1620 2600 0 0 {name=l189 lab=RA}
C {lab_pin.sym} 1580 2570 0 1 {name=l190 lab=RAB}
C {lab_pin.sym} 1620 2540 0 0 {name=l191 lab=VDDA}
C {lab_pin.sym} 1620 2570 0 0 {name=l192 lab=VDDA}
T {inverter} 1560 2650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2570 0 0 {name=MLA6 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2540 0 0 {name=l193 lab=RA}
C {lab_pin.sym} 1980 2570 0 1 {name=l194 lab=RAB}
C {lab_pin.sym} 2020 2600 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 2020 2570 0 0 {name=l196 lab=VSS}
T {inverter} 1960 2650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 2890 0 0 {name=MLB1 L=0.15 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 2920 0 0 {name=l197 lab=NB}
C {lab_pin.sym} -20 2890 0 1 {name=l198 lab=P2}
C {lab_pin.sym} 20 2860 0 0 {name=l199 lab=VDDA}
C {lab_pin.sym} 20 2890 0 0 {name=l200 lab=VDDA}
T {NOR of P2 and PD} -40 2970 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 2890 0 0 {name=MLB2 L=0.15 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 2920 0 0 {name=l201 lab=RBB}
C {lab_pin.sym} 380 2890 0 1 {name=l202 lab=PD}
C {lab_pin.sym} 420 2860 0 0 {name=l203 lab=NB}
C {lab_pin.sym} 420 2890 0 0 {name=l204 lab=VDDA}
T {NOR stack} 360 2970 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2890 0 0 {name=MLB3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2860 0 0 {name=l205 lab=RBB}
C {lab_pin.sym} 780 2890 0 1 {name=l206 lab=P2}
C {lab_pin.sym} 820 2920 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 820 2890 0 0 {name=l208 lab=VSS}
T {NOR pull-down} 760 2970 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2890 0 0 {name=MLB4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2860 0 0 {name=l209 lab=RBB}
C {lab_pin.sym} 1180 2890 0 1 {name=l210 lab=PD}
C {lab_pin.sym} 1220 2920 0 0 {name=l211 lab=VSS}
C {lab_pin.sym} 1220 2890 0 0 {name=l212 lab=VSS}
T {NOR pull-down} 1160 2970 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 2890 0 0 {name=MLB5 L=0.15 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1620 2920 0 0 {name=l213 lab=RB}
C {lab_pin.sym} 1580 2890 0 1 {name=l214 lab=RBB}
C {lab_pin.sym} 1620 2860 0 0 {name=l215 lab=VDDA}
C {lab_pin.sym} 1620 2890 0 0 {name=l216 lab=VDDA}
T {inverter} 1560 2970 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2890 0 0 {name=MLB6 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2860 0 0 {name=l217 lab=RB}
C {lab_pin.sym} 1980 2890 0 1 {name=l218 lab=RBB}
C {lab_pin.sym} 2020 2920 0 0 {name=l219 lab=VSS}
C {lab_pin.sym} 2020 2890 0 0 {name=l220 lab=VSS}
T {inverter} 1960 2970 0 0 0.15 0.15 {}
