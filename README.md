# ardgmc

ardgmc is the anti-alias filter in front of the SAR ADC of a SKY130 microcontroller, a 1 MHz gm-C Butterworth low-pass that runs from one 1.8 V supply (1.62 to 1.98 V, -40 to 85 °C) and drives the ADC's 1 pF sampling capacitor directly. Its integrators use Krummenacher's linearized transconductor with a symmetric output (ota_trim), whose 5-bit tail DAC trims the cutoff. It comes as two products:

- **aaf**, the second-order filter with its trim code on pins. The MCU finds the code with a trim procedure, and a real-number SystemVerilog model gives the cutoff at every code. It is signed off. Its datasheet is doc/datasheet.md.
- **aaf4**, the fourth-order filter (a high-Q and a low-Q biquad in cascade) that finds its own code: on a start pulse it switches its input to a 1 MHz tone made from the MCU's 16 MHz clock, and a small trim logic searches the code on the phase of its output. Its circuit is a first cut, built and run at every corner, with rows still open (see its table).

aaf:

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

aaf4:

```
                    busy: tone in place of vin
 vin --> trim_tone --u--> sec_hi (Q 1.31) --mid--> sec_lo (Q 0.54) --+--> vout, ADC 1 pF
           ^    ^          A 2 cells, B 1          A 2 cells, B 8    |
      busy |    | tone                                               |
           |    |        u (tone) -------------> phase_det <--- vout -+
 clk ----> trim_ctrl <------------- dec -------- (sample, latch)
 rst_n     |  code4..code0 to all 13 cells (searched code, or the pins)
 start     |  az, latch strobes to phase_det
 auto      +--> busy, tcode4..tcode0
 code4..0 (pins)
 ibias --> bias_gen --> pbias to all 13 cells
```

| block | view | contents |
|---|---|---|
| ota_trim | xschem leaf (xschem/ota_trim.sch), drawn in Magic (layout/ota_trim.tcl) | Krummenacher transconductor, B = 3 symmetric output, own 5-bit tail DAC |
| bias_gen | xschem leaf (xschem/bias_gen.sch) | mirrors the 10 uA reference 1:1 into the DAC unit line pbias (130 units of 77 nA) |
| biquad | SPICE (spice/biquad.spice, typed out by spice/gen_biquad.tcl) | aaf's section: OTA A, OTA B as a bank of 12 ota_trim, C1 and C2 as arrays of cap_mim_m3_1 units, wiring estimates |
| aaf | SPICE (spice/aaf.spice) | bias_gen and biquad, the top level of aaf |
| aaf_model | SystemVerilog (model/aaf_model.sv) | aaf's real-number model with a trim-code input, trapezoidal integration |
| sec_hi, sec_lo | SPICE (spice/sec_hi.spice, spice/sec_lo.spice, typed out by spice/gen_biquad.tcl) | aaf4's sections: OTA A 2 cells and OTA B 1 cell (sec_hi), OTA A 2 cells and OTA B a bank of 8 (sec_lo), MIM arrays set for the pole Q of each at tt with the 1 pF load |
| trim_tone | xschem leaf (xschem/trim_tone.sch) | passes vin in normal mode; while busy, a 40 mVpp square tone from the taps of a res_high_po string that draws current only then |
| phase_det | xschem leaf (xschem/phase_det.sch) | samples vout and the tone at two tone edges onto one capacitor (offset cancelled by auto-zero), adds the threshold as 10/31 of the tone step, latches its decision dec |
| trim_ctrl | SystemVerilog (rtl/trim_ctrl.sv) | tone = clk/16, strobes, settling waits, the five bits from the MSB down, the rounding decision between k and k + 1, the code select; in the ngspice runs as RTL in d_cosim (Icarus) |
| aaf4 | SPICE (spice/aaf4.spice) | bias_gen, trim_tone, sec_hi, sec_lo, phase_det and trim_ctrl, with kit sky130_fd_sc_hd buffers at transistor level between the logic and the analog inputs |

ota_trim is the one drawn cell. All 13 OTA places of each filter simulate its layout, extracted with capacitance by Magic, while the other leaves and the capacitor arrays stay schematic. OTA B of aaf is twelve cells, with C2 twelve times larger, so that the ADC's sampling capacitor kicks vout twelve times less at the same w0 and Q (doc/notes/adc-kick.md); sec_lo's OTA B is eight for the same reason.

## Results

Every figure below was printed by the sign-off runs of `make check` in the last run of `.ci/run` on a clean clone on 2026-12-26 (the one in doc/notes/cpu-budget.md; an earlier CI run of the same day printed the same figures), with the extracted ota_trim in all 13 OTA places of each filter, except the schematic columns of aaf. "Worst" is over the five corners of the specification, with the corner named, and mismatch rows are fixed-seed samples at tt (ten for aaf, five for aaf4's transient rows). signoff's tables call these rows "on the schematic" because the other leaves run from their schematics in the same decks; the cells file of each run shows ota_trim "extracted by Magic".

### aaf

The schematic columns were printed by `make schematic` on 2026-12-25, before bias_gen's output diode was enlarged (doc/notes/startup-pbias.md), which moved the supply current by 9 uA and the start-up but no cutoff; they were not run again.

| row | limit | view | schematic, tt | schematic, worst | extracted, tt | extracted, worst | status |
|---|---|---|---|---|---|---|---|
| cutoff at the best code | 0.95 to 1.05 MHz | transistors | 1.012 | 0.979 (ff_cold) | 0.983 | 0.978 (ff_cold) | met |
| cutoff at the best code, mismatch | 0.95 to 1.05 MHz | transistors | 0.990 to 1.015 |  | 0.990 to 1.017 |  | met |
| cutoff at code 0 | 0.9 MHz or less | transistors | 0.562 | 0.750 (ff_cold) | 0.565 | 0.749 (ff_cold) | met |
| cutoff at code 31 | 1.1 MHz or more | transistors | 1.602 | 1.243 (ss_hot) | 1.613 | 1.256 (ss_hot) | met |
| cutoff at code 16 | reported | transistors | 1.112 | 0.860 to 1.464 | 1.119 | 0.868 to 1.465 | reported |
| passband gain at 10 kHz | -0.5 to 0.5 dB | transistors | -0.178 | -0.193 (ff_cold) | -0.179 | -0.194 (ff_cold) | met |
| THD, 200 mVpp at 100 kHz | -35 dBc or less (stretch -40) | transistors | -57.0 | -54.6 (ff_cold) | -56.4 | -54.2 (ff_cold) | met |
| THD, mismatch | -35 dBc or less | transistors | -59.4 to -54.2 |  | -60.3 to -53.1 |  | met |
| input noise, 1 kHz to 1 MHz (.noise estimate) | 200 uVrms or less | transistors | 116 | 139 (ff_hot) | 118 | 140 (ff_hot) | met |
| supply current at code 16 with the reference | 200 uA or less | transistors | 168.9 (earlier bias_gen) | tt only | 178.0 | tt only | met |
| step overshoot | below 6 % (stretch) | transistors | 3.0 | 3.3 (ff_hot) | 3.2 | 3.5 (ff_hot) | met |
| 100 kHz tone gain at code 16 | -0.5 to 0.5 dB | transistors | -0.169 | tt only | -0.169 | tt only | met |
| 4 MHz rejection at code 16 | 20 dB or more | transistors | 21.2 | tt only | 21.4 | tt only | met |
| 100 kHz tone gain after trim | -0.5 to 0.5 dB | transistors | -0.174 | -0.187 (ss_cold) | -0.175 | -0.188 (ss_cold) | met |
| 4 MHz rejection after trim | 20 dB or more | transistors | 22.9 | 22.8 (ss_cold) | 23.6 | 23.3 (ff_hot) | met |
| follower phase margin in the filter, codes 0 and 31 | 60 deg or more | transistors | 85.5 | 84.6 (ff_hot) | 84.6 | 83.6 (ff_hot) | met |
| pole Q, codes 0 and 31 | 0.81 or less | transistors | 0.726 | 0.740 (ff_hot) | 0.739 | 0.754 (ff_hot) | met |
| ota_trim alone: follower phase margin, codes 0 and 31 | 60 deg or more | transistors | 85.6 | 84.8 (ff_hot) | 84.4 | 83.4 (ff_hot) | met |
| ota_trim alone: DRC errors (KLayout and Magic), LVS | none, match | layout |  |  | 0, match |  | met |
| model cutoff against the transistors, codes 0, 16 and 31 | within 3 % | model |  |  | 1.63 | 1.63 (tt, code 0) | met |
| model cutoff at code 0 (own row) | 0.9 MHz or less | model |  |  | 0.556 | 0.737 (ff_cold) | met |
| model cutoff at code 31 (own row) | 1.1 MHz or more | model |  |  | 1.602 | 1.246 (ss_hot) | met |
| 20 mVpp trim tone against small signal (own row) | within 0.1 dB | transistors | 0.019 | 0.027 (ff_cold) | 0.020 | 0.028 (ff_cold) | met |
| ADC kick, error after 250 ns (own row) | 0.88 mV or less | transistors | 0.66 | 0.75 (ff_hot) | 0.64 | 0.75 (ff_hot) | met |
| ADC kick, error after 1 us (own row) | 0.88 mV or less | transistors | 0.021 | 0.026 (ff_hot) | 0.022 | 0.028 (ff_hot) | met |

The model rows compare the model, with its parameters from block runs of the extracted core, against the transistor filter of the same run. vout comes within 1 mV of its final value 3.0 to 3.8 us after the start of the supply ramp (step bench, every corner). The sign-offs of the drawn cell and of aaf both end with SIGNOFF PASS: `signoff run signoff/ota_trim.toml` (DRC, LVS, extraction and the follower row of the drawn cell) and `signoff run signoff/aaf.toml` (every row of the filter and its model, and the planted faults).

### aaf4

aaf4's sign-off, `signoff run signoff/aaf4.toml`, ends with SIGNOFF OPEN: every row with a bench is met, and the rows whose parts are not built yet (the model of aaf4, trim_ctrl's logic bench and reset test, and its stock flow) stand in signoff/pending, marked pending below.

| row | limit | view | tt | worst | status |
|---|---|---|---|---|---|
| cutoff at the code that the search finds, tt (main function) | 0.95 to 1.05 MHz | transistors, logic as RTL | 0.997 (code 12) | tt only | met |
| cutoff at the code that the search finds | 0.95 to 1.05 MHz | transistors, logic as RTL | 0.997 | 0.951 (ff_cold, code 4) | met |
| cutoff at the code that the search finds, mismatch | 0.95 to 1.05 MHz | transistors, logic as RTL | 0.963 to 1.018 | | met |
| 100 kHz tone gain after the search | -0.5 to 0.5 dB | transistors, logic as RTL | -0.376 | -0.408 (ff_cold) | met |
| 4 MHz rejection after the search | 40 dB or more | transistors, logic as RTL | 48.9 | 47.8 (ss_hot) | met |
| cutoff at the best code | 0.95 to 1.05 MHz | transistors | 0.997 | 1.005 (ss_hot) | met |
| cutoff at the best code, mismatch | 0.95 to 1.05 MHz | transistors | 0.984 to 1.018 | | met |
| cutoff at code 0 | 0.9 MHz or less | transistors | 0.568 | 0.762 (ff_cold) | met |
| cutoff at code 31 | 1.1 MHz or more | transistors | 1.647 | 1.267 (ss_hot) | met |
| cutoff at code 16 | reported | transistors | 1.135 | 0.871 to 1.504 | reported |
| passband gain at 10 kHz after trim | -0.5 to 0.5 dB | transistors | -0.359 | -0.389 (ff_cold) | met |
| THD, 200 mVpp at 100 kHz after trim | -35 dBc or less (stretch -40) | transistors | -51.7 | -49.5 (ff_cold) | met |
| THD, mismatch | -35 dBc or less | transistors | -53.3 to -48.7 | | met |
| input noise, 1 kHz to 1 MHz (.noise estimate) | 200 uVrms or less | transistors | 127 | 153 (ff_hot) | met |
| supply current at code 16 with the reference, clock stopped | 200 uA or less | transistors | 178.0 | tt only | met |
| worst follower phase margin of the four OTA places, codes 0 and 31 | 60 deg or more | transistors | 82.2 | 80.9 (ff_hot) | met |
| pole Q of sec_hi, codes 0 and 31 (Butterworth 1.31) | 1.5 or less | transistors | 1.275, 1.347 | 1.395 (ff_hot) | met |
| pole Q of sec_lo, codes 0 and 31 (Butterworth 0.54) | 0.62 or less | transistors | 0.536, 0.553 | 0.566 (ff_hot) | met |
| model cutoff against the transistors, codes 0, 16 and 31 | within 3 % | model | | | pending: the model of aaf4 is not built |
| failed checks of trim_ctrl's logic bench around the model | none | logic | | | pending: not built |
| outputs of trim_ctrl unknown after reset, in Icarus | none | logic | | | pending: not built |
| routing violations, and setup and hold slack at the slow and fast corners, of trim_ctrl after the stock flow | none, 0 ns or more | gates | | | pending: not built |

The search took 23.4 us at tt and 23.4 to 24.4 us over the corners and samples, from the start pulse to the fall of busy at 16 MHz, and found the trim bench's best code at every corner but ff_cold, where it found code 4 against the best code 5 (doc/notes/aaf4-threshold.md gives the spread of the threshold over the corners). The supply current during a search is 941 uA at tt, most of it in the tone's resistor string, and pbias settles 1.7 to 1.9 us after the start of the supply ramp (autotrim bench, every corner and sample). trim_ctrl's own testbench (`make logic`, 225 checks) passes in Icarus.

## Getting started

On a fresh machine, from the repository's root:

```
make demo     # trims aaf at tt and prints its cutoff, passband gain and 4 MHz rejection
make check    # netlists, layout, logic, lint and tests, then the whole sign-off of all three configurations
```

`make check` builds the netlists, the layout and trim_ctrl's compiled RTL (build/rtl/trim_ctrl.vvp), lints the model and the logic with Icarus and Verilator, runs trim_ctrl's testbench and the tests of the measurements and the model, then `signoff run signoff/ota_trim.toml`, `signoff run signoff/aaf.toml` and `signoff run signoff/aaf4.toml`. CI runs `.ci/run`, which installs what it needs from Debian (Tcl, make), checks the tools below, runs `make check`, prints signoff/pending, and fails unless it sees three verdicts, none of them SIGNOFF FAIL, ERROR or PARTIAL. Its last run, on 2026-12-26 on a clean clone with an empty HOME, took 19 min 1 s on 8 cores, passed lint, trim_ctrl's testbench (225 checks), its cosimulation case and the 85 tests, and ended ota_trim and aaf with SIGNOFF PASS and aaf4 with SIGNOFF OPEN, its open rows all on signoff/pending. The sign-offs of the two filters took 57.1 and 63.0 core-minutes in that run and 81.6 and 92.9 in an earlier CI run of the same day on the same benches, within the budget of 100 each (doc/notes/cpu-budget.md, bench by bench); on 2 cores CI would take about 65 to 90 minutes by those tables, an estimate rather than a run.

Other targets: `make netlist`, `make gds`, `make rtl`, `make lint` and `make logic` (trim_ctrl's testbench and its cosimulation case), all parts of `make check`, and, outside CI, `make sim BENCH=thd CORNER=ss_hot` and `make sim4 BENCH=autotrim CORNER=tt` (one bench of aaf or aaf4 at one corner), `make schematic` (every bench of aaf on the schematic), `make block` (the ota_trim block bench), `make blocks` (the block benches of trim_tone and phase_det at every corner), `make threshold`, `make settle` and `make centre` (the design runs behind aaf4's threshold, settling waits and tone centre), `make nodesets` (the starting guesses of aaf4's operating points), `make cpu-table` (the CPU time of the last sign-offs, bench by bench), `make crossings`, `make model-table`, `make drift`, `make offset` and `make plots` (the datasheet's curves, which need gnuplot, and the layout picture).

## Using aaf4

aaf4 takes the same supply, reference, input and load as aaf. Its ports are those of aaf, with clk (16 MHz from the MCU, CMOS levels), rst_n (low active), start and auto as inputs and busy and tcode4 to tcode0 as outputs. To trim, the MCU pulses start for at least one clk period and waits for busy to fall: while busy is high the input is switched to the internal tone and vout carries no signal. The search took 23.4 to 24.4 us from the start pulse at 16 MHz in every run of the autotrim bench (CI run of 2026-12-26). With auto high the cells then take the searched code, which tcode4 to tcode0 also show, so that the MCU can store it and put it back on code4 to code0 with auto low. The clock may stop once busy has fallen; the supply row is taken with it stopped. A start pulse during a search is ignored, and rst_n low ends a search at once, gives the input back to vin and leaves tcode as it was.

The cutoff drifts with temperature after a trim (about -0.33%/K, aaf's "Drift after one trim" in doc/datasheet.md). aaf4 retrims with one start pulse: after a temperature change of about 20 °C, the MCU pulses start again and loses about 24 us of signal. The search finds its code with the tone centred at vdd/2, where the string puts it. The same code was found with the tone at 0.81 V as at 0.9 V, and one code lower at 0.99 V, at tt (doc/notes/aaf4-tone-centre.md), so the signal's common mode should sit at vdd/2.

## Tools

The project needs ngspice 45 (with XSPICE and d_cosim), xschem, Magic, netgen, KLayout, Icarus Verilog, Verilator, Tcl 8.6, GNU make, the sky130A PDK under $PDK_ROOT (with its sky130_fd_sc_hd library), and `signoff`, the sign-off command installed on the machine. signoff judges every row of the specification. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, which CI prints. `make plots` also needs gnuplot (Debian's gnuplot-nox), which CI does not use.

## Layout of the repository

| path | contents |
|---|---|
| xschem/ | leaf schematics and their symbols, each drawn with wires and the reasons for its sizes beside its devices. ota_trim and bias_gen were drawn by hand from the start. trim_tone and phase_det were first typed out with their devices in rows and their nets joined by labels; both were redrawn as circuits with wires, their positions and wires set by coordinates in the files rather than in xschem's editor (phase_det's with throwaway placement scripts, which were not kept), and their xschem netlists equal the earlier ones line for line |
| layout/ | the Magic script of ota_trim (ota_trim.tcl) and one file for each of its device groups |
| spice/ | the sections and the top levels; biquad.spice, sec_hi.spice and sec_lo.spice are generated by gen_biquad.tcl |
| rtl/ | trim_ctrl and its Icarus testbench |
| model/ | aaf's real-number model and its testbench |
| benches/ | testbenches (Tcl command benches and ngspice decks), their measurement library, aaf4's benches and nodesets in benches/aaf4/, and the configurations of the runs outside CI (crossings, drift, offset) |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | tests of the measurements and the model, trim_ctrl's cosimulation case in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | datasheet (aaf), design review, design notes, plots and the generators of the model table and the CPU table |
