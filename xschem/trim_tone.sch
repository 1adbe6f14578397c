v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Busy complement} -760 -500 0 0 0.3 0.3 {}
T {MP1 HVT 4 um: busy_n rises only at the end of a search, so a slow
edge into the 0.6 pF gate of MPT is fine.
MN1 8 um holds busy_n low during a search. Each tone step kicks
busy_n through the channel of MPT, and with 2 um the gate took
about 2 ns to recover, which stretched the settling of u} -760 -460 0 0 0.2 0.2 {}
T {Tone drive of t} -40 -620 0 0 0.3 0.3 {}
T {gp = !(busy & tone) turns MPD on, gn = !(busy_n | tone) turns MND on,
so t follows tone during a search and floats outside it.
One gate from the tone pin to each driver keeps the lag short.
HVT PMOS throughout, because standard PMOS leaks up to 40 nA/um at ff, 85 C} -40 -580 0 0 0.2 0.2 {}
T {NAND: MP2, MP3 HVT 2 um, MN2, MN3 2 um stacked,
only the gate of MPD to drive} 100 -140 0 0 0.2 0.2 {}
T {NOR: MP4, MP5 HVT 4 um stacked, MN4, MN5 1 um,
only the gate of MND to drive} 100 580 0 0 0.2 0.2 {}
T {Rail switches at full gate drive} 660 -380 0 0 0.3 0.3 {}
T {MPD HVT 6 um, MND 2 um: about 0.7 kOhm and
0.4 kOhm at ss_cold, small beside RT. Closer drops
on the two rails keep the centre on vcm} 660 -340 0 0 0.2 0.2 {}
T {RT 1.41 x 38.5 um, about 9 kOhm.
With R0' = RZ + switch + vcm source
(about 225 Ohm at tt) the step at u is
vdd R0' / (R0' + RT), 40 mVpp at tt} 860 -260 0 0 0.2 0.2 {}
T {Tone return to vcm} 1000 380 0 0 0.3 0.3 {}
T {RZ: 16 units of 1.41 x 4 um in parallel, 75 Ohm, the same
poly as RT. R0' stays near 300 Ohm at ss_cold, so u settles to 1%
within 1.5 ns into about 0.8 pF (two OTA inputs, the 27 threshold
capacitors of phase_det and wiring).
MPT LVT 200/0.35 um (20 fingers): about 125 Ohm at ss_cold, where
the switch sits at mid-supply with 0.9 V of gate drive. A wider
switch adds channel capacitance at m and vcm and slows u at tt.
MNT LVT 20/0.15 um: nearly off at ss_cold, it cuts the switch by a third
at tt and by half at ff for little capacitance. Both are off outside a search} 1000 420 0 0 0.2 0.2 {}
T {Input switch} 1460 -380 0 0 0.3 0.3 {}
T {MNI 5/0.15 um, MPI 10/0.35 um, LVT, since at 1.62 V and -40 C
a standard switch at 0.9 V is nearly off. About 2.3 kOhm there,
which only carries the current of the capacitance on u} 1460 -340 0 0 0.2 0.2 {}
T {Estimated wire load of u, dropped from LVS} 1800 220 0 0 0.2 0.2 {}

C {ipin.sym} 1460 -120 0 0 {name=p1 lab=vin sim_pinnumber=1}
C {opin.sym} 1960 60 0 0 {name=p2 lab=u sim_pinnumber=2}
C {ipin.sym} -700 -180 0 0 {name=p3 lab=busy sim_pinnumber=3}
C {ipin.sym} -700 60 0 0 {name=p4 lab=tone sim_pinnumber=4}
C {ipin.sym} 1060 300 0 0 {name=p5 lab=vcm sim_pinnumber=5}
C {iopin.sym} -700 -300 0 1 {name=p6 lab=vdd sim_pinnumber=6}
C {iopin.sym} -700 -30 0 1 {name=p7 lab=vss sim_pinnumber=7}

C {sky130_fd_pr/pfet_01v8_hvt.sym} -560 -240 0 0 {name=MP1
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -560 -120 0 0 {name=MN1
L=0.15
W=8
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
C {lab_pin.sym} -540 -240 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -540 -120 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -440 -180 0 1 {name=l3 lab=busy_n}
C {lab_pin.sym} -600 60 0 1 {name=l4 lab=tone}
N -700 -300 -540 -300 {lab=vdd}
N -540 -300 -540 -270 {lab=vdd}
N -700 -180 -580 -180 {lab=busy}
N -580 -240 -580 -180 {lab=busy}
N -580 -180 -580 -120 {lab=busy}
N -540 -210 -540 -180 {lab=busy_n}
N -540 -180 -540 -150 {lab=busy_n}
N -540 -180 -440 -180 {lab=busy_n}
N -540 -90 -540 -30 {lab=vss}
N -700 -30 -540 -30 {lab=vss}
N -700 60 -600 60 {lab=tone}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -300 0 0 {name=MP2
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -300 0 0 {name=MP3
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -180 0 0 {name=MN2
L=0.15
W=2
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
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=MN3
L=0.15
W=2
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
C {lab_pin.sym} 20 -360 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 320 -300 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 -180 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 20 -60 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l10 lab=vss}
C {lab_pin.sym} -40 -300 0 0 {name=l11 lab=busy}
C {lab_pin.sym} 260 -300 0 0 {name=l12 lab=tone}
C {lab_pin.sym} -40 -180 0 0 {name=l13 lab=tone}
C {lab_pin.sym} -40 -60 0 0 {name=l14 lab=busy}
C {lab_pin.sym} 20 -120 0 1 {name=l15 lab=nand_mid}
C {lab_pin.sym} 420 -240 0 1 {name=l16 lab=gp}
N 20 -360 320 -360 {lab=vdd}
N 20 -360 20 -330 {lab=vdd}
N 320 -360 320 -330 {lab=vdd}
N -20 -300 -40 -300 {lab=busy}
N 280 -300 260 -300 {lab=tone}
N 20 -270 20 -240 {lab=gp}
N 320 -270 320 -240 {lab=gp}
N 20 -240 320 -240 {lab=gp}
N 320 -240 420 -240 {lab=gp}
N 420 -240 700 -240 {lab=gp}
N 20 -240 20 -210 {lab=gp}
N -20 -180 -40 -180 {lab=tone}
N 20 -150 20 -120 {lab=nand_mid}
N 20 -120 20 -90 {lab=nand_mid}
N -20 -60 -40 -60 {lab=busy}
N 20 -30 20 0 {lab=vss}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 240 0 0 {name=MP4
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 360 0 0 {name=MP5
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MN4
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
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 480 0 0 {name=MN5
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
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 180 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 20 240 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 20 360 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 480 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 320 480 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 20 540 0 0 {name=l22 lab=vss}
C {lab_pin.sym} -40 240 0 0 {name=l23 lab=busy_n}
C {lab_pin.sym} -40 360 0 0 {name=l24 lab=tone}
C {lab_pin.sym} -40 480 0 0 {name=l25 lab=tone}
C {lab_pin.sym} 260 480 0 0 {name=l26 lab=busy_n}
C {lab_pin.sym} 20 300 0 1 {name=l27 lab=nor_mid}
C {lab_pin.sym} 420 420 0 1 {name=l28 lab=gn}
N 20 180 20 210 {lab=vdd}
N -20 240 -40 240 {lab=busy_n}
N 20 270 20 300 {lab=nor_mid}
N 20 300 20 330 {lab=nor_mid}
N -20 360 -40 360 {lab=tone}
N 20 390 20 420 {lab=gn}
N 20 420 20 450 {lab=gn}
N 20 420 320 420 {lab=gn}
N 320 420 320 450 {lab=gn}
N 320 420 420 420 {lab=gn}
N 420 420 680 420 {lab=gn}
N -20 480 -40 480 {lab=tone}
N 280 480 260 480 {lab=busy_n}
N 20 510 20 540 {lab=vss}
N 320 510 320 540 {lab=vss}
N 20 540 320 540 {lab=vss}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 760 -180 0 0 {name=MPD
L=0.15
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 60 0 0 {name=MND
L=0.15
W=2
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
C {lab_pin.sym} 780 -240 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 780 -180 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 780 60 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 780 120 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 880 -60 0 1 {name=l33 lab=t}
N 700 -240 700 -180 {lab=gp}
N 700 -180 740 -180 {lab=gp}
N 680 420 680 60 {lab=gn}
N 680 60 740 60 {lab=gn}
N 780 -240 780 -210 {lab=vdd}
N 780 -150 780 -60 {lab=t}
N 780 -60 780 30 {lab=t}
N 780 -60 880 -60 {lab=t}
N 880 -60 1000 -60 {lab=t}
N 780 90 780 120 {lab=vss}

C {sky130_fd_pr/res_high_po_1p41.sym} 1000 -30 0 0 {name=RT
L=38.5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 980 -30 0 0 {name=l34 lab=vss}
N 1000 0 1000 60 {lab=u}
N 1000 60 1200 60 {lab=u}

C {sky130_fd_pr/res_high_po_1p41.sym} 1200 120 0 0 {name=RZ[15:0]
L=4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1180 120 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1300 180 0 1 {name=l36 lab=m}
N 1200 60 1200 90 {lab=u}
N 1200 150 1200 180 {lab=m}
N 1200 180 1200 210 {lab=m}
N 1200 180 1300 180 {lab=m}
N 1300 180 1400 180 {lab=m}
N 1400 180 1400 210 {lab=m}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1180 240 0 0 {name=MNT
L=0.15
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 240 0 0 {name=MPT
L=0.35
W=200
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1200 240 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1400 240 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1160 240 0 0 {name=l39 lab=busy}
C {lab_pin.sym} 1360 240 0 0 {name=l40 lab=busy_n}
N 1200 270 1200 300 {lab=vcm}
N 1400 270 1400 300 {lab=vcm}
N 1200 300 1400 300 {lab=vcm}
N 1060 300 1200 300 {lab=vcm}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 -60 0 0 {name=MNI
L=0.15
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 -60 0 0 {name=MPI
L=0.35
W=10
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
C {lab_pin.sym} 1580 -60 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1780 -60 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1540 -60 0 0 {name=l43 lab=busy_n}
C {lab_pin.sym} 1740 -60 0 0 {name=l44 lab=busy}
N 1460 -120 1580 -120 {lab=vin}
N 1580 -120 1780 -120 {lab=vin}
N 1580 -120 1580 -90 {lab=vin}
N 1780 -120 1780 -90 {lab=vin}
N 1580 -30 1580 60 {lab=u}
N 1780 -30 1780 60 {lab=u}
N 1200 60 1580 60 {lab=u}
N 1580 60 1780 60 {lab=u}
N 1780 60 1860 60 {lab=u}
N 1860 60 1960 60 {lab=u}

C {capa.sym} 1860 120 0 0 {name=Cu m=1 value=50f lvs_ignore=open}
C {lab_pin.sym} 1860 180 0 1 {name=l45 lab=vss}
N 1860 60 1860 90 {lab=u}
N 1860 150 1860 180 {lab=vss}
