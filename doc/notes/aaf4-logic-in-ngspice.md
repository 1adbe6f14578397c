# trim_ctrl in ngspice: reset and clock

## Reset seen only on an edge

The first supply bench of aaf4 held rst_n low from time zero and the clock stopped until 6 us, and read 93.5 uA at code 16 with vout at 0.78 V. trim_ctrl's flops reset on the falling edge of rst_n, and a signal that is low from the start gives d_cosim no edge, so the flops stayed unknown, the code mux put out an unknown code, and the dac_bridges drove every code line to 0 V. A running clock hides this, because the reset synchroniser is then cleared on a clock edge. The benches now let rst_n rise first and pulse it low from 0.5 to 1 us, during the supply ramp, and the supply bench then reads 178 uA at code 16 with the clock stopped. The Icarus testbench of trim_ctrl checks every output after a reset with the clock stopped.

## Clock edges as voltages

A search transient of 12 us at tt (the analog part of aaf4, a stand-in phase detector, 10 ns steps) took 204 s with clk as a 16 MHz pulse source through an adc_bridge, 91 s with clk as a digital oscillator driving trim_ctrl directly, and 44 s with no clock at all. Every analog clock edge is a breakpoint that the solver must step through with small steps, although the edge drives nothing but the bridge. The benches therefore feed trim_ctrl a digital clock (benches/aaf4/clock.spice, a d_osc gated by a run signal), and stop it once the search is over. aaf4's own SPICE top keeps clk as an analog pin with its adc_bridge, for a user who simulates it with a clock source.

## Rejected time points

When ngspice rejects a time point after trim_ctrl has stepped, d_cosim's Icarus shim prints "Error: time reversal ... in Icarus Shim VPI!" and applies its inputs at its own, later time. A first trial with a 31 ns maximum step printed it once, and the search benches took any error line as a failure, so they kept 10 ns. At 10 ns the autotrim bench took about 5 minutes a corner, too much for the budget. It now runs at a 20 ns maximum step, the 1 MHz tone still at 50 points a period, and lets exactly that line through (bench::run's tolerated patterns). What a time reversal could break, a clock edge taken twice or a strobe out of order, is checked instead: bench::check_strobes reads tone, az and latch over the whole search and fails unless the tone's rising edges come 1 us apart, there are 5 or 6 decision windows, every az fall and latch rise comes one clk period after a tone edge, and every latch pulse is one clk period wide. The autotrim runs of the CI sign-off of 2026-12-26 printed 3 to 11 such lines a search, and every strobe check passed. set xtrtol=7 keeps the count low (with XSPICE devices ngspice would otherwise cut the truncation tolerance to 1).
