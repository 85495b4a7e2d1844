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
L 4 -130 100 130 100 {}
L 4 -130 -20 -130 100 {}
L 4 130 -20 130 100 {}
T {@symname} -60 110 0 0 0.3 0.3 {}
T {@name} 135 -42 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=VDDA dir=inout}
L 4 -150 0 -130 0 {}
T {VDDA} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=VSS dir=inout}
L 4 -150 20 -130 20 {}
T {VSS} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=VREFP dir=in}
L 4 -150 40 -130 40 {}
T {VREFP} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=VREFN dir=in}
L 4 -150 60 -130 60 {}
T {VREFN} -125 56 0 0 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=TP dir=out}
L 4 150 0 130 0 {}
T {TP} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=TN dir=out}
L 4 150 20 130 20 {}
T {TN} 125 16 0 1 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=PD dir=in}
L 4 -150 80 -130 80 {}
T {PD} -125 76 0 0 0.2 0.2 {}
