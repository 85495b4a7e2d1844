v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias with cascoded outputs} -640 -180 0 0 0.4 0.4 {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -600 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 60 0 0 {name=p3 lab=PD}
C {opin.sym} -600 90 0 0 {name=p4 lab=IP1}
C {opin.sym} -600 120 0 0 {name=p5 lab=IP2}
C {opin.sym} -600 150 0 0 {name=p6 lab=IN1}
C {opin.sym} -600 180 0 0 {name=p7 lab=IN2}
T {constant-gm core} -40 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=MN1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=VBN}
C {lab_pin.sym} -20 100 0 1 {name=l2 lab=VBN}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=VSS}
T {near weak inversion} -40 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=MN2 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} 380 100 0 1 {name=l6 lab=VBN}
C {lab_pin.sym} 420 130 0 0 {name=l7 lab=NR}
C {lab_pin.sym} 420 100 0 0 {name=l8 lab=VSS}
T {4x MN1, so gm1 = 1/R1} 360 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 800 100 0 0 {name=R1 W=1.41 L=42.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 70 0 0 {name=l9 lab=NR}
C {lab_pin.sym} 800 130 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 780 100 0 1 {name=l11 lab=VSS}
T {10 uA outputs at ss_cold, where the OTA settling needs them; a drawn width} 760 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 100 0 0 {name=MP1 L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 130 0 0 {name=l12 lab=VDDB}
C {lab_pin.sym} 1180 100 0 1 {name=l13 lab=VBP}
C {lab_pin.sym} 1220 70 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 1220 100 0 0 {name=l15 lab=VDDA}
T {low Vt fits the core in 1.62 V} 1160 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 100 0 0 {name=MP2 L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 130 0 0 {name=l16 lab=VDDB}
C {lab_pin.sym} 1580 100 0 1 {name=l17 lab=VBP}
C {lab_pin.sym} 1620 70 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 1620 100 0 0 {name=l19 lab=VDDA}
T {same as MP1} 1560 180 0 0 0.15 0.15 {}
T {cascode gate voltages} -40 360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 460 0 0 {name=MP3 L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l20 lab=VDDB}
C {lab_pin.sym} -20 460 0 1 {name=l21 lab=VBP}
C {lab_pin.sym} 20 430 0 0 {name=l22 lab=VBNC}
C {lab_pin.sym} 20 460 0 0 {name=l23 lab=VDDA}
T {same as MP2} -40 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 460 0 0 {name=MN3 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l24 lab=VBNC}
C {lab_pin.sym} 380 460 0 1 {name=l25 lab=VBNC}
C {lab_pin.sym} 420 490 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 420 460 0 0 {name=l27 lab=VSS}
T {narrow: about 0.2 V across MN5, MN7} 360 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 460 0 0 {name=MN4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l28 lab=VBPC}
C {lab_pin.sym} 780 460 0 1 {name=l29 lab=VBN}
C {lab_pin.sym} 820 490 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 820 460 0 0 {name=l31 lab=VSS}
T {same as MN1} 760 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 460 0 0 {name=MP4 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 490 0 0 {name=l32 lab=VDDB}
C {lab_pin.sym} 1180 460 0 1 {name=l33 lab=VBPC}
C {lab_pin.sym} 1220 430 0 0 {name=l34 lab=VBPC}
C {lab_pin.sym} 1220 460 0 0 {name=l35 lab=VDDA}
T {narrow: about 0.2 V across MP5, MP7} 1160 540 0 0 0.15 0.15 {}
T {PMOS outputs} -40 720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 820 0 0 {name=MP5 L=1 W=96 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l36 lab=VDDB}
C {lab_pin.sym} -20 820 0 1 {name=l37 lab=VBP}
C {lab_pin.sym} 20 790 0 0 {name=l38 lab=NP1}
C {lab_pin.sym} 20 820 0 0 {name=l39 lab=VDDA}
T {4x MP2, 20 uA charges the OTA sink gates twice as fast} -40 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 820 0 0 {name=MP6 L=1 W=64 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 850 0 0 {name=l40 lab=NP1}
C {lab_pin.sym} 380 820 0 1 {name=l41 lab=VBPC}
C {lab_pin.sym} 420 790 0 0 {name=l42 lab=IP1}
C {lab_pin.sym} 420 820 0 0 {name=l43 lab=VDDA}
T {standard Vt for output resistance} 360 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 820 0 0 {name=MP7 L=1 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 850 0 0 {name=l44 lab=VDDB}
C {lab_pin.sym} 780 820 0 1 {name=l45 lab=VBP}
C {lab_pin.sym} 820 790 0 0 {name=l46 lab=NP2}
C {lab_pin.sym} 820 820 0 0 {name=l47 lab=VDDA}
T {2x MP2, wide for 0.1 V Vdsat} 760 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 820 0 0 {name=MP8 L=1 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 850 0 0 {name=l48 lab=NP2}
C {lab_pin.sym} 1180 820 0 1 {name=l49 lab=VBPC}
C {lab_pin.sym} 1220 790 0 0 {name=l50 lab=IP2}
C {lab_pin.sym} 1220 820 0 0 {name=l51 lab=VDDA}
T {standard Vt for output resistance} 1160 900 0 0 0.15 0.15 {}
T {NMOS outputs} -40 1080 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1180 0 0 {name=MN5 L=1 W=6.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1150 0 0 {name=l52 lab=NN1}
C {lab_pin.sym} -20 1180 0 1 {name=l53 lab=VBN}
C {lab_pin.sym} 20 1210 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 20 1180 0 0 {name=l55 lab=VSS}
T {10 uA at ss_cold} -40 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1180 0 0 {name=MN6 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1150 0 0 {name=l56 lab=IN1}
C {lab_pin.sym} 380 1180 0 1 {name=l57 lab=VBNC}
C {lab_pin.sym} 420 1210 0 0 {name=l58 lab=NN1}
C {lab_pin.sym} 420 1180 0 0 {name=l59 lab=VSS}
T {wide cascode for headroom} 360 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1180 0 0 {name=MN7 L=1 W=6.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1150 0 0 {name=l60 lab=NN2}
C {lab_pin.sym} 780 1180 0 1 {name=l61 lab=VBN}
C {lab_pin.sym} 820 1210 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 820 1180 0 0 {name=l63 lab=VSS}
T {10 uA at ss_cold} 760 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1180 0 0 {name=MN8 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1150 0 0 {name=l64 lab=IN2}
C {lab_pin.sym} 1180 1180 0 1 {name=l65 lab=VBNC}
C {lab_pin.sym} 1220 1210 0 0 {name=l66 lab=NN2}
C {lab_pin.sym} 1220 1180 0 0 {name=l67 lab=VSS}
T {wide cascode for headroom} 1160 1260 0 0 0.15 0.15 {}
T {start-up} -40 1440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1540 0 0 {name=MP9 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l68 lab=VDDA}
C {lab_pin.sym} -20 1540 0 1 {name=l69 lab=PD}
C {lab_pin.sym} 20 1510 0 0 {name=l70 lab=SU}
C {lab_pin.sym} 20 1540 0 0 {name=l71 lab=VDDA}
T {weak pull-up, off in PD} -40 1620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1540 0 0 {name=MN9 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1510 0 0 {name=l72 lab=SU}
C {lab_pin.sym} 380 1540 0 1 {name=l73 lab=VBN}
C {lab_pin.sym} 420 1570 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 420 1540 0 0 {name=l75 lab=VSS}
T {senses the VBN level} 360 1620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1540 0 0 {name=MN10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1510 0 0 {name=l76 lab=SU}
C {lab_pin.sym} 780 1540 0 1 {name=l77 lab=PD}
C {lab_pin.sym} 820 1570 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 820 1540 0 0 {name=l79 lab=VSS}
T {holds SU low in PD} 760 1620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1540 0 0 {name=MN11 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1510 0 0 {name=l80 lab=VBP}
C {lab_pin.sym} 1180 1540 0 1 {name=l81 lab=SU}
C {lab_pin.sym} 1220 1570 0 0 {name=l82 lab=VBN}
C {lab_pin.sym} 1220 1540 0 0 {name=l83 lab=VSS}
T {injector, VBP into VBN} 1160 1620 0 0 0.15 0.15 {}
T {power-down} -40 1800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1900 0 0 {name=MP13 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1930 0 0 {name=l84 lab=VDDA}
C {lab_pin.sym} -20 1900 0 1 {name=l85 lab=PD}
C {lab_pin.sym} 20 1870 0 0 {name=l86 lab=VDDB}
C {lab_pin.sym} 20 1900 0 0 {name=l87 lab=VDDA}
T {header, cuts low-Vt leakage in PD} -40 1980 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1900 0 0 {name=MP10 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1930 0 0 {name=l88 lab=VDDA}
C {lab_pin.sym} 380 1900 0 1 {name=l89 lab=PD}
C {lab_pin.sym} 420 1870 0 0 {name=l90 lab=PDB}
C {lab_pin.sym} 420 1900 0 0 {name=l91 lab=VDDA}
T {long L for low leakage} 360 1980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1900 0 0 {name=MN12 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1870 0 0 {name=l92 lab=PDB}
C {lab_pin.sym} 780 1900 0 1 {name=l93 lab=PD}
C {lab_pin.sym} 820 1930 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 820 1900 0 0 {name=l95 lab=VSS}
T {long L for low leakage} 760 1980 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1900 0 0 {name=MP11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1930 0 0 {name=l96 lab=VDDB}
C {lab_pin.sym} 1180 1900 0 1 {name=l97 lab=PDB}
C {lab_pin.sym} 1220 1870 0 0 {name=l98 lab=VBP}
C {lab_pin.sym} 1220 1900 0 0 {name=l99 lab=VDDA}
T {clamp to the switched rail} 1160 1980 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1900 0 0 {name=MP12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1930 0 0 {name=l100 lab=VDDB}
C {lab_pin.sym} 1580 1900 0 1 {name=l101 lab=PDB}
C {lab_pin.sym} 1620 1870 0 0 {name=l102 lab=VBPC}
C {lab_pin.sym} 1620 1900 0 0 {name=l103 lab=VDDA}
T {clamp to the switched rail} 1560 1980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1900 0 0 {name=MN13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1870 0 0 {name=l104 lab=VBN}
C {lab_pin.sym} 1980 1900 0 1 {name=l105 lab=PD}
C {lab_pin.sym} 2020 1930 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 2020 1900 0 0 {name=l107 lab=VSS}
T {clamp} 1960 1980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2220 0 0 {name=MN14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2190 0 0 {name=l108 lab=VBNC}
C {lab_pin.sym} -20 2220 0 1 {name=l109 lab=PD}
C {lab_pin.sym} 20 2250 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 20 2220 0 0 {name=l111 lab=VSS}
T {clamp} -40 2300 0 0 0.15 0.15 {}
T {estimated wire loads} -40 2480 0 0 0.3 0.3 {}
C {capa.sym} 0 2580 0 0 {name=CWVBP m=1 value=10f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 0 2550 0 0 {name=l112 lab=VBP}
C {lab_pin.sym} 0 2610 0 0 {name=l113 lab=VSS}
T {estimated wire load} -40 2660 0 0 0.15 0.15 {}
C {capa.sym} 400 2580 0 0 {name=CWVBN m=1 value=10f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 400 2550 0 0 {name=l114 lab=VBN}
C {lab_pin.sym} 400 2610 0 0 {name=l115 lab=VSS}
T {estimated wire load} 360 2660 0 0 0.15 0.15 {}
C {capa.sym} 800 2580 0 0 {name=CWVBPC m=1 value=10f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 800 2550 0 0 {name=l116 lab=VBPC}
C {lab_pin.sym} 800 2610 0 0 {name=l117 lab=VSS}
T {estimated wire load} 760 2660 0 0 0.15 0.15 {}
C {capa.sym} 1200 2580 0 0 {name=CWVBNC m=1 value=10f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1200 2550 0 0 {name=l118 lab=VBNC}
C {lab_pin.sym} 1200 2610 0 0 {name=l119 lab=VSS}
T {estimated wire load} 1160 2660 0 0 0.15 0.15 {}
C {capa.sym} 1600 2580 0 0 {name=CWVDDB m=1 value=10f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1600 2550 0 0 {name=l120 lab=VDDB}
C {lab_pin.sym} 1600 2610 0 0 {name=l121 lab=VSS}
T {estimated wire load} 1560 2660 0 0 0.15 0.15 {}
