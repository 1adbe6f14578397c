# Capacitors of aaf4's sections

spice/gen_biquad.tcl writes both sections with the plan's cell counts (sec_hi: OTA A 2 cells, OTA B 1; sec_lo: OTA A 2 cells, OTA B a bank of 8) and sets C1 and C2 in MIM units of 15.65 um (0.50 pF at tt). The units were set from AC runs of the two sections in cascade at tt, bias_gen and the extracted ota_trim included, the 1 pF load on vout and a stand-in of 0.3 pF for phase_det. The pole Q of each section is read as its gain at -90 degrees over its gain at 10 kHz, as in the stability bench, at code 12, the code nearest 1 MHz.

| attempt | sec_hi C1, C2 (units) | sec_lo C1, C2 (units) | Q of sec_hi | Q of sec_lo | -90 degree frequencies, hi and lo |
|---|---|---|---|---|---|
| 1, the plan's values | 23, 14 | 50, 48 | 1.272 | 0.562 | 982, 962 kHz |
| 2, as built | 22, 14 | 50, 44 | 1.309 | 0.543 | 1003, 996 kHz |

The Butterworth values are 1.307 and 0.541. The second attempt took one unit off sec_hi's C1, which raises its Q by the square root of the ratio and its w0 a little, and four units off sec_lo's C2, which lowers its Q and brings its w0 up to sec_hi's. sec_lo's C2 is eight slices of five units, one beside each cell of the bank, and four units more. phase_det, as built, puts 0.39 pF on vout at tt instead of the stand-in's 0.3 pF, 0.3% of sec_lo's C2. With it the stability bench reads Q = 1.275 and 1.347 for sec_hi and 0.536 and 0.553 for sec_lo at codes 0 and 31 at tt, and at most 1.395 and 0.566 over the corners (ff_hot, code 31), against the limits of 1.5 and 0.62 (CI sign-off of 2026-12-26).
