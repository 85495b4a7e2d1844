v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Threshold taps at VCM plus and minus 100 mV} -640 -180 0 0 0.4 0.4 {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -600 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 60 0 0 {name=p3 lab=VREFP}
C {ipin.sym} -600 90 0 0 {name=p4 lab=VREFN}
C {opin.sym} -600 120 0 0 {name=p5 lab=TP}
C {opin.sym} -600 150 0 0 {name=p6 lab=TN}
C {ipin.sym} -600 180 0 0 {name=p7 lab=PD}
T {3 + 2 + 3 equal units between the references} -40 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 100 0 0 {name=R1 W=1.41 L=25.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 70 0 0 {name=l1 lab=VREFP}
C {lab_pin.sym} 0 130 0 0 {name=l2 lab=A1}
C {lab_pin.sym} -20 100 0 1 {name=l3 lab=VSS}
T {unit, 6.2 kOhm at a drawn width} -40 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 400 100 0 0 {name=R2 W=1.41 L=25.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 70 0 0 {name=l4 lab=A1}
C {lab_pin.sym} 400 130 0 0 {name=l5 lab=A2}
C {lab_pin.sym} 380 100 0 1 {name=l6 lab=VSS}
T {unit, 6.2 kOhm at a drawn width} 360 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 800 100 0 0 {name=R3 W=1.41 L=25.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 70 0 0 {name=l7 lab=A2}
C {lab_pin.sym} 800 130 0 0 {name=l8 lab=TP}
C {lab_pin.sym} 780 100 0 1 {name=l9 lab=VSS}
T {unit, 6.2 kOhm at a drawn width} 760 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1200 100 0 0 {name=R4 W=1.41 L=25.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 70 0 0 {name=l10 lab=TP}
C {lab_pin.sym} 1200 130 0 0 {name=l11 lab=B1}
C {lab_pin.sym} 1180 100 0 1 {name=l12 lab=VSS}
T {unit, 6.2 kOhm at a drawn width} 1160 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1600 100 0 0 {name=R5 W=1.41 L=25.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 70 0 0 {name=l13 lab=B1}
C {lab_pin.sym} 1600 130 0 0 {name=l14 lab=TN}
C {lab_pin.sym} 1580 100 0 1 {name=l15 lab=VSS}
T {unit, 6.2 kOhm at a drawn width} 1560 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2000 100 0 0 {name=R6 W=1.41 L=25.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 70 0 0 {name=l16 lab=TN}
C {lab_pin.sym} 2000 130 0 0 {name=l17 lab=C1}
C {lab_pin.sym} 1980 100 0 1 {name=l18 lab=VSS}
T {unit, 6.2 kOhm at a drawn width} 1960 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2400 100 0 0 {name=R7 W=1.41 L=25.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 70 0 0 {name=l19 lab=C1}
C {lab_pin.sym} 2400 130 0 0 {name=l20 lab=C2}
C {lab_pin.sym} 2380 100 0 1 {name=l21 lab=VSS}
T {unit, 6.2 kOhm at a drawn width} 2360 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2800 100 0 0 {name=R8 W=1.41 L=25.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 70 0 0 {name=l22 lab=C2}
C {lab_pin.sym} 2800 130 0 0 {name=l23 lab=BOTTOM}
C {lab_pin.sym} 2780 100 0 1 {name=l24 lab=VSS}
T {unit, 6.2 kOhm at a drawn width} 2760 180 0 0 0.15 0.15 {}
T {power-down switch} -40 360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 460 0 0 {name=MN1 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l25 lab=BOTTOM}
C {lab_pin.sym} -20 460 0 1 {name=l26 lab=PDB}
C {lab_pin.sym} 20 490 0 0 {name=l27 lab=VREFN}
C {lab_pin.sym} 20 460 0 0 {name=l28 lab=VSS}
T {about 0.2% of the ladder} -40 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 460 0 0 {name=MP2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 490 0 0 {name=l29 lab=VDDA}
C {lab_pin.sym} 380 460 0 1 {name=l30 lab=PD}
C {lab_pin.sym} 420 430 0 0 {name=l31 lab=PDB}
C {lab_pin.sym} 420 460 0 0 {name=l32 lab=VDDA}
T {long L for low leakage} 360 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 460 0 0 {name=MN2 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l33 lab=PDB}
C {lab_pin.sym} 780 460 0 1 {name=l34 lab=PD}
C {lab_pin.sym} 820 490 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 820 460 0 0 {name=l36 lab=VSS}
T {long L for low leakage} 760 540 0 0 0.15 0.15 {}
T {tap decoupling} -40 720 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 820 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 790 0 0 {name=l37 lab=TP}
C {lab_pin.sym} 0 850 0 0 {name=l38 lab=VSS}
T {1 pF, 12 ns with the ladder} -40 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 820 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 790 0 0 {name=l39 lab=TN}
C {lab_pin.sym} 400 850 0 0 {name=l40 lab=VSS}
T {1 pF, 12 ns with the ladder} 360 900 0 0 0.15 0.15 {}
T {estimated wire loads} -40 1080 0 0 0.3 0.3 {}
C {capa.sym} 0 1180 0 0 {name=CWTP m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 0 1150 0 0 {name=l41 lab=TP}
C {lab_pin.sym} 0 1210 0 0 {name=l42 lab=VSS}
T {estimated wire load} -40 1260 0 0 0.15 0.15 {}
C {capa.sym} 400 1180 0 0 {name=CWTN m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 400 1150 0 0 {name=l43 lab=TN}
C {lab_pin.sym} 400 1210 0 0 {name=l44 lab=VSS}
T {estimated wire load} 360 1260 0 0 0.15 0.15 {}
