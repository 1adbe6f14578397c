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
+ 27u {vdd} 27.001u 0 29u 0 29.001u {vdd} 33u {vdd} 33.001u 0)
vpin4 pin4 0 0
vpin3 pin3 0 0
vpin2 pin2 0 {vdd}
vpin1 pin1 0 0
vpin0 pin0 0 {vdd}

* phase_det stand-in: dec for reads at 8.34, 11.34, 14.34, 17.34, 20.34 and 25.34 us
* (1, 0, 1, 1, 0, then 0 in the rounding window) gives k = 22 and keeps it
vdec dec 0 pwl(0 {vdd} 9.8u {vdd} 9.801u 0 12.8u 0 12.801u {vdd} 18.8u {vdd} 18.801u 0)

* logic
.model tobits adc_bridge in_low=0.9 in_high=0.9
.model tovolts dac_bridge out_low=0 out_high={vdd} out_undef=0
.model trim_rtl d_cosim simulation="ivlng" sim_args=["build/rtl/trim_ctrl.vvp"]

abits_in [clk rst_n start auto pin4 pin3 pin2 pin1 pin0 dec]
+ [d_clk d_rst_n d_start d_auto d_pin4 d_pin3 d_pin2 d_pin1 d_pin0 d_dec] tobits
atrim [d_clk d_rst_n d_start d_auto d_pin4 d_pin3 d_pin2 d_pin1 d_pin0 d_dec]
+ [d_busy d_tone d_az d_latch d_code4 d_code3 d_code2 d_code1 d_code0
+ d_tcode4 d_tcode3 d_tcode2 d_tcode1 d_tcode0] trim_rtl
abits_out [d_busy d_tone d_az d_latch d_code4 d_code3 d_code2 d_code1 d_code0
+ d_tcode4 d_tcode3 d_tcode2 d_tcode1 d_tcode0]
+ [a_busy a_tone a_az a_latch a_code4 a_code3 a_code2 a_code1 a_code0
+ a_tcode4 a_tcode3 a_tcode2 a_tcode1 a_tcode0] tovolts

* kit buffers with a light load each
.subckt drive a x vdd
xbuf a 0 0 vdd vdd x sky130_fd_sc_hd__buf_2
cload x 0 50f
.ends

xbusy a_busy busy vdd drive
xtone a_tone tone vdd drive
xaz a_az az vdd drive
xlatch a_latch latch vdd drive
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

.control
set num_threads=1
save busy tone az latch code4 code3 code2 code1 code0 tcode4 tcode3 tcode2 tcode1 tcode0
tran 2n 35u

* code lines and tcode at fixed times, against the trial codes of the search
compose sample_us values 0.8 5 10 13 16 19 21.5 24 26 28 31 34
compose code_expected values 5 16 24 20 22 23 22 23 22 5 22 5
compose busy_expected values 0 1 1 1 1 1 1 1 0 0 0 0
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
  let code_value = 16 * (bit4 gt 0.9) + 8 * (bit3 gt 0.9) + 4 * (bit2 gt 0.9) + 2 * (bit1 gt 0.9) + (bit0 gt 0.9)
  let busy_value = busy_level gt 0.9
  let sample_now = sample_us[index]
  let code_now = code_expected[index]
  let busy_now = busy_expected[index]
  echo at $&sample_now us: code $&code_value expected $&code_now, busy $&busy_value expected $&busy_now
  if code_value ne code_now
    let mismatches = mismatches + 1
  end
  if busy_value ne busy_now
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

* idle strobes after reset, before the start pulse
meas tran az_reset find v(az) at=0.8u
meas tran tone_reset find v(tone) at=0.8u
meas tran latch_reset find v(latch) at=0.8u
if (az_reset lt 0.9) or (tone_reset gt 0.9) or (latch_reset gt 0.9)
  let mismatches = mismatches + 1
end

* strobes: first window, tone period, end of the search
meas tran busy_rise_us when v(busy)=0.9 rise=1
meas tran busy_fall_us when v(busy)=0.9 fall=1
meas tran az_fall_us when v(az)=0.9 fall=1
meas tran latch_rise_us when v(latch)=0.9 rise=1
meas tran latch_fall_us when v(latch)=0.9 fall=1
meas tran tone_period_ns trig v(tone) val=0.9 rise=2 targ v(tone) val=0.9 rise=3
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

print tcode_value busy_rise_us az_fall_us window_ns latch_ns tone_period_ns search_us
print mismatches
if mismatches ne 0
  quit 1
end
.endc
.end
