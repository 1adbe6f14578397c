# Thresholds set from AC missed the tone's level

## The failure

The first thresholds of the changed search came from AC alone: the threshold bench at tt asked for 0.324 of the tone step in phase windows and 0.869 in amplitude windows, and phase_det was drawn with 10 and 27 units. In the first runs of the new search (autotrim bench, 2026-12-26) the search found the best code at tt and ss_hot, but at ff_hot it ended on code 9 (0.963 MHz) where code 10 gives 1.002 MHz. The decision trace of that run showed why. The walk decided code 10 high on one of its three windows, and the rounding window that took its first sample at code 9 and its second at code 10 read the mean amplitude above the threshold, so it kept code 9. The sampled amplitudes were 5 to 6% above what the AC responses predict at those codes.

## The cause

A run of the filter in trim mode at a fixed code, with trim_tone's tone on u and the fundamentals of u and vout taken by DFT over four periods, gave |vout / u| at 1 MHz of 0.704 at tt (code 12) and 0.719 at ff_hot (code 10), against about 0.675 and 0.68 from AC. The core's G grows with the signal, and at the -3 dB point of the fourth-order filter each OTA's differential input is larger than the tone itself, so at the tone's level the filter reads as if its cutoff were about 2% higher. The phase reading moves the same way: 0.38 at tt against 0.31 from AC at code 12. The second-order filter shows the same effect more weakly in its trim_tone_level row.

## The fix

The threshold bench now runs the filter in trim mode at the two codes around 1 MHz and shifts the AC readings of every code by what the transient reads there (doc/notes/aaf4-threshold.md). At tt the ratios became 0.392 and 0.900, and phase_det was redrawn with CT of 12 units and CT + CA of 28. The search itself then read about 1% below the bench's steady transient, partly because each auto-zero of phase_det kicks vout through CS before the next sample: the bench now runs phase_det's strobes in its transients, and the amplitude threshold was set at 27.5 units, a half-unit step, to centre the search's own landings (doc/notes/aaf4-threshold.md). The shift itself varies over the corners, from 0.021 of the tone step at the slow corners to 0.056 at the fast ones, and that spread is now the largest term of the amplitude decision's budget (doc/notes/aaf4-decision-budget.md).
