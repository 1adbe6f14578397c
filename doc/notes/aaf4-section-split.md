# The split of the two sections' w0

aaf4's response is Butterworth only while its two sections share one w0. Mismatch between the cells moves each section's w0 by its own amount: sec_hi's w0 = sqrt(G_A G_B / (C1 C2)) takes G_A from two cells and G_B from one, while sec_lo's takes two and eight. A split droops the response below the cutoff and moves the lag at the cutoff, and with it the phase decision and the peaks that the amplitude windows sample.

## What the stability bench prints

The stability bench (benches/aaf4/stability.tcl) reads each section's response in AC, mid over u for sec_hi and vout over mid for sec_lo, and prints its -90 degree frequency (w0) and its pole Q at codes 0 and 31 and at the code whose cutoff is nearest 1 MHz, with the split w0_hi / w0_lo - 1 there. Its run of 2026-12-26 at tt, ss_cold and ff_cold with five mismatch samples each (`signoff sim signoff/aaf4.toml stability --corner CORNER --samples 5`, extracted ota_trim, the same seeds at each corner) gave at the code nearest 1 MHz:

| run | tt: code, w0_hi, w0_lo (MHz), split | ss_cold | ff_cold |
|---|---|---|---|
| nominal | 12, 0.998, 0.989, +0.9% | 14, 1.022, 1.019, +0.3% | 5, 0.992, 0.980, +1.3% |
| sample 1 | 12, 1.071, 0.962, +11.3% | 14, 1.113, 0.987, +12.7% | 5, 1.079, 0.950, +13.5% |
| sample 2 | 13, 0.978, 1.001, -2.4% | 15, 0.980, 1.028, -4.7% | 6, 0.967, 1.000, -3.3% |
| sample 3 | 11, 0.966, 0.974, -0.8% | 13, 0.998, 1.011, -1.3% | 4, 0.957, 0.955, +0.2% |
| sample 4 | 11, 1.032, 0.993, +3.9% | 13, 1.073, 1.031, +4.1% | 4, 1.032, 0.985, +4.8% |
| sample 5 | 13, 0.965, 1.014, -4.8% | 15, 0.977, 1.040, -6.1% | 6, 0.949, 1.018, -6.7% |

Over the samples the split has a sigma of 6.4% at tt and 7.7% at ss_cold. sec_hi's w0 spreads with a sigma of 4.7% and 6.2%, sec_lo's with 2.1%, as its banks average more cells. The pole Q hardly moves: sec_hi 1.30 to 1.35 and sec_lo 0.53 to 0.56 at every corner and sample. Sample 1 has a split like the one that sent the first cut's search three codes low at ff_cold.

## What sets the cells' G mismatch

doc/notes/ota-g-mismatch.md takes one cell apart: G's sigma is 5.2% at tt, 6.5% at ss_cold and 6.0% at ff_cold at code 12, and over half of its variance comes from the lvt PMOS diode loads and B = 3 mirrors (the diodes XMP1 and XMP2 alone 42 to 47%), which have the kit's worst mismatch coefficient on 4 um2 of gate each. The tail mirror gives about a quarter and the triode devices a seventh. The input pair and the DAC units hardly count. From these, G alone predicts a split of 3.8% at tt and 4.8% at ss_cold. The filter's five samples read more, which five samples can do (a sigma from five draws is uncertain by about a third), and we have not looked further.

## What brings it down, and what we did

| option | split sigma at tt | cost |
|---|---|---|
| as built | 3.8% (from G) | |
| sec_hi's OTA B as two cells, C2 doubled | 3.3% | one more cell, 10.6 uA at code 12, which leaves 11 uA of the 200 uA row at tt; 7,600 um2 of cell and 3,400 um2 of MIM |
| ota_trim's PMOS loads and mirrors at W 8, L 2 | 2.9% (cell 4.0%) | a redraw of the cell, about 96 um2 of gate more per cell, mirror poles and excess phase to check again |
| the same with the tail mirror at W 6, L 4 | 2.4% (cell 3.3%) | more of the same |

Averaging sec_hi's OTA B costs a tenth of the supply current for a seventh of the split, so we did not take it. The cheap and large step is in the cell's PMOS mirrors, and it waits for the next redraw of ota_trim, because no block is drawn in this change. The search copes with the split as it is: each amplitude decision takes the best of three instants 22.5 degrees apart, so a peak moved by a split reads at most cos(11.25 deg) low, and the walk may take four steps (doc/notes/aaf4-decision-budget.md). The search table (doc/notes/aaf4-search-table.md) holds what that gives at every sample.
