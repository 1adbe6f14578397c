* standby_op: the operating point of aaf4_analog in normal mode at code 16, printed for
* benches/aaf4/nodesets.tcl (make nodesets); no row reads it
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/sec_hi.spice
.include spice/sec_lo.spice
.include spice/aaf4.spice

vdd vdd 0 {vdd}
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 {vdd}
iref 0 ibias 10u
rref ibias 0 10meg
vsrc source 0 dc 0.9
rsource source vin 1k
vbusy busy_in 0 0
vtone tone_in 0 0
vaz az_in 0 {vdd}
vlatch latch_in 0 0
vamp amp_in 0 0
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 100
xdut vin vout ibias vcm busy_in tone_in az_in latch_in amp_in code4 code3 code2 code1 code0 dec vdd 0 aaf4_analog
cadc vout 0 1p

.control
set num_threads=1
op
print all > standby_op.txt
let vout_v = v(vout)
print vout_v
.endc
.end
