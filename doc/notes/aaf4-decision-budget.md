# Error budget of the amplitude decisions

The walk and the rounding of aaf4's search decide on the amplitude of vout's 1 MHz fundamental, read at its peaks against 27.5 / 31 of the tone step. Near the target the reading rises by 0.0125 to 0.0164 of the tone step per percent of cutoff at tt (codes 11 to 13, threshold bench of 2026-12-26), about 0.6 mV per percent with the 40.9 mVpp tone. That slope turns every error of the decision into an error of cutoff. Each term below is in percent of cutoff.

| term | size | where it comes from |
|---|---|---|
| where the drawn ratio lands, over the corners | -1.7 to +0.4% by the bench, about 1% higher in the search | threshold bench, every corner: the level shift of the core's G (0.018 of the step at the slow corners, 0.053 at the fast ones), the passband gain and the sections' Q, all counted in the bench's transient and AC readings |
| the half-unit grid of the ratio | 0.55% at most | a quarter unit is 0.008 of the step |
| kT/C at 3 sigma | about 0.9% | 111 uV on CS (403 fF) at 85 C for each of the two samples, with the summing node's own sample, about 170 uV rms in the difference |
| best of three instants | about -0.25% | the largest of three noisy readings is biased high by about 0.85 sigma, so the decision lands a little low |
| residual phase of the peaks | up to 1.3%, 0.3% with a 15% w0 split | the nearest of three instants lies at most 11.25 degrees from the peak and reads cos(11.25 deg) low (doc/notes/aaf4-section-split.md) |
| phase_det's own error | 0.16% | -0.097 mV at ff_hot, the worst of its block bench (doc/notes/phase_det-amplitude-threshold.md) |
| settling after a walk step | 0.2% | a one-code step moves the envelope by a few percent and 1.3 to 1.4 us leave about 5% of it (doc/notes/aaf4-settling-waits.md) |

The deterministic part lands within about -1.7 and +1.4% at the corners, and the random part adds about 1% at 3 sigma, so an amplitude decision falls within about 3% of 1 MHz before the rounding. The rounding then keeps the code whose amplitude is nearer the target, which adds up to half a code step (1.6 to 2.4% at the codes that the corners pick, 5% steps at the lowest codes of ff_cold). The plan expected about 2% before half a step. The level shift, which the plan did not count, takes the difference: without it the landing would spread by about 1% over the corners. A smaller tone would shrink it with the square of the amplitude, but every other term here would grow in proportion, so the tone stays at 40 mVpp.

The search table (doc/notes/aaf4-search-table.md) holds what this budget means at the corners, mismatch samples and crossings.
