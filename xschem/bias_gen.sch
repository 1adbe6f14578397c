v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference mirror, 1:1 into the PMOS diode} -140 -440 0 0 0.3 0.3 {}
T {MN0: ten units take the 10 uA reference, MN1 is ten more, so 10 uA.
MP0: 130 units equal to a DAC unit (W/L = 1/4), so a DAC unit carries
10 uA / 130 = 77 nA and code 16 sits near 1.1 MHz at tt. The full 10 uA
charges the 20 pF of DAC gates on pbias in about 1.5 us at start-up} -140 -400 0 0 0.2 0.2 {}

C {ipin.sym} -120 -100 0 0 {name=p1 lab=ibias sim_pinnumber=1}
C {opin.sym} 300 -160 0 0 {name=p2 lab=pbias sim_pinnumber=2}
C {iopin.sym} -120 -300 0 1 {name=p3 lab=vdd sim_pinnumber=3}
C {iopin.sym} -120 60 0 1 {name=p4 lab=vss sim_pinnumber=4}

N -120 -300 200 -300 {lab=vdd}
N 200 -300 200 -250 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 180 -220 0 0 {name=MP0[129:0]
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
C {lab_pin.sym} 200 -220 0 1 {name=l1 lab=vdd}
N 120 -220 160 -220 {lab=pbias}
N 120 -160 120 -220 {lab=pbias}
N 200 -190 200 -160 {lab=pbias}
N 200 -160 120 -160 {lab=pbias}
N 200 -160 300 -160 {lab=pbias}
N 200 -160 200 -70 {lab=pbias}

C {sky130_fd_pr/nfet_01v8.sym} 180 -40 0 0 {name=MN1[9:0]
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
C {sky130_fd_pr/nfet_01v8.sym} 20 -40 0 1 {name=MN0[9:0]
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
N -120 -100 0 -100 {lab=ibias}
N 0 -100 0 -70 {lab=ibias}
N 0 -100 100 -100 {lab=ibias}
N 100 -100 100 -40 {lab=ibias}
N 40 -40 100 -40 {lab=ibias}
N 100 -40 160 -40 {lab=ibias}
N 0 -10 0 60 {lab=vss}
N 200 -10 200 60 {lab=vss}
N -120 60 0 60 {lab=vss}
N 0 60 200 60 {lab=vss}
C {lab_pin.sym} 0 -40 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 200 -40 0 1 {name=l3 lab=vss}
