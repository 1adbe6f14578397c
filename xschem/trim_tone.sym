v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -70 130 -70 {}
L 4 -130 70 130 70 {}
L 4 -130 -70 -130 70 {}
L 4 130 -70 130 70 {}
L 7 -150 -40 -130 -40 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=vin dir=in}
T {vin} -125 -46 0 0 0.2 0.2 {}
L 7 150 -40 130 -40 {}
B 5 147.5 -42.5 152.5 -37.5 {name=u dir=out}
T {u} 125 -46 0 1 0.2 0.2 {}
L 7 -150 -10 -130 -10 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=busy dir=in}
T {busy} -125 -16 0 0 0.2 0.2 {}
L 7 -150 10 -130 10 {}
B 5 -152.5 7.5 -147.5 12.5 {name=tone dir=in}
T {tone} -125 4 0 0 0.2 0.2 {}
L 7 -150 30 -130 30 {}
B 5 -152.5 27.5 -147.5 32.5 {name=vcm dir=in}
T {vcm} -125 24 0 0 0.2 0.2 {}
L 7 0 -90 0 -70 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
T {vdd} 5 -66 0 0 0.2 0.2 {}
L 7 0 90 0 70 {}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
T {vss} 5 54 0 0 0.2 0.2 {}
T {@symname} -130 -100 0 0 0.3 0.3 {}
T {@name} 90 -100 0 0 0.3 0.3 {}
