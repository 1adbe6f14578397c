# The search's threshold

## What the plan assumed and what the filter does

The plan expected aaf4 to lag about 194 degrees at its own -3 dB frequency, 14 degrees past the ideal Butterworth's 180, because each OTA adds 3 to 4 degrees and the capacitors restore Q. The threshold bench (benches/aaf4/threshold.tcl, `make threshold`) sweeps all 32 codes in AC from vin to vout and reads the phase at the -3 dB frequency of the code nearest 1 MHz. At tt it is -180.4 degrees: with Q restored, the excess phase shows in the pole Q and hardly in the phase at the cutoff. Over the corners it is not small, though:

| corner | code nearest 1 MHz | its cutoff | phase at the cutoff | r for a 1 MHz cutoff |
|---|---|---|---|---|
| tt | 12 | 0.997 MHz | -180.4 deg | 0.324 |
| ss_cold | 14 | 0.997 MHz | -175.5 deg | 0.390 |
| ss_hot | 21 | 1.005 MHz | -178.0 deg | 0.359 |
| ff_cold | 5 | 0.999 MHz | -182.1 deg | 0.299 |
| ff_hot | 10 | 1.002 MHz | -185.6 deg | 0.251 |

(`signoff sim signoff/aaf4.toml threshold --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`, 2026-12-25, extracted ota_trim.)

The spread of 10 degrees is about five times the plan's budget of 0.7 degrees an OTA. It is the term that limits the search at the corners.

## The ratio r

phase_det decides dec = 1 (raise the code) when vout(latch) - vout(az) + r (u(latch) - u(az)) > 0. Its two samples are taken one clk after a falling and one clk after the next rising edge of the tone, and the tone's rising step falls inside the window. For a filter whose cutoff sits exactly at the tone frequency, the bench sums the odd harmonics of the square tone through the measured response at those instants (measure::square_difference, 62.5 ns plus phase_det's own 0.9 ns) and reads the difference per volt of tone step; r is that number with its sign turned, taken between the two codes whose cutoffs bracket 1 MHz. At tt r = 0.324, and phase_det's tone capacitor is 10 units against 31 on vout (0.323). One code step moves the sampled difference by 0.11 to 0.16 of the tone step, 4 to 6 mV at the 36 mV tone of tt.

With the threshold set at tt, the spread of r over the corners moves the decision by about 0.6 of a code at ss_cold (toward lower codes) and 0.5 of a code at ff_hot (toward higher codes), 2.5 to 3% of cutoff before the rounding. The plan budgeted 1.5%.

## Consequence for trim_tone

Ten units of tone capacitor put 130 fF on u, where the first phase_det had 52 fF. trim_tone's string, sized for 2 ns with the lighter load, would have settled in about 2.8 ns at ss. Its resistors went from 1.41 um to 2.85 um width at the same length, which halves the string's resistance. u now settles to 1% of its step within 1.72 ns at ss_hot with phase_det on u, and the string draws 0.51 to 0.88 mA during a search (trim_tone's block bench, `make blocks`, 2026-12-25).
