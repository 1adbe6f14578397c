v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Busy and tone complements} -760 -460 0 0 0.3 0.3 {}
T {Minimum length, HVT PMOS. tone_n is on the critical path
to one OAI and one AOI, busy_n drives the input switch
and both AOI, whose timing does not matter} -760 -420 0 0 0.2 0.2 {}
T {Make-before-break drive of the string ends} -40 -620 0 0 0.3 0.3 {}
T {gp_unit = !(busy & (tone_n | gp_short)), gp_short = !(busy & (tone | gp_unit))
gn_unit = !(busy_n | (tone_n & gn_short)), gn_short = !(busy_n | (tone & gn_unit))
Each switch of a pair turns off only after its partner has turned on, so the string
is never open. An open end would move by millivolts a picosecond under the string
current. At most three gates from the tone pin to the last switch keep the lag short.
HVT PMOS throughout, because standard PMOS leaks up to 40 nA/um at ff, 85 C} -40 -580 0 0 0.2 0.2 {}
T {OAI 16/6 um for the 36 um top switches, AOI 8/4 um for the 8 um bottom ones} 0 840 0 0 0.2 0.2 {}
T {Resistor string, res_high_po 2.85 x 4 um, about 0.6 kOhm each} 1200 -800 0 0 0.3 0.3 {}
T {RH1, RH2 and RL1, RL2 form the halves (2 R = 22 units each), and the eleven
resistors of RU and of RD in parallel form the end units (R/11). Equal resistors keep
the ratio over process and temperature. The tone steers each end of the string through
or around its unit, so u sits at 23/45 (tone high) or 22/45 (tone low) of rtop - rbot.
2.5 kOhm in all: 0.67 mA at tt puts 0.68 kOhm behind u, so u settles to 1% of its
step within 1.8 ns of a tone edge at ss into two OTA inputs, phase_det's tone
capacitor (130 fF) and 50 fF} 1200 -760 0 0 0.2 0.2 {}
T {Steering switches: both paths of an end carry an equal switch, so the switch
resistance (about 100 ohm at tt) only scales the step with the string, by 5%.
HVT 36 um (P) and 8 um (N) have about the same resistance, which keeps the
centre midway between rtop and rbot, and light gates for a short lag. All four are off
outside a search, so the string draws leakage only} 1760 280 0 0 0.2 0.2 {}
T {Input switch} 1860 -400 0 0 0.3 0.3 {}
T {LVT, since at 1.62 V and -40 C a standard switch at 0.9 V
is nearly off. About 2 kOhm there, which only carries the
gate current of u, so its distortion stays far below the filter's} 1860 -360 0 0 0.2 0.2 {}
T {Estimated wire load of u, dropped from LVS} 2360 120 0 0 0.2 0.2 {}

C {ipin.sym} 1860 -180 0 0 {name=p1 lab=vin sim_pinnumber=1}
C {opin.sym} 2520 -60 0 0 {name=p2 lab=u sim_pinnumber=2}
C {ipin.sym} -700 -180 0 0 {name=p3 lab=busy sim_pinnumber=3}
C {ipin.sym} -700 120 0 0 {name=p4 lab=tone sim_pinnumber=4}
C {ipin.sym} 1200 -540 0 0 {name=p5 lab=rtop sim_pinnumber=5}
C {ipin.sym} 1200 420 0 0 {name=p6 lab=rbot sim_pinnumber=6}
C {iopin.sym} -700 -300 0 1 {name=p7 lab=vdd sim_pinnumber=7}
C {iopin.sym} -700 240 0 1 {name=p8 lab=vss sim_pinnumber=8}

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
C {lab_pin.sym} -540 -240 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -540 -120 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -540 -60 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -440 -180 0 1 {name=l4 lab=busy_n}
N -700 -300 -540 -300 {lab=vdd}
N -540 -300 -540 -270 {lab=vdd}
N -700 -180 -580 -180 {lab=busy}
N -580 -240 -580 -180 {lab=busy}
N -580 -180 -580 -120 {lab=busy}
N -540 -210 -540 -180 {lab=busy_n}
N -540 -180 -540 -150 {lab=busy_n}
N -540 -180 -440 -180 {lab=busy_n}
N -540 -90 -540 -60 {lab=vss}

C {sky130_fd_pr/pfet_01v8_hvt.sym} -560 60 0 0 {name=MP2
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
C {sky130_fd_pr/nfet_01v8.sym} -560 180 0 0 {name=MN2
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
C {lab_pin.sym} -540 0 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -540 60 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} -540 180 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -440 120 0 1 {name=l8 lab=tone_n}
N -540 0 -540 30 {lab=vdd}
N -700 120 -580 120 {lab=tone}
N -580 60 -580 120 {lab=tone}
N -580 120 -580 180 {lab=tone}
N -540 90 -540 120 {lab=tone_n}
N -540 120 -540 150 {lab=tone_n}
N -540 120 -440 120 {lab=tone_n}
N -540 210 -540 240 {lab=vss}
N -700 240 -540 240 {lab=vss}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -300 0 0 {name=MP3
L=0.15
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -300 0 0 {name=MP4
L=0.15
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -180 0 0 {name=MP5
L=0.15
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=MN3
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
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN4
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
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=MN5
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
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 -360 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 320 -300 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 320 -180 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 320 60 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=l16 lab=vss}
C {lab_pin.sym} -20 -180 0 0 {name=l17 lab=busy}
C {lab_pin.sym} 260 -300 0 0 {name=l18 lab=tone_n}
C {lab_pin.sym} 260 -180 0 0 {name=l19 lab=gp_short}
C {lab_pin.sym} -40 60 0 0 {name=l20 lab=tone_n}
C {lab_pin.sym} 260 60 0 0 {name=l21 lab=gp_short}
C {lab_pin.sym} 320 -240 0 1 {name=l22 lab=oai_unit_p}
C {lab_pin.sym} 320 -120 0 1 {name=l23 lab=gp_unit}
C {lab_pin.sym} 320 0 0 1 {name=l24 lab=oai_unit_n}
N 20 -360 320 -360 {lab=vdd}
N 20 -360 20 -330 {lab=vdd}
N 320 -360 320 -330 {lab=vdd}
N 320 -360 660 -360 {lab=vdd}
N -20 -300 -20 -180 {lab=busy}
N -20 -180 -20 -60 {lab=busy}
N 280 -300 260 -300 {lab=tone_n}
N 280 -180 260 -180 {lab=gp_short}
N 320 -270 320 -240 {lab=oai_unit_p}
N 320 -240 320 -210 {lab=oai_unit_p}
N 20 -270 20 -120 {lab=gp_unit}
N 320 -150 320 -120 {lab=gp_unit}
N 20 -120 320 -120 {lab=gp_unit}
N 20 -120 20 -90 {lab=gp_unit}
N 20 -30 20 0 {lab=oai_unit_n}
N 20 0 20 30 {lab=oai_unit_n}
N 20 0 320 0 {lab=oai_unit_n}
N 320 0 320 30 {lab=oai_unit_n}
N -20 60 -40 60 {lab=tone_n}
N 280 60 260 60 {lab=gp_short}
N 20 90 20 120 {lab=vss}
N 320 90 320 120 {lab=vss}
N 20 120 320 120 {lab=vss}
N 320 120 660 120 {lab=vss}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 640 -300 0 0 {name=MP6
L=0.15
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 940 -300 0 0 {name=MP7
L=0.15
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 940 -180 0 0 {name=MP8
L=0.15
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 -60 0 0 {name=MN6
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
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 60 0 0 {name=MN7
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
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 940 60 0 0 {name=MN8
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
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 660 -300 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 960 -300 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 960 -180 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 660 -60 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 660 60 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 960 60 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 620 -180 0 0 {name=l31 lab=busy}
C {lab_pin.sym} 900 -300 0 0 {name=l32 lab=tone}
C {lab_pin.sym} 900 -180 0 0 {name=l33 lab=gp_unit}
C {lab_pin.sym} 600 60 0 0 {name=l34 lab=tone}
C {lab_pin.sym} 900 60 0 0 {name=l35 lab=gp_unit}
C {lab_pin.sym} 960 -240 0 1 {name=l36 lab=oai_short_p}
C {lab_pin.sym} 960 -120 0 1 {name=l37 lab=gp_short}
C {lab_pin.sym} 960 0 0 1 {name=l38 lab=oai_short_n}
N 660 -360 960 -360 {lab=vdd}
N 660 -360 660 -330 {lab=vdd}
N 960 -360 960 -330 {lab=vdd}
N 620 -300 620 -180 {lab=busy}
N 620 -180 620 -60 {lab=busy}
N 920 -300 900 -300 {lab=tone}
N 920 -180 900 -180 {lab=gp_unit}
N 960 -270 960 -240 {lab=oai_short_p}
N 960 -240 960 -210 {lab=oai_short_p}
N 660 -270 660 -120 {lab=gp_short}
N 960 -150 960 -120 {lab=gp_short}
N 660 -120 960 -120 {lab=gp_short}
N 660 -120 660 -90 {lab=gp_short}
N 660 -30 660 0 {lab=oai_short_n}
N 660 0 660 30 {lab=oai_short_n}
N 660 0 960 0 {lab=oai_short_n}
N 960 0 960 30 {lab=oai_short_n}
N 620 60 600 60 {lab=tone}
N 920 60 900 60 {lab=gp_unit}
N 660 90 660 120 {lab=vss}
N 960 90 960 120 {lab=vss}
N 660 120 960 120 {lab=vss}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 360 0 0 {name=MP9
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
model=pfet_01v8_hvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 480 0 0 {name=MP10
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
model=pfet_01v8_hvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 480 0 0 {name=MP11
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
model=pfet_01v8_hvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MN9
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
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN10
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
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MN11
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
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 300 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 20 360 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 20 480 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 320 480 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 320 600 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 20 720 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l46 lab=vss}
C {lab_pin.sym} -40 360 0 0 {name=l47 lab=busy_n}
C {lab_pin.sym} -20 510 0 0 {name=l48 lab=tone_n}
C {lab_pin.sym} 260 480 0 0 {name=l49 lab=gn_short}
C {lab_pin.sym} 260 600 0 0 {name=l50 lab=busy_n}
C {lab_pin.sym} -40 720 0 0 {name=l51 lab=gn_short}
C {lab_pin.sym} 320 420 0 1 {name=l52 lab=aoi_unit_p}
C {lab_pin.sym} 320 540 0 1 {name=l53 lab=gn_unit}
C {lab_pin.sym} 20 660 0 1 {name=l54 lab=aoi_unit_n}
N 20 300 20 330 {lab=vdd}
N 20 300 660 300 {lab=vdd}
N -20 360 -40 360 {lab=busy_n}
N 20 390 20 420 {lab=aoi_unit_p}
N 20 420 20 450 {lab=aoi_unit_p}
N 20 420 320 420 {lab=aoi_unit_p}
N 320 420 320 450 {lab=aoi_unit_p}
N -20 480 -20 510 {lab=tone_n}
N -20 510 -20 600 {lab=tone_n}
N 280 480 260 480 {lab=gn_short}
N 20 510 20 540 {lab=gn_unit}
N 20 540 20 570 {lab=gn_unit}
N 320 510 320 540 {lab=gn_unit}
N 320 540 320 570 {lab=gn_unit}
N 20 540 320 540 {lab=gn_unit}
N 280 600 260 600 {lab=busy_n}
N 20 630 20 660 {lab=aoi_unit_n}
N 20 660 20 690 {lab=aoi_unit_n}
N -20 720 -40 720 {lab=gn_short}
N 20 750 20 780 {lab=vss}
N 320 630 320 780 {lab=vss}
N 20 780 320 780 {lab=vss}
N 320 780 660 780 {lab=vss}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 640 360 0 0 {name=MP12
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
model=pfet_01v8_hvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 640 480 0 0 {name=MP13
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
model=pfet_01v8_hvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 940 480 0 0 {name=MP14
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
model=pfet_01v8_hvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 940 600 0 0 {name=MN12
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
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 600 0 0 {name=MN13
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
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 720 0 0 {name=MN14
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
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 660 360 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 660 480 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 960 480 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 960 600 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 660 600 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 660 720 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 600 360 0 0 {name=l61 lab=busy_n}
C {lab_pin.sym} 620 510 0 0 {name=l62 lab=tone}
C {lab_pin.sym} 900 480 0 0 {name=l63 lab=gn_unit}
C {lab_pin.sym} 900 600 0 0 {name=l64 lab=busy_n}
C {lab_pin.sym} 600 720 0 0 {name=l65 lab=gn_unit}
C {lab_pin.sym} 960 420 0 1 {name=l66 lab=aoi_short_p}
C {lab_pin.sym} 960 540 0 1 {name=l67 lab=gn_short}
C {lab_pin.sym} 660 660 0 1 {name=l68 lab=aoi_short_n}
N 660 300 660 330 {lab=vdd}
N 620 360 600 360 {lab=busy_n}
N 660 390 660 420 {lab=aoi_short_p}
N 660 420 660 450 {lab=aoi_short_p}
N 660 420 960 420 {lab=aoi_short_p}
N 960 420 960 450 {lab=aoi_short_p}
N 620 480 620 510 {lab=tone}
N 620 510 620 600 {lab=tone}
N 920 480 900 480 {lab=gn_unit}
N 660 510 660 540 {lab=gn_short}
N 660 540 660 570 {lab=gn_short}
N 960 510 960 540 {lab=gn_short}
N 960 540 960 570 {lab=gn_short}
N 660 540 960 540 {lab=gn_short}
N 920 600 900 600 {lab=busy_n}
N 660 630 660 660 {lab=aoi_short_n}
N 660 660 660 690 {lab=aoi_short_n}
N 620 720 600 720 {lab=gn_unit}
N 660 750 660 780 {lab=vss}
N 960 630 960 780 {lab=vss}
N 660 780 960 780 {lab=vss}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 -480 0 0 {name=MPU
L=0.15
W=36
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 -480 0 0 {name=MPS
L=0.15
W=36
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 1320 -480 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1620 -480 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 1260 -480 0 0 {name=l71 lab=gp_unit}
C {lab_pin.sym} 1560 -480 0 0 {name=l72 lab=gp_short}
C {lab_pin.sym} 1320 -420 0 1 {name=l73 lab=top_unit}
N 1200 -540 1320 -540 {lab=rtop}
N 1320 -540 1620 -540 {lab=rtop}
N 1320 -540 1320 -510 {lab=rtop}
N 1620 -540 1620 -510 {lab=rtop}
N 1280 -480 1260 -480 {lab=gp_unit}
N 1580 -480 1560 -480 {lab=gp_short}
N 1320 -450 1320 -420 {lab=top_unit}
N 1320 -420 1320 -390 {lab=top_unit}

C {sky130_fd_pr/res_high_po_2p85.sym} 1320 -360 0 0 {name=RU[10:0]
L=4
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1620 -240 0 0 {name=RH1
L=4
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1620 -120 0 0 {name=RH2
L=4
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1620 0 0 0 {name=RL1
L=4
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1620 120 0 0 {name=RL2
L=4
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1320 240 0 0 {name=RD[10:0]
L=4
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1300 -360 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 1600 -240 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1600 -120 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 1600 0 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 1600 120 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 1300 240 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1620 -300 0 1 {name=l80 lab=top}
C {lab_pin.sym} 1620 -180 0 1 {name=l81 lab=upper}
C {lab_pin.sym} 1620 60 0 1 {name=l82 lab=lower}
C {lab_pin.sym} 1620 180 0 1 {name=l83 lab=bottom}
C {lab_pin.sym} 1320 300 0 1 {name=l84 lab=bottom_unit}
N 1320 -330 1320 -300 {lab=top}
N 1320 -300 1620 -300 {lab=top}
N 1620 -450 1620 -300 {lab=top}
N 1620 -300 1620 -270 {lab=top}
N 1620 -210 1620 -180 {lab=upper}
N 1620 -180 1620 -150 {lab=upper}
N 1620 -90 1620 -60 {lab=u}
N 1620 -60 1620 -30 {lab=u}
N 1620 -60 1980 -60 {lab=u}
N 1620 30 1620 60 {lab=lower}
N 1620 60 1620 90 {lab=lower}
N 1620 150 1620 180 {lab=bottom}
N 1320 180 1620 180 {lab=bottom}
N 1320 180 1320 210 {lab=bottom}
N 1620 180 1620 330 {lab=bottom}
N 1320 270 1320 300 {lab=bottom_unit}
N 1320 300 1320 330 {lab=bottom_unit}

C {sky130_fd_pr/nfet_01v8.sym} 1300 360 0 0 {name=MNU
L=0.15
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 360 0 0 {name=MNS
L=0.15
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1320 360 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1620 360 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 1260 360 0 0 {name=l87 lab=gn_unit}
C {lab_pin.sym} 1560 360 0 0 {name=l88 lab=gn_short}
N 1280 360 1260 360 {lab=gn_unit}
N 1580 360 1560 360 {lab=gn_short}
N 1320 390 1320 420 {lab=rbot}
N 1620 390 1620 420 {lab=rbot}
N 1320 420 1620 420 {lab=rbot}
N 1200 420 1320 420 {lab=rbot}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1960 -120 0 0 {name=MNI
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2260 -120 0 0 {name=MPI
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
C {lab_pin.sym} 1980 -120 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 2280 -120 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 1920 -120 0 0 {name=l91 lab=busy_n}
C {lab_pin.sym} 2220 -120 0 0 {name=l92 lab=busy}
N 1860 -180 1980 -180 {lab=vin}
N 1980 -180 2280 -180 {lab=vin}
N 1980 -180 1980 -150 {lab=vin}
N 2280 -180 2280 -150 {lab=vin}
N 1940 -120 1920 -120 {lab=busy_n}
N 2240 -120 2220 -120 {lab=busy}
N 1980 -90 1980 -60 {lab=u}
N 1980 -60 2280 -60 {lab=u}
N 2280 -90 2280 -60 {lab=u}
N 2280 -60 2420 -60 {lab=u}
N 2420 -60 2520 -60 {lab=u}

C {capa.sym} 2420 0 0 0 {name=Cu m=1 value=50f lvs_ignore=open}
C {lab_pin.sym} 2420 60 0 1 {name=l93 lab=vss}
N 2420 -60 2420 -30 {lab=u}
N 2420 30 2420 60 {lab=vss}
