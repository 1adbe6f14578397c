* standby_op: the operating point of aaf at code 16, printed for benches/nodesets.tcl
* (make nodesets); no row reads it
.include spice/biquad.spice
.include spice/aaf.spice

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
xdut vin vout code4 code3 code2 code1 code0 ibias vdd 0 aaf
cadc vout 0 1p

.control
set num_threads=1
op
print all > standby_op.txt
let vout_v = v(vout)
print vout_v
.endc
.end
