# The search's thresholds

phase_det decides dec = 1 (raise the code) when vout(latch) - vout(az) + r (u(latch) - u(az)) > 0, with r a capacitor ratio against the 31 units of CS on vout. The search uses two ratios. In a phase window the samples are taken one clk after a tone fall and one clk after the next rise, and r is CT / CS = 12 / 31. In an amplitude window they fall on vout's peaks near the target, 3, 4 or 5 clk after the tone's edges, and r is (CT + CA) / CS = 28 / 31 (doc/notes/phase_det-amplitude-threshold.md). In each kind, the reading -(vout(latch) - vout(az)) / (u(latch) - u(az)) rises with the code, and the decision raises the code while the reading lies below r.

## How the ratios are set

The threshold bench (benches/aaf4/threshold.tcl, `make threshold`) sweeps all 32 codes in AC, finds the fractional code whose cutoff is exactly 1 MHz, and sums the square tone's odd harmonics through each code's response at the window's instants (measure::square_difference, with phase_det's 0.9 ns sample delay). The amplitude reading is the best of its three instant pairs, as trim_ctrl counts it.

AC alone reads the filter about 2% slow at the tone's level, because the core's G grows with the signal (doc/notes/aaf4-threshold-tone-level.md). The bench therefore also runs the filter in trim mode, with trim_tone's own tone, both of phase_det's threshold capacitors on u and phase_det's strobes running as in one kind of window every tone period, at the two codes around 1 MHz. It reads both kinds of window from those transients and shifts every code's AC reading by the difference. At tt the transients ask for r = 0.393 in phase windows and 0.898 in amplitude windows. CT is 12 units (0.387). For the amplitude windows the nearest half-unit step would be 28, but the search itself read about 1% below the bench's transient at tt, ss_hot and ff_hot, and in the search table's first runs, with 28 units and the rounding's one-period wait of that time, the search kept the code above the best one at ss_hot and at two mismatch samples of tt. CT + CA is therefore 27.5 units (0.887), which centres the search's own landings over the corners.

## Over the corners and mismatch

The drawn ratios land the decisions at these cutoffs, in percent from 1 MHz (`make threshold`, 2026-12-26, extracted ota_trim, the other leaves on their schematics, CT of 12 and CA of 15.5 units):

| corner | code nearest 1 MHz | phase at its cutoff | r for phase | phase lands | r for amplitude | amplitude lands | level shift of the amplitude reading |
|---|---|---|---|---|---|---|---|
| tt | 12 (0.997 MHz) | -180.4 deg | 0.393 | -0.2% | 0.898 | -0.7% | 0.028 |
| ss_cold | 14 (0.999 MHz) | -175.7 deg | 0.427 | -1.3% | 0.884 | +0.4% | 0.018 |
| ss_hot | 21 (1.005 MHz) | -178.1 deg | 0.399 | -0.4% | 0.889 | -0.1% | 0.019 |
| ff_cold | 5 (0.999 MHz) | -182.1 deg | 0.414 | -0.8% | 0.916 | -1.6% | 0.051 |
| ff_hot | 10 (1.002 MHz) | -185.6 deg | 0.340 | +1.3% | 0.918 | -1.7% | 0.053 |

At the five mismatch samples of tt, in a run of the bench before its transients ran phase_det's strobes (`make threshold`, same day), against the same 12 units for the phase windows:

| sample | code nearest 1 MHz | phase at its cutoff | r for phase | phase lands | r for amplitude | level shift |
|---|---|---|---|---|---|---|
| 1 | 12 (0.999 MHz) | -172.2 deg | 0.485 | -3.3% | 0.888 | 0.027 |
| 2 | 13 (1.004 MHz) | -184.2 deg | 0.334 | +1.5% | 0.911 | 0.044 |
| 3 | 11 (0.990 MHz) | -184.8 deg | 0.339 | +1.4% | 0.907 | 0.041 |
| 4 | 11 (1.005 MHz) | -176.7 deg | 0.416 | -0.9% | 0.890 | 0.021 |
| 5 | 13 (0.995 MHz) | -183.5 deg | 0.358 | +0.8% | 0.904 | 0.035 |

Sample 1 is the one whose sections' w0 split by 11% at code 12 (doc/notes/aaf4-section-split.md): its phase at the cutoff is 8 degrees short of tt's, and the phase decision lands 3.3% low. The amplitude ratios that the samples ask for spread from 0.888 to 0.911 around the drawn 0.887 to 0.903 of the two steps above; the search table shows where the search itself landed at every sample.

The amplitude reading crosses its drawn ratio between two neighbouring codes at every corner and sample: the bench fails where it does not. What is left in the amplitude decision is mostly the level shift, which is larger at the fast corners than at the slow ones, so the amplitude decisions land within -1.7 and +0.4% of 1 MHz before the rounding by the bench, and about 1% higher in the search itself. The phase decisions land within 1.4% at the corners, and the walk that follows them needs one or two steps.

## What changed from the first cut

The first cut set one phase ratio, 10 / 31, from AC alone at tt (r = 0.324), and its decision at the cutoff spread from -175.5 to -185.6 degrees over the corners, 2.5 to 3% of cutoff before the rounding. Its rounding was a phase window too. Both now matter less: the phase search only has to come within a step or two, and the amplitude decisions do not depend on the pole Q. The first cut also centred the tone at vdd/2 (doc/notes/aaf4-tone-centre.md).
