# ardgmc

ardgmc is the anti-alias filter in front of the SAR ADC of a SKY130 microcontroller, a 1 MHz gm-C Butterworth low-pass that runs from one 1.8 V supply (1.62 to 1.98 V, -40 to 85 °C) and drives the ADC's 1 pF sampling capacitor directly. Its integrators use Krummenacher's linearized transconductor with a symmetric output (ota_trim), whose 5-bit tail DAC trims the cutoff. It comes as two products:

- **aaf**, the second-order filter with its trim code on pins. The MCU finds the code with a trim procedure, and a real-number SystemVerilog model gives the cutoff at every code. It is signed off. Its datasheet is doc/datasheet.md.
- **aaf4**, the fourth-order filter (a high-Q and a low-Q biquad in cascade) that finds its own code: on a start pulse it switches its input to a 1 MHz tone centred on the input's common mode vcm, made from the MCU's 16 MHz clock, and a small trim logic comes near the code on the phase of its output and then settles it on the amplitude of its output. Every row with a bench is met at every corner and sample; the real-number model of aaf4, trim_ctrl's own bench, reset test and stock flow are not built yet (see its table).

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
 vcm ------------+  busy: tone on vcm in place of vin
 vin --> trim_tone --u--> sec_hi (Q 1.31) --mid--> sec_lo (Q 0.54) --+--> vout, ADC 1 pF
           ^    ^          A 2 cells, B 1          A 2 cells, B 8    |
      busy |    | tone                                               |
           |    |        u (tone) -------------> phase_det <--- vout -+
 clk ----> trim_ctrl <------------- dec -------- (sample, latch; phase or
 rst_n     |  code4..code0 to all 13 cells            amplitude threshold)
 start     |  (searched code, or the pins)
 auto      |  az, latch, amp to phase_det
 code4..0  +--> busy, tcode4..tcode0, found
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
| trim_tone | xschem leaf (xschem/trim_tone.sch) | passes vin in normal mode; while busy, u = vcm +/- 20 mV, a square current from rail-switched drivers through a 9 kOhm res_high_po resistor that returns to vcm through 75 Ohm of poly and an LVT switch, drawing current only then |
| phase_det | xschem leaf (xschem/phase_det.sch) | samples vout at two instants half a tone period apart onto one capacitor (offset cancelled by auto-zero), adds the threshold as 12/31 of the tone step (phase windows) or 28/31 with amp high (amplitude windows), latches its decision dec |
| trim_ctrl | SystemVerilog (rtl/trim_ctrl.sv) | tone = clk/16, strobes, settling waits, the five bits on phase from the MSB down, then a walk of amplitude decisions (best of three instants) to the -3 dB crossing and a rounding between its two codes, found, the code select; in the ngspice runs as RTL in d_cosim (Icarus) |
| aaf4 | SPICE (spice/aaf4.spice) | bias_gen, trim_tone, sec_hi, sec_lo, phase_det and trim_ctrl, with kit sky130_fd_sc_hd buffers at transistor level between the logic and the analog inputs |

ota_trim is the one drawn cell. All 13 OTA places of each filter simulate its layout, extracted with capacitance by Magic, while the other leaves and the capacitor arrays stay schematic. OTA B of aaf is twelve cells, with C2 twelve times larger, so that the ADC's sampling capacitor kicks vout twelve times less at the same w0 and Q (doc/notes/adc-kick.md); sec_lo's OTA B is eight for the same reason.

## Results

Every figure below was printed by the sign-off runs of `make check` in the last run of `.ci/run` on a clean clone on 2026-12-26 (the one in doc/notes/cpu-budget.md), with the extracted ota_trim in all 13 OTA places of each filter, except the schematic columns of aaf. aaf's extracted figures in that run equal those of the runs before it to the digits shown. "Worst" is over the five corners of the specification, with the corner named, and mismatch rows are fixed-seed samples at tt (ten for aaf, five for aaf4's transient rows). signoff's tables call these rows "on the schematic" because the other leaves run from their schematics in the same decks; the cells file of each run shows ota_trim "extracted by Magic".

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

aaf4's sign-off, `signoff run signoff/aaf4.toml`, ends with SIGNOFF OPEN: every row with a bench is met at every corner and sample, and the rows whose parts are not built yet (the model of aaf4, trim_ctrl's logic bench and reset test, and its stock flow) stand in signoff/pending, marked pending below.

| row | limit | view | tt | worst | status |
|---|---|---|---|---|---|
| cutoff at the code that the search finds, tt (main function) | 0.95 to 1.05 MHz | transistors, logic as RTL | 0.997 (code 12) | tt only | met |
| cutoff at the code that the search finds | 0.95 to 1.05 MHz | transistors, logic as RTL | 0.997 | 1.031 (ss_cold, code 15) | met |
| cutoff at the code that the search finds, mismatch | 0.95 to 1.05 MHz | transistors, logic as RTL | 0.990 to 1.005 | | met |
| 100 kHz tone gain after the search | -0.5 to 0.5 dB | transistors, logic as RTL | -0.377 | -0.401 (ff_cold) | met |
| 4 MHz rejection after the search | 40 dB or more | transistors, logic as RTL | 48.9 | 46.6 (ss_cold) | met |
| cutoff at the best code | 0.95 to 1.05 MHz | transistors | 0.997 | 1.006 (ss_hot) | met |
| cutoff at the best code, mismatch | 0.95 to 1.05 MHz | transistors | 0.982 to 1.010 | | met |
| cutoff at code 0 | 0.9 MHz or less | transistors | 0.568 | 0.762 (ff_cold) | met |
| cutoff at code 31 | 1.1 MHz or more | transistors | 1.647 | 1.268 (ss_hot) | met |
| cutoff at code 16 | reported | transistors | 1.135 | 0.871 to 1.504 | reported |
| passband gain at 10 kHz after trim | -0.5 to 0.5 dB | transistors | -0.359 | -0.389 (ff_cold) | met |
| THD, 200 mVpp at 100 kHz after trim | -35 dBc or less (stretch -40) | transistors | -51.7 | -49.6 (ff_cold) | met |
| THD, mismatch | -35 dBc or less | transistors | -54.1 to -49.0 | | met |
| input noise, 1 kHz to 1 MHz (.noise estimate) | 200 uVrms or less | transistors | 127 | 153 (ff_hot) | met |
| supply current at code 16 with the reference, clock stopped | 200 uA or less | transistors | 178.0 | tt only | met |
| worst follower phase margin of the four OTA places, codes 0 and 31 | 60 deg or more | transistors | 82.2 | 80.9 (ff_hot) | met |
| pole Q of sec_hi, codes 0 and 31 (Butterworth 1.31) | 1.5 or less | transistors | 1.275, 1.347 | 1.395 (ff_hot) | met |
| pole Q of sec_lo, codes 0 and 31 (Butterworth 0.54) | 0.62 or less | transistors | 0.536, 0.553 | 0.566 (ff_hot) | met |
| model cutoff against the transistors, codes 0, 16 and 31 | within 3 % | model | | | pending: the model of aaf4 is not built |
| failed checks of trim_ctrl's logic bench around the model | none | logic | | | pending: not built |
| outputs of trim_ctrl unknown after reset, in Icarus | none | logic | | | pending: not built |
| routing violations, and setup and hold slack at the slow and fast corners, of trim_ctrl after the stock flow | none, 0 ns or more | gates | | | pending: not built |

In that run the search found the trim bench's best code at every corner and mismatch sample but ss_cold, where it found code 15 (1.031 MHz) against the best code 14 (0.999 MHz), and it ended with found high every time. It took 28.5 to 34.7 us from the start pulse to the fall of busy at 16 MHz, and pbias settles 1.7 to 1.9 us after the start of the supply ramp (autotrim bench, every corner and sample). During a search aaf4 draws 316 uA from vdd at tt, most of it in phase_det and the 13 cells, and vcm carries a square of 91 uA (supply bench, tt). doc/notes/aaf4-search-table.md holds the search against the best code at more mismatch samples and at crossings of the specification's ranges. trim_ctrl's own testbench (`make logic`, 597 checks) passes in Icarus.

## Getting started

On a fresh machine, from the repository's root:

```
make demo     # trims aaf at tt and prints its cutoff, passband gain and 4 MHz rejection
make check    # netlists, layout, logic, lint and tests, then the whole sign-off of all three configurations
```

`make check` builds the netlists, the layout and trim_ctrl's compiled RTL (build/rtl/trim_ctrl.vvp), lints the model and the logic with Icarus and Verilator, runs trim_ctrl's testbench and the tests of the measurements and the model, then `signoff run signoff/ota_trim.toml`, `signoff run signoff/aaf.toml` and `signoff run signoff/aaf4.toml`. CI runs `.ci/run`, which installs what it needs from Debian (Tcl, make), checks the tools below, runs `make check`, prints signoff/pending, and fails unless it sees three verdicts, none of them SIGNOFF FAIL, ERROR or PARTIAL. Its last run, on 2026-12-26 on a clean clone with an empty HOME, took 22 min 45 s on 8 cores, passed lint, trim_ctrl's testbench (597 checks), its cosimulation case and the 86 tests, and ended ota_trim and aaf with SIGNOFF PASS and aaf4 with SIGNOFF OPEN, its open rows all on signoff/pending. The sign-offs of the two filters took 45.2 and 99.0 core-minutes in that run, 144.3 together, over the 80 that both should keep to (doc/notes/cpu-budget.md, bench by bench, with what is left to cut); on 2 cores CI would take about 80 minutes by that table, an estimate rather than a run.

Other targets: `make netlist`, `make gds`, `make rtl`, `make lint` and `make logic` (trim_ctrl's testbench and its cosimulation case), all parts of `make check`, and, outside CI, `make sim BENCH=thd CORNER=ss_hot` and `make sim4 BENCH=autotrim CORNER=tt` (one bench of aaf or aaf4 at one corner), `make schematic` (every bench of aaf on the schematic), `make block` (the ota_trim block bench), `make blocks` (the block benches of trim_tone and phase_det at every corner), `make threshold`, `make settle`, `make centre` and `make vcm` (the design runs behind aaf4's thresholds, settling waits and tone centre, and the search with vcm at 0 V and left open), `make search-table` (aaf4's search against the best code at the corners, mismatch samples and crossings), `make nodesets` (the starting guesses of both filters' operating points), `make cpu-table` (the CPU time of the last sign-offs, bench by bench), `make crossings`, `make model-table`, `make drift`, `make offset` and `make plots` (the datasheet's curves, which need gnuplot, and the layout picture).

## Using aaf4

aaf4 takes the same supply, reference, input and load as aaf, and adds the ports below.

| port | direction | description |
|---|---|---|
| vcm | input | the input's common-mode voltage, 0.9 V, for example the ADC's common-mode reference. The search's tone is centred on it. It carries the tone's current during a search only: a square of 80 to 130 uA peak (trim_tone's block bench over the corners), whose average over a tone period is up to about 10 uA of either sign at the supply ends. Its source resistance adds to the tone path's 300 Ohm: the benches drive it through 100 Ohm, and 200 Ohm would slow the tone past its 2 ns |
| clk | input | 16 MHz from the MCU, CMOS levels; the tone is clk/16. It may stop once busy has fallen |
| rst_n | input | low active. It clears trim_ctrl, sets tcode to 16 and found low, and ends a search at once, with the input given back to vin |
| start | input | a pulse of at least one clk period starts a search; ignored while busy |
| auto | input | high: the cells take tcode; low: code4 to code0. While busy is high the cells take the trial code, whatever auto is |
| busy | output | high while the input is switched to the tone, so vout carries no signal |
| tcode4 to tcode0 | output | the searched code, written as a search ends, 16 after reset |
| found | output | high once a search has ended on a crossing of the -3 dB level; low after rst_n, during a search, and after one that ran against code 0 or 31 or out of its four walk steps |

To trim, the MCU drives vcm (its ADC's common-mode reference serves), pulses start and waits for busy to fall. The search took 27.6 to 34.7 us from the start pulse at 16 MHz in the 27 runs of doc/notes/aaf4-search-table.md (corners, mismatch samples and crossings), and never takes more than 45.7 us (trim_ctrl's testbench). Then it reads found. With found high, tcode4 to tcode0 hold the code, which the cells take with auto high, and which the MCU can store and put back on code4 to code0 with auto low. With found low the search ran against the end of the range, for example because vcm was not up: with vcm at 0 V or left open the search ended after 18.7 us on code 31 with found low and the input back on vin (`make vcm`, tt, 2026-12-26). With auto high the cells then take code 31, so the MCU should put its stored code on code4 to code0 with auto low, check vcm and search again. During a search aaf4 draws 316 uA from vdd at tt, against 178 uA with the clock stopped (supply bench).

The cutoff drifts with temperature after a trim (about -0.17%/K, aaf's "Drift after one trim" in doc/datasheet.md). aaf4 retrims with one start pulse: after a temperature change of about 20 °C, or a change of supply, the MCU pulses start again and loses up to 46 us of signal. The signal's common mode need not sit at vdd/2 any more: with vin and vcm moved together to 0.85 and 0.95 V at tt, the search found code 12 each time, whose cutoff at that same common mode is 0.987 and 1.007 MHz, against 0.997 MHz at 0.9 V (`make centre`, doc/notes/aaf4-tone-centre.md).

## Tools

The project needs ngspice 45 (with XSPICE and d_cosim), xschem, Magic, netgen, KLayout, Icarus Verilog, Verilator, Tcl 8.6, GNU make, the sky130A PDK under $PDK_ROOT (with its sky130_fd_sc_hd library), and `signoff`, the sign-off command installed on the machine. signoff judges every row of the specification. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, which CI prints. `make plots` also needs gnuplot (Debian's gnuplot-nox), which CI does not use.

## Layout of the repository

| path | contents |
|---|---|
| xschem/ | leaf schematics and their symbols, each drawn with wires and the reasons for its sizes beside its devices. ota_trim and bias_gen were drawn by hand from the start. trim_tone and phase_det were first typed out with their devices in rows and their nets joined by labels, then redrawn as circuits with wires, their positions and wires set by coordinates in the files rather than in xschem's editor (phase_det's with throwaway placement scripts, which were not kept). trim_tone was drawn anew for the tone on vcm, and phase_det's amplitude threshold was added, both written as text with coordinates and checked by netlisting them |
| layout/ | the Magic script of ota_trim (ota_trim.tcl) and one file for each of its device groups |
| spice/ | the sections and the top levels; biquad.spice, sec_hi.spice and sec_lo.spice are generated by gen_biquad.tcl |
| rtl/ | trim_ctrl and its Icarus testbench |
| model/ | aaf's real-number model and its testbench |
| benches/ | testbenches (Tcl command benches and ngspice decks), their measurement library, the nodesets of aaf in benches/nodesets/, aaf4's benches and nodesets in benches/aaf4/, and the configurations of the runs outside CI (crossings, drift, offset, and aaf4's crossings) |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | tests of the measurements and the model, trim_ctrl's cosimulation case in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | datasheet (aaf), design review, design notes, plots and the generators of the model table and the CPU table |
