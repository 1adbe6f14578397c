# trim_ctrl: phase bits, then an amplitude walk

The phase search alone lands up to about three codes off when the filter's phase at its cutoff moves with the corner (doc/notes/aaf4-threshold.md). trim_ctrl therefore uses the five phase windows only to get close. It then raises amp, which switches phase_det to its amplitude threshold, and walks the code one step at a time on amplitude decisions until the 1 MHz gain crosses -3 dB between two neighbouring codes. Three windows that span those two codes pick the nearer one. The new output found tells the MCU whether a crossing was seen.

## Ports

| port | direction | meaning |
|---|---|---|
| clk, rst_n, start, auto_sel, code_pin[4:0], dec | in | as before |
| busy, tone, az, latch | out | as before |
| amp | out | high from the end of the phase search to the end of the search, selects phase_det's amplitude threshold |
| code[4:0] | out | trial code while busy, else tcode (auto_sel high) or the pins |
| tcode[4:0] | out | the code found, 16 after reset |
| found | out | high after a search that saw the crossing, low while busy and after reset |

The order is the declaration order that d_cosim maps, so it must not change. spice/aaf4.spice and the benches that instantiate trim_ctrl through d_cosim need amp and found added in this order.

## Search

A search starts on a synchronised start pulse and runs the states below. The mode says which kind of window the strobe states run.

| state | what happens |
|---|---|
| IDLE | waits for start, then raises busy and the tone and sets the code to 16 |
| OPEN | waits out the periods, then lowers az at count 8 + offset |
| SWITCH | rounding only, one clk after az falls: switches the code to the other one and loads the settling wait |
| CLOSE | waits out the periods, then raises latch at count offset |
| LATCH | lowers latch |
| READ | reads dec, raises az and decides what comes next |
| AMP_ON | raises amp one clk after the last phase read |
| DONE | lowers busy, tone and amp, and sets found |

In mode PHASE the bits 4 down to 0 are set as before, and the search lands on code k. There is no phase rounding window any more. In mode DECIDE an amplitude decision at code c takes up to three windows, one for each pair of instants. dec = 0 in any of them means the gain is high (the cutoff is above the target), and the remaining windows are skipped. If all three read dec = 1 the gain is low. The first decision sets the direction of the walk: down while the gain is high, up while it is low. After every step the filter settles and the code is decided again, until the decision flips. The crossing then lies between lo and hi = lo + 1.

The walk ends without a crossing if it would step below 0 or above 31, or if four steps have been taken without a flip. tcode is then the last code decided and found stays low.

In mode ROUND three windows each take az at one of the two codes and latch at the other, so phase_det reads -(A_lo + A_hi) plus the threshold. The first one starts at the code that is in force when the walk ends, which has settled, and the direction alternates after that. When the walk ended at lo the order is lo to hi, hi to lo, lo to hi, and when it ended at hi it is the other way round. A window with dec = 0 means the mean amplitude is above the target, so lo is kept at once. If all three read dec = 1, hi is kept. tcode is written with the last read, one clk before busy falls, and found rises with busy falling.

## Windows

Counts are clk periods within the tone period, with the tone high for counts 0 to 7. dec is read two clk after latch rises in every window, and az rises with that read.

| window | az falls | latch rises (one clk wide) | dec read | amp | codes at az and latch |
|---|---|---|---|---|---|
| phase, bits 4 to 0 | 9 | 1, next period | 3 | low | the trial code at both |
| amplitude, pairs 1 to 3 | 11, 12, 13 | 3, 4, 5, next period | 5, 6, 7 | high | c at both |
| rounding, pairs 1 to 3 | 11, 12, 13 | 3, 4, 5, after the settling wait and one period more | 5, 6, 7 | high | lo and hi, or hi and lo |

The three windows of one decision, and the three rounding windows, follow each other with pairs 1, 2 and 3, so az stays high for 7 clk (437.5 ns) between them. Between the last decision and the first rounding window az would be high for only 4 to 6 clk, so the first rounding window opens in the next tone period. amp changes only one clk after az has risen.

## Waking phase_det

phase_det's enable is busy, and its stage 1 is zeroed by a pulse that follows az rising (or en rising while az is high). Left at that, the first auto-zero of a search ran while phase_det's stages were still powering up, and in one mismatch sample at ff_cold the first phase window then decided wrong with 34 mV of margin: bit 4 was kept and the search ended on code 20, found low, where code 4 was best (autotrim bench, 2026-12-26). az now falls with busy and rises again at count 3, three clk later, so phase_det is zeroed afresh once it is awake. The first window follows four periods later. The testbench and the autotrim bench's strobe check pass over that first fall.

## Waits

| after | wait before the next sample |
|---|---|
| the start | INIT_PERIODS + the bit-4 wait, 2 + 2 periods |
| a code change whose highest changed bit is 4 or 3 | 2 periods (WAIT_PERIODS) |
| a code change whose highest changed bit is 2, 1 or 0 | 1 period (WAIT_PERIODS) |
| the last phase read, before the first amplitude window | 1 period after amp rises and after code k is set (AMP_PERIODS) |
| the code switch inside a rounding window | at least 2 periods (ROUND_PERIODS), or the change's own wait if that is longer |
| one window of a decision or of the rounding, before the next | none |

The wait counts tone periods. A sample taken at count 11 after a change at count 5 to 7 comes W periods and 4 to 6 clk later. In the rounding window the code switches at count 12 to 14 and latch comes at count 3 to 5, so the window waits one period more than W, giving W periods and 7 clk.

A rounding window reads the sum of both codes' amplitudes, with its two samples on either side of the code switch, so any step of the envelope that has not died down enters the reading in one direction. With one period there, a search at ff_hot read 0.010 of the tone step high in the window that switched from code 9 to 10, and 0.092 low in the one that switched back, whose instants lay off the peak (autotrim bench, 2026-12-26): the high one kept code 9 at 0.963 MHz where code 10 gives 1.002 MHz. The rounding now waits two periods, which leaves about a tenth of that error. To keep the longest search under 50 us, the start, bit 2 and amp waits each lost a period: a four-code step of the phase search still settles to about 3% of its change, which is plenty for a decision that only needs to come within a code or two.

## Longest search

Times are counted from the clk edge that raises busy, at 16 clk per tone period (1 us).

| part | tone periods | reason |
|---|---|---|
| wait after the start | 4 | bit 4's window opens at count 9 of period 4 |
| bits 4 and 3 | 3 + 3 | window, then a 2-period wait each, bit 3 cleared |
| bits 2 and 1 | 2 + 2 | window and a 1-period wait each |
| bit 0 | 1 | |
| amp wait and D(k) | 1 + 3 | three windows |
| four walk steps | 3 x (1 + 3) + (2 + 3) = 17 | in four one-code steps only one step changes bit 2 or above |
| into the rounding | 1 | the first rounding window opens in the next period |
| three rounding windows | 3 x (2 + 1) = 9 | |

busy is therefore high for at most about 46 periods, and the testbench's scripted longest search measures 45.670 us from the start pulse, within the 50 us limit.

## Reset

rst_n clears every register at once, through the reset synchroniser's asynchronous clear, and is released on clk as before. tcode goes to 16, found to 0, busy, tone, latch and amp go low and az goes high, with the clock running or stopped, so no output is ever unknown after reset. rst_n during a search ends it at once, and the filter takes vin again. tcode is otherwise written only when a search ends.

## Testbench

rtl/trim_ctrl_tb.sv models the filter as a fourth-order Butterworth (Q 1.3066 and 0.5412) whose cutoff meets the tone at a chosen code and moves by 1.04 a code. vout is summed from the square tone's odd harmonics up to the 7th, and it is sampled at the window's az and latch instants with the code in force at each instant. An extra lag, applied to every harmonic as a delay, moves both the phase search's landing and the amplitude peak. The model's phase_det answers dec = (vout(latch) - vout(az) + r (u(latch) - u(az)) > 0), with r set from the model for a cutoff on the tone: 0.3397 of the tone step for the phase instants (counts 9 and 1) and 0.9034 for the amplitude instants (counts 12 and 4), selected by amp. dec is valid only from 100 to 130 ns after latch rises. A reference of the search follows every window and checks the codes, the pair of instants and amp of the next one.

It runs targets across the code range and beyond both ends, landings 1, 2 and 3 codes off on either side, the peak moved by 17 degrees, four-step walks that still find the crossing, walks into codes 0 and 31, walks with the tone clipped (no crossing), a start pulse during a search, rst_n in a phase window, an amplitude window, a rounding window and a settling wait, reset with the clock stopped and running, the clock stopped after a search, and the scripted longest search.

Run on 2026-12-26 through `make logic`, with the waits above:

| figure | value |
|---|---|
| checks | 597 |
| failures | 0 |
| shortest search | 17.545 us (a walk that ends at an end without a step) |
| longest search | 45.670 us (the scripted longest search) |
| outputs unknown after reset | 0 |

`make logic` also runs tests/cases/trim_ctrl_cosim.sp, in which the RTL runs in ngspice through d_cosim behind kit buffers with a scripted dec. Its search lands on 22, walks to 23, rounds back to 22 and ends with found high. It printed search_us = 28.597, window_ns = 499.9, a first amplitude window with az 187.5 ns after the tone falls and latch 187.5 ns after it rises, a rounding window 2499.9 ns long, and mismatches = 0.

## Problems met on the way

- The first waits (4 + 2 after the start, then 3 + 2 with one period in the rounding windows) gave a longest search of 50.69 and then 49.67 us. The rounding's code switch then needed two periods (above), and the waits were rebalanced.
- A trial with the first rounding window in the same tone period as the last decision's read failed the testbench, with az high for only 375 ns before that window. It now opens in the next period.
- Icarus refuses an enum state assigned from a conditional expression ("This assignment requires an explicit cast"), so the state is assigned in an if statement.
- A check on amp that reads az in the same time step as the clk edge sees the new az, so amp rising on the same edge as az passed. The testbench now reads az 10 ps after amp changes and asks for az to have risen one clk earlier.
- In the testbench, a conditional between string literals of different lengths pads the shorter one with blanks in Icarus. Names are built by concatenation instead.
