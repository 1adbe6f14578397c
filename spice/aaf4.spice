* aaf4: fourth-order 1 MHz anti-alias filter that trims itself

* The analog part, with the kit standard cells that drive its control lines. The *_in ports
* are the inputs of those cells, which the logic drives in aaf4 below; benches that hold the
* logic still (AC and noise) drive them from sources instead.
.subckt aaf4_analog vin vout ibias vcm busy_in tone_in az_in latch_in amp_in
+ code4_in code3_in code2_in code1_in code0_in dec vdd vss
xbias ibias pbias vdd vss bias_gen

* control lines, each from a kit buffer
xbuf_busy busy_in vss vss vdd vdd busy sky130_fd_sc_hd__buf_2
xbuf_tone tone_in vss vss vdd vdd tone sky130_fd_sc_hd__buf_2
xbuf_az az_in vss vss vdd vdd az sky130_fd_sc_hd__buf_2
xbuf_latch latch_in vss vss vdd vdd latch sky130_fd_sc_hd__buf_2
xbuf_amp amp_in vss vss vdd vdd amp sky130_fd_sc_hd__buf_2
xbuf_code4 code4_in vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
xbuf_code3 code3_in vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
xbuf_code2 code2_in vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xbuf_code1 code1_in vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xbuf_code0 code0_in vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2

* signal path
xtone vin u busy tone vcm vdd vss trim_tone
xhi u mid code0 code1 code2 code3 code4 pbias vdd vss sec_hi
xlo mid vout code0 code1 code2 code3 code4 pbias vdd vss sec_lo
xdet vout u az latch busy amp dec vdd vss phase_det
.ends aaf4_analog

* trim_ctrl as its RTL in d_cosim, with bridges at its pins and kit buffers on the status
* pins. The bench defines the models trim_ctrl_rtl, trim_ctrl_in (adc_bridge) and
* trim_ctrl_out (dac_bridge), because the path of the compiled RTL belongs to the run.
* d_clk is the clock as a digital node: the clock edges drive no analog device, and as
* voltages they would make the analog solver stop at every one of them.
.subckt aaf4_logic d_clk rst_n start auto code4 code3 code2 code1 code0 dec
+ busy_in tone_in az_in latch_in amp_in code4_in code3_in code2_in code1_in code0_in
+ busy tcode4 tcode3 tcode2 tcode1 tcode0 found vdd vss
atrim_in [rst_n start auto code4 code3 code2 code1 code0 dec]
+ [d_rst_n d_start d_auto d_pin4 d_pin3 d_pin2 d_pin1 d_pin0 d_dec] trim_ctrl_in
atrim [d_clk d_rst_n d_start d_auto d_pin4 d_pin3 d_pin2 d_pin1 d_pin0 d_dec]
+ [d_busy d_tone d_az d_latch d_amp d_code4 d_code3 d_code2 d_code1 d_code0
+ d_tcode4 d_tcode3 d_tcode2 d_tcode1 d_tcode0 d_found] trim_ctrl_rtl
atrim_out [d_busy d_tone d_az d_latch d_amp d_code4 d_code3 d_code2 d_code1 d_code0
+ d_tcode4 d_tcode3 d_tcode2 d_tcode1 d_tcode0 d_found]
+ [busy_in tone_in az_in latch_in amp_in code4_in code3_in code2_in code1_in code0_in
+ tcode4_in tcode3_in tcode2_in tcode1_in tcode0_in found_in] trim_ctrl_out

* status pins
xbuf_busy busy_in vss vss vdd vdd busy sky130_fd_sc_hd__buf_2
xbuf_tcode4 tcode4_in vss vss vdd vdd tcode4 sky130_fd_sc_hd__buf_2
xbuf_tcode3 tcode3_in vss vss vdd vdd tcode3 sky130_fd_sc_hd__buf_2
xbuf_tcode2 tcode2_in vss vss vdd vdd tcode2 sky130_fd_sc_hd__buf_2
xbuf_tcode1 tcode1_in vss vss vdd vdd tcode1 sky130_fd_sc_hd__buf_2
xbuf_tcode0 tcode0_in vss vss vdd vdd tcode0 sky130_fd_sc_hd__buf_2
xbuf_found found_in vss vss vdd vdd found sky130_fd_sc_hd__buf_2
.ends aaf4_logic

.subckt aaf4 vin vout vcm code4 code3 code2 code1 code0 auto clk rst_n start busy
+ tcode4 tcode3 tcode2 tcode1 tcode0 found ibias vdd vss
xanalog vin vout ibias vcm busy_in tone_in az_in latch_in amp_in
+ code4_in code3_in code2_in code1_in code0_in dec vdd vss aaf4_analog
aclk_in [clk] [d_clk] trim_ctrl_in
xlogic d_clk rst_n start auto code4 code3 code2 code1 code0 dec
+ busy_in tone_in az_in latch_in amp_in code4_in code3_in code2_in code1_in code0_in
+ busy tcode4 tcode3 tcode2 tcode1 tcode0 found vdd vss aaf4_logic
.ends aaf4
