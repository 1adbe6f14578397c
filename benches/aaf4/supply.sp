* supply: aaf4's current at code 16 with the reference and clk stopped, then during a search
* (aaf4 is its analog part and its logic, as in spice/aaf4.spice)
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/sec_hi.spice
.include spice/sec_lo.spice
.include spice/aaf4.spice
.include benches/aaf4/clock.spice

* logic models
.model trim_ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model trim_ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef=0
.model trim_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_ctrl.vvp"]

* supply, reference from vdd, code 16 on the pins, auto low
vdd vdd 0 pwl(0 0 1u {vdd})
iref vdd ibias pwl(0 0 1u 10u)
rref ibias 0 10meg
vcode4 code4 0 pwl(0 0 1u {vdd})
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vauto auto 0 0

* rst_n rises and is pulsed low from 0.5 to 1 us, because d_cosim's flops see a reset
* only on its falling edge; start pulse at 10 us
vrst rst_n 0 pwl(0 0 0.2u {vdd} 0.5u {vdd} 0.501u 0 1u 0 1.001u {vdd})
vstart start 0 pwl(0 0 10u 0 10.001u {vdd} 10.2u {vdd} 10.201u 0)

* clk stopped until 9 us, then 16 MHz. It reaches the logic as a digital clock, as in
* the other benches of aaf4, so that its edges do not stop the analog solver.
vclk_run clk_run 0 pwl(0 0 9u 0 9.001u {vdd})
xclock clk_run d_clk bench_clock

* quiet input through the source resistance, ADC load
vsrc source 0 0.9
rsource source vin 1k
* vcm from the MCU's common-mode buffer: 0.9 V behind 100 Ohm, rising with the supply
vvcm vcm_source 0 pwl(0 0 1u 0.9)
rvcm vcm_source vcm 100
xanalog vin vout ibias vcm busy_in tone_in az_in latch_in amp_in
+ code4_in code3_in code2_in code1_in code0_in dec vdd 0 aaf4_analog
xlogic d_clk rst_n start auto code4 code3 code2 code1 code0 dec
+ busy_in tone_in az_in latch_in amp_in code4_in code3_in code2_in code1_in code0_in
+ busy tcode4 tcode3 tcode2 tcode1 tcode0 found vdd 0 aaf4_logic
cadc vout 0 1p

.control
set num_threads=1
set xtrtol=7
option klu
save i(vdd) i(vvcm) v(vout) v(busy)
tran 10n 14u
meas tran idd avg i(vdd) from=7u to=9u
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"

* start-up: vout within 1 mV of its value at 8 to 9 us
meas tran settled avg v(vout) from=8u to=9u
let near = settled - 1m
meas tran startup when v(vout)=near rise=1
let startup_us = startup * 1e6
echo "startup_us = $&startup_us"

* during the search: busy must be high from 11 us on
meas tran busy_level min v(busy) from=11u to=14u
echo "busy_low_v = $&busy_level"
meas tran isearch avg i(vdd) from=12u to=14u
let isearch_ua = -isearch * 1e6
echo "isearch_ua = $&isearch_ua"

* the tone's current from vcm, idle and during the search
meas tran ivcm_idle avg i(vvcm) from=7u to=9u
let ivcm_idle_na = -ivcm_idle * 1e9
echo "ivcm_idle_na = $&ivcm_idle_na"
meas tran ivcm_peak max i(vvcm) from=12u to=14u
meas tran ivcm_trough min i(vvcm) from=12u to=14u
let ivcm_search_ua = (ivcm_peak - ivcm_trough) / 2 * 1e6
echo "ivcm_search_ua = $&ivcm_search_ua"
.endc
.end
