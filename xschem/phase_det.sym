v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -120 130 -120 {}
L 4 -130 120 130 120 {}
L 4 -130 -120 -130 120 {}
L 4 130 -120 130 120 {}
L 7 -150 -80 -130 -80 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=vout dir=in}
T {vout} -125 -86 0 0 0.2 0.2 {}
L 7 -150 -40 -130 -40 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=u dir=in}
T {u} -125 -46 0 0 0.2 0.2 {}
L 7 -150 0 -130 0 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=az dir=in}
T {az} -125 -6 0 0 0.2 0.2 {}
L 7 -150 40 -130 40 {}
B 5 -152.5 37.5 -147.5 42.5 {name=latch dir=in}
T {latch} -125 34 0 0 0.2 0.2 {}
L 7 -150 80 -130 80 {}
B 5 -152.5 77.5 -147.5 82.5 {name=en dir=in}
T {en} -125 74 0 0 0.2 0.2 {}
L 7 150 0 130 0 {}
B 5 147.5 -2.5 152.5 2.5 {name=dec dir=out}
T {dec} 125 -6 0 1 0.2 0.2 {}
L 7 0 -140 0 -120 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
T {vdd} 5 -116 0 0 0.2 0.2 {}
L 7 0 140 0 120 {}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {vss} 5 104 0 0 0.2 0.2 {}
T {@symname} -130 -150 0 0 0.3 0.3 {}
T {@name} 90 -150 0 0 0.3 0.3 {}
