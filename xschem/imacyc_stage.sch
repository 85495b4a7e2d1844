v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {imacyc stage network: C1, C2, C3, switches and early-edge gating, C2/C1 = 19/20} -640 -180 0 0 0.4 0.4 {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -600 30 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 60 0 0 {name=p3 lab=B1P}
C {iopin.sym} -600 90 0 0 {name=p4 lab=B2P}
C {iopin.sym} -600 120 0 0 {name=p5 lab=B1N}
C {iopin.sym} -600 150 0 0 {name=p6 lab=B2N}
C {iopin.sym} -600 180 0 0 {name=p7 lab=XP}
C {iopin.sym} -600 210 0 0 {name=p8 lab=XN}
C {iopin.sym} -600 240 0 0 {name=p9 lab=OUTP}
C {iopin.sym} -600 270 0 0 {name=p10 lab=OUTN}
C {ipin.sym} -600 300 0 0 {name=p11 lab=VREFP}
C {ipin.sym} -600 330 0 0 {name=p12 lab=VREFN}
C {ipin.sym} -600 360 0 0 {name=p13 lab=VCM}
C {ipin.sym} -600 390 0 0 {name=p14 lab=VCMI}
C {ipin.sym} -600 420 0 0 {name=p15 lab=RST}
C {ipin.sym} -600 450 0 0 {name=p16 lab=RSTB}
C {ipin.sym} -600 480 0 0 {name=p17 lab=T12V}
C {ipin.sym} -600 510 0 0 {name=p18 lab=T12X}
C {ipin.sym} -600 540 0 0 {name=p19 lab=T3V}
C {ipin.sym} -600 570 0 0 {name=p20 lab=T3X}
C {ipin.sym} -600 600 0 0 {name=p21 lab=B1O}
C {ipin.sym} -600 630 0 0 {name=p22 lab=B1OB}
C {ipin.sym} -600 660 0 0 {name=p23 lab=B2O}
C {ipin.sym} -600 690 0 0 {name=p24 lab=B2OB}
C {ipin.sym} -600 720 0 0 {name=p25 lab=DUP}
C {ipin.sym} -600 750 0 0 {name=p26 lab=DUPB}
C {ipin.sym} -600 780 0 0 {name=p27 lab=DMID}
C {ipin.sym} -600 810 0 0 {name=p28 lab=DMIDB}
C {ipin.sym} -600 840 0 0 {name=p29 lab=DDN}
C {ipin.sym} -600 870 0 0 {name=p30 lab=DDNB}
C {ipin.sym} -600 900 0 0 {name=p31 lab=P1}
T {P side} -40 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=C1P model=cap_mim_m3_1 W=2.35 L=2.35 MF=20 spiceprefix=X}
C {lab_pin.sym} 0 70 0 0 {name=l1 lab=T12P}
C {lab_pin.sym} 0 130 0 0 {name=l2 lab=B1P}
T {20 units, feedback in amplify} -40 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 100 0 0 {name=C2P model=cap_mim_m3_1 W=2.35 L=2.35 MF=19 spiceprefix=X}
C {lab_pin.sym} 400 70 0 0 {name=l3 lab=T12P}
C {lab_pin.sym} 400 130 0 0 {name=l4 lab=B2P}
T {19 units, radix 1.95} 360 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 100 0 0 {name=C3P model=cap_mim_m3_1 W=2.35 L=2.35 MF=20 spiceprefix=X}
C {lab_pin.sym} 800 70 0 0 {name=l5 lab=T3P}
C {lab_pin.sym} 800 130 0 0 {name=l6 lab=OUTP}
T {20 units, carries the residue through the hold} 760 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MT12VP L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l7 lab=T12P}
C {lab_pin.sym} 1180 100 0 1 {name=l8 lab=T12V}
C {lab_pin.sym} 1220 130 0 0 {name=l9 lab=VCMI}
C {lab_pin.sym} 1220 100 0 0 {name=l10 lab=VSS}
T {top plates to VCMI, opened early} 1160 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MT12XP L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l11 lab=XP}
C {lab_pin.sym} 1580 100 0 1 {name=l12 lab=T12XE}
C {lab_pin.sym} 1620 130 0 0 {name=l13 lab=T12P}
C {lab_pin.sym} 1620 100 0 0 {name=l14 lab=VSS}
T {in the feedback path, about 220 Ohm at ss_cold; 8 um halves the charge it leaves
in the held residue, and narrower takes the flip-around margin under 60 deg} 1560 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=MT3VP L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 70 0 0 {name=l15 lab=T3P}
C {lab_pin.sym} 1980 100 0 1 {name=l16 lab=T3V}
C {lab_pin.sym} 2020 130 0 0 {name=l17 lab=VCMI}
C {lab_pin.sym} 2020 100 0 0 {name=l18 lab=VSS}
T {C3 top to VCMI} 1960 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=MT3XP L=0.15 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 390 0 0 {name=l19 lab=XP}
C {lab_pin.sym} -20 420 0 1 {name=l20 lab=T3XE}
C {lab_pin.sym} 20 450 0 0 {name=l21 lab=T3P}
C {lab_pin.sym} 20 420 0 0 {name=l22 lab=VSS}
T {in the hold loop} -40 500 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 420 0 0 {name=MRXP L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 390 0 0 {name=l23 lab=XP}
C {lab_pin.sym} 380 420 0 1 {name=l24 lab=RST}
C {lab_pin.sym} 420 450 0 0 {name=l25 lab=VCMI}
C {lab_pin.sym} 420 420 0 0 {name=l26 lab=VSS}
T {summing node reset} 360 500 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 420 0 0 {name=MNB1OP L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 390 0 0 {name=l27 lab=B1P}
C {lab_pin.sym} 780 420 0 1 {name=l28 lab=B1O}
C {lab_pin.sym} 820 450 0 0 {name=l29 lab=OUTP}
C {lab_pin.sym} 820 420 0 0 {name=l30 lab=VSS}
T {bottom-plate TG, under 750 Ohm at ss_cold} 760 500 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 420 0 0 {name=MPB1OP L=0.35 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 450 0 0 {name=l31 lab=B1P}
C {lab_pin.sym} 1180 420 0 1 {name=l32 lab=B1OB}
C {lab_pin.sym} 1220 390 0 0 {name=l33 lab=OUTP}
C {lab_pin.sym} 1220 420 0 0 {name=l34 lab=VDDA}
T {PMOS half, twice the NMOS for the 1.2 V end} 1160 500 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 420 0 0 {name=MNB2OP L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 390 0 0 {name=l35 lab=B2P}
C {lab_pin.sym} 1580 420 0 1 {name=l36 lab=B2O}
C {lab_pin.sym} 1620 450 0 0 {name=l37 lab=OUTP}
C {lab_pin.sym} 1620 420 0 0 {name=l38 lab=VSS}
T {bottom-plate TG} 1560 500 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 420 0 0 {name=MPB2OP L=0.35 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 450 0 0 {name=l39 lab=B2P}
C {lab_pin.sym} 1980 420 0 1 {name=l40 lab=B2OB}
C {lab_pin.sym} 2020 390 0 0 {name=l41 lab=OUTP}
C {lab_pin.sym} 2020 420 0 0 {name=l42 lab=VDDA}
T {PMOS half, twice the NMOS for the 1.2 V end} 1960 500 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 740 0 0 {name=MNDUPP L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 710 0 0 {name=l43 lab=B2P}
C {lab_pin.sym} -20 740 0 1 {name=l44 lab=DUP}
C {lab_pin.sym} 20 770 0 0 {name=l45 lab=VREFP}
C {lab_pin.sym} 20 740 0 0 {name=l46 lab=VSS}
T {DAC switch, same TG} -40 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 740 0 0 {name=MPDUPP L=0.35 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l47 lab=B2P}
C {lab_pin.sym} 380 740 0 1 {name=l48 lab=DUPB}
C {lab_pin.sym} 420 710 0 0 {name=l49 lab=VREFP}
C {lab_pin.sym} 420 740 0 0 {name=l50 lab=VDDA}
T {PMOS at VREFP, 1.5 times the others: B2 then dips as little
as on the NMOS at VREFN when T12X opens, so its charge splits alike for either decision} 360 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 740 0 0 {name=MNDDNP L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 710 0 0 {name=l51 lab=B2P}
C {lab_pin.sym} 780 740 0 1 {name=l52 lab=DDN}
C {lab_pin.sym} 820 770 0 0 {name=l53 lab=VREFN}
C {lab_pin.sym} 820 740 0 0 {name=l54 lab=VSS}
T {DAC switch} 760 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 740 0 0 {name=MPDDNP L=0.35 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l55 lab=B2P}
C {lab_pin.sym} 1180 740 0 1 {name=l56 lab=DDNB}
C {lab_pin.sym} 1220 710 0 0 {name=l57 lab=VREFN}
C {lab_pin.sym} 1220 740 0 0 {name=l58 lab=VDDA}
T {PMOS half, twice the NMOS for the 1.2 V end} 1160 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 740 0 0 {name=MNDMIDP L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 710 0 0 {name=l59 lab=B2P}
C {lab_pin.sym} 1580 740 0 1 {name=l60 lab=DMID}
C {lab_pin.sym} 1620 770 0 0 {name=l61 lab=VCM}
C {lab_pin.sym} 1620 740 0 0 {name=l62 lab=VSS}
T {DAC switch} 1560 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 740 0 0 {name=MPDMIDP L=0.35 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l63 lab=B2P}
C {lab_pin.sym} 1980 740 0 1 {name=l64 lab=DMIDB}
C {lab_pin.sym} 2020 710 0 0 {name=l65 lab=VCM}
C {lab_pin.sym} 2020 740 0 0 {name=l66 lab=VDDA}
T {PMOS half, twice the NMOS for the 1.2 V end} 1960 820 0 0 0.15 0.15 {}
T {N side} -40 1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1100 0 0 {name=C1N model=cap_mim_m3_1 W=2.35 L=2.35 MF=20 spiceprefix=X}
C {lab_pin.sym} 0 1070 0 0 {name=l67 lab=T12N}
C {lab_pin.sym} 0 1130 0 0 {name=l68 lab=B1N}
T {20 units, feedback in amplify} -40 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1100 0 0 {name=C2N model=cap_mim_m3_1 W=2.35 L=2.35 MF=19 spiceprefix=X}
C {lab_pin.sym} 400 1070 0 0 {name=l69 lab=T12N}
C {lab_pin.sym} 400 1130 0 0 {name=l70 lab=B2N}
T {19 units, radix 1.95} 360 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1100 0 0 {name=C3N model=cap_mim_m3_1 W=2.35 L=2.35 MF=20 spiceprefix=X}
C {lab_pin.sym} 800 1070 0 0 {name=l71 lab=T3N}
C {lab_pin.sym} 800 1130 0 0 {name=l72 lab=OUTN}
T {20 units, carries the residue through the hold} 760 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=MT12VN L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 0 {name=l73 lab=T12N}
C {lab_pin.sym} 1180 1100 0 1 {name=l74 lab=T12V}
C {lab_pin.sym} 1220 1130 0 0 {name=l75 lab=VCMI}
C {lab_pin.sym} 1220 1100 0 0 {name=l76 lab=VSS}
T {top plates to VCMI, opened early} 1160 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1100 0 0 {name=MT12XN L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 0 {name=l77 lab=XN}
C {lab_pin.sym} 1580 1100 0 1 {name=l78 lab=T12XE}
C {lab_pin.sym} 1620 1130 0 0 {name=l79 lab=T12N}
C {lab_pin.sym} 1620 1100 0 0 {name=l80 lab=VSS}
T {in the feedback path, about 220 Ohm at ss_cold; 8 um halves the charge it leaves
in the held residue, and narrower takes the flip-around margin under 60 deg} 1560 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1100 0 0 {name=MT3VN L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1070 0 0 {name=l81 lab=T3N}
C {lab_pin.sym} 1980 1100 0 1 {name=l82 lab=T3V}
C {lab_pin.sym} 2020 1130 0 0 {name=l83 lab=VCMI}
C {lab_pin.sym} 2020 1100 0 0 {name=l84 lab=VSS}
T {C3 top to VCMI} 1960 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1420 0 0 {name=MT3XN L=0.15 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1390 0 0 {name=l85 lab=XN}
C {lab_pin.sym} -20 1420 0 1 {name=l86 lab=T3XE}
C {lab_pin.sym} 20 1450 0 0 {name=l87 lab=T3N}
C {lab_pin.sym} 20 1420 0 0 {name=l88 lab=VSS}
T {in the hold loop} -40 1500 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1420 0 0 {name=MRXN L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1390 0 0 {name=l89 lab=XN}
C {lab_pin.sym} 380 1420 0 1 {name=l90 lab=RST}
C {lab_pin.sym} 420 1450 0 0 {name=l91 lab=VCMI}
C {lab_pin.sym} 420 1420 0 0 {name=l92 lab=VSS}
T {summing node reset} 360 1500 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1420 0 0 {name=MNB1ON L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1390 0 0 {name=l93 lab=B1N}
C {lab_pin.sym} 780 1420 0 1 {name=l94 lab=B1O}
C {lab_pin.sym} 820 1450 0 0 {name=l95 lab=OUTN}
C {lab_pin.sym} 820 1420 0 0 {name=l96 lab=VSS}
T {bottom-plate TG, under 750 Ohm at ss_cold} 760 1500 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1420 0 0 {name=MPB1ON L=0.35 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1450 0 0 {name=l97 lab=B1N}
C {lab_pin.sym} 1180 1420 0 1 {name=l98 lab=B1OB}
C {lab_pin.sym} 1220 1390 0 0 {name=l99 lab=OUTN}
C {lab_pin.sym} 1220 1420 0 0 {name=l100 lab=VDDA}
T {PMOS half, twice the NMOS for the 1.2 V end} 1160 1500 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1420 0 0 {name=MNB2ON L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1390 0 0 {name=l101 lab=B2N}
C {lab_pin.sym} 1580 1420 0 1 {name=l102 lab=B2O}
C {lab_pin.sym} 1620 1450 0 0 {name=l103 lab=OUTN}
C {lab_pin.sym} 1620 1420 0 0 {name=l104 lab=VSS}
T {bottom-plate TG} 1560 1500 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1420 0 0 {name=MPB2ON L=0.35 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1450 0 0 {name=l105 lab=B2N}
C {lab_pin.sym} 1980 1420 0 1 {name=l106 lab=B2OB}
C {lab_pin.sym} 2020 1390 0 0 {name=l107 lab=OUTN}
C {lab_pin.sym} 2020 1420 0 0 {name=l108 lab=VDDA}
T {PMOS half, twice the NMOS for the 1.2 V end} 1960 1500 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1740 0 0 {name=MNDUPN L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1710 0 0 {name=l109 lab=B2N}
C {lab_pin.sym} -20 1740 0 1 {name=l110 lab=DUP}
C {lab_pin.sym} 20 1770 0 0 {name=l111 lab=VREFN}
C {lab_pin.sym} 20 1740 0 0 {name=l112 lab=VSS}
T {DAC switch, same TG} -40 1820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1740 0 0 {name=MPDUPN L=0.35 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l113 lab=B2N}
C {lab_pin.sym} 380 1740 0 1 {name=l114 lab=DUPB}
C {lab_pin.sym} 420 1710 0 0 {name=l115 lab=VREFN}
C {lab_pin.sym} 420 1740 0 0 {name=l116 lab=VDDA}
T {PMOS half, twice the NMOS for the 1.2 V end} 360 1820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1740 0 0 {name=MNDDNN L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1710 0 0 {name=l117 lab=B2N}
C {lab_pin.sym} 780 1740 0 1 {name=l118 lab=DDN}
C {lab_pin.sym} 820 1770 0 0 {name=l119 lab=VREFP}
C {lab_pin.sym} 820 1740 0 0 {name=l120 lab=VSS}
T {DAC switch} 760 1820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1740 0 0 {name=MPDDNN L=0.35 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l121 lab=B2N}
C {lab_pin.sym} 1180 1740 0 1 {name=l122 lab=DDNB}
C {lab_pin.sym} 1220 1710 0 0 {name=l123 lab=VREFP}
C {lab_pin.sym} 1220 1740 0 0 {name=l124 lab=VDDA}
T {PMOS at VREFP, 1.5 times the others: B2 then dips as little
as on the NMOS at VREFN when T12X opens, so its charge splits alike for either decision} 1160 1820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1740 0 0 {name=MNDMIDN L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1710 0 0 {name=l125 lab=B2N}
C {lab_pin.sym} 1580 1740 0 1 {name=l126 lab=DMID}
C {lab_pin.sym} 1620 1770 0 0 {name=l127 lab=VCM}
C {lab_pin.sym} 1620 1740 0 0 {name=l128 lab=VSS}
T {DAC switch} 1560 1820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1740 0 0 {name=MPDMIDN L=0.35 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 0 {name=l129 lab=B2N}
C {lab_pin.sym} 1980 1740 0 1 {name=l130 lab=DMIDB}
C {lab_pin.sym} 2020 1710 0 0 {name=l131 lab=VCM}
C {lab_pin.sym} 2020 1740 0 0 {name=l132 lab=VDDA}
T {PMOS half, twice the NMOS for the 1.2 V end} 1960 1820 0 0 0.15 0.15 {}
T {output short} -40 2000 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2100 0 0 {name=MNRST L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l133 lab=OUTP}
C {lab_pin.sym} -20 2100 0 1 {name=l134 lab=RST}
C {lab_pin.sym} 20 2130 0 0 {name=l135 lab=OUTN}
C {lab_pin.sym} 20 2100 0 0 {name=l136 lab=VSS}
T {output short in reset} -40 2180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2100 0 0 {name=MPRST L=0.35 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2130 0 0 {name=l137 lab=OUTP}
C {lab_pin.sym} 380 2100 0 1 {name=l138 lab=RSTB}
C {lab_pin.sym} 420 2070 0 0 {name=l139 lab=OUTN}
C {lab_pin.sym} 420 2100 0 0 {name=l140 lab=VDDA}
T {PMOS half, twice the NMOS for the 1.2 V end} 360 2180 0 0 0.15 0.15 {}
T {early T12X} -40 2360 0 0 0.3 0.3 {}
T {T12X opens with P2E in P2, before the bottom-plate and DAC gates open, so that no charge from them is left on
X when X moves to C3. The gating PMOS are HVT and 1.6 times as wide, for leakage in power-down.} -40 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 2510 0 0 {name=MG1 L=0.15 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 2540 0 0 {name=l141 lab=G1}
C {lab_pin.sym} -20 2510 0 1 {name=l142 lab=P1}
C {lab_pin.sym} 20 2480 0 0 {name=l143 lab=VDDA}
C {lab_pin.sym} 20 2510 0 0 {name=l144 lab=VDDA}
T {NOR of P1 and T3V} -40 2590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 2510 0 0 {name=MG2 L=0.15 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 2540 0 0 {name=l145 lab=NOE}
C {lab_pin.sym} 380 2510 0 1 {name=l146 lab=T3V}
C {lab_pin.sym} 420 2480 0 0 {name=l147 lab=G1}
C {lab_pin.sym} 420 2510 0 0 {name=l148 lab=VDDA}
T {NOR stack} 360 2590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2510 0 0 {name=MG3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2480 0 0 {name=l149 lab=NOE}
C {lab_pin.sym} 780 2510 0 1 {name=l150 lab=P1}
C {lab_pin.sym} 820 2540 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 820 2510 0 0 {name=l152 lab=VSS}
T {NOR pull-down} 760 2590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2510 0 0 {name=MG4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2480 0 0 {name=l153 lab=NOE}
C {lab_pin.sym} 1180 2510 0 1 {name=l154 lab=T3V}
C {lab_pin.sym} 1220 2540 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 1220 2510 0 0 {name=l156 lab=VSS}
T {NOR pull-down} 1160 2590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 2510 0 0 {name=MG5 L=0.15 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1620 2540 0 0 {name=l157 lab=T12XB}
C {lab_pin.sym} 1580 2510 0 1 {name=l158 lab=T12X}
C {lab_pin.sym} 1620 2480 0 0 {name=l159 lab=VDDA}
C {lab_pin.sym} 1620 2510 0 0 {name=l160 lab=VDDA}
T {inverter} 1560 2590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2510 0 0 {name=MG6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2480 0 0 {name=l161 lab=T12XB}
C {lab_pin.sym} 1980 2510 0 1 {name=l162 lab=T12X}
C {lab_pin.sym} 2020 2540 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 2020 2510 0 0 {name=l164 lab=VSS}
T {inverter} 1960 2590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 2830 0 0 {name=MG7 L=0.15 W=12.8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 2860 0 0 {name=l165 lab=G2}
C {lab_pin.sym} -20 2830 0 1 {name=l166 lab=T12XB}
C {lab_pin.sym} 20 2800 0 0 {name=l167 lab=VDDA}
C {lab_pin.sym} 20 2830 0 0 {name=l168 lab=VDDA}
T {NOR driving both T12X switches} -40 2910 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 2830 0 0 {name=MG8 L=0.15 W=12.8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 2860 0 0 {name=l169 lab=T12XE}
C {lab_pin.sym} 380 2830 0 1 {name=l170 lab=NOE}
C {lab_pin.sym} 420 2800 0 0 {name=l171 lab=G2}
C {lab_pin.sym} 420 2830 0 0 {name=l172 lab=VDDA}
T {NOR stack, wide for the rise} 360 2910 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2830 0 0 {name=MG9 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2800 0 0 {name=l173 lab=T12XE}
C {lab_pin.sym} 780 2830 0 1 {name=l174 lab=T12XB}
C {lab_pin.sym} 820 2860 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 820 2830 0 0 {name=l176 lab=VSS}
T {fast fall into 25 fF of switch gates} 760 2910 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2830 0 0 {name=MG10 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2800 0 0 {name=l177 lab=T12XE}
C {lab_pin.sym} 1180 2830 0 1 {name=l178 lab=NOE}
C {lab_pin.sym} 1220 2860 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 1220 2830 0 0 {name=l180 lab=VSS}
T {fast fall into 25 fF of switch gates} 1160 2910 0 0 0.15 0.15 {}
T {early T3X} -40 3090 0 0 0.3 0.3 {}
T {T3X opens with P1E (T12V in the hold), for the same reason.} -40 3130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 3215 0 0 {name=MG11 L=0.15 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 3245 0 0 {name=l181 lab=NA}
C {lab_pin.sym} -20 3215 0 1 {name=l182 lab=T3X}
C {lab_pin.sym} 20 3185 0 0 {name=l183 lab=VDDA}
C {lab_pin.sym} 20 3215 0 0 {name=l184 lab=VDDA}
T {NAND of T3X and T12V} -40 3295 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 3215 0 0 {name=MG12 L=0.15 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 3245 0 0 {name=l185 lab=NA}
C {lab_pin.sym} 380 3215 0 1 {name=l186 lab=T12V}
C {lab_pin.sym} 420 3185 0 0 {name=l187 lab=VDDA}
C {lab_pin.sym} 420 3215 0 0 {name=l188 lab=VDDA}
T {NAND pull-up} 360 3295 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 3215 0 0 {name=MG13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 3185 0 0 {name=l189 lab=NA}
C {lab_pin.sym} 780 3215 0 1 {name=l190 lab=T3X}
C {lab_pin.sym} 820 3245 0 0 {name=l191 lab=G3}
C {lab_pin.sym} 820 3215 0 0 {name=l192 lab=VSS}
T {NAND stack} 760 3295 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3215 0 0 {name=MG14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3185 0 0 {name=l193 lab=G3}
C {lab_pin.sym} 1180 3215 0 1 {name=l194 lab=T12V}
C {lab_pin.sym} 1220 3245 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 1220 3215 0 0 {name=l196 lab=VSS}
T {NAND stack} 1160 3295 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 3215 0 0 {name=MG15 L=0.15 W=6.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1620 3245 0 0 {name=l197 lab=T3XE}
C {lab_pin.sym} 1580 3215 0 1 {name=l198 lab=NA}
C {lab_pin.sym} 1620 3185 0 0 {name=l199 lab=VDDA}
C {lab_pin.sym} 1620 3215 0 0 {name=l200 lab=VDDA}
T {driver for both T3X switches} 1560 3295 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 3215 0 0 {name=MG16 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 3185 0 0 {name=l201 lab=T3XE}
C {lab_pin.sym} 1980 3215 0 1 {name=l202 lab=NA}
C {lab_pin.sym} 2020 3245 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} 2020 3215 0 0 {name=l204 lab=VSS}
T {driver} 1960 3295 0 0 0.15 0.15 {}
