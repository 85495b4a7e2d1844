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
L 4 -130 700 130 700 {}
L 4 -130 -20 -130 700 {}
L 4 130 -20 130 700 {}
T {@symname} -60 710 0 0 0.3 0.3 {}
T {@name} 135 -42 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=VDDA dir=inout}
L 4 -150 0 -130 0 {}
T {VDDA} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=VSS dir=inout}
L 4 -150 20 -130 20 {}
T {VSS} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=B1P dir=inout}
L 4 -150 40 -130 40 {}
T {B1P} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=B2P dir=inout}
L 4 -150 60 -130 60 {}
T {B2P} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=B1N dir=inout}
L 4 -150 80 -130 80 {}
T {B1N} -125 76 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=B2N dir=inout}
L 4 -150 100 -130 100 {}
T {B2N} -125 96 0 0 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=OUTP dir=out}
L 4 150 0 130 0 {}
T {OUTP} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=OUTN dir=out}
L 4 150 20 130 20 {}
T {OUTN} 125 16 0 1 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=VREFP dir=in}
L 4 -150 120 -130 120 {}
T {VREFP} -125 116 0 0 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=VREFN dir=in}
L 4 -150 140 -130 140 {}
T {VREFN} -125 136 0 0 0.2 0.2 {}
B 5 -152.5 157.5 -147.5 162.5 {name=VCM dir=in}
L 4 -150 160 -130 160 {}
T {VCM} -125 156 0 0 0.2 0.2 {}
B 5 -152.5 177.5 -147.5 182.5 {name=VCMI dir=in}
L 4 -150 180 -130 180 {}
T {VCMI} -125 176 0 0 0.2 0.2 {}
B 5 -152.5 197.5 -147.5 202.5 {name=PD dir=in}
L 4 -150 200 -130 200 {}
T {PD} -125 196 0 0 0.2 0.2 {}
B 5 -152.5 217.5 -147.5 222.5 {name=RST dir=in}
L 4 -150 220 -130 220 {}
T {RST} -125 216 0 0 0.2 0.2 {}
B 5 -152.5 237.5 -147.5 242.5 {name=RSTB dir=in}
L 4 -150 240 -130 240 {}
T {RSTB} -125 236 0 0 0.2 0.2 {}
B 5 -152.5 257.5 -147.5 262.5 {name=T12V dir=in}
L 4 -150 260 -130 260 {}
T {T12V} -125 256 0 0 0.2 0.2 {}
B 5 -152.5 277.5 -147.5 282.5 {name=T12X dir=in}
L 4 -150 280 -130 280 {}
T {T12X} -125 276 0 0 0.2 0.2 {}
B 5 -152.5 297.5 -147.5 302.5 {name=T3V dir=in}
L 4 -150 300 -130 300 {}
T {T3V} -125 296 0 0 0.2 0.2 {}
B 5 -152.5 317.5 -147.5 322.5 {name=T3X dir=in}
L 4 -150 320 -130 320 {}
T {T3X} -125 316 0 0 0.2 0.2 {}
B 5 -152.5 337.5 -147.5 342.5 {name=B1O dir=in}
L 4 -150 340 -130 340 {}
T {B1O} -125 336 0 0 0.2 0.2 {}
B 5 -152.5 357.5 -147.5 362.5 {name=B1OB dir=in}
L 4 -150 360 -130 360 {}
T {B1OB} -125 356 0 0 0.2 0.2 {}
B 5 -152.5 377.5 -147.5 382.5 {name=B2O dir=in}
L 4 -150 380 -130 380 {}
T {B2O} -125 376 0 0 0.2 0.2 {}
B 5 -152.5 397.5 -147.5 402.5 {name=B2OB dir=in}
L 4 -150 400 -130 400 {}
T {B2OB} -125 396 0 0 0.2 0.2 {}
B 5 -152.5 417.5 -147.5 422.5 {name=DUP dir=in}
L 4 -150 420 -130 420 {}
T {DUP} -125 416 0 0 0.2 0.2 {}
B 5 -152.5 437.5 -147.5 442.5 {name=DUPB dir=in}
L 4 -150 440 -130 440 {}
T {DUPB} -125 436 0 0 0.2 0.2 {}
B 5 -152.5 457.5 -147.5 462.5 {name=DMID dir=in}
L 4 -150 460 -130 460 {}
T {DMID} -125 456 0 0 0.2 0.2 {}
B 5 -152.5 477.5 -147.5 482.5 {name=DMIDB dir=in}
L 4 -150 480 -130 480 {}
T {DMIDB} -125 476 0 0 0.2 0.2 {}
B 5 -152.5 497.5 -147.5 502.5 {name=DDN dir=in}
L 4 -150 500 -130 500 {}
T {DDN} -125 496 0 0 0.2 0.2 {}
B 5 -152.5 517.5 -147.5 522.5 {name=DDNB dir=in}
L 4 -150 520 -130 520 {}
T {DDNB} -125 516 0 0 0.2 0.2 {}
B 5 -152.5 537.5 -147.5 542.5 {name=P1 dir=in}
L 4 -150 540 -130 540 {}
T {P1} -125 536 0 0 0.2 0.2 {}
B 5 -152.5 557.5 -147.5 562.5 {name=P1B dir=in}
L 4 -150 560 -130 560 {}
T {P1B} -125 556 0 0 0.2 0.2 {}
B 5 -152.5 577.5 -147.5 582.5 {name=P2 dir=in}
L 4 -150 580 -130 580 {}
T {P2} -125 576 0 0 0.2 0.2 {}
B 5 -152.5 597.5 -147.5 602.5 {name=P2B dir=in}
L 4 -150 600 -130 600 {}
T {P2B} -125 596 0 0 0.2 0.2 {}
B 5 -152.5 617.5 -147.5 622.5 {name=IP1 dir=in}
L 4 -150 620 -130 620 {}
T {IP1} -125 616 0 0 0.2 0.2 {}
B 5 -152.5 637.5 -147.5 642.5 {name=IP2 dir=in}
L 4 -150 640 -130 640 {}
T {IP2} -125 636 0 0 0.2 0.2 {}
B 5 -152.5 657.5 -147.5 662.5 {name=IN1 dir=in}
L 4 -150 660 -130 660 {}
T {IN1} -125 656 0 0 0.2 0.2 {}
B 5 -152.5 677.5 -147.5 682.5 {name=IN2 dir=in}
L 4 -150 680 -130 680 {}
T {IN2} -125 676 0 0 0.2 0.2 {}
