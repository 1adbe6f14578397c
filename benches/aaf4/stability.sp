* stability: section Q and the follower loop gain of aaf4's four OTA places, codes 0 and 31
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/sec_hi.spice
.include spice/sec_lo.spice
.include spice/aaf4.spice
* starting guesses for the operating points: the nodesets of tt, the only ones that a deck
* can name (the Tcl benches take those of their own corner)
.include benches/aaf4/nodesets/tt.spice

* supply
vdd vdd 0 {vdd}
* code pins; the control block sets them to 0 or to the supply's own value
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0

* the filter in normal mode, for the section Q
iref 0 ibias 10u
rref ibias 0 10meg
vsrc source 0 dc 0.9 ac 1
rsource source vin 1k
vbusy busy_in 0 0
vtone tone_in 0 0
vaz az_in 0 {vdd}
vlatch latch_in 0 0
xdut vin vout ibias busy_in tone_in az_in latch_in code4 code3 code2 code1 code0 dec vdd 0 vdd 0 aaf4_analog
cadc vout 0 1p

* Each OTA place as a follower on its filter load, loop broken at its inverting input by a
* Tian probe. The four loops have their own bias and share only the ideal supply and the
* code pins, so one pair of AC runs serves all four. Each bank of equal cells stands as one
* ota_trim with m = its count of cells: no row of this bench takes mismatch samples, so
* the cells of a bank are equal, and the deck holds 9 cells here instead of 28, which
* halves its memory.
iref_f 0 ibias_f 10u
rref_f ibias_f 0 10meg
xbias_f ibias_f pbias_f vdd 0 bias_gen
vmid mid_f 0 0.9

* sec_hi OTA A: C1 and the input of OTA B
xhi_a mid_f x1 out1 code0 code1 code2 code3 code4 pbias_f vdd 0 ota_trim m=2
vprobe1 x1 out1 dc 0 ac 1
iprobe1 0 x1 dc 0 ac 0
xc1_1 out1 0 sec_hi_c1_array
xload1 out1 mid_f q1 code0 code1 code2 code3 code4 pbias_f vdd 0 ota_trim m=1
vq1 q1 0 0.9

* sec_hi OTA B: C2, sec_lo's OTA A inputs and sec_hi's OTA A inverting inputs
xhi_b mid_f x2 out2 code0 code1 code2 code3 code4 pbias_f vdd 0 ota_trim m=1
vprobe2 x2 out2 dc 0 ac 1
iprobe2 0 x2 dc 0 ac 0
xc2_2 out2 0 sec_hi_c2_array
xload2a out2 mid_f q2 code0 code1 code2 code3 code4 pbias_f vdd 0 ota_trim m=2
xload2b mid_f out2 q2 code0 code1 code2 code3 code4 pbias_f vdd 0 ota_trim m=2
vq2 q2 0 0.9

* sec_lo OTA A: C1 and the inputs of the bank
xlo_a mid_f x3 out3 code0 code1 code2 code3 code4 pbias_f vdd 0 ota_trim m=2
vprobe3 x3 out3 dc 0 ac 1
iprobe3 0 x3 dc 0 ac 0
xc1_3 out3 0 sec_lo_c1_array
xload3 out3 mid_f q3 code0 code1 code2 code3 code4 pbias_f vdd 0 ota_trim m=8
vq3 q3 0 0.9

* sec_lo OTA B: C2, the ADC, phase_det and sec_lo's OTA A inverting inputs
xlo_b mid_f x4 out4 code0 code1 code2 code3 code4 pbias_f vdd 0 ota_trim m=8
vprobe4 x4 out4 dc 0 ac 1
iprobe4 0 x4 dc 0 ac 0
xc2_4 out4 0 sec_lo_c2_array
cadc_4 out4 0 1p
xload4a mid_f out4 q4 code0 code1 code2 code3 code4 pbias_f vdd 0 ota_trim m=2
vq4 q4 0 0.9
vz4 z4 0 0.9
vaz4 az4 0 {vdd}
vlatch4 latch4 0 0
ven4 en4 0 0
xdet4 out4 z4 az4 latch4 en4 dec4 vdd 0 phase_det

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save v(xdut.u) v(xdut.mid) v(vout) v(x1) v(x2) v(x3) v(x4) i(vprobe1) i(vprobe2) i(vprobe3) i(vprobe4)

* Two AC runs a code for the Tian probes; the first run's vectors are read back from its plot.
foreach code 0 31
  let level = 0
  if $code = 31
    let level = @vdd[dc]
  end
  alter vcode0 dc = $&level
  alter vcode1 dc = $&level
  alter vcode2 dc = $&level
  alter vcode3 dc = $&level
  alter vcode4 dc = $&level
  alter @vprobe1[acmag] = 1
  alter @vprobe2[acmag] = 1
  alter @vprobe3[acmag] = 1
  alter @vprobe4[acmag] = 1
  alter @iprobe1[acmag] = 0
  alter @iprobe2[acmag] = 0
  alter @iprobe3[acmag] = 0
  alter @iprobe4[acmag] = 0
  ac dec 40 10k 100meg
  set first = $curplot
  let h_hi = v(xdut.mid) / v(xdut.u)
  let h_lo = v(vout) / v(xdut.mid)
  let vv1 = v(x1)
  let iv1 = i(vprobe1)
  let vv2 = v(x2)
  let iv2 = i(vprobe2)
  let vv3 = v(x3)
  let iv3 = i(vprobe3)
  let vv4 = v(x4)
  let iv4 = i(vprobe4)
  alter @vprobe1[acmag] = 0
  alter @vprobe2[acmag] = 0
  alter @vprobe3[acmag] = 0
  alter @vprobe4[acmag] = 0
  alter @iprobe1[acmag] = 1
  alter @iprobe2[acmag] = 1
  alter @iprobe3[acmag] = 1
  alter @iprobe4[acmag] = 1
  ac dec 40 10k 100meg
  let vi1 = v(x1)
  let ii1 = i(vprobe1)
  let vi2 = v(x2)
  let ii2 = i(vprobe2)
  let vi3 = v(x3)
  let ii3 = i(vprobe3)
  let vi4 = v(x4)
  let ii4 = i(vprobe4)
  let h_hi = {$first}.h_hi
  let h_lo = {$first}.h_lo
  let vv1 = {$first}.vv1
  let iv1 = {$first}.iv1
  let vv2 = {$first}.vv2
  let iv2 = {$first}.iv2
  let vv3 = {$first}.vv3
  let iv3 = {$first}.iv3
  let vv4 = {$first}.vv4
  let iv4 = {$first}.iv4
  wrdata stability_code{$code}.txt h_hi h_lo vv1 vi1 iv1 ii1 vv2 vi2 iv2 ii2 vv3 vi3 iv3 ii3 vv4 vi4 iv4 ii4
end
.endc
.end
