v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS loads and B = 3 mirrors} -20 -600 0 0 0.3 0.3 {}
T {MP1, MP2: loads. LVT so d1 stays near 0.9 V at 1.62 V, -40 C
(pfet_01v8 left 0.46 V and put the pair in triode).
W/L = 4 keeps the mirror pole well above 1 MHz.
MP3, MP4: three units each equal to the load, B = 3} -20 -560 0 0 0.2 0.2 {}
T {Input pair and triode degeneration} 560 -280 0 0 0.3 0.3 {}
T {M1, M2: weak inversion, about 1 uA a side at the
trimmed code, so gm follows the tail current.
LVT keeps VGS low for tail headroom at 1.62 V, -40 C.
M3, M4: triode, K = 15/5 = 3 gives the flattest
gm over +-125 mV (K near 20 expands)} 560 -240 0 0 0.2 0.2 {}
T {Tails, DAC diode and NMOS mirror} 40 420 0 0 0.3 0.3 {}
T {M5, M6: VDSAT near 0.08 V leaves headroom with the input at 0.75 V.
M7: two units equal to a tail, so each tail takes half the DAC sum.
MN1, MN2: 1:1 mirror, L = 3 for low flicker noise} 40 460 0 0 0.2 0.2 {}
T {DAC: 14 base units and binary legs, 77 nA a unit} 940 -600 0 0 0.3 0.3 {}
T {Units W/L = 1/4, long L to match the bias_gen diode.
Leg switches W/L = 1/0.5, small drop at up to 1.1 uA.
Code inverters at minimum L, PMOS twice the NMOS width} 940 -560 0 0 0.2 0.2 {}
T {Estimated wire loads, dropped from LVS once drawn} -460 420 0 0 0.2 0.2 {}

C {ipin.sym} -320 -200 0 0 {name=p1 lab=inp sim_pinnumber=1}
C {ipin.sym} -320 -160 0 0 {name=p2 lab=inn sim_pinnumber=2}
C {opin.sym} -120 100 0 1 {name=p3 lab=out sim_pinnumber=3}
C {ipin.sym} 1040 150 0 0 {name=p4 lab=code0 sim_pinnumber=4}
C {ipin.sym} 1240 150 0 0 {name=p5 lab=code1 sim_pinnumber=5}
C {ipin.sym} 1440 150 0 0 {name=p6 lab=code2 sim_pinnumber=6}
C {ipin.sym} 1640 150 0 0 {name=p7 lab=code3 sim_pinnumber=7}
C {ipin.sym} 1840 150 0 0 {name=p8 lab=code4 sim_pinnumber=8}
C {ipin.sym} 880 -300 0 0 {name=p9 lab=pbias sim_pinnumber=9}
C {iopin.sym} -120 -480 0 1 {name=p10 lab=vdd sim_pinnumber=10}
C {iopin.sym} -320 -120 0 1 {name=p11 lab=vss sim_pinnumber=11}

N -120 -480 -20 -480 {lab=vdd}
N -20 -480 180 -480 {lab=vdd}
N 180 -480 460 -480 {lab=vdd}
N 460 -480 660 -480 {lab=vdd}
N 660 -480 1020 -480 {lab=vdd}
N 1020 -480 1220 -480 {lab=vdd}
N 1220 -480 1420 -480 {lab=vdd}
N 1420 -480 1620 -480 {lab=vdd}
N 1620 -480 1820 -480 {lab=vdd}
N 1820 -480 2020 -480 {lab=vdd}
N -20 -430 -20 -480 {lab=vdd}
N 180 -430 180 -480 {lab=vdd}
N 460 -430 460 -480 {lab=vdd}
N 660 -430 660 -480 {lab=vdd}
N 1020 -430 1020 -480 {lab=vdd}
N 1220 -430 1220 -480 {lab=vdd}
N 1420 -430 1420 -480 {lab=vdd}
N 1620 -430 1620 -480 {lab=vdd}
N 1820 -430 1820 -480 {lab=vdd}
N 2020 -430 2020 -480 {lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 1 {name=MP3[2:0]
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -400 0 0 {name=MP1
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -400 0 1 {name=MP2
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -400 0 0 {name=MP4[2:0]
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 180 -400 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 460 -400 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 660 -400 0 1 {name=l4 lab=vdd}

N 20 -400 80 -400 {lab=d1}
N 80 -400 140 -400 {lab=d1}
N 80 -400 80 -340 {lab=d1}
N 180 -370 180 -340 {lab=d1}
N 80 -340 180 -340 {lab=d1}
N 180 -340 180 -230 {lab=d1}
N 500 -400 560 -400 {lab=d2}
N 560 -400 620 -400 {lab=d2}
N 560 -400 560 -340 {lab=d2}
N 460 -370 460 -340 {lab=d2}
N 460 -340 560 -340 {lab=d2}
N 460 -340 460 -230 {lab=d2}
C {lab_pin.sym} 180 -300 0 1 {name=l5 lab=d1}
C {lab_pin.sym} 460 -300 0 0 {name=l6 lab=d2}
N -20 -370 -20 100 {lab=out}
N -20 100 -20 170 {lab=out}
N -120 100 -20 100 {lab=out}
N 660 -370 660 140 {lab=nm}
N 660 140 660 170 {lab=nm}
N 660 140 700 140 {lab=nm}
N 700 140 700 200 {lab=nm}
N 700 200 700 340 {lab=nm}
N 700 340 -60 340 {lab=nm}
N -60 340 -60 200 {lab=nm}
C {lab_pin.sym} 660 0 0 1 {name=l7 lab=nm}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 -200 0 0 {name=M1
L=1
W=15
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 -200 0 1 {name=M2
L=1
W=15
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 -60 0 0 {name=M3
L=1
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -60 0 1 {name=M4
L=1
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 140 -200 0 0 {name=l8 lab=inp}
C {lab_pin.sym} 500 -200 0 1 {name=l9 lab=inn}
C {lab_pin.sym} 220 -60 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 420 -60 0 1 {name=l11 lab=inn}
C {lab_pin.sym} 180 -200 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 460 -200 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 260 -60 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 380 -60 0 0 {name=l15 lab=vss}

N 180 -170 180 -140 {lab=s1}
N 180 -140 260 -140 {lab=s1}
N 260 -140 380 -140 {lab=s1}
N 260 -140 260 -90 {lab=s1}
N 380 -140 380 -90 {lab=s1}
N 180 -140 180 170 {lab=s1}
N 260 -30 260 0 {lab=s2}
N 380 -30 380 0 {lab=s2}
N 260 0 380 0 {lab=s2}
N 380 0 460 0 {lab=s2}
N 460 -170 460 0 {lab=s2}
N 460 0 460 170 {lab=s2}
C {lab_pin.sym} 180 60 0 0 {name=l16 lab=s1}
C {lab_pin.sym} 460 60 0 1 {name=l17 lab=s2}

C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 1 {name=M5
L=2
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 200 0 0 {name=M7[1:0]
L=2
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 200 0 0 {name=M6
L=2
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -40 200 0 0 {name=MN2[2:0]
L=3
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 200 0 1 {name=MN1[2:0]
L=3
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 220 200 260 200 {lab=nt}
N 260 200 300 200 {lab=nt}
N 340 170 340 140 {lab=nt}
N 340 140 260 140 {lab=nt}
N 260 140 260 200 {lab=nt}
N 340 140 400 140 {lab=nt}
N 400 140 400 200 {lab=nt}
N 400 200 420 200 {lab=nt}
C {lab_pin.sym} 400 140 0 1 {name=l18 lab=nt}
C {lab_pin.sym} 180 200 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 340 200 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 460 200 0 1 {name=l21 lab=vss}
C {lab_pin.sym} -20 200 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 660 200 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 180 230 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 340 230 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 460 230 0 1 {name=l26 lab=vss}
C {lab_pin.sym} -20 230 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 660 230 0 0 {name=l28 lab=vss}
C {lab_pin.sym} -320 -120 0 1 {name=l29 lab=vss}
C {lab_pin.sym} -320 -200 0 1 {name=l30 lab=inp}
C {lab_pin.sym} -320 -160 0 1 {name=l31 lab=inn}

C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MUB[13:0]
L=4
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MU0
L=4
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=MU1[1:0]
L=4
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=MU2[3:0]
L=4
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=MU3[7:0]
L=4
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=MU4[15:0]
L=4
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 980 -400 0 0 {name=l32 lab=pbias}
C {lab_pin.sym} 1180 -400 0 0 {name=l33 lab=pbias}
C {lab_pin.sym} 1380 -400 0 0 {name=l34 lab=pbias}
C {lab_pin.sym} 1580 -400 0 0 {name=l35 lab=pbias}
C {lab_pin.sym} 1780 -400 0 0 {name=l36 lab=pbias}
C {lab_pin.sym} 1980 -400 0 0 {name=l37 lab=pbias}
C {lab_pin.sym} 880 -300 0 1 {name=l38 lab=pbias}
C {lab_pin.sym} 1020 -400 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1220 -400 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1420 -400 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1620 -400 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1820 -400 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 2020 -400 0 1 {name=l44 lab=vdd}
N 1020 -370 1020 -340 {lab=nt}
C {lab_pin.sym} 1020 -340 0 1 {name=l45 lab=nt}

N 1220 -370 1220 -250 {lab=leg0}
N 1220 -250 1220 -130 {lab=leg0}
N 1420 -370 1420 -250 {lab=leg1}
N 1420 -250 1420 -130 {lab=leg1}
N 1620 -370 1620 -250 {lab=leg2}
N 1620 -250 1620 -130 {lab=leg2}
N 1820 -370 1820 -250 {lab=leg3}
N 1820 -250 1820 -130 {lab=leg3}
N 2020 -370 2020 -250 {lab=leg4}
N 2020 -250 2020 -130 {lab=leg4}
C {lab_pin.sym} 1220 -250 0 1 {name=l46 lab=leg0}
C {lab_pin.sym} 1420 -250 0 1 {name=l47 lab=leg1}
C {lab_pin.sym} 1620 -250 0 1 {name=l48 lab=leg2}
C {lab_pin.sym} 1820 -250 0 1 {name=l49 lab=leg3}
C {lab_pin.sym} 2020 -250 0 1 {name=l50 lab=leg4}

C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=MS0
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -100 0 0 {name=MS1
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=MS2
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -100 0 0 {name=MS3
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -100 0 0 {name=MS4
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1220 -100 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1420 -100 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 1620 -100 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1820 -100 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 2020 -100 0 1 {name=l55 lab=vdd}
N 1220 -70 1220 -20 {lab=nt}
N 1420 -70 1420 -20 {lab=nt}
N 1620 -70 1620 -20 {lab=nt}
N 1820 -70 1820 -20 {lab=nt}
N 2020 -70 2020 -20 {lab=nt}
N 1220 -20 1420 -20 {lab=nt}
N 1420 -20 1620 -20 {lab=nt}
N 1620 -20 1820 -20 {lab=nt}
N 1820 -20 2020 -20 {lab=nt}
C {lab_pin.sym} 2020 -20 0 1 {name=l56 lab=nt}

C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=MIP0
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=MIN0
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=MIP1
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MIN1
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=MIP2
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MIN2
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1700 100 0 0 {name=MIP3
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=MIN3
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1900 100 0 0 {name=MIP4
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=MIN4
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 1120 130 1120 150 {lab=codeb0}
N 1120 150 1120 170 {lab=codeb0}
N 1120 150 1160 150 {lab=codeb0}
N 1160 150 1160 20 {lab=codeb0}
N 1160 20 1160 -100 {lab=codeb0}
N 1160 -100 1180 -100 {lab=codeb0}
N 1080 100 1080 150 {lab=code0}
N 1080 150 1080 200 {lab=code0}
N 1040 150 1080 150 {lab=code0}
C {lab_pin.sym} 1160 20 0 1 {name=l57 lab=codeb0}
C {lab_pin.sym} 1120 70 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1120 100 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1120 200 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 1120 230 0 1 {name=l61 lab=vss}

N 1320 130 1320 150 {lab=codeb1}
N 1320 150 1320 170 {lab=codeb1}
N 1320 150 1360 150 {lab=codeb1}
N 1360 150 1360 20 {lab=codeb1}
N 1360 20 1360 -100 {lab=codeb1}
N 1360 -100 1380 -100 {lab=codeb1}
N 1280 100 1280 150 {lab=code1}
N 1280 150 1280 200 {lab=code1}
N 1240 150 1280 150 {lab=code1}
C {lab_pin.sym} 1360 20 0 1 {name=l62 lab=codeb1}
C {lab_pin.sym} 1320 70 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1320 100 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 1320 200 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1320 230 0 1 {name=l66 lab=vss}

N 1520 130 1520 150 {lab=codeb2}
N 1520 150 1520 170 {lab=codeb2}
N 1520 150 1560 150 {lab=codeb2}
N 1560 150 1560 20 {lab=codeb2}
N 1560 20 1560 -100 {lab=codeb2}
N 1560 -100 1580 -100 {lab=codeb2}
N 1480 100 1480 150 {lab=code2}
N 1480 150 1480 200 {lab=code2}
N 1440 150 1480 150 {lab=code2}
C {lab_pin.sym} 1560 20 0 1 {name=l67 lab=codeb2}
C {lab_pin.sym} 1520 70 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 1520 100 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1520 200 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 1520 230 0 1 {name=l71 lab=vss}

N 1720 130 1720 150 {lab=codeb3}
N 1720 150 1720 170 {lab=codeb3}
N 1720 150 1760 150 {lab=codeb3}
N 1760 150 1760 20 {lab=codeb3}
N 1760 20 1760 -100 {lab=codeb3}
N 1760 -100 1780 -100 {lab=codeb3}
N 1680 100 1680 150 {lab=code3}
N 1680 150 1680 200 {lab=code3}
N 1640 150 1680 150 {lab=code3}
C {lab_pin.sym} 1760 20 0 1 {name=l72 lab=codeb3}
C {lab_pin.sym} 1720 70 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1720 100 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 1720 200 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1720 230 0 1 {name=l76 lab=vss}

N 1920 130 1920 150 {lab=codeb4}
N 1920 150 1920 170 {lab=codeb4}
N 1920 150 1960 150 {lab=codeb4}
N 1960 150 1960 20 {lab=codeb4}
N 1960 20 1960 -100 {lab=codeb4}
N 1960 -100 1980 -100 {lab=codeb4}
N 1880 100 1880 150 {lab=code4}
N 1880 150 1880 200 {lab=code4}
N 1840 150 1880 150 {lab=code4}
C {lab_pin.sym} 1960 20 0 1 {name=l77 lab=codeb4}
C {lab_pin.sym} 1920 70 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 1920 100 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1920 200 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 1920 230 0 1 {name=l81 lab=vss}

C {capa.sym} -420 500 0 0 {name=Cd1 m=1 value=5f lvs_ignore=open}
C {capa.sym} -340 500 0 0 {name=Cd2 m=1 value=5f lvs_ignore=open}
C {capa.sym} -260 500 0 0 {name=Cnm m=1 value=5f lvs_ignore=open}
C {capa.sym} -180 500 0 0 {name=Cout m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} -420 470 0 0 {name=l82 lab=d1}
C {lab_pin.sym} -340 470 0 0 {name=l83 lab=d2}
C {lab_pin.sym} -260 470 0 0 {name=l84 lab=nm}
C {lab_pin.sym} -180 470 0 0 {name=l85 lab=out}
C {lab_pin.sym} -420 530 0 0 {name=l86 lab=vss}
C {lab_pin.sym} -340 530 0 0 {name=l87 lab=vss}
C {lab_pin.sym} -260 530 0 0 {name=l88 lab=vss}
C {lab_pin.sym} -180 530 0 0 {name=l89 lab=vss}
