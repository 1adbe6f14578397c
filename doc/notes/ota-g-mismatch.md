# Cell-to-cell G mismatch of ota_trim

Every current in ota_trim is copied from its own DAC. The DAC's PMOS units (W 1, L 4) on pbias feed the diode XM7[1:0], each tail XM5, XM6 takes half of that current, and the Krummenacher core (pair XM1, XM2 and triode devices XM3, XM4) turns the tail current into a differential current in the diode loads XMP1, XMP2. The B = 3 mirrors XMP3, XMP4 and the NMOS 1:1 return XMN1, XMN2 bring it to the output. G is therefore very nearly a product of factors, and we treat its logarithm as a sum:

ln G = ln(out_ratio) + ln(g_core / I_tail^n) + n ln(tail ratio) + n ln(DAC ratio) + n ln(bias ratio) + constant

Here g_core is the differential current in XMP1, XMP2 per volt of input, out_ratio is G / g_core (3 by design), the tail ratio is the mean tail current over half the DAC current, the DAC ratio is the DAC current over (14 + code) / 130 of bias_gen's output, and the bias ratio is bias_gen's output over its 10 uA reference. The pair runs in weak inversion, so g_core follows the tail current with an exponent n of 0.92 to 0.94. bias_gen is shared by all 13 cells, so its factor moves every G together and is no cell-to-cell mismatch.

## Bench

benches/ota_mismatch.tcl builds one ota_trim on its own bias_gen (10 uA reference), inputs at 0.9 V common mode and the output held at 0.9 V by a source. It rewrites both cells with 0 V sources in series with each group of devices, so that the currents are read directly, and renames the devices after their group. This works on the schematic and on the extracted layout alike, because the groups are found by their nets. At codes 12 and 5 it takes an operating point and a 10 kHz AC point with a 1 V differential input, and prints the figures below. A second point at code + 1 gives the exponent n.

Each run also steps the threshold of one device of every group by 2 mV both ways and prints the change of ln G. The step goes on delvto, which is where the kit puts its mismatch. A gate step is not the same thing on pfet_01v8_lvt: in a one-off deck at tt a 2 mV gate step moved G 1.16 times as much as a 2 mV step of delvto on XMP1 and on XMP3, while on nfet_01v8, nfet_01v8_lvt and pfet_01v8 the two agreed within 0.3%. The sensitivities times the kit's threshold sigma (its Pelgrom coefficient over the square root of W L, with the extra geometry factor of 1.08 that the kit applies to nfet_01v8 at W 3, L 2) give an expected sigma of G for every group, which we call the budget. The bench also prints each group's drawn thresholds, so that every sample can be checked against the budget.

| figure | meaning |
|---|---|
| g_us_codeN | G at 10 kHz, uS |
| g_core_us_codeN | differential current in XMP1, XMP2 per volt, uS |
| out_ratio_codeN | G / g_core |
| mirror_gain_1_codeN, mirror_gain_2_codeN | small-signal gains of XMP3 over XMP1 and XMP4 over XMP2 |
| return_gain_codeN | small-signal gain of XMN2 over XMN1 |
| i_dac_ua_codeN, dac_ratio_codeN | current into XM7, and its ratio to (14 + code) / 130 of bias_gen's output |
| i_tail1_ua_codeN, tail_ratio_1_codeN (and 2) | each tail current, and its ratio to half the DAC current |
| i_bias_ua_codeN, bias_ratio_codeN | bias_gen's output current, and its ratio to 10 uA |
| g_exponent_codeN | n, from codes N and N + 1 |
| offset_na_codeN | output current at zero differential input, nA |
| supply_ua_codeN | supply current of the cell, uA |
| sens_GROUP_pct_per_mv_codeN | change of G per mV of one device's threshold |
| budget_FACTOR_pct_codeN | expected sigma of G from a factor's devices |
| draw_GROUP_mv, sigma_vt_mv_GROUP | the group's summed threshold draws, and one device's Pelgrom sigma |

`tclsh benches/ota_mismatch.tcl summary SAMPLES NOMINAL` reads the logs of a sample run and of the nominal run at the same corner and prints the sigmas below. `--samples` runs the samples alone, so the nominal run is a second command.

## Nominal operating point at code 12

| corner | G (uS) | g_core (uS) | out_ratio | mirror gains 1, 2 | return gain | DAC (uA) | tail (uA) | n | supply (uA) | offset (nA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 40.52 | 12.76 | 3.175 | 3.125, 3.199 | 1.008 | 2.018 | 0.987 | 0.935 | 10.59 | -225 |
| ss_cold | 43.47 | 14.46 | 3.007 | 2.957, 3.032 | 1.008 | 1.922 | 0.921 | 0.924 | 9.45 | -204 |
| ff_cold | 47.01 | 14.40 | 3.265 | 3.212, 3.288 | 1.009 | 2.038 | 0.986 | 0.928 | 10.88 | -238 |

## Sigma of G by factor

The budget is the expected sigma. The sample columns are the sigma over ten mismatch samples of each factor's term in ln G. The tail, DAC and bias terms are n times the log of their ratio, so the ratios themselves spread about 7% more than the table shows (for example 3.36% for the tail ratio at tt).

| factor | devices | tt budget | tt samples | ss_cold budget | ss_cold samples | ff_cold budget | ff_cold samples |
|---|---|---|---|---|---|---|---|
| DAC units | XMUB, XMU0 to XMU4 | 0.72% | 1.12% | 0.88% | 1.33% | 0.86% | 1.35% |
| tail mirror | XM5, XM6, XM7 | 2.49% | 3.14% | 2.99% | 3.69% | 2.89% | 3.69% |
| core | XM1 to XM4 | 2.22% | 2.81% | 2.43% | 3.10% | 2.71% | 3.43% |
| output mirrors | XMP1 to XMP4, XMN1, XMN2 | 3.91% | 4.10% | 5.21% | 5.41% | 4.36% | 4.61% |
| G of the cell alone | | 5.19% | | 6.54% | | 5.95% | |
| bias_gen, shared | MP0, MN0, MN1 | 1.14% | 1.18% | 1.37% | 1.37% | 1.33% | 1.38% |
| G with bias_gen | | 5.31% | 5.40% | 6.68% | 6.52% | 6.10% | 6.32% |

At code 5 the cell's budget is 5.66% at tt, 7.13% at ss_cold and 6.53% at ff_cold (samples with bias_gen 5.53%, 6.70% and 6.51%), since every device then runs at a lower current and a higher gm/Id. Over the same ten samples the gain of each PMOS mirror side spread by 3.6 to 8.2%, the NMOS return by 1.1 to 1.5%, and each tail ratio by 3.3 to 4.9%. The output current at zero input has a sigma of 170 to 250 nA over these ten samples and 395 nA over 30 samples at tt (5 to 10 mV at the input), around a systematic -180 to -240 nA.

The signoff samples use the same seeds at every corner, so the three sample columns are the same ten draws at three operating points and not independent checks. The ten draws differ from the Pelgrom sigmas group by group (the DAC units drew 35% high and XMP2 42% low), which is why the sample column differs from the budget factor by factor while the totals agree. A run of 30 samples at tt gave 5.84% for G with bias_gen (budget 5.31%), and in it XMP1, XMP3 and XMP4 drew about 10% above their Pelgrom sigma. In every run, ln G over the samples lies on the sum predicted from each sample's own threshold draws and the nominal sensitivities with a slope of 0.99 to 1.02 and R2 of 0.998 to 0.999, and each factor's measured term correlates with the prediction from its own devices at 0.996 or better (0.88 to 0.95 for the DAC and bias terms, whose ratios share bias_gen's MP0 diode). So the factor split is right and the budget is the figure to plan with. A regression of ln G on the factors over ten samples mostly measures chance correlations between independent factors, and gave shares from -15% to +77%.

The extracted layout gives the same budget (5.20% for the cell at tt, code 12) and 5.74% for G with bias_gen over its own ten samples. The fingers of the drawn pair change nothing, since the kit scales mismatch with the total gate area.

## Which devices

| group | devices | sigma of one threshold | tt | share | ss_cold | share |
|---|---|---|---|---|---|---|
| PMOS diode loads | XMP1, XMP2 | 5.45 mV | 3.34% | 42% | 4.47% | 47% |
| PMOS mirror units | XMP3[2:0], XMP4[2:0] | 5.45 mV | 1.93% | 14% | 2.58% | 16% |
| NMOS return | XMN1[2:0], XMN2[2:0] | 1.19 mV | 0.61% | 1% | 0.74% | 1% |
| tails | XM5, XM6 | 1.48 mV | 1.76% | 12% | 2.12% | 11% |
| DAC diode | XM7[1:0] | 1.48 mV | 1.75% | 11% | 2.11% | 10% |
| triode devices | XM3, XM4 | 2.44 mV | 1.94% | 14% | 2.12% | 11% |
| input pair | XM1, XM2 | 1.41 mV | 1.09% | 4% | 1.20% | 3% |
| DAC units | 26 units on at code 12 | 2.93 mV | 0.72% | 2% | 0.88% | 2% |

The shares are of the cell's variance at code 12. The pfet_01v8_lvt devices set more than half of it, 55% at tt, 62% at ss_cold and 52% at ff_cold. The kit gives pfet_01v8_lvt a Pelgrom coefficient of 10.9 mV um, about twice that of pfet_01v8 and three times that of nfet_01v8, and at W 4, L 1 each device has only 4 um2 of gate. A diode load weighs three times as much as one mirror unit, because its threshold moves all three units of its side. The loads run at a gm/Id of 13.5 at tt and 16.3 at ss_cold, which is why ss_cold is the worst corner. Next come the tail mirror (23%, tails and diode in equal parts) and the triode devices (14%). The input pair and the DAC units hardly matter.

## What would bring it down

By Pelgrom's law a group's share falls with the square root of its gate area when W/L and the current stay the same, so gm/Id and the headroom stay the same too. Halving a group's share takes four times its gate area. The layout cannot change in this piece of work, so the table gives what a redraw would buy and what averaging buys. The w0 columns count G alone, with sec_hi's w0 sigma at 0.61 times the cell's (OTA A two cells, OTA B one) and the split between sections at 0.73 times, sec_lo having two cells and eight. bias_gen and the capacitors are left out.

| option | cell, tt | cell, ss_cold | sec_hi w0, tt | sec_hi w0, ss_cold | split, tt | split, ss_cold | cost |
|---|---|---|---|---|---|---|---|
| as drawn | 5.19% | 6.54% | 3.18% | 4.01% | 3.78% | 4.77% | |
| sec_hi OTA B as two cells, C2 doubled | 5.19% | 6.54% | 2.59% | 3.27% | 3.31% | 4.17% | one more cell (10.6 uA at code 12, tt, and 7,570 um2), 14 MIM units more (3,430 um2 of plate) |
| redraw XMP1 to XMP4 at W 8, L 2 | 3.96% | 4.78% | 2.43% | 2.93% | 2.89% | 3.48% | 96 um2 more gate a cell |
| and XM5, XM6, XM7 at W 6, L 4 | 3.33% | 4.02% | 2.04% | 2.46% | 2.43% | 2.93% | 72 um2 more gate a cell |
| and XM3, XM4 at W 10, L 2 | 2.88% | 3.57% | 1.76% | 2.19% | 2.10% | 2.60% | 30 um2 more gate a cell |
| every group at four times its area | 2.59% | 3.27% | 1.59% | 2.00% | 1.89% | 2.38% | |

The redraw rows are Pelgrom scalings of this budget, not simulations of new devices. A larger XMP1, XMP2 also loads d1 and d2, and pmos-load-headroom.md found that mirrors of W 6, L 1.5 raised the excess phase at code 16 from 3.0 to 4.5 degrees, so the phase and the mirror pole must be rerun with any new size, and every new width must be checked against the kit's bins at ss (tail-width-bin.md). pfet_01v8 would halve the PMOS threshold sigma at the same size, but it is the device that put the pair out of saturation at ss_cold.

Averaging is the expensive way. N cells in parallel cut the sigma of one OTA by the square root of N, so halving it takes four cells, four times the current and four times C. The second cell in sec_hi's OTA B takes sec_hi's w0 sigma from 0.61 to 0.50 times the cell's, and the split from 0.73 to 0.64 times. A redraw of the PMOS lvt devices alone does more for every OTA place of the filter, with no current.

## Against the filter's runs

The aaf4 mismatch runs (ten samples a corner, not rerun here) split the two sections' w0 with a sigma of 6.4% at tt and 7.7% at ss_cold, and spread sec_hi's w0 by 4.7% and 6.2%. From this bench's budget, G mismatch alone accounts for a split of 3.8% and 4.8% and for sec_hi's w0 of 3.4% and 4.2% with bias_gen included, so a per-cell G sigma of 5.2% at tt and 6.5% at ss_cold, against the 7 to 8% that the filter's figures imply. A sigma from ten samples is good to about 23%, so part of the gap can be chance. The rest could come from something this bench holds still, such as the operating points of the OTAs inside the filter, which we have not looked at. It is worth a run of the filter with more samples before area is spent.

## Runs

All on 2026-12-26 between 11:20 and 11:26 UTC, two simulations at a time:

    signoff sim signoff/aaf4.toml ota_mismatch --corner tt --samples 10 --schematic --out /tmp/helper_mismatch/tt -j 2
    signoff sim signoff/aaf4.toml ota_mismatch --corner tt --schematic --out /tmp/helper_mismatch/tt_nominal -j 2
    signoff sim signoff/aaf4.toml ota_mismatch --corner ss_cold --samples 10 --schematic --out /tmp/helper_mismatch/ss_cold -j 2
    signoff sim signoff/aaf4.toml ota_mismatch --corner ss_cold --schematic --out /tmp/helper_mismatch/ss_cold_nominal -j 2
    signoff sim signoff/aaf4.toml ota_mismatch --corner ff_cold --samples 10 --schematic --out /tmp/helper_mismatch/ff_cold -j 2
    signoff sim signoff/aaf4.toml ota_mismatch --corner ff_cold --schematic --out /tmp/helper_mismatch/ff_cold_nominal -j 2
    signoff sim signoff/aaf4.toml ota_mismatch --corner tt --samples 30 --schematic --out /tmp/helper_mismatch/tt30 -j 2
    signoff sim signoff/aaf4.toml ota_mismatch --corner tt --samples 10 --out /tmp/helper_mismatch/tt_extracted -j 2
    signoff sim signoff/aaf4.toml ota_mismatch --corner tt --out /tmp/helper_mismatch/tt_extracted_nominal -j 2
    tclsh benches/ota_mismatch.tcl summary /tmp/helper_mismatch/tt /tmp/helper_mismatch/tt_nominal

The summary was run likewise for each pair of folders. The comparison of gate and delvto steps was a one-off deck copied from the tt nominal run, before the bench took its steps on delvto.
