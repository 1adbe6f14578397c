* follower: one ota_trim in unity feedback on its slice of C2, codes 0 and 31
.include spice/biquad.spice

.param code=0

vdd vdd 0 {vdd}
vcode0 code0 0 {vdd*(code - 2*floor(code/2))}
vcode1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode2 code2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcode3 code3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vcode4 code4 0 {vdd*floor(code/16)}

* pbias as bias_gen makes it: 1 uA into thirteen DAC-sized PMOS diodes
ibias pbias 0 1u
xd0 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd5 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd6 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd7 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd8 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd9 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd10 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd11 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd12 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* the follower at mid-supply, loop broken at its inverting input
vin inp 0 0.9
xdut inp x out code0 code1 code2 code3 code4 pbias vdd 0 ota_trim
vprobe x out dc 0 ac 1
iprobe 0 x dc 0 ac 0
* about the share of C2 and the ADC load that one cell of OTA B's bank drives
xc2 out 0 c2_slice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(x) i(vprobe)

* Two AC runs a code for the Tian probe; the first run's vectors are read back from its plot.
foreach code 0 31
  alterparam code = $code
  reset
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 10k 1g
  set first = $curplot
  let vv = v(x)
  let iv = i(vprobe)
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 10k 1g
  let vi = v(x)
  let ii = i(vprobe)
  let vv = {$first}.vv
  let iv = {$first}.iv
  wrdata follower_code{$code}.txt vv vi iv ii
end
.endc
.end
