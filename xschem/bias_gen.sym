v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -60 130 -60 {}
L 4 -130 60 130 60 {}
L 4 -130 -60 -130 60 {}
L 4 130 -60 130 60 {}
L 7 -150 0 -130 0 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=ibias dir=in}
T {ibias} -125 -6 0 0 0.2 0.2 {}
L 7 150 0 130 0 {}
B 5 147.5 -2.5 152.5 2.5 {name=pbias dir=out}
T {pbias} 125 -6 0 1 0.2 0.2 {}
L 7 0 -80 0 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
T {vdd} 5 -56 0 0 0.2 0.2 {}
L 7 0 80 0 60 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {vss} 5 44 0 0 0.2 0.2 {}
T {@symname} -130 -90 0 0 0.3 0.3 {}
T {@name} 90 -90 0 0 0.3 0.3 {}
