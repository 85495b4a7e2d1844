v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with a reference pair and an SR latch} -640 -180 0 0 0.4 0.4 {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -600 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 60 0 0 {name=p3 lab=INP}
C {ipin.sym} -600 90 0 0 {name=p4 lab=INN}
C {ipin.sym} -600 120 0 0 {name=p5 lab=REFP}
C {ipin.sym} -600 150 0 0 {name=p6 lab=REFN}
C {ipin.sym} -600 180 0 0 {name=p7 lab=LATCH}
C {opin.sym} -600 210 0 0 {name=p8 lab=Q}
C {opin.sym} -600 240 0 0 {name=p9 lab=QB}
T {input and reference pairs} -40 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=MN1 L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=XA}
C {lab_pin.sym} -20 100 0 1 {name=l2 lab=INP}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=SINP}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=VSS}
T {offset against kickback} -40 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=MN2 L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l5 lab=XA}
C {lab_pin.sym} 380 100 0 1 {name=l6 lab=REFN}
C {lab_pin.sym} 420 130 0 0 {name=l7 lab=SREFN}
C {lab_pin.sym} 420 100 0 0 {name=l8 lab=VSS}
T {same as MN1} 360 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 100 0 0 {name=MN3 L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l9 lab=XB}
C {lab_pin.sym} 780 100 0 1 {name=l10 lab=INN}
C {lab_pin.sym} 820 130 0 0 {name=l11 lab=SINN}
C {lab_pin.sym} 820 100 0 0 {name=l12 lab=VSS}
T {same as MN1} 760 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 100 0 0 {name=MN4 L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l13 lab=XB}
C {lab_pin.sym} 1180 100 0 1 {name=l14 lab=REFP}
C {lab_pin.sym} 1220 130 0 0 {name=l15 lab=SREFP}
C {lab_pin.sym} 1220 100 0 0 {name=l16 lab=VSS}
T {same as MN1} 1160 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MN5 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l113 lab=SINP}
C {lab_pin.sym} 1580 100 0 1 {name=l114 lab=LATCH}
C {lab_pin.sym} 1620 130 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1620 100 0 0 {name=l116 lab=VSS}
T {source degeneration, about 3 kOhm: the threshold stops following the inputs' common mode} 1560 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=MN14 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 70 0 0 {name=l117 lab=SREFN}
C {lab_pin.sym} 1980 100 0 1 {name=l118 lab=LATCH}
C {lab_pin.sym} 2020 130 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 2020 100 0 0 {name=l120 lab=VSS}
T {same as MN5, under MN2} 1960 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=MN15 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 70 0 0 {name=l121 lab=SINN}
C {lab_pin.sym} 2380 100 0 1 {name=l122 lab=LATCH}
C {lab_pin.sym} 2420 130 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 2420 100 0 0 {name=l124 lab=VSS}
T {same as MN5, under MN3} 2360 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 100 0 0 {name=MN16 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 70 0 0 {name=l125 lab=SREFP}
C {lab_pin.sym} 2780 100 0 1 {name=l126 lab=LATCH}
C {lab_pin.sym} 2820 130 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 2820 100 0 0 {name=l128 lab=VSS}
T {same as MN5, under MN4} 2760 180 0 0 0.15 0.15 {}
T {regenerative latch} -40 360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 460 0 0 {name=MN6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l21 lab=OA}
C {lab_pin.sym} -20 460 0 1 {name=l22 lab=OB}
C {lab_pin.sym} 20 490 0 0 {name=l23 lab=XA}
C {lab_pin.sym} 20 460 0 0 {name=l24 lab=VSS}
T {latch NMOS} -40 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 460 0 0 {name=MN7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l25 lab=OB}
C {lab_pin.sym} 380 460 0 1 {name=l26 lab=OA}
C {lab_pin.sym} 420 490 0 0 {name=l27 lab=XB}
C {lab_pin.sym} 420 460 0 0 {name=l28 lab=VSS}
T {latch NMOS} 360 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 460 0 0 {name=MP1 L=0.25 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 490 0 0 {name=l29 lab=VDDA}
C {lab_pin.sym} 780 460 0 1 {name=l30 lab=OB}
C {lab_pin.sym} 820 430 0 0 {name=l31 lab=OA}
C {lab_pin.sym} 820 460 0 0 {name=l32 lab=VDDA}
T {latch PMOS} 760 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 460 0 0 {name=MP2 L=0.25 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 490 0 0 {name=l33 lab=VDDA}
C {lab_pin.sym} 1180 460 0 1 {name=l34 lab=OA}
C {lab_pin.sym} 1220 430 0 0 {name=l35 lab=OB}
C {lab_pin.sym} 1220 460 0 0 {name=l36 lab=VDDA}
T {latch PMOS} 1160 540 0 0 0.15 0.15 {}
T {reset} -40 720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 820 0 0 {name=MP3 L=0.25 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l37 lab=VDDA}
C {lab_pin.sym} -20 820 0 1 {name=l38 lab=LATCH}
C {lab_pin.sym} 20 790 0 0 {name=l39 lab=OA}
C {lab_pin.sym} 20 820 0 0 {name=l40 lab=VDDA}
T {reset} -40 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 820 0 0 {name=MP4 L=0.25 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 850 0 0 {name=l41 lab=VDDA}
C {lab_pin.sym} 380 820 0 1 {name=l42 lab=LATCH}
C {lab_pin.sym} 420 790 0 0 {name=l43 lab=OB}
C {lab_pin.sym} 420 820 0 0 {name=l44 lab=VDDA}
T {reset} 360 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 820 0 0 {name=MP5 L=0.25 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 850 0 0 {name=l45 lab=VDDA}
C {lab_pin.sym} 780 820 0 1 {name=l46 lab=LATCH}
C {lab_pin.sym} 820 790 0 0 {name=l47 lab=XA}
C {lab_pin.sym} 820 820 0 0 {name=l48 lab=VDDA}
T {reset} 760 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 820 0 0 {name=MP6 L=0.25 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 850 0 0 {name=l49 lab=VDDA}
C {lab_pin.sym} 1180 820 0 1 {name=l50 lab=LATCH}
C {lab_pin.sym} 1220 790 0 0 {name=l51 lab=XB}
C {lab_pin.sym} 1220 820 0 0 {name=l52 lab=VDDA}
T {reset} 1160 900 0 0 0.15 0.15 {}
T {output inverters} -40 1080 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1180 0 0 {name=MP7 L=0.25 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1210 0 0 {name=l53 lab=VDDA}
C {lab_pin.sym} -20 1180 0 1 {name=l54 lab=OA}
C {lab_pin.sym} 20 1150 0 0 {name=l55 lab=DA}
C {lab_pin.sym} 20 1180 0 0 {name=l56 lab=VDDA}
T {keeps the latch state off OA} -40 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1180 0 0 {name=MN8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1150 0 0 {name=l57 lab=DA}
C {lab_pin.sym} 380 1180 0 1 {name=l58 lab=OA}
C {lab_pin.sym} 420 1210 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 420 1180 0 0 {name=l60 lab=VSS}
T {keeps the latch state off OA} 360 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1180 0 0 {name=MP8 L=0.25 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1210 0 0 {name=l61 lab=VDDA}
C {lab_pin.sym} 780 1180 0 1 {name=l62 lab=OB}
C {lab_pin.sym} 820 1150 0 0 {name=l63 lab=DB}
C {lab_pin.sym} 820 1180 0 0 {name=l64 lab=VDDA}
T {keeps the latch state off OB} 760 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1180 0 0 {name=MN9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1150 0 0 {name=l65 lab=DB}
C {lab_pin.sym} 1180 1180 0 1 {name=l66 lab=OB}
C {lab_pin.sym} 1220 1210 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1220 1180 0 0 {name=l68 lab=VSS}
T {keeps the latch state off OB} 1160 1260 0 0 0.15 0.15 {}
T {SR latch, set by DA high} -40 1440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1540 0 0 {name=MP9 L=0.25 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l69 lab=VDDA}
C {lab_pin.sym} -20 1540 0 1 {name=l70 lab=DB}
C {lab_pin.sym} 20 1510 0 0 {name=l71 lab=NQ}
C {lab_pin.sym} 20 1540 0 0 {name=l72 lab=VDDA}
T {NOR} -40 1620 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1540 0 0 {name=MP10 L=0.25 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l73 lab=NQ}
C {lab_pin.sym} 380 1540 0 1 {name=l74 lab=QB}
C {lab_pin.sym} 420 1510 0 0 {name=l75 lab=Q}
C {lab_pin.sym} 420 1540 0 0 {name=l76 lab=VDDA}
T {NOR} 360 1620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1540 0 0 {name=MN10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1510 0 0 {name=l77 lab=Q}
C {lab_pin.sym} 780 1540 0 1 {name=l78 lab=DB}
C {lab_pin.sym} 820 1570 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 820 1540 0 0 {name=l80 lab=VSS}
T {NOR} 760 1620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1540 0 0 {name=MN11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1510 0 0 {name=l81 lab=Q}
C {lab_pin.sym} 1180 1540 0 1 {name=l82 lab=QB}
C {lab_pin.sym} 1220 1570 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1220 1540 0 0 {name=l84 lab=VSS}
T {NOR} 1160 1620 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1540 0 0 {name=MP11 L=0.25 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 0 {name=l85 lab=VDDA}
C {lab_pin.sym} 1580 1540 0 1 {name=l86 lab=DA}
C {lab_pin.sym} 1620 1510 0 0 {name=l87 lab=NQB}
C {lab_pin.sym} 1620 1540 0 0 {name=l88 lab=VDDA}
T {NOR} 1560 1620 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1540 0 0 {name=MP12 L=0.25 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 0 {name=l89 lab=NQB}
C {lab_pin.sym} 1980 1540 0 1 {name=l90 lab=Q}
C {lab_pin.sym} 2020 1510 0 0 {name=l91 lab=QB}
C {lab_pin.sym} 2020 1540 0 0 {name=l92 lab=VDDA}
T {NOR} 1960 1620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1860 0 0 {name=MN12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1830 0 0 {name=l93 lab=QB}
C {lab_pin.sym} -20 1860 0 1 {name=l94 lab=DA}
C {lab_pin.sym} 20 1890 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 20 1860 0 0 {name=l96 lab=VSS}
T {NOR} -40 1940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1860 0 0 {name=MN13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1830 0 0 {name=l97 lab=QB}
C {lab_pin.sym} 380 1860 0 1 {name=l98 lab=Q}
C {lab_pin.sym} 420 1890 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 420 1860 0 0 {name=l100 lab=VSS}
T {NOR} 360 1940 0 0 0.15 0.15 {}
T {estimated wire loads} -40 2120 0 0 0.3 0.3 {}
C {capa.sym} 0 2220 0 0 {name=CWXA m=1 value=1f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 0 2190 0 0 {name=l101 lab=XA}
C {lab_pin.sym} 0 2250 0 0 {name=l102 lab=VSS}
T {estimated wire load} -40 2300 0 0 0.15 0.15 {}
C {capa.sym} 400 2220 0 0 {name=CWXB m=1 value=1f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 400 2190 0 0 {name=l103 lab=XB}
C {lab_pin.sym} 400 2250 0 0 {name=l104 lab=VSS}
T {estimated wire load} 360 2300 0 0 0.15 0.15 {}
C {capa.sym} 800 2220 0 0 {name=CWOA m=1 value=1f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 800 2190 0 0 {name=l105 lab=OA}
C {lab_pin.sym} 800 2250 0 0 {name=l106 lab=VSS}
T {estimated wire load} 760 2300 0 0 0.15 0.15 {}
C {capa.sym} 1200 2220 0 0 {name=CWOB m=1 value=1f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1200 2190 0 0 {name=l107 lab=OB}
C {lab_pin.sym} 1200 2250 0 0 {name=l108 lab=VSS}
T {estimated wire load} 1160 2300 0 0 0.15 0.15 {}
C {capa.sym} 1600 2220 0 0 {name=CWQ m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1600 2190 0 0 {name=l109 lab=Q}
C {lab_pin.sym} 1600 2250 0 0 {name=l110 lab=VSS}
T {estimated wire load} 1560 2300 0 0 0.15 0.15 {}
C {capa.sym} 2000 2220 0 0 {name=CWQB m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2000 2190 0 0 {name=l111 lab=QB}
C {lab_pin.sym} 2000 2250 0 0 {name=l112 lab=VSS}
T {estimated wire load} 1960 2300 0 0 0.15 0.15 {}
