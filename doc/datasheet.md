# ardgmc datasheet

ardgmc is a second-order Butterworth gm-C low-pass filter with a 1 MHz cutoff for SKY130 (sky130A). It sits in front of the SAR ADC of a microcontroller as its anti-alias filter and runs from one supply of 1.62 to 1.98 V over -40 to 85 °C. Both integrators use Krummenacher's linearized transconductor with a symmetric output, and a 5-bit code on pins sets the tail current, and so the transconductance, of both OTAs. The MCU finds the code with the trim procedure below.

Every figure in this datasheet comes from the extracted core and was printed by the signoff run of `.ci/run` (`make check`) on a clean clone, 2026-12-25, unless another run is named beside it. The extracted core is ota_trim as laid out by layout/ota_trim.tcl and extracted with capacitance by Magic, in both OTA places. bias_gen, the MIM arrays and the 1 kOhm source stay schematic.

## Block diagram

```
                          ibias (10 uA in)
                             |
                         bias_gen --- pbias ----+----------------+
                                                |                |
  code4..code0 ---------------------------------+----------------+
                                                |                |
                              n1                v                v     vout
  vin ---1k source---(+)                                               |
                      ota_trim A ---+-------(+)                        |
                 +---(-)            |        ota_trim B --------+------+---> ADC (1 pF)
                 |                  C1   +---(-)                |      |
                 |                  |    |                      C2     |
                 |                 vss   +----------------------+      |
                 +-----------------------------------------------------+
```

## Ports

| port | direction | description |
|---|---|---|
| vin | input | signal, 0.9 V common mode, 200 mVpp test level |
| vout | output | filtered signal, drives the ADC's 1 pF sampling capacitor |
| code4 to code0 | input | trim code, CMOS levels, static while the filter runs |
| ibias | input | 10 uA reference current sourced into the pin |
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |

## Results

Corners are those of the specification: tt (1.80 V, 27 °C), ss_cold (1.62 V, -40 °C, high R and C), ss_hot (1.62 V, 85 °C, high R and C), ff_cold (1.98 V, -40 °C, low R and C) and ff_hot (1.98 V, 85 °C, low R and C). "Trimmed" means after the trim procedure that each bench runs on its own.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| trimmed code | 13 | 15 | 22 | 6 | 11 | |
| cutoff, trimmed (MHz) | 1.003 | 1.004 | 1.003 | 1.017 | 1.008 | 0.95 to 1.05 |
| cutoff, code 0 (MHz) | 0.557 | 0.519 | 0.425 | 0.745 | 0.602 | 0.9 or less |
| cutoff, code 16 (MHz) | 1.102 | 1.035 | 0.849 | 1.456 | 1.186 | reported |
| cutoff, code 31 (MHz) | 1.590 | 1.498 | 1.227 | 2.095 | 1.708 | 1.1 or more |
| passband gain at 10 kHz, trimmed (dB) | -0.178 | -0.183 | -0.174 | -0.192 | -0.180 | -0.5 to 0.5 |
| THD, 200 mVpp at 100 kHz, trimmed (dBc) | -57.0 | -56.6 | -58.8 | -55.1 | -57.3 | -35 or less (stretch -40) |
| input noise, 1 kHz to 1 MHz, .noise estimate (uVrms) | 145 | 115 | 146 | 140 | 176 | 200 or less |
| step overshoot, trimmed (%) | 2.7 | 2.1 | 2.2 | 3.4 | 3.4 | below 6 (stretch) |
| 100 kHz tone gain, trimmed (dB) | -0.177 | -0.192 | -0.180 | -0.182 | -0.174 | -0.5 to 0.5 |
| 4 MHz rejection against 100 kHz, trimmed (dB) | 23.5 | 23.1 | 23.2 | 23.7 | 24.1 | 20 or more |
| follower phase margin in the filter, code 0 (deg) | 86.2 | 86.8 | 86.7 | 85.8 | 85.7 | 60 or more |
| follower phase margin in the filter, code 31 (deg) | 84.5 | 85.4 | 85.2 | 84.0 | 83.8 | 60 or more |
| pole Q, code 0 | 0.698 | 0.679 | 0.680 | 0.718 | 0.720 | 0.81 or less |
| pole Q, code 31 | 0.722 | 0.697 | 0.700 | 0.745 | 0.749 | 0.81 or less |
| ota_trim alone, worst follower phase margin over codes 0 and 31 (deg) | 84.4 | 85.3 | 85.1 | 84.0 | 83.7 | 60 or more |
| 20 mVpp trim tone, gain against small signal (dB) | 0.021 | 0.015 | 0.015 | 0.029 | 0.020 | within 0.1 (own row) |
| sampled error after 1 us, ADC kick (mV) | 0.23 | 0.17 | 0.17 | 0.30 | 0.32 | 0.88 or less (own row) |
| sampled error after 250 ns, ADC kick (mV) | 8.4 | 7.6 | 7.6 | 9.3 | 9.1 | 0.88 or less (own row, **not met**) |

At tt alone, code 16 without trim gives a 100 kHz tone gain of -0.172 dB and a 4 MHz rejection of 21.8 dB, and the supply current at code 16, reference included, is 35.3 uA. Ten fixed-seed mismatch samples at tt give a trimmed cutoff from 0.989 to 1.016 MHz and a THD from -60.2 to -53.9 dBc. The ota_trim row comes from its own sign-off, `signoff run signoff/ota_trim.toml`, in the same CI run, which also found zero DRC errors in the kit's KLayout deck and in Magic's rules and an LVS match.

![Response at codes 0, 16, 31 and the trimmed code](plots/response.png)

The plot above was made by `make plots` (trim bench at tt) on 2026-12-25, before the layout existed, so it shows the schematic. The cutoffs of the extracted core at tt lie within 1.5% of it.

The model rows of the specification have no figures yet, because the real-number model is not built. signoff/pending lists them, with the ADC kick row at 250 ns, so the filter's sign-off verdict is SIGNOFF OPEN rather than SIGNOFF PASS. The drawn ota_trim's own verdict is SIGNOFF PASS.

### Schematic against extracted core

`make schematic` runs every bench on the schematic netlists, with the estimated wire loads, at every corner. Its run of 2026-12-25 gave the left columns. "Worst" is over the five corners, with the corner named.

| figure | schematic, tt | schematic, worst | extracted, tt | extracted, worst |
|---|---|---|---|---|
| cutoff, trimmed (MHz) | 0.989 | 0.986 (ss_cold) | 1.003 | 1.017 (ff_cold) |
| cutoff, code 0 (MHz) | 0.550 | 0.740 (ff_cold) | 0.557 | 0.745 (ff_cold) |
| cutoff, code 31 (MHz) | 1.566 | 1.206 (ss_hot) | 1.590 | 1.227 (ss_hot) |
| THD, trimmed (dBc) | -57.2 | -55.4 (ff_cold) | -57.0 | -55.1 (ff_cold) |
| input noise (uVrms) | 145 | 174 (ff_hot) | 145 | 176 (ff_hot) |
| follower phase margin in the filter, code 31 (deg) | 85.5 | 84.8 (ff_hot) | 84.5 | 83.8 (ff_hot) |
| pole Q, code 0 | 0.685 | 0.706 (ff_hot) | 0.698 | 0.720 (ff_hot) |
| pole Q, code 31 | 0.706 | 0.731 (ff_hot) | 0.722 | 0.749 (ff_hot) |
| ota_trim alone, follower phase margin (deg) | 85.7 | 85.0 (ff_hot) | 84.4 | 83.7 (ff_hot) |
| sampled error after 1 us (mV) | 0.21 | 0.28 (ff_hot) | 0.23 | 0.32 (ff_hot) |

No row loses a third of its margin to extraction. The pole Q loses the most, 14% of its margin at code 0 and 22% at code 31, because the drawn wiring raises the excess phase of one OTA at w0 from 2.7 to 3.4 degrees on the schematic to 3.2 to 4.0 degrees (block bench at tt, codes 0 to 31). Every other row loses less than a tenth. signoff's table labels the filter's rows "on the schematic", because bias_gen runs from its schematic in the same decks. The cells file of each run names ota_trim as "extracted by Magic".

## Circuit

### Filter

OTA A integrates vin minus vout onto C1 at n1, and OTA B integrates n1 minus vout onto C2 at vout. With equal transconductance G,

    H(s) = 1 / (1 + s C1/G + s^2 C1 C2 / G^2),   w0 = G / sqrt(C1 C2),   Q = sqrt(C2 / C1)

C1 is 20 and C2 is 6 equal cap_mim_m3_1 units of 15.65 um by 15.65 um (about 0.5 pF each), top plate on the signal. The ADC's 1 pF and the estimated wiring (20 fF on n1 and on vout) add to C2, so C2 is about 4.2 pF in all and C1 about 10 pF. The capacitive Q0 is then near 0.65, and the excess phase of the OTAs brings the pole Q to 0.68 to 0.73 over the corners. The DC gain is one less about 1/A, so the 34 dB OTA gain costs 0.18 dB in the passband.

### Transconductor

Each OTA is an nfet_01v8_lvt source-coupled pair (W = 15 um, L = 1 um, three fingers), each source fed by its own tail, with two triode devices of the same flavour (W = 5 um, L = 1 um) between the sources, their gates on inp and inn. PMOS diode loads are mirrored by B = 3 to the output and, through an NMOS mirror, to the output's lower half. So

    G = 3 gm1 / (1 + gm1 / (4 g3))

where g3 is the channel conductance of one triode device (reference 1, sections 4.4 and 4.1.3). Compared with the split-supply original, three things were changed for 1.8 V.

- **Degeneration ratio.** K = (W/L)1 / (W/L)3 = 3. In weak inversion the output current goes as sinh x / (1 + K/2 + cosh x), which is flattest near K = 2 and expands strongly at K = 20. With K = 3 the 1 MHz gain at a 20 mVpp tone stays within 0.03 dB of the small-signal gain at every corner.
- **Overdrive.** The pair runs in weak inversion at about 1 uA a side, so G follows the tail current with an exponent of 0.92 (block bench at tt). The LVT pair keeps its VGS low enough for the tails to stay saturated at ss_cold with the input at 0.75 V.
- **Cascodes dropped.** There is no room for output cascodes at 1.62 V with the output at up to 1.0 V. The PMOS loads and mirrors are pfet_01v8_lvt (W = 4 um, L = 1 um), because the standard device dropped 1.16 V at ss_cold and put the pair into triode. The OTA gain is 34 dB, and longer mirrors were rejected because they add excess phase.

The block bench at tt (`make block`, run on 2026-12-25) gives, on the extracted core and on the schematic:

| figure | code 0 | code 16 | code 31 |
|---|---|---|---|
| G, extracted (uS) | 23.4 | 46.0 | 65.7 |
| excess phase of G at w0, extracted (deg) | 3.2 | 3.6 | 4.0 |
| excess phase of G at w0, schematic (deg) | 2.7 | 3.1 | 3.4 |

with a G(I) exponent of 0.92, an output conductance of 0.94 uS and an OTA gain of 33.8 dB at code 16. The excess phase is over the 2 degree design budget, but the pole Q and the follower phase margin keep wide margins at every corner.

### Trim DAC and bias

bias_gen mirrors the 10 uA reference 10:1 in NMOS and feeds 1 uA into a PMOS diode of 13 units (W = 1 um, L = 4 um), so each DAC unit on pbias carries about 77 nA. Each ota_trim holds its own DAC of the same units: a base of Nb = 14 units and binary legs of 1, 2, 4, 8 and 16 units, every unit its own instance. Each leg is switched by a PMOS switch whose gate is the code bit's complement from an inverter in the cell. The sum feeds an NMOS diode of two units equal to the tails, so each tail carries

    I_tail = 77 nA x (14 + code) / 2

from 0.54 uA at code 0 to 1.7 uA at code 31. With the measured exponent of 0.92, Nb = 14 gives a range of (45/14)^0.92 = 2.9, well above the 1.73 x 1.1/0.9 = 2.1 that the measured corner spread needs, and a step of 6.4% at code 0 falling to 4.6% at code 6, the lowest code that a corner picks. The code range gives fc(31)/fc(0) of 2.8 to 2.9 at each corner, and code 16 sits at 1.10 MHz at tt. The fixed-code cutoff spreads by a factor of 1.75 between ss_hot and ff_cold, so code 31 still reaches 1.23 MHz at ss_hot and code 0 stays at 0.75 MHz at ff_cold.

bias_gen has no self-biased loop, so it needs no start-up circuit and the filter comes up with the reference. With a reference that is constant over temperature, the weak-inversion G drifts with kT/q, about -0.33 %/K.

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

## Trim procedure

The MCU trims once at power-up, or whenever its temperature has moved far enough to matter.

1. Apply a 10 kHz tone of 20 mVpp at vin and measure its amplitude at vout (for example with the ADC and a Goertzel sum). This is the reference.
2. Apply a 1 MHz tone of the same 20 mVpp and measure its amplitude. The gain is the ratio of the two, in dB.
3. Search the code from the MSB down. Start from code 0, and for each bit from 16 down to 1 set it, measure, and keep it if the gain is -3.01 dB or lower.
4. Measure the two neighbours of the result, and keep the code of the three whose gain lies nearest -3.01 dB (the lower code on a tie).

One code step moves the 1 MHz gain by about 0.23 dB. Keep the tone at 20 mVpp, because the gain shifts with level (by +0.18 dB at 200 mVpp at tt and by up to +0.43 dB at ff_hot), and a larger tone can move the code by one.

## Driving the ADC

The ADC's 1 pF is part of C2 while it tracks, but it is switched. When it reconnects holding an old sample, charge sharing kicks vout, and only the filter's own loop restores it. The kick bench reconnects a 1 pF at 0.8 V to vout at 1.0 V through an NMOS switch whose gate is driven to vdd above the signal, after trim:

| acquisition time | sampled error, worst corner |
|---|---|
| 250 ns | 9.3 mV (ff_cold) |
| 500 ns | 6.2 mV (ff_hot) |
| 1 us | 0.32 mV (ff_hot) |
| 2 us | 0.002 mV (ff_hot) |

**Requirement on the ADC.** The acquisition time must be at least 1 us, and the sampling capacitor (1 pF) must start each acquisition within 0.2 V of vout, for example by sampling consecutive points of a signal inside the filter's band. The sampled error is then at most 0.32 mV at every corner, below half an LSB of a 10-bit converter on 1.8 V (0.88 mV), which the own row adc_kick_1us holds. A larger step between samples scales the error roughly in proportion.

The project's row at 250 ns, half a period at 2 MS/s, is not met. It stays on the pending list until an output buffer, which needs its own review, or another fix has been tried.

## Real-number model

The model is not built yet. It will be a real-number SystemVerilog module with a trim-code input that integrates the two state equations in time with the trapezoidal rule. Its G per code, output conductance and node capacitances, and one lag pole per OTA fitted from the excess phase of G at w0, come from block benches at the same corner. Without the lag pole the model would read about 2.5% low per degree of excess phase.

Its agreement with the transistors is a magnitude, so a model that reads low fails as surely as one that reads high:

    fc_error_pct = 100 x |f_model - f_transistors| / f_transistors

at codes 0, 16 and 31 at each corner. The test of that measurement will use one model that reads low and one that reads high. The model will also give the cutoff over all 32 codes and the drift over temperature after one trim at 27 °C.

## Verification

| bench | what it does | figures |
|---|---|---|
| trim | trim procedure, then all 32 codes by AC | cutoff trimmed, at codes 0, 16 and 31, passband gain |
| thd | trim, then 200 mVpp at 100 kHz from a supply ramp | THD |
| noise | trim, then .noise referred to the input | input noise |
| supply | code 16 from a supply ramp, reference included | supply current |
| step | trim, then a 100 mV input step | overshoot |
| tone | 100 kHz and 4 MHz tones of 100 mVpp each, at code 16 and trimmed; trim tone levels at 1 MHz | pass gain, rejection, level shift |
| stability | AC at codes 0 and 31: OTA B as a follower on its filter load with a Tian probe, and the filter's response | phase margin, pole Q |
| kick | trim, then the ADC's capacitor switched onto vout | sampled error |
| ota_block | one OTA on its own bias, all 32 codes (make block, outside sign-off) | G per code, exponent, excess phase |
| follower (signoff/ota_trim.toml) | one ota_trim alone in unity feedback on C2's MIM array and the 1 pF load, pbias from 1 uA into thirteen kit PMOS diodes, AC at codes 0 and 31 with a Tian probe | phase margin at each code and the worst |

Inputs come through a 1 kOhm source, the reference through a current source with 10 MOhm beside it, and vout carries the 1 pF load except in the kick bench, which switches it. Every transient starts from a supply ramp. The pole Q is the gain at the -90 degree frequency over the gain at 10 kHz, which reads a little above the Q of the dominant pole pair when there is excess phase and never below it.

Two faults are planted in copies of the project by the sign-off's faults check, and both are caught. fault_layout joins the d2 track of the layout to the mirrors' d1 pin, and LVS fails. fault_circuit enters bias_gen's ten-unit reference diode as one device, so every DAC unit carries ten times its current, and the supply current at code 16 rises to about 230 uA, over the 200 uA row.

Outside CI, `make crossings` runs the trim, thd and stability benches at five crossings of the specification's ranges: ff at 85 °C on 1.62 V, ss at -40 °C and at 85 °C with low R and C, and ff at -40 °C and at 85 °C with high R and C. Its run of 2026-12-25 on the extracted core met every row that those benches feed: trimmed cutoff 0.983 to 1.014 MHz, code 0 at most 0.681 MHz, code 31 at least 1.295 MHz, THD -55.5 dBc or better, pole Q 0.749 or less and follower phase margin 83.7 degrees or more. The kick, tone, noise and step benches and the ota_trim follower bench were not run at the crossings.

## References

1. Chapter 4, "CMOS transconductance amplifier, OTA" (in Turkish, title translated), section 4.1.3 on the symmetric OTA and section 4.4 on Krummenacher's linear CMOS OTA.
