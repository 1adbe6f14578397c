# ardgmc datasheet

ardgmc is a second-order Butterworth gm-C low-pass filter with a 1 MHz cutoff for SKY130 (sky130A). It sits in front of the SAR ADC of a microcontroller as its anti-alias filter, drives the ADC's 1 pF sampling capacitor directly, and runs from one supply of 1.62 to 1.98 V over -40 to 85 °C. Both integrators use Krummenacher's linearized transconductor with a symmetric output, and a 5-bit code on pins sets the tail current, and so the transconductance, of every OTA. The MCU finds the code with the trim procedure below at its operating supply, and the cutoff is then within 5% of 1 MHz at every process and supply corner.

Unless another run is named beside a figure, every figure in this datasheet comes from the extracted core and was printed by `make check` (the sign-off runs of ota_trim and aaf) in the last run of `.ci/run` on a clean clone on 2026-12-26, the one whose CPU time doc/notes/cpu-budget.md gives (an earlier CI run of the same day printed the same figures). The runs outside CI named in the sections below (block, plots, model table, drift, offset, crossings, schematic) were made on 2026-12-25, before bias_gen's output diode was enlarged; that change moved the supply current and the start-up, not the unit current of 77 nA, and those runs were not made again. The extracted core is ota_trim as laid out by layout/ota_trim.tcl and extracted with capacitance by Magic, in all 13 OTA places. bias_gen, the MIM arrays and the 1 kOhm source stay schematic.

## Block diagram

```
                          ibias (10 uA in)
                             |
                         bias_gen --- pbias ----+-----------------+
                                                |                 |
  code4..code0 ---------------------------------+-----------------+
                                                |                 |
                              n1                v                 v           vout
  vin ---1k source---(+)                                                       |
                      ota_trim A ---+-------(+)                                |
                 +---(-)            |        OTA B: 12 x ota_trim ---+---------+---> ADC (1 pF)
                 |                  C1   +---(-)                     |         |
                 |                  |    |                           C2        |
                 |                 vss   +---------------------------+         |
                 +-------------------------------------------------------------+
```

## How it works

### Filter

OTA A integrates vin minus vout onto C1 at n1, and OTA B integrates n1 minus vout onto C2 at vout. With transconductances G_A and G_B,

    H(s) = 1 / (1 + s C1/G_A + s^2 C1 C2 / (G_A G_B)),   w0 = sqrt(G_A G_B / (C1 C2)),   Q = sqrt(G_A C2 / (G_B C1))

OTA A is one ota_trim. OTA B is a bank of 12 ota_trim in parallel, so G_B = 12 G_A. C1 is 19 and C2 is 96 equal cap_mim_m3_1 units of 15.65 um by 15.65 um (about 0.5 pF each), top plate on the signal, and C2 is built as 12 slices of 8 units, one beside each cell of the bank. The ADC's 1 pF, the OTA terminals and the estimated wiring (100 fF on n1 and 200 fF on vout) add to them, so C1 is about 10.4 pF and C2 about 50 pF in all. Because C2 and G_B both carry the factor 12, w0 and Q are those of a single-cell filter with C2 of 4.2 pF. The capacitive Q0 is near 0.64, and the excess phase of the OTAs brings the pole Q to 0.70 to 0.75 over the corners. The DC gain is one less about 1/A, so the 34 dB OTA gain costs 0.18 dB in the passband.

The bank is there for the ADC. When the ADC's capacitor reconnects holding an old sample, charge sharing kicks vout, and the kick is smaller in proportion to C2. With a single cell and C2 of 4.2 pF the sampled error after 250 ns of acquisition was 9.3 mV. With the bank it is within half an LSB of 10 bits at every corner (see "Driving the ADC"). The cost is supply current (178 uA at code 16 against 35 uA) and area (doc/notes/adc-kick.md).

### Transconductor

Each ota_trim is an nfet_01v8_lvt source-coupled pair (W = 15 um, L = 1 um, three fingers), each source fed by its own tail, with two triode devices of the same flavour (W = 5 um, L = 1 um) between the sources, their gates on inp and inn. PMOS diode loads are mirrored by B = 3 to the output and, through an NMOS mirror, to the output's lower half. So

    G = 3 gm1 / (1 + gm1 / (4 g3))

where g3 is the channel conductance of one triode device (reference 1, sections 4.4 and 4.1.3). Compared with the split-supply original, three things were changed for 1.8 V.

- **Degeneration ratio.** K = (W/L)1 / (W/L)3 = 3. In weak inversion the output current goes as sinh x / (1 + K/2 + cosh x), which is flattest near K = 2 and expands strongly at K = 20. With K = 3 the 1 MHz gain at a 20 mVpp tone stays within 0.03 dB of the small-signal gain at every corner.
- **Overdrive.** The pair runs in weak inversion at about 1 uA a side, so G follows the tail current with an exponent of 0.92 (block bench at tt). The LVT pair keeps its VGS low enough for the tails to stay saturated at ss_cold with the input at 0.75 V.
- **Cascodes dropped.** There is no room for output cascodes at 1.62 V with the output at up to 1.0 V. The PMOS loads and mirrors are pfet_01v8_lvt (W = 4 um, L = 1 um), because the standard device dropped 1.16 V at ss_cold and put the pair into triode. The OTA gain is 34 dB, and longer mirrors were rejected because they add excess phase.

The block bench (`make block`, one ota_trim at tt, run on 2026-12-25) gives, on the extracted core and on the schematic:

| figure | code 0 | code 16 | code 31 |
|---|---|---|---|
| G, extracted (uS) | 23.4 | 46.0 | 65.7 |
| excess phase of G at w0, extracted (deg) | 3.2 | 3.6 | 4.0 |
| excess phase of G at w0, schematic (deg) | 2.7 | 3.1 | 3.4 |

with a G(I) exponent of 0.92, an output conductance of 0.94 uS and an OTA gain of 33.8 dB at code 16. That run placed the cell in the filter of a single OTA B, so its w0 differs a little from today's, and the model bench measures G and its phase again at every corner, for one cell and for the bank. The excess phase is over the 2 degree design budget, but the pole Q and the follower phase margin keep wide margins at every corner.

### Trim DAC and bias

bias_gen mirrors the 10 uA reference 1:1 in NMOS and feeds it into a PMOS diode of 130 units (W = 1 um, L = 4 um), so each DAC unit on pbias carries about 77 nA. Each ota_trim holds its own DAC of the same units: a base of Nb = 14 units and binary legs of 1, 2, 4, 8 and 16 units, every unit its own instance. Each leg is switched by a PMOS switch whose gate is the code bit's complement from an inverter in the cell. The sum feeds an NMOS diode of two units equal to the tails, so each tail carries

    I_tail = 77 nA x (14 + code) / 2

from 0.54 uA at code 0 to 1.7 uA at code 31. With the measured exponent of 0.92, Nb = 14 gives a range of (45/14)^0.92 = 2.9, well above the 1.7 x 1.1/0.9 = 2.1 that the corner spread needs. The code range gives fc(31)/fc(0) of 2.8 to 2.9 at each corner, and code 16 sits at 1.12 MHz at tt. The fixed-code cutoff spreads by a factor of 1.7 between ss_hot and ff_cold, so code 31 still reaches 1.26 MHz at ss_hot and code 0 stays at 0.75 MHz at ff_cold.

bias_gen has no self-biased loop, so it needs no start-up circuit and the filter comes up with the reference. Its 10 uA charges the DAC gates of all 13 cells on pbias, about 20 pF, so vout is within 1 mV of its final value 3.4 us after the 1 us supply ramp starts at tt, and 3.0 to 3.8 us over the five corners (step bench at the trimmed code, doc/notes/startup-pbias.md). A first bias_gen fed only 1 uA into a diode of 13 units and needed 9 to 12 us. With a reference that is constant over temperature, the weak-inversion G falls as the temperature rises, and one trim holds only over part of the range (see "Drift after one trim").

## Ports

| port | direction | description |
|---|---|---|
| vin | input | signal, 0.9 V common mode, 200 mVpp test level, from a source of 1 kOhm |
| vout | output | filtered signal, drives the ADC's 1 pF sampling capacitor |
| code4 to code0 | input | trim code, CMOS levels, static while the filter runs |
| ibias | input | 10 uA reference current sourced into the pin |
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |

## Trim procedure

The MCU trims at power-up, and again whenever its temperature or its supply has moved far enough to matter (see "Drift after one trim"). A code holds only near the supply at which it was found. At ff and -40 °C, the code found at 1.98 V puts the cutoff below 0.95 MHz once the supply falls to 1.62 V: with low R and C, code 5 gave 0.978 MHz at 1.98 V and 0.934 MHz at 1.62 V, where code 7 gave 1.021 MHz (trim bench on the extracted core, `signoff sim` at ff_cold and at the same corner on 1.62 V, 2026-12-26; the second corner is not in a committed configuration).

1. Apply a 10 kHz tone of 20 mVpp at vin and measure its amplitude at vout (for example with the ADC and a Goertzel sum). This is the reference.
2. Apply a 1 MHz tone of the same 20 mVpp and measure its amplitude. The gain is the ratio of the two, in dB.
3. Search the code from the MSB down. Start from code 0, and for each bit from 16 down to 1 set it, measure, and keep it if the gain is -3.01 dB or lower.
4. Measure the two neighbours of the result, and keep the code of the three whose gain lies nearest -3.01 dB (the lower code on a tie).

One code step moves the 1 MHz gain by 0.2 to 0.4 dB, most at low codes (the cutoff steps of the model table). Keep the tone at 20 mVpp, because the gain shifts with level (at 200 mVpp by +0.16 dB at tt, +0.46 dB at ff_hot and -0.41 dB at ss_cold), and a larger tone can move the code by one. The trimmed codes were 12 at tt, 14 at ss_cold, 21 at ss_hot, 5 at ff_cold and 11 at ff_hot.

## Driving the ADC

The ADC's 1 pF is part of C2 while it tracks, but it is switched. When it reconnects holding an old sample, charge sharing kicks vout, and only the filter's own loop restores it. The kick bench reconnects a 1 pF at 0.8 V to vout at 1.0 V through an NMOS switch whose gate is driven to vdd above the signal, after trim:

| sampled error (mV) after | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 250 ns | 0.64 | 0.58 | 0.58 | 0.72 | 0.75 |
| 500 ns | 0.50 | 0.42 | 0.43 | 0.57 | 0.54 |
| 1 us | 0.021 | 0.017 | 0.019 | 0.025 | 0.027 |
| 2 us | 0.002 | 0.002 | 0.002 | 0.001 | 0.001 |

**Requirement on the ADC.** The acquisition time must be at least 250 ns (half a period at 2 MS/s), and the sampling capacitor (1 pF) must start each acquisition within 0.2 V of vout, for example by sampling consecutive points of a signal inside the filter's band. The sampled error is then within half an LSB of a 10-bit converter on 1.8 V (0.88 mV) at every corner, which the own row adc_kick holds. A larger step between samples scales the error roughly in proportion.

## Results

Corners are those of the specification: tt (1.80 V, 27 °C), ss_cold (1.62 V, -40 °C, high R and C), ss_hot (1.62 V, 85 °C, high R and C), ff_cold (1.98 V, -40 °C, low R and C) and ff_hot (1.98 V, 85 °C, low R and C). "Trimmed" means after the trim procedure, which each bench runs on its own. The view column says where a figure comes from. "Extracted" is the extracted core in all 13 OTA places with bias_gen from its schematic, and "model" is the real-number model with its parameters from block simulations of the extracted core at the same corner.

| figure | view | tt | ss_cold | ss_hot | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|---|
| trimmed code | extracted | 12 | 14 | 21 | 5 | 11 |  |
| cutoff, trimmed (MHz) | extracted | 0.983 | 0.994 | 1.000 | 0.978 | 1.015 | 0.95 to 1.05 |
| cutoff, code 0 (MHz) | extracted | 0.565 | 0.531 | 0.435 | 0.749 | 0.606 | 0.9 or less |
| cutoff, code 16 (MHz) | extracted | 1.119 | 1.058 | 0.868 | 1.465 | 1.195 | reported |
| cutoff, code 31 (MHz) | extracted | 1.613 | 1.530 | 1.256 | 2.110 | 1.721 | 1.1 or more |
| passband gain at 10 kHz, trimmed (dB) | extracted | -0.179 | -0.185 | -0.175 | -0.194 | -0.180 | -0.5 to 0.5 |
| THD, 200 mVpp at 100 kHz, trimmed (dBc) | extracted | -56.4 | -56.1 | -58.3 | -54.2 | -57.0 | -35 or less (stretch -40) |
| input noise, 1 kHz to 1 MHz, .noise estimate (uVrms) | extracted | 118 | 95 | 119 | 116 | 140 | 200 or less |
| step overshoot, trimmed (%) | extracted | 3.21 | 2.89 | 3.04 | 3.39 | 3.47 | below 6 (stretch) |
| 100 kHz tone gain, trimmed (dB) | extracted | -0.175 | -0.188 | -0.175 | -0.184 | -0.173 | -0.5 to 0.5 |
| 4 MHz rejection against 100 kHz, trimmed (dB) | extracted | 23.6 | 23.4 | 23.3 | 23.7 | 23.3 | 20 or more |
| follower phase margin in the filter, code 0 (deg) | extracted | 86.2 | 86.9 | 86.9 | 85.7 | 85.5 | 60 or more |
| follower phase margin in the filter, code 31 (deg) | extracted | 84.6 | 85.6 | 85.4 | 83.8 | 83.6 | 60 or more |
| pole Q, code 0 | extracted | 0.713 | 0.704 | 0.704 | 0.722 | 0.724 | 0.81 or less |
| pole Q, code 31 | extracted | 0.739 | 0.724 | 0.726 | 0.751 | 0.754 | 0.81 or less |
| ota_trim alone, worst follower phase margin over codes 0 and 31 (deg) | extracted | 84.4 | 85.4 | 85.3 | 83.7 | 83.4 | 60 or more |
| 20 mVpp trim tone, gain against small signal (dB) | extracted | 0.020 | 0.014 | 0.014 | 0.028 | 0.016 | within 0.1 (own row) |
| sampled error after 250 ns, ADC kick (mV) | extracted | 0.64 | 0.58 | 0.58 | 0.72 | 0.75 | 0.88 or less (own row) |
| sampled error after 1 us, ADC kick (mV) | extracted | 0.022 | 0.019 | 0.019 | 0.025 | 0.028 | 0.88 or less (own row) |
| cutoff, code 0 (MHz) | model | 0.556 | 0.527 | 0.429 | 0.737 | 0.598 | 0.9 or less (own row) |
| cutoff, code 16 (MHz) | model | 1.108 | 1.053 | 0.861 | 1.459 | 1.186 | reported |
| cutoff, code 31 (MHz) | model | 1.602 | 1.525 | 1.246 | 2.096 | 1.713 | 1.1 or more (own row) |
| model cutoff against the transistors, code 0 (%) | model | 1.63 | 0.67 | 1.49 | 1.54 | 1.38 | 3 or less |
| model cutoff against the transistors, code 16 (%) | model | 1.00 | 0.50 | 0.96 | 0.47 | 0.75 | 3 or less |
| model cutoff against the transistors, code 31 (%) | model | 0.79 | 0.39 | 0.77 | 0.64 | 0.55 | 3 or less |

At tt alone, code 16 without trim gives a 100 kHz tone gain of -0.169 dB and a 4 MHz rejection of 21.4 dB (extracted), and the supply current at code 16, reference included, is 178.0 uA (limit 200 uA). Ten fixed-seed mismatch samples at tt give a trimmed cutoff from 0.990 to 1.017 MHz and a THD from -60.3 to -53.1 dBc. The ota_trim row comes from its own sign-off, `signoff run signoff/ota_trim.toml`, in the same run, which also found zero DRC errors in the kit's KLayout deck and in Magic's rules and an LVS match. Both configurations end with SIGNOFF PASS, and signoff/pending holds none of their rows.

### Curves

![Response at codes 0, 16, 31 and the trimmed code](plots/response.png)

![Output spectrum at 200 mVpp, 100 kHz](plots/spectrum.png)

![Step response](plots/step.png)

The three plots were made by `make plots` (trim, thd and step benches at tt, extracted core) on 2026-12-25.

### Cutoff at every code (model)

The model gives the cutoff at all 32 codes at each corner, in MHz. `make model-table` runs the model bench at every corner and writes the table below with doc/tables/model_table.tcl. This copy was written by its run of 2026-12-25, whose cutoffs equal those of the model bench in `make check`. The transistor cutoffs at codes 0, 16 and 31 are in the results above.

<!-- model table: generated by doc/tables/model_table.tcl from the model bench (make model-table), do not edit -->

| code | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0 | 0.556 | 0.527 | 0.429 | 0.737 | 0.598 |
| 1 | 0.591 | 0.561 | 0.459 | 0.784 | 0.636 |
| 2 | 0.630 | 0.594 | 0.484 | 0.833 | 0.669 |
| 3 | 0.662 | 0.627 | 0.512 | 0.879 | 0.707 |
| 4 | 0.701 | 0.661 | 0.539 | 0.925 | 0.744 |
| 5 | 0.732 | 0.696 | 0.567 | 0.967 | 0.786 |
| 6 | 0.771 | 0.727 | 0.594 | 1.016 | 0.818 |
| 7 | 0.802 | 0.761 | 0.621 | 1.061 | 0.860 |
| 8 | 0.840 | 0.793 | 0.648 | 1.105 | 0.897 |
| 9 | 0.871 | 0.826 | 0.675 | 1.150 | 0.928 |
| 10 | 0.905 | 0.859 | 0.705 | 1.190 | 0.964 |
| 11 | 0.939 | 0.892 | 0.732 | 1.235 | 1.006 |
| 12 | 0.973 | 0.924 | 0.755 | 1.279 | 1.043 |
| 13 | 1.007 | 0.959 | 0.782 | 1.323 | 1.072 |
| 14 | 1.041 | 0.989 | 0.808 | 1.367 | 1.108 |
| 15 | 1.075 | 1.021 | 0.838 | 1.411 | 1.151 |
| 16 | 1.108 | 1.053 | 0.861 | 1.459 | 1.186 |
| 17 | 1.141 | 1.085 | 0.887 | 1.502 | 1.222 |
| 18 | 1.175 | 1.117 | 0.917 | 1.546 | 1.258 |
| 19 | 1.208 | 1.149 | 0.943 | 1.584 | 1.293 |
| 20 | 1.242 | 1.180 | 0.969 | 1.633 | 1.329 |
| 21 | 1.275 | 1.212 | 0.995 | 1.670 | 1.364 |
| 22 | 1.308 | 1.244 | 1.017 | 1.713 | 1.399 |
| 23 | 1.341 | 1.275 | 1.043 | 1.756 | 1.434 |
| 24 | 1.379 | 1.306 | 1.068 | 1.799 | 1.469 |
| 25 | 1.406 | 1.338 | 1.098 | 1.841 | 1.504 |
| 26 | 1.439 | 1.372 | 1.119 | 1.890 | 1.539 |
| 27 | 1.477 | 1.401 | 1.149 | 1.927 | 1.574 |
| 28 | 1.504 | 1.435 | 1.175 | 1.969 | 1.609 |
| 29 | 1.537 | 1.463 | 1.196 | 2.012 | 1.644 |
| 30 | 1.569 | 1.494 | 1.221 | 2.054 | 1.678 |
| 31 | 1.602 | 1.525 | 1.246 | 2.096 | 1.713 |

<!-- end of model table -->

### Drift after one trim

`make drift` (run on 2026-12-25) trims the filter with the trim procedure at 27 °C at three process and supply corners, holds the code, and takes the model's cutoff at -40, -10, 27, 55 and 85 °C from block simulations of one ota_trim, the bank and the capacitor arrays at each temperature. The model reads the trimmed cutoff up to 1.6% low at 27 °C, so each curve is scaled to the transistor cutoff at 27 °C before the band is read from it. At tt the transistor cutoff at -40 and 85 °C stands beside the model's, in parentheses. The band is where the cutoff stays within 5% of 1 MHz, interpolated between the points.

| reference | corner, trimmed code | -40 °C | -10 °C | 27 °C | 55 °C | 85 °C | band |
|---|---|---|---|---|---|---|---|
| constant 10 uA | tt (1.80 V), 12 | 1.097 (1.093) | 1.052 | 0.984 | 0.937 | 0.891 (0.892) | -9 to 47 °C |
| constant 10 uA | ss (1.62 V, high R and C), 17 | 1.093 | 1.048 | 0.986 | 0.941 | 0.894 | -12 to 49 °C |
| constant 10 uA | ff (1.98 V, low R and C), 8 | 1.118 | 1.065 | 0.998 | 0.951 | 0.910 | -2 to 56 °C |
| PTAT, 10 uA at 27 °C | tt (1.80 V), 12 | 0.873 (0.872) | 0.930 | 0.984 | 1.016 | 1.044 (1.044) | 4 to 85 °C |
| PTAT, 10 uA at 27 °C | ss (1.62 V, high R and C), 17 | 0.866 | 0.929 | 0.986 | 1.020 | 1.054 | 4 to 82 °C |
| PTAT, 10 uA at 27 °C | ff (1.98 V, low R and C), 8 | 0.898 | 0.952 | 0.998 | 1.029 | 1.065 | -11 to 73 °C |

Cutoffs are in MHz. Neither reference holds one trim over the whole range of -40 to 85 °C. With a constant reference the cutoff falls by about 0.17%/K, and one trim at 27 °C holds 5% from -2 to 47 °C at all three corners. A reference proportional to absolute temperature, which a microcontroller's bias block can often supply, more than cancels the drift, so the cutoff rises by about 0.14%/K and one trim holds 5% from 4 to 73 °C at all three corners. The degeneration and the mirrors make G fall more slowly than kT/q would, so by the same figures a reference with half the PTAT slope would come closer to flat. That case was not simulated. In practice the MCU should trim again whenever its temperature has moved by about 20 °C from the last trim. At tt the model agrees with the transistors within 0.4% at both ends of the range.

### Offset

`make offset` (run on 2026-12-25) trims the filter, holds the input at 0.9 V through the 1 kOhm source, and reads vout - vin 30 us after the supply ramp, at every corner and over ten fixed-seed mismatch samples at tt. No limit applies.

| | tt | ss_cold | ss_hot | ff_cold | ff_hot | mismatch samples at tt |
|---|---|---|---|---|---|---|
| vout - vin (mV) | -5.5 | -4.5 | -5.2 | -5.8 | -6.5 | -13.0 to +5.9, mean -5.1, sigma 5.7 |

The systematic part, about -5.5 mV, comes from OTA A. In the DC loop OTA A forces vin - vout to its own input offset, and with an OTA gain of 34 dB its output at vout sits a few hundred millivolts away from the voltage of its own mirror diodes, which needs a few millivolts at its input. The spread comes from the mismatch of OTA A's input pair, its two separate tails and its mirrors, and it appears at vout one to one. The bank's offsets only move n1. An ADC calibration that takes out a fixed offset of the signal chain removes the systematic part, and the spread is about 3 LSB of a 10-bit converter on 1.8 V at one sigma.

### Noise contributors

The noise bench runs .noise after trim with one point per summary, so ngspice prints each device's share of the input-referred noise from 1 kHz to 1 MHz. The bench adds the shares up by block, with flicker apart from the white sources (channel thermal noise, resistances and gate currents), and checks that the groups account for the total. ngspice's devices are silent in transient, so these are estimates from .noise.

| contributor (uVrms at the input) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| OTA A, white | 97.7 | 74.3 | 99.2 | 92.6 | 118.4 |
| OTA A, flicker | 60.7 | 54.9 | 58.6 | 64.5 | 66.0 |
| OTA B (bank of 12), white | 26.1 | 19.4 | 25.9 | 25.0 | 31.1 |
| OTA B (bank of 12), flicker | 9.3 | 8.2 | 8.7 | 10.0 | 9.9 |
| bias_gen, white and flicker | 1.9 | 1.7 | 1.8 | 1.9 | 2.0 |
| 1 kOhm source | 4.1 | 3.6 | 4.5 | 3.6 | 4.5 |
| total | 118.4 | 94.8 | 118.5 | 116.1 | 139.5 |

OTA A sets the noise. Its noise current lands on n1 and reaches the output through the whole filter, while the bank's noise is that of twelve cells against twelve times the G. The 10 MOhm beside the reference adds under 0.01 uVrms.

## Layout of ota_trim

ota_trim is the one drawn cell. layout/ota_trim.tcl draws it with Magic's own sky130 device generators and `make gds` writes build/gds/ota_trim.gds. The cell measures 102 um by 74 um (7,570 um2). It is built from three device groups, each in its own file and each with its own guard rings, placed as in the picture and joined by metal3 tracks and metal4 stubs in the channels between them. The groups use nothing above metal2, so metal3 and metal4 are free for the joins.

![ota_trim layout](plots/layout.png)

| group | devices | matching |
|---|---|---|
| core (lower left) | input pair M1, M2 as W = 5 um fingers, triode pair M3, M4, tails M5, M6, DAC diode M7A, M7B | two rows D M1 M2 M1 M3 D over D M2 M1 M2 M4 D in one p-tap ring; tail row D M7A M5 M6 M7B D in its own ring |
| mirrors (upper left) | PMOS loads MP1, MP2 and B = 3 units MP3, MP4; NMOS mirror MN1, MN2 | PMOS row D MP3 MP4 MP4 MP1 MP3 MP2 MP4 MP3 D in one n-well ring, so the d1 and d2 families share the centroid; NMOS row D MN2 MN1 MN1 MN2 MN2 MN1 D in a p-tap ring |
| dac (right) | 45 DAC units, 5 leg switches, 5 code inverters | the units in a 7 x 7 map, every leg and the base mirrored about both axes so that all centroids sit at the centre, inside a ring of 32 dummy units; switches and inverters below the array in their own rings |

Every dummy has all its terminals on its rail. The tails keep the schematic's W = 3 um. A first layout split them into halves of 1.5 um, which fall in another width bin of the kit and mirrored 7.7% less current at ss and -40 °C (doc/notes/tail-width-bin.md).

The ports are labelled on metal4 stubs that leave the groups (inp and inn above the core, code4 to code0 and pbias below the DAC, out at the top) and on the vdd track at the top and the vss trunk on the left. The layout is checked on its own by `signoff run signoff/ota_trim.toml`: DRC with the kit's KLayout deck and Magic's rules, LVS against the schematic without its wire loads (build/lvs/ota_trim.spice), capacitance extraction and the follower row.

The filter holds 13 of these cells (98,400 um2) and 115 MIM units (28,200 um2), so it needs about 0.13 mm2 once bias_gen and the wiring are added. The biquad itself is not drawn, and its wiring is estimated.

## Real-number model

model/aaf_model.sv is a real-number SystemVerilog model of the filter with a 5-bit code input, a real input vin and a real output vout. It integrates the state equations of the two integrators at a fixed step dt with the trapezoidal rule, one step per clock edge, with every voltage taken about the common mode vcm:

    tau_a di_a/dt = G_A (vin - vout) - i_a
    tau_b di_b/dt = G_B (v1 - vout) - i_b
    C_n1 dv1/dt + C_bridge d(v1 - vout)/dt = i_a - go_a (v1 - vcm)
    C_vout dvout/dt - C_bridge d(v1 - vout)/dt = i_b - go_b (vout - vcm)

Each OTA is its transconductance G(code), one lag pole tau and its output conductance go. The trapezoidal rule makes each step implicit, and since the equations are linear the module solves the two node equations of each step in closed form. A table of 32 rows holds the parameters and is written through a load port.

| port | direction | description |
|---|---|---|
| clk, rst | input | one step per rising edge, and rst sets the nodes to vcm and the OTA currents to zero |
| code[4:0] | input | trim code, selects a row of the table |
| vin, vout | input, output | real, volts |
| dt, vcm | input | real, the step in seconds and the common mode in volts |
| load, load_code[4:0], load_g_a to load_c_bridge | input | write one row of the table per clock while load is asserted |

No number of the model is typed in. The model bench (benches/model.tcl) takes every parameter from simulations of the same run and corner:

| parameter | from |
|---|---|
| G_A, G_B | AC run of one ota_trim and of the bank of 12, output held at 0.9 V, magnitude at 10 kHz, every code |
| tau_a, tau_b | the phase lag of G at the model's own w0, as tau = tan(lag) / w0 |
| go_a, go_b | the same blocks driven at the output with both inputs at AC ground, 10 kHz |
| C_n1, C_vout | AC run of the MIM arrays with their wiring estimates (and the 1 pF load on C2) at 1 MHz, plus the terminal capacitances of the OTAs on each node |
| C_bridge | the capacitance between the bank's inputs, which sit on n1 and vout (about 25 fF a cell) |

The bridge matters. The bank's 12 input pairs couple their gates, and a first model that counted each input capacitance to ground read 4.2 to 4.6% low at tt. The excess phase matters more. Without the lag poles the model would read about 2.5% low for every degree of excess phase of one OTA, about 9% in all.

The testbench (model/aaf_model_tb.sv) reads the parameter file and, for each code, finds the -3 dB frequency of the model's settled sine response against its DC gain, by a least-squares fit of each response and a regula falsi search in log frequency to 1e-4. It compiles with Icarus (-g2012) and the model passes Verilator's lint, both without a warning (`make lint`). Its tests feed it an ideal Butterworth of known cutoff, a case with lag, output conductance and bridge against the exact response, and missing, garbled, short and out-of-order parameter files, which must fail.

The model's error against the transistors is a magnitude, so a model that reads low fails as surely as one that reads high:

    fc_error_pct = 100 x |f_model - f_transistors| / f_transistors

## Verification

| bench | what it does | figures |
|---|---|---|
| trim | trim procedure, then all 32 codes by AC | cutoff trimmed, at codes 0, 16 and 31, passband gain |
| thd | trim, then 200 mVpp at 100 kHz from a supply ramp | THD |
| noise | trim, then .noise referred to the input, with its contributors | input noise |
| supply | code 16 from a supply ramp, reference included | supply current |
| step | trim, then a 100 mV input step at 6 us, recorded from the supply ramp | overshoot, start-up time |
| tone | 100 kHz and 4 MHz tones of 100 mVpp each, at code 16 (tt) and trimmed; trim tone levels at 1 MHz | pass gain, rejection, level shift |
| stability | AC at codes 0 and 31: OTA B's bank as a follower on its filter load with a Tian probe, and the filter's response | phase margin, pole Q |
| kick | trim, then the ADC's capacitor switched onto vout | sampled error |
| model | one ota_trim and the bank at every code, the capacitor arrays, the model at 32 codes, the transistor filter at codes 0, 16 and 31 | model cutoffs and their errors |
| follower (signoff/ota_trim.toml) | one ota_trim alone in unity feedback on its slice of C2, pbias from 1 uA into thirteen kit PMOS diodes, AC at codes 0 and 31 with a Tian probe | phase margin at each code and the worst |
| ota_block | one OTA on its own bias, all 32 codes (`make block`, outside sign-off) | G per code, exponent, excess phase |
| offset | trim, then vout - vin at DC (`make offset`, outside CI) | offset |
| drift | trim at 27 °C, then the model and the transistors over temperature (`make drift`, outside CI) | cutoff against temperature, band |

Inputs come through a 1 kOhm source, the reference through a current source with 10 MOhm beside it, and vout carries the 1 pF load except in the kick bench, which switches it. Every transient starts from a supply ramp. The pole Q is the gain at the -90 degree frequency over the gain at 10 kHz, which reads a little above the Q of the dominant pole pair when there is excess phase and never below it.

Three faults are planted in copies of the project by the sign-off's faults check, and all are caught. fault_layout joins the d2 track of the layout to the mirrors' d1 pin, and LVS fails. fault_circuit enters bias_gen's ten-unit reference diode as one device, so every DAC unit carries ten times its current, and the supply current at code 16 rises to 1446 uA, over the 200 uA row. fault_model_circuit draws the same diode with thirteen units, so every DAC unit carries 10/13 of its current, and the model's cutoff at code 31 falls to 0.984 MHz at ss_hot, under the 1.1 MHz row on the model's range.

Outside CI, `make crossings` runs the trim, thd and stability benches at five crossings of the specification's ranges: ff at 85 °C on 1.62 V, ss at -40 °C and at 85 °C with low R and C, and ff at -40 °C and at 85 °C with high R and C. Its run of 2026-12-25 on the extracted core met every row that those benches feed: trimmed cutoff 0.985 to 1.004 MHz, code 0 at most 0.684 MHz, code 31 at least 1.325 MHz, THD -55.2 dBc or better, pole Q 0.755 or less and follower phase margin 83.5 degrees or more. The kick, tone, noise, step and model benches and the ota_trim follower bench were not run at the crossings.

`make schematic` ran every filter bench and the ota_trim follower bench on the schematic netlists, with their wiring estimates, at every corner on 2026-12-25, and every row was met there too. The README sets the two views side by side. No row loses a third of its margin to extraction, and the pole Q loses the most (0.740 on the schematic against 0.754 extracted, at ff_hot and code 31).

## References

1. Chapter 4, "CMOS transconductance amplifier, OTA" (in Turkish, title translated), section 4.1.3 on the symmetric OTA and section 4.4 on Krummenacher's linear CMOS OTA.
