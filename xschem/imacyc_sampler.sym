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
L 4 -130 260 130 260 {}
L 4 -130 -20 -130 260 {}
L 4 130 -20 130 260 {}
T {@symname} -60 270 0 0 0.3 0.3 {}
T {@name} 135 -42 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=VDDA dir=inout}
L 4 -150 0 -130 0 {}
T {VDDA} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=VSS dir=inout}
L 4 -150 20 -130 20 {}
T {VSS} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=VINP dir=in}
L 4 -150 40 -130 40 {}
T {VINP} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=VINN dir=in}
L 4 -150 60 -130 60 {}
T {VINN} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=VCM dir=in}
L 4 -150 80 -130 80 {}
T {VCM} -125 76 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=S dir=in}
L 4 -150 100 -130 100 {}
T {S} -125 96 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=SB dir=in}
L 4 -150 120 -130 120 {}
T {SB} -125 116 0 0 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=CALS dir=in}
L 4 -150 140 -130 140 {}
T {CALS} -125 136 0 0 0.2 0.2 {}
B 5 -152.5 157.5 -147.5 162.5 {name=CALSB dir=in}
L 4 -150 160 -130 160 {}
T {CALSB} -125 156 0 0 0.2 0.2 {}
B 5 -152.5 177.5 -147.5 182.5 {name=B1P dir=inout}
L 4 -150 180 -130 180 {}
T {B1P} -125 176 0 0 0.2 0.2 {}
B 5 -152.5 197.5 -147.5 202.5 {name=B2P dir=inout}
L 4 -150 200 -130 200 {}
T {B2P} -125 196 0 0 0.2 0.2 {}
B 5 -152.5 217.5 -147.5 222.5 {name=B1N dir=inout}
L 4 -150 220 -130 220 {}
T {B1N} -125 216 0 0 0.2 0.2 {}
B 5 -152.5 237.5 -147.5 242.5 {name=B2N dir=inout}
L 4 -150 240 -130 240 {}
T {B2N} -125 236 0 0 0.2 0.2 {}
