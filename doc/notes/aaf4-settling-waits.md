# Settling waits of aaf4's search

Each code change during the search switches DAC legs in all 13 cells at once, and the decision after it must see the cutoff of the new code. Two things settle: the tail current of every cell, which follows pbias and the leg switches, and the filter's response to the tone, whose envelope decays with the slowest section (sec_hi, 2Q/w0 = 0.42 us at 1 MHz).

## G after the top bits' steps

The settle bench (benches/aaf4/settle.sp, `make settle`) holds bias_gen and 13 extracted ota_trim cells on pbias, drives the code lines through kit buffers with the search's steps of the top bits, and reads G of one cell pair from a fixed 10 mV input. It was run at ss_cold on 2026-12-25 (`signoff sim signoff/aaf4.toml settle --corner ss_cold`):

| step | what the search does | G within 0.5% after |
|---|---|---|
| 15 to 16 | bit 4 set from code 15, every leg switches | 376 ns |
| 16 to 8 | bit 4 cleared and bit 3 set | 415 ns |
| 8 to 24 | bit 4 set again with bit 3 | 429 ns |

With bias_gen's 10 uA output diode, pbias takes the MSB's kick back in well under half a microsecond, so the top bits need no longer wait than the others.

## The waits

A decision window opens at count 9 of the tone period that follows the wait, so a wait of W periods gives W + 0.4 us between the code change and the first sample. trim_ctrl waits two periods for every bit (WAIT_PERIODS) and four after the start (INIT_PERIODS), which gives 2.4 us after a code change: about five times G's settling time and 5.7 time constants of the envelope, where the step's residue in the sampled difference is 0.3% of the change. The search then takes 19.4 to 24.4 us at 16 MHz (trim_ctrl's testbench). With the first waits of the plan (3, 3, 2, 2 and 2 periods, and 8 after the start) the same testbench gave 25.4 to 30.4 us.
