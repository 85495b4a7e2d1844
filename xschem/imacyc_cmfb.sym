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
L 4 -130 240 130 240 {}
L 4 -130 -20 -130 240 {}
L 4 130 -20 130 240 {}
T {@symname} -60 250 0 0 0.3 0.3 {}
T {@name} 135 -42 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=VDDA dir=inout}
L 4 -150 0 -130 0 {}
T {VDDA} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=VSS dir=inout}
L 4 -150 20 -130 20 {}
T {VSS} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=OUTP dir=in}
L 4 -150 40 -130 40 {}
T {OUTP} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=OUTN dir=in}
L 4 -150 60 -130 60 {}
T {OUTN} -125 56 0 0 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=CMC dir=out}
L 4 150 0 130 0 {}
T {CMC} 125 -4 0 1 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=VCM dir=in}
L 4 -150 80 -130 80 {}
T {VCM} -125 76 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=VBN dir=in}
L 4 -150 100 -130 100 {}
T {VBN} -125 96 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=VCMI dir=in}
L 4 -150 120 -130 120 {}
T {VCMI} -125 116 0 0 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=PD dir=in}
L 4 -150 140 -130 140 {}
T {PD} -125 136 0 0 0.2 0.2 {}
B 5 -152.5 157.5 -147.5 162.5 {name=P1 dir=in}
L 4 -150 160 -130 160 {}
T {P1} -125 156 0 0 0.2 0.2 {}
B 5 -152.5 177.5 -147.5 182.5 {name=P1B dir=in}
L 4 -150 180 -130 180 {}
T {P1B} -125 176 0 0 0.2 0.2 {}
B 5 -152.5 197.5 -147.5 202.5 {name=P2 dir=in}
L 4 -150 200 -130 200 {}
T {P2} -125 196 0 0 0.2 0.2 {}
B 5 -152.5 217.5 -147.5 222.5 {name=P2B dir=in}
L 4 -150 220 -130 220 {}
T {P2B} -125 216 0 0 0.2 0.2 {}
