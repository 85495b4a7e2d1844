v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Bottom-plate sampling gates} -640 -180 0 0 0.4 0.4 {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -600 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 60 0 0 {name=p3 lab=VINP}
C {ipin.sym} -600 90 0 0 {name=p4 lab=VINN}
C {ipin.sym} -600 120 0 0 {name=p5 lab=VCM}
C {ipin.sym} -600 150 0 0 {name=p6 lab=S}
C {ipin.sym} -600 180 0 0 {name=p7 lab=SB}
C {ipin.sym} -600 210 0 0 {name=p8 lab=CALS}
C {ipin.sym} -600 240 0 0 {name=p9 lab=CALSB}
C {iopin.sym} -600 270 0 0 {name=p10 lab=B1P}
C {iopin.sym} -600 300 0 0 {name=p11 lab=B2P}
C {iopin.sym} -600 330 0 0 {name=p12 lab=B1N}
C {iopin.sym} -600 360 0 0 {name=p13 lab=B2N}
T {input gates} -40 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=MN1 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=B1P}
C {lab_pin.sym} -20 100 0 1 {name=l2 lab=S}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=VINP}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=VSS}
T {twice the MDAC bottom-plate gate} -40 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 100 0 0 {name=MP1 L=0.35 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 130 0 0 {name=l5 lab=VINP}
C {lab_pin.sym} 380 100 0 1 {name=l6 lab=SB}
C {lab_pin.sym} 420 70 0 0 {name=l7 lab=B1P}
C {lab_pin.sym} 420 100 0 0 {name=l8 lab=VDDA}
T {twice the MDAC bottom-plate gate} 360 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 100 0 0 {name=MN2 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l9 lab=B2P}
C {lab_pin.sym} 780 100 0 1 {name=l10 lab=S}
C {lab_pin.sym} 820 130 0 0 {name=l11 lab=VINP}
C {lab_pin.sym} 820 100 0 0 {name=l12 lab=VSS}
T {twice the MDAC bottom-plate gate} 760 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 100 0 0 {name=MP2 L=0.35 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 130 0 0 {name=l13 lab=VINP}
C {lab_pin.sym} 1180 100 0 1 {name=l14 lab=SB}
C {lab_pin.sym} 1220 70 0 0 {name=l15 lab=B2P}
C {lab_pin.sym} 1220 100 0 0 {name=l16 lab=VDDA}
T {twice the MDAC bottom-plate gate} 1160 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 100 0 0 {name=MN3 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l17 lab=B1N}
C {lab_pin.sym} 1580 100 0 1 {name=l18 lab=S}
C {lab_pin.sym} 1620 130 0 0 {name=l19 lab=VINN}
C {lab_pin.sym} 1620 100 0 0 {name=l20 lab=VSS}
T {twice the MDAC bottom-plate gate} 1560 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 100 0 0 {name=MP3 L=0.35 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 130 0 0 {name=l21 lab=VINN}
C {lab_pin.sym} 1980 100 0 1 {name=l22 lab=SB}
C {lab_pin.sym} 2020 70 0 0 {name=l23 lab=B1N}
C {lab_pin.sym} 2020 100 0 0 {name=l24 lab=VDDA}
T {twice the MDAC bottom-plate gate} 1960 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 100 0 0 {name=MN4 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 70 0 0 {name=l25 lab=B2N}
C {lab_pin.sym} 2380 100 0 1 {name=l26 lab=S}
C {lab_pin.sym} 2420 130 0 0 {name=l27 lab=VINN}
C {lab_pin.sym} 2420 100 0 0 {name=l28 lab=VSS}
T {twice the MDAC bottom-plate gate} 2360 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 100 0 0 {name=MP4 L=0.35 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 130 0 0 {name=l29 lab=VINN}
C {lab_pin.sym} 2780 100 0 1 {name=l30 lab=SB}
C {lab_pin.sym} 2820 70 0 0 {name=l31 lab=B2N}
C {lab_pin.sym} 2820 100 0 0 {name=l32 lab=VDDA}
T {twice the MDAC bottom-plate gate} 2760 180 0 0 0.15 0.15 {}
T {common-mode short and bottom-plate reset} -40 360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 460 0 0 {name=MN5 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l33 lab=B1P}
C {lab_pin.sym} -20 460 0 1 {name=l34 lab=CALS}
C {lab_pin.sym} 20 490 0 0 {name=l35 lab=VCM}
C {lab_pin.sym} 20 460 0 0 {name=l36 lab=VSS}
T {as the MDAC bottom-plate gate} -40 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 460 0 0 {name=MP5 L=0.35 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 490 0 0 {name=l37 lab=VCM}
C {lab_pin.sym} 380 460 0 1 {name=l38 lab=CALSB}
C {lab_pin.sym} 420 430 0 0 {name=l39 lab=B1P}
C {lab_pin.sym} 420 460 0 0 {name=l40 lab=VDDA}
T {as the MDAC bottom-plate gate} 360 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 460 0 0 {name=MN6 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l41 lab=B2P}
C {lab_pin.sym} 780 460 0 1 {name=l42 lab=CALS}
C {lab_pin.sym} 820 490 0 0 {name=l43 lab=VCM}
C {lab_pin.sym} 820 460 0 0 {name=l44 lab=VSS}
T {as the MDAC bottom-plate gate} 760 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 460 0 0 {name=MP6 L=0.35 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 490 0 0 {name=l45 lab=VCM}
C {lab_pin.sym} 1180 460 0 1 {name=l46 lab=CALSB}
C {lab_pin.sym} 1220 430 0 0 {name=l47 lab=B2P}
C {lab_pin.sym} 1220 460 0 0 {name=l48 lab=VDDA}
T {as the MDAC bottom-plate gate} 1160 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 460 0 0 {name=MN7 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 430 0 0 {name=l49 lab=B1N}
C {lab_pin.sym} 1580 460 0 1 {name=l50 lab=CALS}
C {lab_pin.sym} 1620 490 0 0 {name=l51 lab=VCM}
C {lab_pin.sym} 1620 460 0 0 {name=l52 lab=VSS}
T {as the MDAC bottom-plate gate} 1560 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 460 0 0 {name=MP7 L=0.35 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 490 0 0 {name=l53 lab=VCM}
C {lab_pin.sym} 1980 460 0 1 {name=l54 lab=CALSB}
C {lab_pin.sym} 2020 430 0 0 {name=l55 lab=B1N}
C {lab_pin.sym} 2020 460 0 0 {name=l56 lab=VDDA}
T {as the MDAC bottom-plate gate} 1960 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 460 0 0 {name=MN8 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 430 0 0 {name=l57 lab=B2N}
C {lab_pin.sym} 2380 460 0 1 {name=l58 lab=CALS}
C {lab_pin.sym} 2420 490 0 0 {name=l59 lab=VCM}
C {lab_pin.sym} 2420 460 0 0 {name=l60 lab=VSS}
T {as the MDAC bottom-plate gate} 2360 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 460 0 0 {name=MP8 L=0.35 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 490 0 0 {name=l61 lab=VCM}
C {lab_pin.sym} 2780 460 0 1 {name=l62 lab=CALSB}
C {lab_pin.sym} 2820 430 0 0 {name=l63 lab=B2N}
C {lab_pin.sym} 2820 460 0 0 {name=l64 lab=VDDA}
T {as the MDAC bottom-plate gate} 2760 540 0 0 0.15 0.15 {}
T {estimated wire loads} -40 720 0 0 0.3 0.3 {}
C {capa.sym} 0 820 0 0 {name=CWB1P m=1 value=10f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 0 790 0 0 {name=l65 lab=B1P}
C {lab_pin.sym} 0 850 0 0 {name=l66 lab=VSS}
T {estimated wire load} -40 900 0 0 0.15 0.15 {}
C {capa.sym} 400 820 0 0 {name=CWB2P m=1 value=10f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 400 790 0 0 {name=l67 lab=B2P}
C {lab_pin.sym} 400 850 0 0 {name=l68 lab=VSS}
T {estimated wire load} 360 900 0 0 0.15 0.15 {}
C {capa.sym} 800 820 0 0 {name=CWB1N m=1 value=10f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 800 790 0 0 {name=l69 lab=B1N}
C {lab_pin.sym} 800 850 0 0 {name=l70 lab=VSS}
T {estimated wire load} 760 900 0 0 0.15 0.15 {}
C {capa.sym} 1200 820 0 0 {name=CWB2N m=1 value=10f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1200 790 0 0 {name=l71 lab=B2N}
C {lab_pin.sym} 1200 850 0 0 {name=l72 lab=VSS}
T {estimated wire load} 1160 900 0 0 0.15 0.15 {}
