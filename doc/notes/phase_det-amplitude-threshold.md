# The amplitude threshold of phase_det

phase_det decides dec = 1 when vout(latch) - vout(az) + r (u(latch) - u(az)) > 0, where r is the capacitance that couples the tone node u onto the summing node x, counted against the 31 units of CS on vout. In a phase window r is CT / CS = 12 / 31. The last decisions of the search compare the amplitude of vout's 1 MHz fundamental with the -3 dB level. Their windows sample on the peaks (az falls 4 clk after the tone falls, latch rises 4 clk after it rises, and the same one clk earlier and later), and there r = 27.5 / 31: a second capacitor CA of 15.5 units joins CT while the new input amp is high. How the two ratios were set, in three steps, is in doc/notes/aaf4-threshold.md and doc/notes/aaf4-threshold-tone-level.md: the first cut of this change drew 10 and 27 units from AC alone, a transient at the tone's level at tt asked for 12 and 28, and the search's own readings over the corners, about 1% below that transient, put the amplitude ratio at 27.5.

## Ports

| port | direction | function |
|---|---|---|
| vout | in | filter output, held on CS |
| u | in | tone node |
| az | in | high: auto-zero, falling edge: first sample |
| latch | in | rising edge: second sample, high: decision latch transparent |
| en | in | low: standby, leakage only |
| amp | in | high: amplitude threshold (27.5 / 31), low: phase threshold (12 / 31) |
| dec | out | decision |
| vdd, vss | supply | |

amp comes from the trim logic through a kit buffer. It may change only while az is high, about 1 us or more before the next window opens. The block bench changes it 1.16 and 1.35 us before a window.

## How the threshold is made

CA's top plates sit on x beside CT's. Its bottom plates (node ua) go to u through a mid-rail LVT transmission gate (MUN, MUP) while sel = amp and en is high, and to vss through MUG otherwise. In a phase window and in standby CA therefore carries no tone, but it still loads x, alike in every window. We do not park ua on vcm, because that pin ripples with the tone current.

The gate and MUG are driven break-before-make by two NOR gates, each of which waits for the other side to be off (tgon waits for gndon to fall, gndon for tgonb to rise). In runs at ss_cold, tt and ff_hot with the device currents saved, one of the two carried 0.5 nA or less at every instant of either edge, while the one that was on peaked at 98 to 430 uA.

The gate only has to charge CA within the 190 ns between a tone edge and the earliest amplitude sample. Its resistance is largest at ss_cold with u low in its range, 16 kOhm at 0.81 V (DC runs from 0.75 to 1.05 V). With CA at the high MIM corner (265 fF) the time constant is 4.3 ns.

| device | size | reason |
|---|---|---|
| CA[14:0], CAH1, CAH2 | 15 units and a half unit of 2.4 um MIM | 12 + 15.5 = 27.5 units for r = 0.887; the same unit as CS and CT, so the ratio holds over the MIM corners |
| MAH | nfet_01v8 0.42 / 0.15 um, gate and source on vss | holds mh, the middle of the half unit, by its junction |
| MUN | nfet_01v8_lvt 1 / 0.15 um | with MUP, 16 kOhm or less at mid-rail at ss_cold |
| MUP | pfet_01v8_lvt 2 / 0.35 um | 0.35 um is the shortest LVT PMOS in the kit |
| MUG | nfet_01v8 0.42 / 0.15 um | full gate drive to vss; it only discharges CA |
| select and drive gates | 0.84 / 0.15 HVT PMOS, 0.42 / 0.15 NMOS, stacks doubled | kit sizes, leakage only with en low |
| MSDLP, MSDLN, CSD | 0.42 / 2 um, 7 x 7 um MIM | the delay that sets the length of chg (below) |

## Changing amp

When amp changes, ua moves by the whole level of u, about 0.9 V, and CA pushes about 0.2 pC onto x. If stage 1 is waiting as a charge amplifier at that moment, as it is once its auto-zero pulse has ended, that charge drives o1 far out of its linear range, and the next window starts from there. This was the failure of the first cut. With amp rising 1.35 us before an amplitude window at tt, o1 sat at 0.15 V when az fell, against 0.83 V normally, and the decision error was -0.18 mV.

The fix zeroes stage 1 again after every change of amp. sel and a copy delayed by a slow inverter (seld) feed an AOI22 whose output chg is high while the two differ. trig, which is azi held low by chg, starts the auto-zero pulse (mr/yr) in place of azi. The auto-zero switch itself is still gated by azib alone, so a1 stays high through chg and for the pulse of 10 to 30 ns after it. The switch and its channel charge move inside that auto-zero, so nothing of them reaches a sample. Probe runs at three corners, with amp changing 400 ns after az rose:

| corner | amp | chg | a1 high | ua off its final level as a1 falls | o1 during the change |
|---|---|---|---|---|---|
| tt | rising | 5.0 ns | 25 ns | 0.96 mV | 0.43 to 0.93 V |
| ss_cold | rising | 7.6 ns | 36 ns | 1.20 mV | 0.24 to 0.82 V |
| ff_hot | rising | 3.8 ns | 20 ns | 0.48 mV | 0.55 to 1.06 V |
| tt | falling | 16 ns | 37 ns | 0.95 mV | 0.78 to 1.21 V |
| ss_cold | falling | 32 ns | 62 ns | 0.75 mV | 0.65 to 1.12 V |
| ff_hot | falling | 10 ns | 27 ns | 0.75 mV | 0.90 to 1.35 V |

The millivolt that ua still has to go when a1 falls only moves o1 by about a millivolt, long before the window. With amp falling, vout, driven here from 1 kOhm and 25 pF, moved by 1.8 to 2.6 mV while x was pulled and restored (not measured with amp rising). In aaf4 vout is driven by the filter, and that kick has not been run there.

## Half units

The counts are set in half-unit steps, and the amplitude threshold uses one. A half unit is two units in series from x to ua, CAH1 with its top plate on x as in CA and CAH2 with its top plate on the middle node mh. mh needs a DC path, or the operating point has a floating node. The drain of an off switch gives it one: MAH, a minimum nfet_01v8 from mh to vss with its gate on vss, whose junction leakage holds the node near vss while carrying no signal. mh's own capacitance to vss (a bottom plate and the drain) makes the half unit a little less than half, and the block bench reads r_eff_amp 0.8877 at tt against 27.5 / 31 = 0.8871.

## Results

`signoff sim -j 2 signoff/aaf4.toml phase_det trim_tone --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` and `signoff sim -j 2 signoff/aaf4.toml phase_det --corner tt --samples 5`, on 2026-12-26 with CT of 12 units, CA of 15.5 and phase_det's schematic and the kit's buffers. The errors are taken against the ideal decision with 12 / 31 (phase) or 27.5 / 31 (amplitude), as in the bench, and error_mv is the larger of the two.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | tt, 5 samples |
|---|---|---|---|---|---|---|
| error_amp_mv | -0.024 | -0.044 | -0.037 | -0.051 | -0.082 | -0.028 to -0.005 |
| error_phase_mv | -0.009 | -0.036 | -0.024 | -0.040 | -0.067 | -0.020 to -0.005 |
| r_eff_amp | 0.8877 | 0.8882 | 0.8880 | 0.8884 | 0.8891 | 0.8872 to 0.8878 |
| r_eff_phase | 0.3873 | 0.3880 | 0.3877 | 0.3881 | 0.3888 | 0.3872 to 0.3876 |
| late_shift_mv | -0.021 | -0.011 | -0.020 | -0.022 | -0.022 | |
| amp_switch_mv | -0.002 | -0.002 | 0.002 | 0.002 | -0.002 | |
| cu_amp_ff (amp high) | 354 | 422 | 422 | 295 | 290 | |
| cu_window_ff (amp low) | 156 | 187 | 186 | 128 | 128 | |
| cvout_window_ff / cvout_off_ff | 390 / 402 | 470 / 482 | 468 / 479 | 322 / 332 | 318 / 332 | |
| isearch_ua | 90.7 | 29.0 | 50.7 | 160.2 | 167.1 | |
| ioff_na | 0.28 | 0.14 | 0.32 | 0.32 | 2.04 | |

late_shift_mv is the trip of a phase window one tone period later (az falling 1.56 us after the supply ramp instead of 0.56 us) less the first one, with amp low. amp_switch_mv is the same late window with amp falling 1.16 us before it, less the late window with amp low. Its bisection resolves 4 uV, and it reads zero within 6 uV. The loads on vout are those of the note on standby and load, unchanged. The load on u grows from CT's 107 to 157 fF to 285 to 416 fF while amp is high.

The amplitude threshold itself adds little to the error. A phase window at the time of the amplitude window reads error_phase_mv + late_shift_mv, -0.033 to -0.088 mV over the corners, against -0.036 to -0.093 mV for the amplitude window. The rest is phase_det's own offset.

That offset still settles a few microseconds after the supply ramp. At ff_hot, by hand runs of the bench's deck, a phase window 3.56 us after the ramp reads -0.098 mV, an amplitude window 3.75 us after it reads -0.104 mV, and the schematic from before this change reads -0.100 mV in the same phase window. Zeroing stage 1 again 1.46 us before that window gives -0.100 mV as well, so the drift follows the time since the supply rose (or en, which rises with it here), not the time since the last auto-zero. The bench's windows open early, and the settled amplitude error at ff_hot is about -0.10 mV, at the edge of the 0.1 mV budget of an amplitude window. Two runs of the same netlist at tt, with the benches differing only in sources held at zero gain there, read -0.009 and -0.013 mV for error_phase_mv, so figures closer than about 5 uV are not distinguished.
