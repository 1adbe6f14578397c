trim_ctrl RTL in d_cosim with kit buffers on its outputs
* Run from the project's root after build/rtl/trim_ctrl.vvp is built.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8
vsupply vdd 0 {vdd}

* stimulus: 16 MHz clk, reset, one start pulse, auto toggling, pins at 00101
vclk clk 0 pulse(0 {vdd} 31.25n 1n 1n 30.25n 62.5n)
vrst rst_n 0 pwl(0 0 300n 0 301n {vdd})
vstart start 0 pwl(0 0 1u 0 1.001u {vdd} 1.1u {vdd} 1.101u 0)
vauto auto 0 pwl(0 0 8u 0 8.001u {vdd} 12u {vdd} 12.001u 0 21u 0 21.001u {vdd}
+ 26u {vdd} 26.001u 0 29.1u 0 29.101u {vdd} 33u {vdd} 33.001u 0)
vpin4 pin4 0 0
vpin3 pin3 0 0
vpin2 pin2 0 {vdd}
vpin1 pin1 0 0
vpin0 pin0 0 {vdd}

* phase_det stand-in. busy rises at about 1.16 us, and the reads come two clk after each
* latch rises. The phase bits read 1, 0, 1, 1, 0 at about 6.3, 9.3, 12.3, 14.3 and 16.3 us
* and land on k = 22. At 22 the three amplitude windows read 1 at about 18.4, 19.5 and
* 20.6 us (gain low), so the code steps to 23, whose first window reads 0 at about 22.4 us
* (gain high): the crossing lies between 22 and 23. The rounding windows start at 23, the
* settled code, and read 1 at about 26.4 us and 0 at about 29.5 us, which keeps 22 and ends
* the search with found high. dec changes only between reads.
vdec dec 0 pwl(0 {vdd} 8u {vdd} 8.001u 0 11u 0 11.001u {vdd} 15.3u {vdd} 15.301u 0
+ 17.5u 0 17.501u {vdd} 21.5u {vdd} 21.501u 0 24.5u 0 24.501u {vdd} 28u {vdd} 28.001u 0)

* logic
.model tobits adc_bridge in_low=0.9 in_high=0.9
.model tovolts dac_bridge out_low=0 out_high={vdd} out_undef=0
.model trim_rtl d_cosim simulation="ivlng" sim_args=["build/rtl/trim_ctrl.vvp"]

abits_in [clk rst_n start auto pin4 pin3 pin2 pin1 pin0 dec]
+ [d_clk d_rst_n d_start d_auto d_pin4 d_pin3 d_pin2 d_pin1 d_pin0 d_dec] tobits
atrim [d_clk d_rst_n d_start d_auto d_pin4 d_pin3 d_pin2 d_pin1 d_pin0 d_dec]
+ [d_busy d_tone d_az d_latch d_amp d_code4 d_code3 d_code2 d_code1 d_code0
+ d_tcode4 d_tcode3 d_tcode2 d_tcode1 d_tcode0 d_found] trim_rtl
abits_out [d_busy d_tone d_az d_latch d_amp d_code4 d_code3 d_code2 d_code1 d_code0
+ d_tcode4 d_tcode3 d_tcode2 d_tcode1 d_tcode0 d_found]
+ [a_busy a_tone a_az a_latch a_amp a_code4 a_code3 a_code2 a_code1 a_code0
+ a_tcode4 a_tcode3 a_tcode2 a_tcode1 a_tcode0 a_found] tovolts

* kit buffers with a light load each
.subckt drive a x vdd
xbuf a 0 0 vdd vdd x sky130_fd_sc_hd__buf_2
cload x 0 50f
.ends

xbusy a_busy busy vdd drive
xtone a_tone tone vdd drive
xaz a_az az vdd drive
xlatch a_latch latch vdd drive
xamp a_amp amp vdd drive
xcode4 a_code4 code4 vdd drive
xcode3 a_code3 code3 vdd drive
xcode2 a_code2 code2 vdd drive
xcode1 a_code1 code1 vdd drive
xcode0 a_code0 code0 vdd drive
xtcode4 a_tcode4 tcode4 vdd drive
xtcode3 a_tcode3 tcode3 vdd drive
xtcode2 a_tcode2 tcode2 vdd drive
xtcode1 a_tcode1 tcode1 vdd drive
xtcode0 a_tcode0 tcode0 vdd drive
xfound a_found found vdd drive

.control
set num_threads=1
save busy tone az latch amp found code4 code3 code2 code1 code0 tcode4 tcode3 tcode2 tcode1 tcode0
tran 2n 35u

* code lines, busy, amp and found at fixed times, against the trial codes of the search
compose sample_us values 0.8 5 8 11 13.5 15.5 17.5 18.4 21.5 22.4 26.4 29.45 31 34
compose code_expected values 5 16 24 20 22 23 22 22 23 23 22 23 22 5
compose busy_expected values 0 1 1 1 1 1 1 1 1 1 1 1 0 0
compose amp_expected values 0 0 0 0 0 0 1 1 1 1 1 1 0 0
compose found_expected values 0 0 0 0 0 0 0 0 0 0 0 0 1 1
let mismatches = 0
let index = 0
while index lt length(sample_us)
  let at_time = sample_us[index] * 1e-6
  meas tran bit4 find v(code4) at=$&at_time
  meas tran bit3 find v(code3) at=$&at_time
  meas tran bit2 find v(code2) at=$&at_time
  meas tran bit1 find v(code1) at=$&at_time
  meas tran bit0 find v(code0) at=$&at_time
  meas tran busy_level find v(busy) at=$&at_time
  meas tran amp_level find v(amp) at=$&at_time
  meas tran found_level find v(found) at=$&at_time
  let code_value = 16 * (bit4 gt 0.9) + 8 * (bit3 gt 0.9) + 4 * (bit2 gt 0.9) + 2 * (bit1 gt 0.9) + (bit0 gt 0.9)
  let busy_value = busy_level gt 0.9
  let amp_value = amp_level gt 0.9
  let found_value = found_level gt 0.9
  let sample_now = sample_us[index]
  let code_now = code_expected[index]
  let busy_now = busy_expected[index]
  let amp_now = amp_expected[index]
  let found_now = found_expected[index]
  echo at $&sample_now us: code $&code_value expected $&code_now, busy $&busy_value expected $&busy_now, amp $&amp_value expected $&amp_now, found $&found_value expected $&found_now
  if code_value ne code_now
    let mismatches = mismatches + 1
  end
  if busy_value ne busy_now
    let mismatches = mismatches + 1
  end
  if amp_value ne amp_now
    let mismatches = mismatches + 1
  end
  if found_value ne found_now
    let mismatches = mismatches + 1
  end
  let index = index + 1
end

meas tran tbit4 find v(tcode4) at=34u
meas tran tbit3 find v(tcode3) at=34u
meas tran tbit2 find v(tcode2) at=34u
meas tran tbit1 find v(tcode1) at=34u
meas tran tbit0 find v(tcode0) at=34u
let tcode_value = 16 * (tbit4 gt 0.9) + 8 * (tbit3 gt 0.9) + 4 * (tbit2 gt 0.9) + 2 * (tbit1 gt 0.9) + (tbit0 gt 0.9)
if tcode_value ne 22
  let mismatches = mismatches + 1
end

* idle strobes and tcode 16 after reset, before the start pulse
meas tran az_reset find v(az) at=0.8u
meas tran tone_reset find v(tone) at=0.8u
meas tran latch_reset find v(latch) at=0.8u
meas tran tcode4_reset find v(tcode4) at=0.8u
meas tran tcode0_reset find v(tcode0) at=0.8u
if (az_reset lt 0.9) or (tone_reset gt 0.9) or (latch_reset gt 0.9)
  let mismatches = mismatches + 1
end
if (tcode4_reset lt 0.9) or (tcode0_reset gt 0.9)
  let mismatches = mismatches + 1
end

* strobes: first window, tone period, end of the search
meas tran busy_rise_us when v(busy)=0.9 rise=1
meas tran busy_fall_us when v(busy)=0.9 fall=1
meas tran az_fall_us when v(az)=0.9 fall=2
meas tran latch_rise_us when v(latch)=0.9 rise=1
meas tran latch_fall_us when v(latch)=0.9 fall=1
meas tran tone_period_ns trig v(tone) val=0.9 rise=2 targ v(tone) val=0.9 rise=3

* first amplitude window (az fall 7, three clk after the 17th tone fall) and the last
* rounding window (az fall 12 to latch rise 11, across a two-period wait); the first az
* fall comes with busy and wakes phase_det
meas tran amp_az_ns trig v(tone) val=0.9 fall=17 targ v(az) val=0.9 fall=7
meas tran amp_latch_ns trig v(tone) val=0.9 rise=18 targ v(latch) val=0.9 rise=6
meas tran round_window_ns trig v(az) val=0.9 fall=12 targ v(latch) val=0.9 rise=11
let amp_az_ns = amp_az_ns * 1e9
let amp_latch_ns = amp_latch_ns * 1e9
let round_window_ns = round_window_ns * 1e9
if abs(amp_az_ns - 187.5) gt 2
  let mismatches = mismatches + 1
end
if abs(amp_latch_ns - 187.5) gt 2
  let mismatches = mismatches + 1
end
if abs(round_window_ns - 2500) gt 2
  let mismatches = mismatches + 1
end
let window_ns = (latch_rise_us - az_fall_us) * 1e9
let latch_ns = (latch_fall_us - latch_rise_us) * 1e9
let search_us = (busy_fall_us - 1.0005e-6) * 1e6
let tone_period_ns = tone_period_ns * 1e9
let busy_rise_us = busy_rise_us * 1e6
let az_fall_us = az_fall_us * 1e6
if abs(window_ns - 500) gt 2
  let mismatches = mismatches + 1
end
if abs(latch_ns - 62.5) gt 2
  let mismatches = mismatches + 1
end
if abs(tone_period_ns - 1000) gt 2
  let mismatches = mismatches + 1
end

print tcode_value busy_rise_us az_fall_us window_ns latch_ns tone_period_ns amp_az_ns amp_latch_ns round_window_ns search_us
print mismatches
if mismatches ne 0
  quit 1
end
.endc
.end
