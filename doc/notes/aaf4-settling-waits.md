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

A phase window opens at count 9 of the tone period that follows the wait, so a wait of W periods gives W + 0.4 us between the code change and the first sample. The first cut waited two periods for every bit and four after the start, which gives 2.4 us after a code change: about five times G's settling time and 5.7 time constants of the envelope, where the step's residue in the sampled difference is 0.3% of the change.

The search with its amplitude walk (doc/notes/trim_ctrl-amplitude-walk.md) has more code changes, so the waits now follow the highest bit that a change moves: two periods when it is bit 4 or 3 and one period otherwise, one period after the amplitude threshold is selected, and two periods inside a rounding window, whose samples straddle a code switch. The start waits two periods and then the wait of bit 4. A one-code step of the walk moves the envelope by a few percent of its amplitude, and 1.3 to 1.4 us leave a residue of about 5% of that step, under 0.2% of cutoff. With these waits the longest search, four walk steps and three rounding windows included, takes 45.7 us at 16 MHz, and trim_ctrl's testbench saw 17.5 to 45.7 us over its cases (2026-12-26).
