v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -90 130 -90 {}
L 4 -130 90 130 90 {}
L 4 -130 -90 -130 90 {}
L 4 130 -90 130 90 {}
L 7 -150 -70 -130 -70 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=inp dir=in}
T {inp} -125 -76 0 0 0.2 0.2 {}
L 7 -150 -50 -130 -50 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=inn dir=in}
T {inn} -125 -56 0 0 0.2 0.2 {}
L 7 150 0 130 0 {}
B 5 147.5 -2.5 152.5 2.5 {name=out dir=out}
T {out} 125 -6 0 1 0.2 0.2 {}
L 7 -150 -30 -130 -30 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=code0 dir=in}
T {code0} -125 -36 0 0 0.2 0.2 {}
L 7 -150 -10 -130 -10 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=code1 dir=in}
T {code1} -125 -16 0 0 0.2 0.2 {}
L 7 -150 10 -130 10 {}
B 5 -152.5 7.5 -147.5 12.5 {name=code2 dir=in}
T {code2} -125 4 0 0 0.2 0.2 {}
L 7 -150 30 -130 30 {}
B 5 -152.5 27.5 -147.5 32.5 {name=code3 dir=in}
T {code3} -125 24 0 0 0.2 0.2 {}
L 7 -150 50 -130 50 {}
B 5 -152.5 47.5 -147.5 52.5 {name=code4 dir=in}
T {code4} -125 44 0 0 0.2 0.2 {}
L 7 -150 70 -130 70 {}
B 5 -152.5 67.5 -147.5 72.5 {name=pbias dir=in}
T {pbias} -125 64 0 0 0.2 0.2 {}
L 7 0 -110 0 -90 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout}
T {vdd} 5 -86 0 0 0.2 0.2 {}
L 7 0 110 0 90 {}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
T {vss} 5 74 0 0 0.2 0.2 {}
T {@symname} -130 -120 0 0 0.3 0.3 {}
T {@name} 90 -120 0 0 0.3 0.3 {}
