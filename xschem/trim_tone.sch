v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -700 0 0 {name=p1 lab=vin sim_pinnumber=1}
N -700 -700 -640 -700 {lab=vin}
C {lab_pin.sym} -640 -700 0 1 {name=l1 lab=vin}
C {opin.sym} -700 -640 0 1 {name=p2 lab=u sim_pinnumber=2}
N -700 -640 -640 -640 {lab=u}
C {lab_pin.sym} -640 -640 0 1 {name=l2 lab=u}
C {ipin.sym} -700 -580 0 0 {name=p3 lab=busy sim_pinnumber=3}
N -700 -580 -640 -580 {lab=busy}
C {lab_pin.sym} -640 -580 0 1 {name=l3 lab=busy}
C {ipin.sym} -700 -520 0 0 {name=p4 lab=tone sim_pinnumber=4}
N -700 -520 -640 -520 {lab=tone}
C {lab_pin.sym} -640 -520 0 1 {name=l4 lab=tone}
C {ipin.sym} -700 -460 0 0 {name=p5 lab=rtop sim_pinnumber=5}
N -700 -460 -640 -460 {lab=rtop}
C {lab_pin.sym} -640 -460 0 1 {name=l5 lab=rtop}
C {ipin.sym} -700 -400 0 0 {name=p6 lab=rbot sim_pinnumber=6}
N -700 -400 -640 -400 {lab=rbot}
C {lab_pin.sym} -640 -400 0 1 {name=l6 lab=rbot}
C {iopin.sym} -700 -340 0 1 {name=p7 lab=vdd sim_pinnumber=7}
N -700 -340 -640 -340 {lab=vdd}
C {lab_pin.sym} -640 -340 0 1 {name=l7 lab=vdd}
C {iopin.sym} -700 -280 0 1 {name=p8 lab=vss sim_pinnumber=8}
N -700 -280 -640 -280 {lab=vss}
C {lab_pin.sym} -640 -280 0 1 {name=l8 lab=vss}
T {Busy and tone complements} -420 -360 0 0 0.3 0.3 {}
T {Minimum length, HVT PMOS. tone_n is on the critical path
to one OAI and one AOI, busy_n drives the input switch
and both AOI, whose timing does not matter} -420 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -340 -180 0 0 {name=MP1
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
C {lab_pin.sym} -320 -180 0 1 {name=l9 lab=vdd}
N -320 -210 -320 -230 {lab=vdd}
C {lab_pin.sym} -320 -230 0 1 {name=l10 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -340 -60 0 0 {name=MN1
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
C {lab_pin.sym} -320 -60 0 1 {name=l11 lab=vss}
N -320 -30 -320 -10 {lab=vss}
C {lab_pin.sym} -320 -10 0 1 {name=l12 lab=vss}
N -320 -150 -320 -120 {lab=busy_n}
N -320 -120 -320 -90 {lab=busy_n}
N -320 -120 -260 -120 {lab=busy_n}
C {lab_pin.sym} -260 -120 0 1 {name=l13 lab=busy_n}
N -360 -180 -360 -120 {lab=busy}
N -360 -120 -360 -60 {lab=busy}
N -420 -120 -360 -120 {lab=busy}
C {lab_pin.sym} -420 -120 0 0 {name=l14 lab=busy}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -340 140 0 0 {name=MP2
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
C {lab_pin.sym} -320 140 0 1 {name=l15 lab=vdd}
N -320 110 -320 90 {lab=vdd}
C {lab_pin.sym} -320 90 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -340 260 0 0 {name=MN2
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
C {lab_pin.sym} -320 260 0 1 {name=l17 lab=vss}
N -320 290 -320 310 {lab=vss}
C {lab_pin.sym} -320 310 0 1 {name=l18 lab=vss}
N -320 170 -320 200 {lab=tone_n}
N -320 200 -320 230 {lab=tone_n}
N -320 200 -260 200 {lab=tone_n}
C {lab_pin.sym} -260 200 0 1 {name=l19 lab=tone_n}
N -360 140 -360 200 {lab=tone}
N -360 200 -360 260 {lab=tone}
N -420 200 -360 200 {lab=tone}
C {lab_pin.sym} -420 200 0 0 {name=l20 lab=tone}
T {Make-before-break drive of the string ends} 20 -520 0 0 0.3 0.3 {}
T {gp_unit = !(busy & (tone_n | gp_short)), gp_short = !(busy & (tone | gp_unit))
gn_unit = !(busy_n | (tone_n & gn_short)), gn_short = !(busy_n | (tone & gn_unit))
Each switch of a pair turns off only after its partner has turned on, so the string
is never open. An open end would move by millivolts a picosecond under the string
current. At most three gates from the tone pin to the last switch keep the lag short.
HVT PMOS throughout, because standard PMOS leaks up to 40 nA/um at ff, 85 C} 20 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 60 -240 0 0 {name=MP3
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
C {lab_pin.sym} 80 -240 0 1 {name=l21 lab=vdd}
N 80 -270 80 -290 {lab=vdd}
C {lab_pin.sym} 80 -290 0 1 {name=l22 lab=vdd}
N 80 -210 80 -190 {lab=gp_unit}
C {lab_pin.sym} 80 -190 0 1 {name=l23 lab=gp_unit}
N 40 -240 20 -240 {lab=busy}
C {lab_pin.sym} 20 -240 0 0 {name=l24 lab=busy}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 220 -300 0 0 {name=MP4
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
C {lab_pin.sym} 240 -300 0 1 {name=l25 lab=vdd}
N 240 -330 240 -350 {lab=vdd}
C {lab_pin.sym} 240 -350 0 1 {name=l26 lab=vdd}
N 200 -300 180 -300 {lab=tone_n}
C {lab_pin.sym} 180 -300 0 0 {name=l27 lab=tone_n}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 220 -180 0 0 {name=MP5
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
C {lab_pin.sym} 240 -180 0 1 {name=l28 lab=vdd}
N 240 -150 240 -130 {lab=gp_unit}
C {lab_pin.sym} 240 -130 0 1 {name=l29 lab=gp_unit}
N 200 -180 180 -180 {lab=gp_short}
C {lab_pin.sym} 180 -180 0 0 {name=l30 lab=gp_short}
N 240 -270 240 -240 {lab=oai_unit_p}
N 240 -240 240 -210 {lab=oai_unit_p}
C {lab_pin.sym} 240 -240 0 1 {name=l31 lab=oai_unit_p}
C {sky130_fd_pr/nfet_01v8.sym} 60 40 0 0 {name=MN3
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
C {lab_pin.sym} 80 40 0 1 {name=l32 lab=vss}
N 80 10 80 -10 {lab=gp_unit}
C {lab_pin.sym} 80 -10 0 1 {name=l33 lab=gp_unit}
N 80 70 80 90 {lab=oai_unit_n}
C {lab_pin.sym} 80 90 0 1 {name=l34 lab=oai_unit_n}
N 40 40 20 40 {lab=busy}
C {lab_pin.sym} 20 40 0 0 {name=l35 lab=busy}
C {sky130_fd_pr/nfet_01v8.sym} 60 180 0 0 {name=MN4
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
C {lab_pin.sym} 80 180 0 1 {name=l36 lab=vss}
N 80 150 80 130 {lab=oai_unit_n}
C {lab_pin.sym} 80 130 0 1 {name=l37 lab=oai_unit_n}
N 80 210 80 230 {lab=vss}
C {lab_pin.sym} 80 230 0 1 {name=l38 lab=vss}
N 40 180 20 180 {lab=tone_n}
C {lab_pin.sym} 20 180 0 0 {name=l39 lab=tone_n}
C {sky130_fd_pr/nfet_01v8.sym} 220 180 0 0 {name=MN5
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
C {lab_pin.sym} 240 180 0 1 {name=l40 lab=vss}
N 240 150 240 130 {lab=oai_unit_n}
C {lab_pin.sym} 240 130 0 1 {name=l41 lab=oai_unit_n}
N 240 210 240 230 {lab=vss}
C {lab_pin.sym} 240 230 0 1 {name=l42 lab=vss}
N 200 180 180 180 {lab=gp_short}
C {lab_pin.sym} 180 180 0 0 {name=l43 lab=gp_short}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 420 -240 0 0 {name=MP6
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
C {lab_pin.sym} 440 -240 0 1 {name=l44 lab=vdd}
N 440 -270 440 -290 {lab=vdd}
C {lab_pin.sym} 440 -290 0 1 {name=l45 lab=vdd}
N 440 -210 440 -190 {lab=gp_short}
C {lab_pin.sym} 440 -190 0 1 {name=l46 lab=gp_short}
N 400 -240 380 -240 {lab=busy}
C {lab_pin.sym} 380 -240 0 0 {name=l47 lab=busy}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 580 -300 0 0 {name=MP7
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
C {lab_pin.sym} 600 -300 0 1 {name=l48 lab=vdd}
N 600 -330 600 -350 {lab=vdd}
C {lab_pin.sym} 600 -350 0 1 {name=l49 lab=vdd}
N 560 -300 540 -300 {lab=tone}
C {lab_pin.sym} 540 -300 0 0 {name=l50 lab=tone}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 580 -180 0 0 {name=MP8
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
C {lab_pin.sym} 600 -180 0 1 {name=l51 lab=vdd}
N 600 -150 600 -130 {lab=gp_short}
C {lab_pin.sym} 600 -130 0 1 {name=l52 lab=gp_short}
N 560 -180 540 -180 {lab=gp_unit}
C {lab_pin.sym} 540 -180 0 0 {name=l53 lab=gp_unit}
N 600 -270 600 -240 {lab=oai_short_p}
N 600 -240 600 -210 {lab=oai_short_p}
C {lab_pin.sym} 600 -240 0 1 {name=l54 lab=oai_short_p}
C {sky130_fd_pr/nfet_01v8.sym} 420 40 0 0 {name=MN6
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
C {lab_pin.sym} 440 40 0 1 {name=l55 lab=vss}
N 440 10 440 -10 {lab=gp_short}
C {lab_pin.sym} 440 -10 0 1 {name=l56 lab=gp_short}
N 440 70 440 90 {lab=oai_short_n}
C {lab_pin.sym} 440 90 0 1 {name=l57 lab=oai_short_n}
N 400 40 380 40 {lab=busy}
C {lab_pin.sym} 380 40 0 0 {name=l58 lab=busy}
C {sky130_fd_pr/nfet_01v8.sym} 420 180 0 0 {name=MN7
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
C {lab_pin.sym} 440 180 0 1 {name=l59 lab=vss}
N 440 150 440 130 {lab=oai_short_n}
C {lab_pin.sym} 440 130 0 1 {name=l60 lab=oai_short_n}
N 440 210 440 230 {lab=vss}
C {lab_pin.sym} 440 230 0 1 {name=l61 lab=vss}
N 400 180 380 180 {lab=tone}
C {lab_pin.sym} 380 180 0 0 {name=l62 lab=tone}
C {sky130_fd_pr/nfet_01v8.sym} 580 180 0 0 {name=MN8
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
C {lab_pin.sym} 600 180 0 1 {name=l63 lab=vss}
N 600 150 600 130 {lab=oai_short_n}
C {lab_pin.sym} 600 130 0 1 {name=l64 lab=oai_short_n}
N 600 210 600 230 {lab=vss}
C {lab_pin.sym} 600 230 0 1 {name=l65 lab=vss}
N 560 180 540 180 {lab=gp_unit}
C {lab_pin.sym} 540 180 0 0 {name=l66 lab=gp_unit}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 60 360 0 0 {name=MP9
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
C {lab_pin.sym} 80 360 0 1 {name=l67 lab=vdd}
N 80 330 80 310 {lab=vdd}
C {lab_pin.sym} 80 310 0 1 {name=l68 lab=vdd}
N 80 390 80 410 {lab=aoi_unit_p}
C {lab_pin.sym} 80 410 0 1 {name=l69 lab=aoi_unit_p}
N 40 360 20 360 {lab=busy_n}
C {lab_pin.sym} 20 360 0 0 {name=l70 lab=busy_n}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 60 480 0 0 {name=MP10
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
C {lab_pin.sym} 80 480 0 1 {name=l71 lab=vdd}
N 80 450 80 430 {lab=aoi_unit_p}
C {lab_pin.sym} 80 430 0 1 {name=l72 lab=aoi_unit_p}
N 80 510 80 530 {lab=gn_unit}
C {lab_pin.sym} 80 530 0 1 {name=l73 lab=gn_unit}
N 40 480 20 480 {lab=tone_n}
C {lab_pin.sym} 20 480 0 0 {name=l74 lab=tone_n}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 220 480 0 0 {name=MP11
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
C {lab_pin.sym} 240 480 0 1 {name=l75 lab=vdd}
N 240 450 240 430 {lab=aoi_unit_p}
C {lab_pin.sym} 240 430 0 1 {name=l76 lab=aoi_unit_p}
N 240 510 240 530 {lab=gn_unit}
C {lab_pin.sym} 240 530 0 1 {name=l77 lab=gn_unit}
N 200 480 180 480 {lab=gn_short}
C {lab_pin.sym} 180 480 0 0 {name=l78 lab=gn_short}
C {sky130_fd_pr/nfet_01v8.sym} 220 700 0 0 {name=MN9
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
C {lab_pin.sym} 240 700 0 1 {name=l79 lab=vss}
N 240 670 240 650 {lab=gn_unit}
C {lab_pin.sym} 240 650 0 1 {name=l80 lab=gn_unit}
N 240 730 240 750 {lab=vss}
C {lab_pin.sym} 240 750 0 1 {name=l81 lab=vss}
N 200 700 180 700 {lab=busy_n}
C {lab_pin.sym} 180 700 0 0 {name=l82 lab=busy_n}
C {sky130_fd_pr/nfet_01v8.sym} 60 700 0 0 {name=MN10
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
C {lab_pin.sym} 80 700 0 1 {name=l83 lab=vss}
N 80 670 80 650 {lab=gn_unit}
C {lab_pin.sym} 80 650 0 1 {name=l84 lab=gn_unit}
N 40 700 20 700 {lab=tone_n}
C {lab_pin.sym} 20 700 0 0 {name=l85 lab=tone_n}
C {sky130_fd_pr/nfet_01v8.sym} 60 840 0 0 {name=MN11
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
C {lab_pin.sym} 80 840 0 1 {name=l86 lab=vss}
N 80 870 80 890 {lab=vss}
C {lab_pin.sym} 80 890 0 1 {name=l87 lab=vss}
N 40 840 20 840 {lab=gn_short}
C {lab_pin.sym} 20 840 0 0 {name=l88 lab=gn_short}
N 80 730 80 770 {lab=aoi_unit_n}
N 80 770 80 810 {lab=aoi_unit_n}
C {lab_pin.sym} 80 770 0 1 {name=l89 lab=aoi_unit_n}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 420 360 0 0 {name=MP12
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
C {lab_pin.sym} 440 360 0 1 {name=l90 lab=vdd}
N 440 330 440 310 {lab=vdd}
C {lab_pin.sym} 440 310 0 1 {name=l91 lab=vdd}
N 440 390 440 410 {lab=aoi_short_p}
C {lab_pin.sym} 440 410 0 1 {name=l92 lab=aoi_short_p}
N 400 360 380 360 {lab=busy_n}
C {lab_pin.sym} 380 360 0 0 {name=l93 lab=busy_n}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 420 480 0 0 {name=MP13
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
C {lab_pin.sym} 440 480 0 1 {name=l94 lab=vdd}
N 440 450 440 430 {lab=aoi_short_p}
C {lab_pin.sym} 440 430 0 1 {name=l95 lab=aoi_short_p}
N 440 510 440 530 {lab=gn_short}
C {lab_pin.sym} 440 530 0 1 {name=l96 lab=gn_short}
N 400 480 380 480 {lab=tone}
C {lab_pin.sym} 380 480 0 0 {name=l97 lab=tone}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 580 480 0 0 {name=MP14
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
C {lab_pin.sym} 600 480 0 1 {name=l98 lab=vdd}
N 600 450 600 430 {lab=aoi_short_p}
C {lab_pin.sym} 600 430 0 1 {name=l99 lab=aoi_short_p}
N 600 510 600 530 {lab=gn_short}
C {lab_pin.sym} 600 530 0 1 {name=l100 lab=gn_short}
N 560 480 540 480 {lab=gn_unit}
C {lab_pin.sym} 540 480 0 0 {name=l101 lab=gn_unit}
C {sky130_fd_pr/nfet_01v8.sym} 580 700 0 0 {name=MN12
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
C {lab_pin.sym} 600 700 0 1 {name=l102 lab=vss}
N 600 670 600 650 {lab=gn_short}
C {lab_pin.sym} 600 650 0 1 {name=l103 lab=gn_short}
N 600 730 600 750 {lab=vss}
C {lab_pin.sym} 600 750 0 1 {name=l104 lab=vss}
N 560 700 540 700 {lab=busy_n}
C {lab_pin.sym} 540 700 0 0 {name=l105 lab=busy_n}
C {sky130_fd_pr/nfet_01v8.sym} 420 700 0 0 {name=MN13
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
C {lab_pin.sym} 440 700 0 1 {name=l106 lab=vss}
N 440 670 440 650 {lab=gn_short}
C {lab_pin.sym} 440 650 0 1 {name=l107 lab=gn_short}
N 400 700 380 700 {lab=tone}
C {lab_pin.sym} 380 700 0 0 {name=l108 lab=tone}
C {sky130_fd_pr/nfet_01v8.sym} 420 840 0 0 {name=MN14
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
C {lab_pin.sym} 440 840 0 1 {name=l109 lab=vss}
N 440 870 440 890 {lab=vss}
C {lab_pin.sym} 440 890 0 1 {name=l110 lab=vss}
N 400 840 380 840 {lab=gn_unit}
C {lab_pin.sym} 380 840 0 0 {name=l111 lab=gn_unit}
N 440 730 440 770 {lab=aoi_short_n}
N 440 770 440 810 {lab=aoi_short_n}
C {lab_pin.sym} 440 770 0 1 {name=l112 lab=aoi_short_n}
T {OAI 16/6 um for the 36 um top switches, AOI 8/4 um for the 8 um bottom ones} 20 960 0 0 0.2 0.2 {}
T {Resistor string, res_high_po 2.85 x 4 um, about 0.6 kOhm each} 1340 -840 0 0 0.3 0.3 {}
T {RH1, RH2 and RL1, RL2 form the halves (2 R = 22 units each), and the eleven
resistors of RU and of RD in parallel form the end units (R/11). Equal resistors keep
the ratio over process and temperature. The tone steers each end of the string through
or around its unit, so u sits at 23/45 (tone high) or 22/45 (tone low) of rtop - rbot.
2.5 kOhm in all: 0.67 mA at tt puts 0.68 kOhm behind u, so u settles to 1% of its
step within 1.8 ns of a tone edge at ss into two OTA inputs, phase_det's tone
capacitor (130 fF) and 50 fF} 1340 -800 0 0 0.2 0.2 {}
T {Steering switches: both paths of an end carry an equal switch, so the switch
resistance (about 100 ohm at tt) only scales the step with the string, by 5%.
HVT 36 um (P) and 8 um (N) have about the same resistance, which keeps the
centre midway between rtop and rbot, and light gates for a short lag. All four are off
outside a search, so the string draws leakage only} 1660 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -560 0 0 {name=MPU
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
C {lab_pin.sym} 1420 -560 0 1 {name=l113 lab=vdd}
N 1420 -590 1420 -610 {lab=rtop}
C {lab_pin.sym} 1420 -610 0 1 {name=l114 lab=rtop}
N 1420 -530 1420 -510 {lab=top_unit}
C {lab_pin.sym} 1420 -510 0 1 {name=l115 lab=top_unit}
N 1380 -560 1360 -560 {lab=gp_unit}
C {lab_pin.sym} 1360 -560 0 0 {name=l116 lab=gp_unit}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1560 -560 0 0 {name=MPS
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
C {lab_pin.sym} 1580 -560 0 1 {name=l117 lab=vdd}
N 1580 -590 1580 -610 {lab=rtop}
C {lab_pin.sym} 1580 -610 0 1 {name=l118 lab=rtop}
N 1580 -530 1580 -510 {lab=top}
C {lab_pin.sym} 1580 -510 0 1 {name=l119 lab=top}
N 1540 -560 1520 -560 {lab=gp_short}
C {lab_pin.sym} 1520 -560 0 0 {name=l120 lab=gp_short}
C {sky130_fd_pr/res_high_po_2p85.sym} 1420 -420 0 0 {name=RU[10:0]
L=4
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 -420 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 1420 -450 0 1 {name=l122 lab=top_unit}
C {lab_pin.sym} 1420 -390 0 1 {name=l123 lab=top}
C {sky130_fd_pr/res_high_po_2p85.sym} 1580 -380 0 0 {name=RH1
L=4
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1560 -380 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1580 -260 0 0 {name=RH2
L=4
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1560 -260 0 0 {name=l125 lab=vss}
N 1580 -410 1580 -440 {lab=top}
C {lab_pin.sym} 1580 -440 0 1 {name=l126 lab=top}
N 1580 -350 1580 -320 {lab=upper}
N 1580 -320 1580 -290 {lab=upper}
C {lab_pin.sym} 1580 -320 0 1 {name=l127 lab=upper}
N 1580 -230 1580 -200 {lab=u}
N 1580 -200 1580 -170 {lab=u}
C {lab_pin.sym} 1580 -200 0 1 {name=l128 lab=u}
C {sky130_fd_pr/res_high_po_2p85.sym} 1580 -140 0 0 {name=RL1
L=4
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1560 -140 0 0 {name=l129 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1580 -20 0 0 {name=RL2
L=4
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1560 -20 0 0 {name=l130 lab=vss}
N 1580 -110 1580 -80 {lab=lower}
N 1580 -80 1580 -50 {lab=lower}
C {lab_pin.sym} 1580 -80 0 1 {name=l131 lab=lower}
N 1580 10 1580 40 {lab=bottom}
C {lab_pin.sym} 1580 40 0 1 {name=l132 lab=bottom}
C {sky130_fd_pr/res_high_po_2p85.sym} 1420 20 0 0 {name=RD[10:0]
L=4
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 20 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 1420 -10 0 1 {name=l134 lab=bottom}
C {lab_pin.sym} 1420 50 0 1 {name=l135 lab=bottom_unit}
C {sky130_fd_pr/nfet_01v8.sym} 1400 180 0 0 {name=MNU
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
C {lab_pin.sym} 1420 180 0 1 {name=l136 lab=vss}
N 1420 150 1420 130 {lab=bottom_unit}
C {lab_pin.sym} 1420 130 0 1 {name=l137 lab=bottom_unit}
N 1420 210 1420 230 {lab=rbot}
C {lab_pin.sym} 1420 230 0 1 {name=l138 lab=rbot}
N 1380 180 1360 180 {lab=gn_unit}
C {lab_pin.sym} 1360 180 0 0 {name=l139 lab=gn_unit}
C {sky130_fd_pr/nfet_01v8.sym} 1560 180 0 0 {name=MNS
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
C {lab_pin.sym} 1580 180 0 1 {name=l140 lab=vss}
N 1580 150 1580 130 {lab=bottom}
C {lab_pin.sym} 1580 130 0 1 {name=l141 lab=bottom}
N 1580 210 1580 230 {lab=rbot}
C {lab_pin.sym} 1580 230 0 1 {name=l142 lab=rbot}
N 1540 180 1520 180 {lab=gn_short}
C {lab_pin.sym} 1520 180 0 0 {name=l143 lab=gn_short}
T {Input switch} 1840 -260 0 0 0.3 0.3 {}
T {LVT, since at 1.62 V and -40 C a standard switch at 0.9 V
is nearly off. About 2 kOhm there, which only carries the
gate current of u, so its distortion stays far below the filter's} 1840 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -60 0 0 {name=MNI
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
C {lab_pin.sym} 1920 -60 0 1 {name=l144 lab=vss}
N 1920 -90 1920 -110 {lab=vin}
C {lab_pin.sym} 1920 -110 0 1 {name=l145 lab=vin}
N 1920 -30 1920 -10 {lab=u}
C {lab_pin.sym} 1920 -10 0 1 {name=l146 lab=u}
N 1880 -60 1860 -60 {lab=busy_n}
C {lab_pin.sym} 1860 -60 0 0 {name=l147 lab=busy_n}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -60 0 0 {name=MPI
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
C {lab_pin.sym} 2120 -60 0 1 {name=l148 lab=vdd}
N 2120 -90 2120 -110 {lab=vin}
C {lab_pin.sym} 2120 -110 0 1 {name=l149 lab=vin}
N 2120 -30 2120 -10 {lab=u}
C {lab_pin.sym} 2120 -10 0 1 {name=l150 lab=u}
N 2080 -60 2060 -60 {lab=busy}
C {lab_pin.sym} 2060 -60 0 0 {name=l151 lab=busy}
T {Estimated wire load of u, dropped from LVS} 1840 160 0 0 0.2 0.2 {}
C {capa.sym} 1900 260 0 0 {name=Cu m=1 value=50f lvs_ignore=open}
C {lab_pin.sym} 1900 230 0 1 {name=l152 lab=u}
C {lab_pin.sym} 1900 290 0 1 {name=l153 lab=vss}
