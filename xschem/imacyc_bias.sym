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
L 4 -130 80 130 80 {}
L 4 -130 -20 -130 80 {}
L 4 130 -20 130 80 {}
T {@symname} -60 90 0 0 0.3 0.3 {}
T {@name} 135 -42 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=VDDA dir=inout}
L 4 -150 0 -130 0 {}
T {VDDA} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=VSS dir=inout}
L 4 -150 20 -130 20 {}
T {VSS} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=PD dir=in}
L 4 -150 40 -130 40 {}
T {PD} -125 36 0 0 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=IP1 dir=out}
L 4 150 0 130 0 {}
T {IP1} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=IP2 dir=out}
L 4 150 20 130 20 {}
T {IP2} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=IN1 dir=out}
L 4 150 40 130 40 {}
T {IN1} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=IN2 dir=out}
L 4 150 60 130 60 {}
T {IN2} 125 56 0 1 0.2 0.2 {}
