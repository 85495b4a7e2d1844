v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {imacyc MDAC: the stage network around the OTA, with its common-mode feedback} -640 -180 0 0 0.4 0.4 {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -600 30 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 60 0 0 {name=p3 lab=B1P}
C {iopin.sym} -600 90 0 0 {name=p4 lab=B2P}
C {iopin.sym} -600 120 0 0 {name=p5 lab=B1N}
C {iopin.sym} -600 150 0 0 {name=p6 lab=B2N}
C {opin.sym} -600 180 0 0 {name=p7 lab=OUTP}
C {opin.sym} -600 210 0 0 {name=p8 lab=OUTN}
C {ipin.sym} -600 240 0 0 {name=p9 lab=VREFP}
C {ipin.sym} -600 270 0 0 {name=p10 lab=VREFN}
C {ipin.sym} -600 300 0 0 {name=p11 lab=VCM}
C {ipin.sym} -600 330 0 0 {name=p12 lab=VCMI}
C {ipin.sym} -600 360 0 0 {name=p13 lab=PD}
C {ipin.sym} -600 390 0 0 {name=p14 lab=RST}
C {ipin.sym} -600 420 0 0 {name=p15 lab=RSTB}
C {ipin.sym} -600 450 0 0 {name=p16 lab=T12V}
C {ipin.sym} -600 480 0 0 {name=p17 lab=T12X}
C {ipin.sym} -600 510 0 0 {name=p18 lab=T3V}
C {ipin.sym} -600 540 0 0 {name=p19 lab=T3X}
C {ipin.sym} -600 570 0 0 {name=p20 lab=B1O}
C {ipin.sym} -600 600 0 0 {name=p21 lab=B1OB}
C {ipin.sym} -600 630 0 0 {name=p22 lab=B2O}
C {ipin.sym} -600 660 0 0 {name=p23 lab=B2OB}
C {ipin.sym} -600 690 0 0 {name=p24 lab=DUP}
C {ipin.sym} -600 720 0 0 {name=p25 lab=DUPB}
C {ipin.sym} -600 750 0 0 {name=p26 lab=DMID}
C {ipin.sym} -600 780 0 0 {name=p27 lab=DMIDB}
C {ipin.sym} -600 810 0 0 {name=p28 lab=DDN}
C {ipin.sym} -600 840 0 0 {name=p29 lab=DDNB}
C {ipin.sym} -600 870 0 0 {name=p30 lab=P1}
C {ipin.sym} -600 900 0 0 {name=p31 lab=P1B}
C {ipin.sym} -600 930 0 0 {name=p32 lab=P2}
C {ipin.sym} -600 960 0 0 {name=p33 lab=P2B}
C {ipin.sym} -600 990 0 0 {name=p34 lab=IP1}
C {ipin.sym} -600 1020 0 0 {name=p35 lab=IP2}
C {ipin.sym} -600 1050 0 0 {name=p36 lab=IN1}
C {ipin.sym} -600 1080 0 0 {name=p37 lab=IN2}
C {imacyc_stage.sym} 200 0 0 0 {name=XSTAGE}
C {lab_pin.sym} 50 0 0 1 {name=ls1 lab=VDDA}
C {lab_pin.sym} 50 20 0 1 {name=ls2 lab=VSS}
C {lab_pin.sym} 50 40 0 1 {name=ls3 lab=B1P}
C {lab_pin.sym} 50 60 0 1 {name=ls4 lab=B2P}
C {lab_pin.sym} 50 80 0 1 {name=ls5 lab=B1N}
C {lab_pin.sym} 50 100 0 1 {name=ls6 lab=B2N}
C {lab_pin.sym} 50 120 0 1 {name=ls7 lab=XP}
C {lab_pin.sym} 50 140 0 1 {name=ls8 lab=XN}
C {lab_pin.sym} 50 160 0 1 {name=ls9 lab=VREFP}
C {lab_pin.sym} 50 180 0 1 {name=ls10 lab=VREFN}
C {lab_pin.sym} 50 200 0 1 {name=ls11 lab=VCM}
C {lab_pin.sym} 50 220 0 1 {name=ls12 lab=VCMI}
C {lab_pin.sym} 50 240 0 1 {name=ls13 lab=RST}
C {lab_pin.sym} 50 260 0 1 {name=ls14 lab=RSTB}
C {lab_pin.sym} 50 280 0 1 {name=ls15 lab=T12V}
C {lab_pin.sym} 50 300 0 1 {name=ls16 lab=T12X}
C {lab_pin.sym} 50 320 0 1 {name=ls17 lab=T3V}
C {lab_pin.sym} 50 340 0 1 {name=ls18 lab=T3X}
C {lab_pin.sym} 50 360 0 1 {name=ls19 lab=B1O}
C {lab_pin.sym} 50 380 0 1 {name=ls20 lab=B1OB}
C {lab_pin.sym} 50 400 0 1 {name=ls21 lab=B2O}
C {lab_pin.sym} 50 420 0 1 {name=ls22 lab=B2OB}
C {lab_pin.sym} 50 440 0 1 {name=ls23 lab=DUP}
C {lab_pin.sym} 50 460 0 1 {name=ls24 lab=DUPB}
C {lab_pin.sym} 50 480 0 1 {name=ls25 lab=DMID}
C {lab_pin.sym} 50 500 0 1 {name=ls26 lab=DMIDB}
C {lab_pin.sym} 50 520 0 1 {name=ls27 lab=DDN}
C {lab_pin.sym} 50 540 0 1 {name=ls28 lab=DDNB}
C {lab_pin.sym} 50 560 0 1 {name=ls29 lab=P1}
C {lab_pin.sym} 350 0 0 0 {name=ls30 lab=OUTP}
C {lab_pin.sym} 350 20 0 0 {name=ls31 lab=OUTN}
T {summing nodes XP, XN; C1 closes the loop from OUT in amplify} 140 620 0 0 0.2 0.2 {}
C {imacyc_ota.sym} 200 900 0 0 {name=XOTA}
C {lab_pin.sym} 50 900 0 1 {name=l205 lab=VDDA}
C {lab_pin.sym} 50 920 0 1 {name=l206 lab=VSS}
C {lab_pin.sym} 50 940 0 1 {name=l207 lab=XN}
C {lab_pin.sym} 50 960 0 1 {name=l208 lab=XP}
C {lab_pin.sym} 350 900 0 0 {name=l209 lab=OUTP}
C {lab_pin.sym} 350 920 0 0 {name=l210 lab=OUTN}
C {lab_pin.sym} 50 980 0 1 {name=l211 lab=CMC}
C {lab_pin.sym} 50 1000 0 1 {name=l212 lab=VCM}
C {lab_pin.sym} 50 1020 0 1 {name=l213 lab=PD}
C {lab_pin.sym} 50 1040 0 1 {name=l214 lab=IP1}
C {lab_pin.sym} 50 1060 0 1 {name=l215 lab=IP2}
C {lab_pin.sym} 50 1080 0 1 {name=l216 lab=IN1}
C {lab_pin.sym} 50 1100 0 1 {name=l217 lab=IN2}
T {summing node XP drives INN, so C1P closes the loop from OUTP} 140 1140 0 0 0.2 0.2 {}
C {imacyc_cmfb.sym} 200 1480 0 0 {name=XCMFB}
C {lab_pin.sym} 50 1480 0 1 {name=l218 lab=VDDA}
C {lab_pin.sym} 50 1500 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 50 1520 0 1 {name=l220 lab=OUTP}
C {lab_pin.sym} 50 1540 0 1 {name=l221 lab=OUTN}
C {lab_pin.sym} 350 1480 0 0 {name=l222 lab=CMC}
C {lab_pin.sym} 50 1560 0 1 {name=l223 lab=VCM}
C {lab_pin.sym} 50 1580 0 1 {name=l224 lab=IP1}
C {lab_pin.sym} 50 1600 0 1 {name=l225 lab=VCMI}
C {lab_pin.sym} 50 1620 0 1 {name=l226 lab=PD}
C {lab_pin.sym} 50 1640 0 1 {name=l227 lab=P1}
C {lab_pin.sym} 50 1660 0 1 {name=l228 lab=P1B}
C {lab_pin.sym} 50 1680 0 1 {name=l229 lab=P2}
C {lab_pin.sym} 50 1700 0 1 {name=l230 lab=P2B}
T {refreshed from the M4 bias (IP1 net)} 140 1740 0 0 0.2 0.2 {}
