v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -20 130 -20 {}
L 4 -130 500 130 500 {}
L 4 -130 -20 -130 500 {}
L 4 130 -20 130 500 {}
T {@symname} -60 510 0 0 0.3 0.3 {}
T {@name} 135 -42 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=VDDA dir=inout}
L 4 -150 0 -130 0 {}
T {VDDA} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=VSS dir=inout}
L 4 -150 20 -130 20 {}
T {VSS} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=CLK dir=in}
L 4 -150 40 -130 40 {}
T {CLK} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=PD dir=in}
L 4 -150 60 -130 60 {}
T {PD} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=SAMP1 dir=in}
L 4 -150 80 -130 80 {}
T {SAMP1} -125 76 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=SHORT1 dir=in}
L 4 -150 100 -130 100 {}
T {SHORT1} -125 96 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=RST1 dir=in}
L 4 -150 120 -130 120 {}
T {RST1} -125 116 0 0 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=FLIP1 dir=in}
L 4 -150 140 -130 140 {}
T {FLIP1} -125 136 0 0 0.2 0.2 {}
B 5 -152.5 157.5 -147.5 162.5 {name=HOLD1 dir=in}
L 4 -150 160 -130 160 {}
T {HOLD1} -125 156 0 0 0.2 0.2 {}
B 5 -152.5 177.5 -147.5 182.5 {name=SAMP2 dir=in}
L 4 -150 180 -130 180 {}
T {SAMP2} -125 176 0 0 0.2 0.2 {}
B 5 -152.5 197.5 -147.5 202.5 {name=SHORT2 dir=in}
L 4 -150 200 -130 200 {}
T {SHORT2} -125 196 0 0 0.2 0.2 {}
B 5 -152.5 217.5 -147.5 222.5 {name=RST2 dir=in}
L 4 -150 220 -130 220 {}
T {RST2} -125 216 0 0 0.2 0.2 {}
B 5 -152.5 237.5 -147.5 242.5 {name=FLIP2 dir=in}
L 4 -150 240 -130 240 {}
T {FLIP2} -125 236 0 0 0.2 0.2 {}
B 5 -152.5 257.5 -147.5 262.5 {name=AMP2 dir=in}
L 4 -150 260 -130 260 {}
T {AMP2} -125 256 0 0 0.2 0.2 {}
B 5 -152.5 277.5 -147.5 282.5 {name=BPR2 dir=in}
L 4 -150 280 -130 280 {}
T {BPR2} -125 276 0 0 0.2 0.2 {}
B 5 -152.5 297.5 -147.5 302.5 {name=FORCE2 dir=in}
L 4 -150 300 -130 300 {}
T {FORCE2} -125 296 0 0 0.2 0.2 {}
B 5 -152.5 317.5 -147.5 322.5 {name=FUP2 dir=in}
L 4 -150 320 -130 320 {}
T {FUP2} -125 316 0 0 0.2 0.2 {}
B 5 -152.5 337.5 -147.5 342.5 {name=FDN2 dir=in}
L 4 -150 340 -130 340 {}
T {FDN2} -125 336 0 0 0.2 0.2 {}
B 5 -152.5 357.5 -147.5 362.5 {name=QP dir=in}
L 4 -150 360 -130 360 {}
T {QP} -125 356 0 0 0.2 0.2 {}
B 5 -152.5 377.5 -147.5 382.5 {name=QN dir=in}
L 4 -150 380 -130 380 {}
T {QN} -125 376 0 0 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=S dir=out}
L 4 150 0 130 0 {}
T {S} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=SB dir=out}
L 4 150 20 130 20 {}
T {SB} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=CALS dir=out}
L 4 150 40 130 40 {}
T {CALS} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=CALSB dir=out}
L 4 150 60 130 60 {}
T {CALSB} 125 56 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=RST dir=out}
L 4 150 80 130 80 {}
T {RST} 125 76 0 1 0.2 0.2 {}
B 5 147.5 97.5 152.5 102.5 {name=RSTB dir=out}
L 4 150 100 130 100 {}
T {RSTB} 125 96 0 1 0.2 0.2 {}
B 5 147.5 117.5 152.5 122.5 {name=T12V dir=out}
L 4 150 120 130 120 {}
T {T12V} 125 116 0 1 0.2 0.2 {}
B 5 147.5 137.5 152.5 142.5 {name=T12X dir=out}
L 4 150 140 130 140 {}
T {T12X} 125 136 0 1 0.2 0.2 {}
B 5 147.5 157.5 152.5 162.5 {name=T3V dir=out}
L 4 150 160 130 160 {}
T {T3V} 125 156 0 1 0.2 0.2 {}
B 5 147.5 177.5 152.5 182.5 {name=T3X dir=out}
L 4 150 180 130 180 {}
T {T3X} 125 176 0 1 0.2 0.2 {}
B 5 147.5 197.5 152.5 202.5 {name=B1O dir=out}
L 4 150 200 130 200 {}
T {B1O} 125 196 0 1 0.2 0.2 {}
B 5 147.5 217.5 152.5 222.5 {name=B1OB dir=out}
L 4 150 220 130 220 {}
T {B1OB} 125 216 0 1 0.2 0.2 {}
B 5 147.5 237.5 152.5 242.5 {name=B2O dir=out}
L 4 150 240 130 240 {}
T {B2O} 125 236 0 1 0.2 0.2 {}
B 5 147.5 257.5 152.5 262.5 {name=B2OB dir=out}
L 4 150 260 130 260 {}
T {B2OB} 125 256 0 1 0.2 0.2 {}
B 5 147.5 277.5 152.5 282.5 {name=DUP dir=out}
L 4 150 280 130 280 {}
T {DUP} 125 276 0 1 0.2 0.2 {}
B 5 147.5 297.5 152.5 302.5 {name=DUPB dir=out}
L 4 150 300 130 300 {}
T {DUPB} 125 296 0 1 0.2 0.2 {}
B 5 147.5 317.5 152.5 322.5 {name=DMID dir=out}
L 4 150 320 130 320 {}
T {DMID} 125 316 0 1 0.2 0.2 {}
B 5 147.5 337.5 152.5 342.5 {name=DMIDB dir=out}
L 4 150 340 130 340 {}
T {DMIDB} 125 336 0 1 0.2 0.2 {}
B 5 147.5 357.5 152.5 362.5 {name=DDN dir=out}
L 4 150 360 130 360 {}
T {DDN} 125 356 0 1 0.2 0.2 {}
B 5 147.5 377.5 152.5 382.5 {name=DDNB dir=out}
L 4 150 380 130 380 {}
T {DDNB} 125 376 0 1 0.2 0.2 {}
B 5 147.5 397.5 152.5 402.5 {name=P1 dir=out}
L 4 150 400 130 400 {}
T {P1} 125 396 0 1 0.2 0.2 {}
B 5 147.5 417.5 152.5 422.5 {name=P1B dir=out}
L 4 150 420 130 420 {}
T {P1B} 125 416 0 1 0.2 0.2 {}
B 5 147.5 437.5 152.5 442.5 {name=P2 dir=out}
L 4 150 440 130 440 {}
T {P2} 125 436 0 1 0.2 0.2 {}
B 5 147.5 457.5 152.5 462.5 {name=P2B dir=out}
L 4 150 460 130 460 {}
T {P2B} 125 456 0 1 0.2 0.2 {}
B 5 147.5 477.5 152.5 482.5 {name=LATCH dir=out}
L 4 150 480 130 480 {}
T {LATCH} 125 476 0 1 0.2 0.2 {}
