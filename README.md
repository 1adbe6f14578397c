# ardgmc

ardgmc is a trimmable second-order gm-C Butterworth low-pass filter with a 1 MHz cutoff, the anti-alias filter in front of the SAR ADC of a SKY130 microcontroller. It runs from one 1.8 V supply (1.62 to 1.98 V, -40 to 85 °C). Its two integrators use Krummenacher's linearized transconductor with a symmetric output, and a 5-bit code on pins trims the cutoff at each corner. The datasheet is in doc/datasheet.md.

```
 ibias --> bias_gen --> pbias, with code4..code0, to both OTAs

                          n1                        vout
 vin --1k--(+)            |                         |
            ota_trim A ---+-------(+)               |
       +---(-)            |        ota_trim B ------+----> ADC, 1 pF
       |                  C1  +---(-)               |
       |                  |   |                     C2
       |                 vss  |                     |
       |                      |                    vss
       +----------------------+---------------------+
```

| block | view | contents |
|---|---|---|
| ota_trim | xschem leaf (xschem/ota_trim.sch), drawn in Magic (layout/ota_trim.tcl) | Krummenacher transconductor, B = 3 symmetric output, own 5-bit tail DAC |
| bias_gen | xschem leaf (xschem/bias_gen.sch) | mirrors the 10 uA reference into the DAC unit line pbias |
| biquad | SPICE (spice/biquad.spice) | two ota_trim, C1 and C2 as arrays of cap_mim_m3_1 units, wire loads |
| aaf | SPICE (spice/aaf.spice) | bias_gen and biquad, the top level |

ota_trim is the one drawn cell. Both OTA places of the filter simulate its layout, extracted with capacitance by Magic, while bias_gen and the capacitor arrays stay schematic.

## Results

The extracted column was printed by the signoff run of `.ci/run` (`make check`) on a clean clone, 2026-12-25, with the extracted ota_trim in both OTA places. The schematic column was printed by `make schematic` on 2026-12-25 from the schematic netlists. "Worst" is over the five corners of the specification, with the corner named. Mismatch rows are ten fixed-seed samples at tt.

| row | limit | schematic, tt | schematic, worst | extracted, tt | extracted, worst | status |
|---|---|---|---|---|---|---|
| cutoff at the best code | 0.95 to 1.05 MHz | 0.989 | 0.986 (ss_cold) | 1.003 | 1.017 (ff_cold) | met |
| cutoff at the best code, mismatch | 0.95 to 1.05 MHz | 0.990 to 1.016 | | 0.989 to 1.016 | | met |
| cutoff at code 0 | 0.9 MHz or less | 0.550 | 0.740 (ff_cold) | 0.557 | 0.745 (ff_cold) | met |
| cutoff at code 31 | 1.1 MHz or more | 1.566 | 1.206 (ss_hot) | 1.590 | 1.227 (ss_hot) | met |
| cutoff at code 16 | reported | 1.087 | 0.836 to 1.443 | 1.102 | 0.849 to 1.456 | reported |
| passband gain at 10 kHz | -0.5 to 0.5 dB | -0.178 | -0.191 (ff_cold) | -0.178 | -0.192 (ff_cold) | met |
| THD, 200 mVpp at 100 kHz | -35 dBc or less (stretch -40) | -57.2 | -55.4 (ff_cold) | -57.0 | -55.1 (ff_cold) | met |
| THD, mismatch | -35 dBc or less | -59.8 to -54.3 | | -60.2 to -53.9 | | met |
| input noise, 1 kHz to 1 MHz (.noise estimate) | 200 uVrms or less | 145 | 174 (ff_hot) | 145 | 176 (ff_hot) | met |
| supply current at code 16 with the reference | 200 uA or less | 35.3 | tt only | 35.3 | tt only | met |
| step overshoot | below 6 % (stretch) | 2.5 | 3.1 (ff_hot) | 2.7 | 3.4 (ff_hot) | met |
| 100 kHz tone gain at code 16 | -0.5 to 0.5 dB | -0.173 | tt only | -0.172 | tt only | met |
| 4 MHz rejection at code 16 | 20 dB or more | 21.7 | tt only | 21.8 | tt only | met |
| 100 kHz tone gain after trim | -0.5 to 0.5 dB | -0.178 | -0.193 (ss_cold) | -0.177 | -0.192 (ss_cold) | met |
| 4 MHz rejection after trim | 20 dB or more | 23.4 | 22.7 (ss_hot) | 23.5 | 23.1 (ss_cold) | met |
| follower phase margin in the filter, codes 0 and 31 | 60 deg or more | 85.5 | 84.8 (ff_hot) | 84.5 | 83.8 (ff_hot) | met |
| pole Q, codes 0 and 31 | 0.81 or less | 0.706 | 0.731 (ff_hot) | 0.722 | 0.749 (ff_hot) | met |
| ota_trim alone: follower phase margin, codes 0 and 31 | 60 deg or more | 85.7 | 85.0 (ff_hot) | 84.4 | 83.7 (ff_hot) | met |
| ota_trim alone: DRC errors (KLayout and Magic), LVS | none, match | | | 0, match | | met |
| model cutoff against the transistors | within 3 % | | | | | not built |
| 20 mVpp trim tone against small signal (own row) | within 0.1 dB | 0.020 | 0.026 (ff_cold) | 0.021 | 0.029 (ff_cold) | met |
| ADC kick, error after 1 us (own row) | 0.88 mV or less | 0.21 | 0.28 (ff_hot) | 0.23 | 0.32 (ff_hot) | met |
| ADC kick, error after 250 ns (own row) | 0.88 mV or less | 8.2 | 9.1 (ff_cold) | 8.4 | 9.3 (ff_cold) | **not met** |

No row loses a third of its margin to extraction. The largest losses are in the pole Q, whose margin falls from 0.104 to 0.090 at code 0 and from 0.079 to 0.062 at code 31 (both at ff_hot), because the extracted wiring adds a little excess phase; every other row loses less than a tenth. signoff's table marks the filter's rows "on the schematic", because bias_gen has no layout and runs from its schematic in the same decks; the cells file of each run shows ota_trim "extracted by Magic".

`signoff run signoff/ota_trim.toml` ends with SIGNOFF PASS. signoff/pending lists what is not met or not built in the filter: the model rows, the ADC kick row at 250 ns, the real-number model and the circuit fault that comes with it. `signoff run signoff/aaf.toml` therefore ends with SIGNOFF OPEN.

## Getting started

On a fresh machine, from the repository's root:

```
make demo     # trims the filter at tt and prints its cutoff, passband gain and 4 MHz rejection
make check    # netlists, layout and measurement tests, then the whole sign-off of both configurations
```

`make check` builds the netlists and the layout, runs the measurement tests, then `signoff run signoff/ota_trim.toml` and `signoff run signoff/aaf.toml`. CI runs `.ci/run`, which installs what it needs from Debian (Tcl, make), checks the tools below, runs `make check`, prints signoff/pending and fails on SIGNOFF FAIL or ERROR. It took 2 min 12 s on 8 cores in its run of 2026-12-25, on a clean clone with an empty HOME.

Other targets: `make netlist` (schematic netlists from xschem, and the LVS netlist of ota_trim), `make gds` (build/gds/ota_trim.gds from its Magic script), `make sim BENCH=thd CORNER=ss_hot` (one bench at one corner), `make schematic` (every bench on the schematic, the schematic column above), `make block` (the ota_trim block bench), `make crossings` (the shortest benches at the crossings of the specification's ranges) and `make plots` (doc/plots/response.png, which needs gnuplot, and doc/plots/layout.png).

## Tools

The project needs ngspice 45, xschem, Magic, netgen, KLayout, Tcl 8.6, GNU make, the sky130A PDK under $PDK_ROOT, and `signoff`, the sign-off command installed on the machine. signoff judges every row of the specification. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.

## Layout of the repository

| path | contents |
|---|---|
| xschem/ | leaf schematics, drawn by hand, and their symbols |
| layout/ | the Magic script of ota_trim (ota_trim.tcl) and one file for each of its device groups |
| spice/ | biquad and top level; biquad.spice is generated by gen_biquad.tcl |
| benches/ | testbenches (Tcl command benches and ngspice decks) and their measurement library |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement library, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | datasheet, design review, design notes and plots |
