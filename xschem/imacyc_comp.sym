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
L 4 -130 140 130 140 {}
L 4 -130 -20 -130 140 {}
L 4 130 -20 130 140 {}
T {@symname} -60 150 0 0 0.3 0.3 {}
T {@name} 135 -42 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=VDDA dir=inout}
L 4 -150 0 -130 0 {}
T {VDDA} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=VSS dir=inout}
L 4 -150 20 -130 20 {}
T {VSS} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=INP dir=in}
L 4 -150 40 -130 40 {}
T {INP} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=INN dir=in}
L 4 -150 60 -130 60 {}
T {INN} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=REFP dir=in}
L 4 -150 80 -130 80 {}
T {REFP} -125 76 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=REFN dir=in}
L 4 -150 100 -130 100 {}
T {REFN} -125 96 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=LATCH dir=in}
L 4 -150 120 -130 120 {}
T {LATCH} -125 116 0 0 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=Q dir=out}
L 4 150 0 130 0 {}
T {Q} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=QB dir=out}
L 4 150 20 130 20 {}
T {QB} 125 16 0 1 0.2 0.2 {}
