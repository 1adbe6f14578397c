# The trim tone centred on vcm

trim_tone makes the 1 MHz search tone around vcm, the input's common-mode voltage (0.9 V, for example the ADC's common-mode reference), so the tone sits where the signal sits at every supply. The tone used to come from the taps of a resistor string between vdd and vss and sat at vdd/2, 90 mV away from the signal at each supply end. Because the filter's cutoff moves about 0.2% per 10 mV of input common mode, that biased the search by about 2% there, and the string drew 0.5 to 0.9 mA during a search.

## How the tone is made

```
                 busy & tone: MPD on
   vdd ---MPD---+
                t ---RT 9k--- u ---RZ 75--- m ---MPT/MNT--- vcm (pin)
   vss ---MND---+             |                 on while busy
                 busy & !tone: MND on
   vin ---MNI/MPI (on while busy is low)---+
```

While busy is high, the input switch is open, the switch MPT/MNT joins m to vcm, and node t is driven to vdd or vss by tone. A square current of about vdd/2 / RT then flows through RT and returns to vcm through RZ and the switch. We call the resistance from u back to the ideal vcm R0' (RZ, plus the switch, plus the 100 Ohm output resistance of the common-mode buffer). u then steps by vdd R0' / (R0' + RT), which is 40 mVpp at tt. The centre is vcm + (vdd/2 - vcm) R0' / RT, so it moves by about 2 mV at the supply ends. While busy is low, MPD, MND and the return switch are off, t and m float at the voltage of u, and the cell draws leakage only.

Both rail switches have full gate drive. The one switch at mid-supply is MPT, in the return path to vcm, behind RZ and away from u. The output resistance of the common-mode buffer is part of R0', so the 100 Ohm we assume here matters: a buffer of 200 Ohm would slow u and, by hand, raise the tone by about 40%.

| device | size | why |
|---|---|---|
| RT | res_high_po 1.41 x 38.5 um, about 9 kOhm | sets the step with R0' |
| RZ | 16 x res_high_po 1.41 x 4 um in parallel, 75 Ohm | the poly part of R0', on the same width as RT |
| MPT | pfet_01v8_lvt 200/0.35 um, 20 fingers | about 125 Ohm at ss_cold with 0.9 V of gate drive |
| MNT | nfet_01v8_lvt 20/0.15 um | nearly off at ss_cold, cuts the switch by a third at tt and by half at ff |
| MPD, MND | pfet_01v8_hvt 6 um, nfet_01v8 2 um | about 0.7 kOhm and 0.4 kOhm at ss_cold, small beside RT |
| gp, gn | NAND2 and NOR2, HVT PMOS | one gate from tone to each driver, so the lag is short |
| MP1, MN1 | pfet_01v8_hvt 4 um, nfet_01v8 8 um | busy_n drives the 0.6 pF gate of MPT and must stay put during a search |
| MNI, MPI | LVT 5/0.15 um and 10/0.35 um, unchanged | input switch, 2.4 kOhm at ss_cold |

The load on u is larger than a first estimate suggested. Two OTA inputs, the 27 threshold capacitors of phase_det (351 fF at tt) and the 50 fF wire estimate come to about 0.75 pF at tt, and the slow settling mode also takes in the capacitance at m and vcm. To settle to 1% in 1.5 ns, R0' must therefore stay near 300 Ohm at ss_cold. This is why RT is 9 kOhm and not tens of kilohms, and the current that vcm carries is about 80 to 130 uA peak rather than some tens of microamperes. We kept R0' low rather than the current, because the settling is the harder limit.

## Results

The figures below were printed by `signoff sim signoff/aaf4.toml trim_tone --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` on 2026-12-26, on the schematic of trim_tone and the extracted ota_trim. The load on u in the block bench is OTA A of sec_hi (two ota_trim cells) and 27 MIM units of 2.4 um from u to a 0.8 V source, which stands in for phase_det's threshold capacitors and its charge amplifier. vcm comes from 0.9 V through 100 Ohm.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| settle_ns (1% of the step) | 0.964 | 1.333 | 1.231 | 0.795 | 0.859 |
| lag_ns | 0.176 | 0.272 | 0.243 | 0.142 | 0.144 |
| tone_pp_mv | 40.86 | 45.40 | 37.14 | 45.70 | 44.85 |
| tone_centre_mv (centre minus the vcm pin) | -0.18 | -2.72 | -1.52 | 0.67 | 0.83 |
| tone_centre_085_mv, vcm at 0.85 V | 0.45 | -2.35 | -0.82 | 1.24 | 1.42 |
| tone_centre_095_mv, vcm at 0.95 V | -0.80 | -2.90 | -2.13 | 0.12 | 0.26 |
| tone_pp_085_mv / tone_pp_095_mv | 41.08 / 40.67 | 52.06 / 40.82 | 38.12 / 36.07 | 45.91 / 45.54 | 45.02 / 44.71 |
| ivcm_ua (peak) | 95.7 | 85.5 | 80.3 | 129.0 | 123.2 |
| ivcm_avg_ua | 1.24 | 9.70 | 8.42 | -7.49 | -8.37 |
| isearch_ua (from vdd) | 44.5 | 31.9 | 30.4 | 62.6 | 59.7 |
| ioff_na (vdd and vcm, normal mode) | 0.033 | 0.029 | 0.082 | 0.029 | 0.120 |
| thd_u_dbc, 200 mVpp at 100 kHz | -91.4 | -77.4 | -87.8 | -106.3 | -106.3 |
| gain_100k_db | 3.0e-5 | 5.4e-5 | 4.7e-5 | 2.2e-5 | 2.6e-5 |
| ron_ohm (input switch) | 462 | 2362 | 1342 | 206 | 268 |
| rth_ohm (u in trim mode) | 222 | 319 | 265 | 190 | 198 |
| noise_u_nv (nV/rtHz) | 1.88 | 1.95 | 2.23 | 1.54 | 1.95 |
| noise_ratio | 0.96 | 0.92 | 0.94 | 0.97 | 0.97 |

At ff_cold with three mismatch samples (`--corner ff_cold --samples 3 -j 2`, same day), settle_ns read 0.792 to 0.794, tone_pp_mv 45.41 to 45.94 and tone_centre_mv 0.673 to 0.675.

ivcm_avg_ua is the current that vcm delivers, averaged over one whole tone period. It follows (vdd/2 - vcm) / RT and changes sign with the supply, so the common-mode buffer must both source and sink about 10 uA. The tone's amplitude follows the switch, which is weakest at ss_cold with vcm low (52 mVpp at 0.85 V). The search does not depend on it, because phase_det's threshold is a fraction of the same step. noise_ratio stays below 1 because the OTA inputs add a small negative conductance at u, which raises rth without adding noise. By hand, it would fall to about 0.6 if the poly made no noise.

## With phase_det itself on u

The block bench now loads u with phase_det itself, amp high, so that both of its threshold capacitors (CT of 12 units and CA of 15.5) hang on u through its mid-rail gate, in place of the 27 stand-in units. CA's gate (16 kOhm at ss_cold) adds a slower mode, and the settling grows at the slow corners, still inside 2 ns (`signoff sim signoff/aaf4.toml trim_tone phase_det --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`, 2026-12-26):

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| settle_ns | 1.298 | 1.805 | 1.787 | 0.895 | 0.977 |
| lag_ns | 0.133 | 0.203 | 0.181 | 0.114 | 0.114 |
| thd_u_dbc | -92.9 | -79.6 | -89.6 | -106.7 | -107.5 |

The tone's level, centre and currents are those of the table above.

## Failures on the way

- **busy_n bounce.** With MN1 at 2 um, each tone step kicked busy_n through the 0.6 pF channel of MPT. The gate then took about 2 ns to recover, and the switch resistance moved with it, so u had a slow tail that put settle_ns at 1.49 ns at ss_hot. MN1 is now 8 um, and ss_hot reads 1.23 ns.
- **A wider return switch is not faster.** The channel capacitance of MPT sits at m and vcm and is part of the slow mode. In a hand deck at ss_hot, with MN1 at 8 um and our own settling script, u settled in 1.13 ns with MPT and in 0.90 ns with an ideal 110 Ohm resistor in its place. Trials from 120 to 240 um (still with MN1 at 2 um) gained little at ss_cold beyond 200 um and lost at tt.
- **m= on a kit resistor.** In a hand deck, `m=8` on sky130_fd_pr__res_high_po_1p41 was dropped without a message, and the tone came out at 160 mVpp. RZ is therefore a vector instance of 16 separate resistors, as xschem writes it.
- **THD at ss_cold.** The threshold capacitors draw their charging current through the input switch, which is about 2.4 kOhm at ss_cold, and its nonlinearity shows. In a hand deck without the 27 capacitors, the same corner read -86.8 dBc, against -77.3 dBc with them. This is still 40 dB below the filter's limit, so the switch was left as it was.
