* settle: G of one ota_trim after the code steps of the search's top bits, 13 cells on pbias
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param step_mv=10
* step_mv: the control block divides by 20 mV, twice this step

* supply and reference
vdd vdd 0 {vdd}
iref 0 ibias 10u
rref ibias 0 10meg
xbias ibias pbias vdd 0 bias_gen

* Code steps of a search, from code 15: 16 at 5 us (bit 4 set), 8 at 9 us (bit 4 cleared,
* bit 3 set), 24 at 13 us (bit 4 set again with bit 3). Edges 1 ns, through kit buffers.
vc4 c4_in 0 pwl(0 0 5u 0 5.001u {vdd} 9u {vdd} 9.001u 0 13u 0 13.001u {vdd})
vc3 c3_in 0 pwl(0 0 1u {vdd} 5u {vdd} 5.001u 0 9u 0 9.001u {vdd})
vc2 c2_in 0 pwl(0 0 1u {vdd} 5u {vdd} 5.001u 0)
vc1 c1_in 0 pwl(0 0 1u {vdd} 5u {vdd} 5.001u 0)
vc0 c0_in 0 pwl(0 0 1u {vdd} 5u {vdd} 5.001u 0)
xb4 c4_in 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
xb3 c3_in 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
xb2 c2_in 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xb1 c1_in 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xb0 c0_in 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2

* Two measured cells with opposite inputs, outputs held at mid-supply, so that G is the
* difference of their currents and each cell's offset current drops out.
vhigh high 0 {vdd/2 + step_mv/2000}
vlow low 0 {vdd/2 - step_mv/2000}
voutp outp 0 {vdd/2}
voutn outn 0 {vdd/2}
xp high low outp code0 code1 code2 code3 code4 pbias vdd 0 ota_trim
xn low high outn code0 code1 code2 code3 code4 pbias vdd 0 ota_trim

* the other eleven cells of aaf4 on pbias and the code lines
vq q 0 {vdd/2}
x1 q q q code0 code1 code2 code3 code4 pbias vdd 0 ota_trim
x2 q q q code0 code1 code2 code3 code4 pbias vdd 0 ota_trim
x3 q q q code0 code1 code2 code3 code4 pbias vdd 0 ota_trim
x4 q q q code0 code1 code2 code3 code4 pbias vdd 0 ota_trim
x5 q q q code0 code1 code2 code3 code4 pbias vdd 0 ota_trim
x6 q q q code0 code1 code2 code3 code4 pbias vdd 0 ota_trim
x7 q q q code0 code1 code2 code3 code4 pbias vdd 0 ota_trim
x8 q q q code0 code1 code2 code3 code4 pbias vdd 0 ota_trim
x9 q q q code0 code1 code2 code3 code4 pbias vdd 0 ota_trim
x10 q q q code0 code1 code2 code3 code4 pbias vdd 0 ota_trim
x11 q q q code0 code1 code2 code3 code4 pbias vdd 0 ota_trim

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save i(voutp) i(voutn) v(pbias)
tran 2n 17u 0 5n
let gcell = (i(voutn) - i(voutp)) / 20m
wrdata settle.txt gcell i(voutp) i(voutn) v(pbias)

.endc
.end
