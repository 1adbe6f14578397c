* stability: follower loop gain and filter pole Q at codes 0 and 31
.include spice/biquad.spice
.include spice/aaf.spice

.param code=0

* supply and code pins
vdd vdd 0 {vdd}
vcode0 code0 0 {vdd*(code - 2*floor(code/2))}
vcode1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode2 code2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcode3 code3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vcode4 code4 0 {vdd*floor(code/16)}

* the filter, for the pole Q
iref 0 ibias 10u
rref ibias 0 10meg
vsrc source 0 dc 0.9 ac 1
rsource source vin 1k
xdut vin vout code4 code3 code2 code1 code0 ibias vdd 0 aaf
cadc vout 0 1p

* OTA B's bank as a follower on its filter load, loop broken at its inverting input
iref_f 0 ibias_f 10u
rref_f ibias_f 0 10meg
xbias_f ibias_f pbias_f vdd 0 bias_gen
vn1_f n1_f 0 0.9
xfollower n1_f x out_f code0 code1 code2 code3 code4 pbias_f vdd 0 ota_bank
vprobe x out_f dc 0 ac 1
iprobe 0 x dc 0 ac 0
xc2_f out_f 0 c2_array
cadc_f out_f 0 1p

* OTA A's inverting input is the other gate on vout; its output is held at mid-supply
vinp_a inp_a 0 0.9
vout_a out_a 0 0.9
xload_a inp_a out_f out_a code0 code1 code2 code3 code4 pbias_f vdd 0 ota_trim

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(x) i(vprobe)

* Two AC runs a code for the Tian probe; the first run's vectors are read back from its plot.
foreach code 0 31
  alterparam code = $code
  reset
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 10k 1g
  set first = $curplot
  let h = v(vout)
  let vv = v(x)
  let iv = i(vprobe)
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 10k 1g
  let vi = v(x)
  let ii = i(vprobe)
  let h = {$first}.h
  let vv = {$first}.vv
  let iv = {$first}.iv
  wrdata stability_code{$code}.txt h vv vi iv ii
end
.endc
.end
