# ardgmc

ardgmc is a trimmable second-order gm-C Butterworth low-pass filter with a 1 MHz cutoff, the anti-alias filter in front of the SAR ADC of a SKY130 microcontroller. It runs from one 1.8 V supply (1.62 to 1.98 V, -40 to 85 °C) and drives the ADC's 1 pF sampling capacitor directly. Its integrators use Krummenacher's linearized transconductor with a symmetric output, a 5-bit code on pins trims the cutoff at each corner, and a real-number SystemVerilog model gives the cutoff at every code. The datasheet is in doc/datasheet.md.

```
 ibias --> bias_gen --> pbias, with code4..code0, to all 13 OTA cells

                          n1                                  vout
 vin --1k--(+)            |                                   |
            ota_trim A ---+-------(+)                         |
       +---(-)            |        OTA B: 12 x ota_trim ------+----> ADC, 1 pF
       |                  C1  +---(-)                         |
       |                  |   |                               C2 (12 slices)
       |                 vss  |                               |
       |                      |                              vss
       +----------------------+-------------------------------+
```

| block | view | contents |
|---|---|---|
| ota_trim | xschem leaf (xschem/ota_trim.sch), drawn in Magic (layout/ota_trim.tcl) | Krummenacher transconductor, B = 3 symmetric output, own 5-bit tail DAC |
| bias_gen | xschem leaf (xschem/bias_gen.sch) | mirrors the 10 uA reference into the DAC unit line pbias |
| biquad | SPICE (spice/biquad.spice, typed out by spice/gen_biquad.tcl) | OTA A, OTA B as a bank of 12 ota_trim, C1 and C2 as arrays of cap_mim_m3_1 units, wiring estimates |
| aaf | SPICE (spice/aaf.spice) | bias_gen and biquad, the top level |
| aaf_model | SystemVerilog (model/aaf_model.sv) | real-number model with a trim-code input, trapezoidal integration |

ota_trim is the one drawn cell. All 13 OTA places of the filter simulate its layout, extracted with capacitance by Magic, while bias_gen and the capacitor arrays stay schematic. OTA B is twelve cells, with C2 twelve times larger, so that the ADC's sampling capacitor kicks vout twelve times less at the same w0 and Q (doc/notes/adc-kick.md).

## Results

The extracted and model columns were printed by the signoff run of `make check` in the run of `.ci/run` on a clean clone on 2026-12-25, with the extracted ota_trim in all 13 OTA places. The schematic column was printed by `make schematic` on 2026-12-25. "Worst" is over the five corners of the specification, with the corner named. Mismatch rows are ten fixed-seed samples at tt.

| row | limit | view | schematic, tt | schematic, worst | extracted, tt | extracted, worst | status |
|---|---|---|---|---|---|---|---|
| cutoff at the best code | 0.95 to 1.05 MHz | transistors | 1.012 | 0.979 (ff_cold) | 0.983 | 0.978 (ff_cold) | met |
| cutoff at the best code, mismatch | 0.95 to 1.05 MHz | transistors | 0.990 to 1.015 | | 0.983 to 1.013 | | met |
| cutoff at code 0 | 0.9 MHz or less | transistors | 0.562 | 0.750 (ff_cold) | 0.565 | 0.749 (ff_cold) | met |
| cutoff at code 31 | 1.1 MHz or more | transistors | 1.602 | 1.243 (ss_hot) | 1.613 | 1.256 (ss_hot) | met |
| cutoff at code 16 | reported | transistors | 1.112 | 0.860 to 1.464 | 1.119 | 0.868 to 1.465 | reported |
| passband gain at 10 kHz | -0.5 to 0.5 dB | transistors | -0.178 | -0.193 (ff_cold) | -0.179 | -0.194 (ff_cold) | met |
| THD, 200 mVpp at 100 kHz | -35 dBc or less (stretch -40) | transistors | -57.0 | -54.6 (ff_cold) | -56.4 | -54.2 (ff_cold) | met |
| THD, mismatch | -35 dBc or less | transistors | -59.4 to -54.2 | | -59.8 to -53.7 | | met |
| input noise, 1 kHz to 1 MHz (.noise estimate) | 200 uVrms or less | transistors | 116 | 139 (ff_hot) | 118 | 140 (ff_hot) | met |
| supply current at code 16 with the reference | 200 uA or less | transistors | 168.9 | tt only | 168.9 | tt only | met |
| step overshoot | below 6 % (stretch) | transistors | 3.0 | 3.3 (ff_hot) | 3.2 | 3.5 (ff_hot) | met |
| 100 kHz tone gain at code 16 | -0.5 to 0.5 dB | transistors | -0.169 | tt only | -0.169 | tt only | met |
| 4 MHz rejection at code 16 | 20 dB or more | transistors | 21.2 | tt only | 21.3 | tt only | met |
| 100 kHz tone gain after trim | -0.5 to 0.5 dB | transistors | -0.174 | -0.187 (ss_cold) | -0.175 | -0.188 (ss_cold) | met |
| 4 MHz rejection after trim | 20 dB or more | transistors | 22.9 | 22.8 (ss_cold) | 23.6 | 23.2 (ff_hot) | met |
| follower phase margin in the filter, codes 0 and 31 | 60 deg or more | transistors | 85.5 | 84.6 (ff_hot) | 84.6 | 83.6 (ff_hot) | met |
| pole Q, codes 0 and 31 | 0.81 or less | transistors | 0.726 | 0.740 (ff_hot) | 0.739 | 0.754 (ff_hot) | met |
| ota_trim alone: follower phase margin, codes 0 and 31 | 60 deg or more | transistors | 85.6 | 84.8 (ff_hot) | 84.4 | 83.4 (ff_hot) | met |
| ota_trim alone: DRC errors (KLayout and Magic), LVS | none, match | layout | | | 0, match | | met |
| model cutoff against the transistors, codes 0, 16 and 31 | within 3 % | model | | | 1.63 | 1.63 (tt, code 0) | met |
| model cutoff at code 0 (own row) | 0.9 MHz or less | model | | | 0.556 | 0.737 (ff_cold) | met |
| model cutoff at code 31 (own row) | 1.1 MHz or more | model | | | 1.602 | 1.246 (ss_hot) | met |
| 20 mVpp trim tone against small signal (own row) | within 0.1 dB | transistors | 0.019 | 0.027 (ff_cold) | 0.022 | 0.030 (ff_cold) | met |
| ADC kick, error after 250 ns (own row) | 0.88 mV or less | transistors | 0.66 | 0.75 (ff_hot) | 0.64 | 0.75 (ff_hot) | met |
| ADC kick, error after 1 us (own row) | 0.88 mV or less | transistors | 0.021 | 0.026 (ff_hot) | 0.021 | 0.027 (ff_hot) | met |

The model rows compare the model, with its parameters from block runs of the extracted core, against the transistor filter of the same run. No row loses a third of its margin to extraction. The largest loss is in the pole Q, whose margin at code 31 falls from 0.070 to 0.056 at ff_hot, because the drawn wiring adds a little excess phase.

Both configurations end with SIGNOFF PASS: `signoff run signoff/ota_trim.toml` (DRC, LVS, extraction and the follower row of the drawn cell) and `signoff run signoff/aaf.toml` (every row of the filter and its model, and the three planted faults). signoff/pending is empty. signoff's table marks the filter's rows "on the schematic", because bias_gen has no layout and runs from its schematic in the same decks. The cells file of each run shows ota_trim "extracted by Magic".

## Getting started

On a fresh machine, from the repository's root:

```
make demo     # trims the filter at tt and prints its cutoff, passband gain and 4 MHz rejection
make check    # netlists, layout, model lint and tests, then the whole sign-off of both configurations
```

`make check` builds the netlists and the layout, lints the model, runs the tests, then `signoff run signoff/ota_trim.toml` and `signoff run signoff/aaf.toml`. CI runs `.ci/run`, which installs what it needs from Debian (Tcl, make), checks the tools below, runs `make check`, prints signoff/pending and fails on SIGNOFF FAIL or ERROR. Its run of 2026-12-25 on a clean clone with an empty HOME took 23 min 22 s on 8 cores, ran 76 tests with none failing, and ended both configurations with SIGNOFF PASS.

Other targets, all outside CI: `make netlist`, `make gds`, `make lint`, `make sim BENCH=thd CORNER=ss_hot` (one bench at one corner), `make schematic` (every bench on the schematic), `make block` (the ota_trim block bench), `make crossings` (the shortest benches at the crossings of the specification's ranges), `make model-table` (the model's 32-code table into the datasheet), `make drift` (drift after one trim at 27 °C), `make offset` (offset at every corner and over the mismatch samples) and `make plots` (the datasheet's curves, which need gnuplot, and the layout picture).

## Tools

The project needs ngspice 45, xschem, Magic, netgen, KLayout, Icarus Verilog, Verilator, Tcl 8.6, GNU make, the sky130A PDK under $PDK_ROOT, and `signoff`, the sign-off command installed on the machine. signoff judges every row of the specification. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending. `make plots` also needs gnuplot (Debian's gnuplot-nox), which CI does not use.

## Layout of the repository

| path | contents |
|---|---|
| xschem/ | leaf schematics, drawn by hand, and their symbols |
| layout/ | the Magic script of ota_trim (ota_trim.tcl) and one file for each of its device groups |
| spice/ | biquad and top level; biquad.spice is generated by gen_biquad.tcl |
| model/ | the real-number model and its testbench |
| benches/ | testbenches (Tcl command benches and ngspice decks), their measurement library, and the configurations of the runs outside CI (crossings, drift, offset) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurements and the model, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | datasheet, design review, design notes, plots and the model table's generator |
