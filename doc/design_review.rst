Design review
=============

The plan of the filter was reviewed before design work by working concrete cases through it at the worst corners, with real loads, and by recomputing its budgets. Nothing was simulated in the review itself. The first table keeps its findings, most serious first, with what the design did about each. The second keeps the cases of a later reading of the plan that held. The next three keep the findings of the review of the first landing, of the plan for the drawn core and the model, and of the change that made OTA B a bank of twelve cells, numbered on from the first table. The next two keep the findings of the review of the second landing and of the review of the plan for the fourth-order filter aaf4, numbered on again, and the last two those of the review of aaf4's first cut and of the review of its changed search.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 20

   * - #
     - severity
     - failing case
     - fix, or reason for none
     - test or run that covers it
   * - 1
     - high
     - Trim range. With fc(31)/fc(0) = 2.2 and code 16 on 1 MHz at tt, code 31 gives only 1.01 MHz at ss_hot and code 0 gives 0.90 MHz at ff_cold, because the cutoff at a fixed code spreads by a factor of nearly 2 over the corners.
     - The pair runs in weak inversion, so G follows the tail current (measured exponent 0.92). The DAC base is Nb = 14 units, which gives fc(31)/fc(0) of 2.8 to 2.9, and code 16 lands at 1.12 MHz at tt. On the extracted core with OTA B's bank, code 31 reaches 1.26 MHz at ss_hot and code 0 stays at 0.75 MHz at ff_cold.
     - trim bench, rows cutoff_code0 and cutoff_code31 at every corner; ota_block bench for the exponent
   * - 2
     - high
     - Excess phase. Mirror poles near 20 MHz give about 4 degrees per OTA, which raises the pole Q above 0.81 at ff_cold, code 31.
     - C1 and C2 are set from simulation for a Q near 0.70 at tt with the 1 pF load counted. The measured excess phase is 3.2 to 4.0 degrees at tt on the extracted core, above the 2 degree design budget, and the pole Q stays at 0.754 or less at every corner.
     - stability bench, rows q_code0 and q_code31 at every corner; ota_block bench prints the excess phase per code
   * - 3
     - high
     - Model rows. A model with only G, output conductance and capacitance reads the cutoff about 2.5% low per degree of excess phase, so the model rows fail.
     - Each OTA of the model has one lag pole set from the phase of its G at the model's own w0, and the states are integrated with the trapezoidal rule. A first model with the OTA input capacitances counted to ground read 4.2 to 4.6% low at tt. OTA B's pair couples its gates on n1 and vout, so the model now carries that coupling as a capacitance between the nodes, and it reads within 1.7% at every corner.
     - model bench, rows model_code0, model_code16 and model_code31 at every corner
   * - 4
     - medium
     - Noise. At G = 27 uS the white noise alone is above 100 uVrms and PMOS flicker adds more, so a 120 uVrms budget cannot hold.
     - C2 is about 4.5 pF in total and C1 about 10 pF, for G near 41 uS at the trimmed code. Long NMOS mirror devices keep flicker down.
     - noise bench at every corner
   * - 5
     - medium
     - Current and degeneration disagree. A small degeneration ratio at low G gives a full scale near 100 mV at -40 C, and a 200 mVpp tone at 4 MHz slews OTA A.
     - The tone bench uses two tones of 100 mVpp each. The degeneration ratio was later set to K = 3 for a flat G (second table, case 1), and the full scale follows from the measured level shift rather than from a hand estimate.
     - tone bench at every corner, supply bench at tt
   * - 6
     - medium
     - Pole Q read as the gain at -90 degrees over the DC gain reads above the Q of the dominant pair when there is excess phase.
     - Kept, because it never reads low and so errs on the safe side.
     - tests pole_q_butterworth and pole_q_extra_pole
   * - 7
     - low
     - The drift wording named mobility, but a weak-inversion G at constant current drifts with kT/q, about -0.33%/K.
     - Wording corrected in the datasheet. The drift report gives the cutoff over temperature after one trim at 27 °C from the model, with the transistors beside it at both ends at tt.
     - make drift, drift table in the datasheet

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 20

   * - #
     - case
     - what the design does
     - test or run that covers it
   * - 1
     - With K near 20 the weak-inversion core is expansive, so the 1 MHz gain, and with it the code that the MCU finds, depends on the trim tone's level.
     - K = 3 (triode devices W = 5 um against a pair of W = 15 um), the flattest ratio in weak inversion. The trim tone is 20 mVpp, and the transient gain at that level is held within 0.1 dB of the small-signal gain that the trim search uses, less than half a trim step.
     - tone bench, own row trim_tone_level at every corner
   * - 2
     - The ADC's 1 pF is switched. Reconnected from an old sample, it kicks vout by tens of millivolts, and the filter's loop needs longer than a short acquisition window to restore it.
     - OTA B is a bank of 12 ota_trim and C2 is 12 times larger, which keeps w0 and Q and divides the kick by about 12 (doc/notes/adc-kick.md). The error after 250 ns is within half an LSB at every corner.
     - kick bench, own rows adc_kick and adc_kick_1us at every corner
   * - 3
     - The model agreement rows have only a maximum, so a signed error would pass any model that reads low.
     - The error is 100 x abs(f_model - f_transistors) / f_transistors, and its test uses one model that reads low and one that reads high.
     - test model_error_pct; model rows at every corner

Findings of the review of the first landing
-------------------------------------------

The landed filter was read as netlists, benches and waveforms and rerun at crossings outside CI. Every transistor row held. These are the faults a user would meet.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 20

   * - #
     - severity
     - failing case
     - fix, or reason for none
     - test or run that covers it
   * - 8
     - medium
     - DC offset. vout - vin is about -5 mV at tt, systematic, from the 34 dB OTA gain and the level difference between vout and the mirror nodes, and nothing prints it.
     - The offset bench reads vout - vin after trim at every corner and over ten mismatch samples, with no limit. On the extracted core it is -4.5 to -6.5 mV over the corners and -13.0 to +5.9 mV over the samples (sigma 5.7 mV), and the datasheet says where both come from.
     - make offset (benches/offset.toml), run of 2026-12-25 in the datasheet
   * - 9
     - medium
     - Drift after one trim. Trimmed at 27 °C, the cutoff holds 5% only from about -3 to 58 °C, and no document says so.
     - The drift bench trims at 27 °C at tt, ss and ff, then takes the model's cutoff from -40 to 85 °C with the code held, and the transistors' at both ends at tt. One trim holds 5% from -2 to 47 °C with a constant reference and from 4 to 73 °C with a PTAT reference, at all three corners, so the datasheet asks for a new trim after about 20 °C.
     - make drift (benches/drift.toml), run of 2026-12-25 in the datasheet
   * - 10
     - medium
     - ADC kick. The 250 ns row is unmet and no acquisition time is promised as a met row.
     - OTA B is now a bank of 12 ota_trim and C2 is 12 times larger, which keeps w0 and Q and divides the kick by about 12 (doc/notes/adc-kick.md; the change was read against the specification and the plan, findings 17 to 19). The datasheet states an acquisition time of 250 ns with the ADC's capacitor at most 0.2 V from vout.
     - kick bench, own rows adc_kick (250 ns) and adc_kick_1us at every corner
   * - 11
     - medium
     - The leaf schematics were label grids from a writer script, with no wires, so the Krummenacher core could not be read at a review.
     - ota_trim and bias_gen are drawn by hand with wires, each device group with the reason for its size, and each DAC leg and set of mirror units as one vector instance. The writer is removed. netgen found the old and new netlists equal ("Circuits match uniquely"). aaf4's leaves trim_tone and phase_det, first typed out during their design with their devices in rows and most nets joined by labels, were redrawn with wires the same way, and their xschem netlists equal the earlier ones line for line.
     - make netlist; LVS of the drawn ota_trim against this schematic in signoff/ota_trim.toml

Findings of the review of the plan for the drawn core and the model
-------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 20

   * - #
     - severity
     - failing case
     - fix, or reason for none
     - test or run that covers it
   * - 12
     - high
     - A follower bench for the drawn cell that reused the stability deck would hold bias_gen, a cell with no layout, so follower_pm would fail in the analog configuration.
     - benches/follower.sp holds one ota_trim alone. pbias comes from 1 uA into thirteen kit PMOS diodes of the DAC unit's size, as bias_gen makes it.
     - signoff/ota_trim.toml, row follower_pm at every corner
   * - 13
     - high
     - A model that reads C1 and C2 from their W and L with a typed-in MIM density is off by about 11% at the cap corners.
     - The model bench measures C1 and C2, with their wiring estimates and the 1 pF load, by an AC run at each corner, and every other parameter from block runs of the same corner.
     - model bench in the signoff run of make check, rows model_code0, model_code16 and model_code31 at every corner (1.63% at worst, tt code 0)
   * - 14
     - high
     - A layout fault in the models configuration is refused, and a patched layout script without a build step leaves the clean GDS in place.
     - fault_layout lives in signoff/ota_trim.toml with build = "make gds" and fails = "lvs". fault_circuit sits in bias_gen, which stays schematic, and is remade with make netlist.
     - faults check of both configurations
   * - 15
     - high
     - A row met on the schematic and missed after extraction could land only by going on the pending list.
     - Every filter row runs on the extracted core. None was missed after extraction, and none was moved to the pending list. With OTA B's bank the largest loss of margin is in q_code31, from 0.070 to 0.056 below its limit at ff_hot (make schematic and make check, 2026-12-25). A first layout with split tails moved G by 8% at ss_cold and was redrawn (doc/notes/tail-width-bin.md).
     - signoff run signoff/aaf.toml; make schematic for the schematic column
   * - 16
     - medium
     - One ota_trim netlist cannot serve both LVS, which refuses ideal elements, and the schematic runs, which need the wire loads.
     - make writes build/netlist/ota_trim.spice with the wire loads and build/lvs/ota_trim.spice without them (lvs_ignore). The analog configuration takes the second, the filter's the first.
     - lvs of signoff/ota_trim.toml; --schematic runs of signoff/aaf.toml

Findings of the review of OTA B's bank
--------------------------------------

The change that made OTA B a bank of 12 ota_trim with C2 twelve times larger was read against the specification and the plan by hand calculation, with no simulation. It confirmed the kick, supply and noise arithmetic and found these faults.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 20

   * - #
     - severity
     - failing case
     - fix, or reason for none
     - test or run that covers it
   * - 17
     - medium
     - The bank's 12 inputs and the wiring across it add about 0.7 pF to n1, and each slice of C2 no longer carries part of the fixed 1 pF, so w0 and Q are not quite kept. In a first trial the cutoff at code 31 fell from 1.227 to 1.187 MHz at ss_hot.
     - C1 went from 20 to 19 units, which gives back what the inputs take. Code 31 reaches 1.256 MHz at ss_hot, and the pole Q is 0.754 or less.
     - trim bench, row cutoff_code31 at every corner; stability bench, rows q_code0 and q_code31
   * - 18
     - medium
     - CPU time. Every filter bench simulates 13 extracted cells instead of 2, and no run time of the whole sign-off was given.
     - The transient benches use KLU, the tone bench runs code 16 at tt alone (the only corner whose rows read it) with a 5 ns step, and the AC decks keep only the vectors that they read. A trial that closed the kick bench's switch at 6 us instead of 15 us was dropped, because vout had not yet started up (doc/notes/startup-pbias.md). The model bench characterises the bank as built. The clean-clone CI time is in the README.
     - .ci/run on a clean clone
   * - 19
     - low
     - Area. Thirteen cells and 115 MIM units need about 0.13 mm2 against the plan's 0.03 mm2. The specification has no area row.
     - Stated in the datasheet.
     - make gds for the cell's size (102 by 74 um) and the unit counts in spice/gen_biquad.tcl; the specification has no area row


Findings of the review of the second landing
--------------------------------------------

The drawn core and the model were read as layout, netlists, benches and logs, CI was rerun on a clean clone, and the filter was run again at crossings of the specification's ranges. No row was missed. These are the faults that an integrator or the next product would meet.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 20

   * - #
     - severity
     - failing case
     - fix, or reason for none
     - test or run that covers it
   * - 20
     - high
     - CPU time. aaf's sign-off took about 192 core-minutes, 30 minutes of wall time on 8 cores but about 95 on 2, and a fourth-order configuration would add as much again, past CI's limit of 120 minutes.
     - Each filter's configuration has a budget of 100 core-minutes, kept bench by bench in doc/notes/cpu-budget.md. The trim procedure runs as one ngspice session (about 0.5 s a code after the first), the trim bench reads it from its own 32-code sweep, and every transient starts its work after 5 us and stops when its figure is in hand (thd two periods from 6 us at a 50 ns step, tone one period from 6 us at 10 ns, step and kick at 6 us). Every locked row keeps its corners and samples.
     - the table in doc/notes/cpu-budget.md, from the clean-clone CI run named there
   * - 21
     - medium
     - Start-up. pbias drives about 20 pF of DAC gates from the 1 uA of bias_gen, so vout settles 9 to 12 us after the supply ramp and slowly after every code change, which a search that changes the code every few microseconds cannot afford.
     - bias_gen mirrors the full 10 uA into a PMOS diode of 130 DAC units, so each unit still carries 77 nA and pbias settles ten times faster. vout is within 1 mV 3.4 us after the start of the ramp at tt and 3.8 us at ss_cold (doc/notes/startup-pbias.md). The supply current at code 16 rises by 9 uA to 178 uA.
     - step bench of aaf (startup_us at every corner), autotrim bench of aaf4 (pbias_settle_us at every corner), aaf4's supply bench (startup_us at tt), supply rows idd_code16 at tt
   * - 22
     - medium
     - Drift after one trim. The cutoff holds 5% only over about 50 °C after one trim at 27 °C, so the MCU must trim again after about 20 °C of change, and with aaf that means running the trim procedure itself.
     - aaf4 searches its own code: the MCU pulses start, waits for busy to fall (about 24 us at 16 MHz) and keeps auto high. The README says so. A reference that mixes constant and PTAT current is left for later.
     - autotrim bench of aaf4 (search_us); make drift for aaf's band

Findings of the review of the plan for aaf4
-------------------------------------------

The plan for the fourth-order filter and the draft of its locked rows were read against the specification and the measured second-order filter, by hand calculation and with arithmetic on the ideal transfer functions. The plan was fixed before design work.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 20

   * - #
     - severity
     - failing case
     - fix, or reason for none
     - test or run that covers it
   * - 23
     - high
     - The search aimed at 180 degrees of lag, while the transistor filter was expected to lag about 194 degrees at its own -3 dB frequency, so it would land near 1.06 MHz. At ff_hot the spread of the excess phase, a slow tone path, rounding and the decision error would add to 6%.
     - The threshold is the transistor filter's own sampled difference at a 1 MHz cutoff at tt, made as a ratio of two capacitors in phase_det (10 units on the tone node against 31 on vout), and the tone settles into OTA A within 2 ns. The measured phase at the cutoff is -180.4 degrees at tt, but it spreads from -175.5 to -185.6 degrees over the corners (doc/notes/aaf4-threshold.md), twice the spread budgeted. That spread is named as the limit of the search at the corners.
     - make threshold; trim_tone's block bench (settle_ns); rows function_search_tt and function_search
   * - 24
     - high
     - CPU time. aaf4 repeats aaf's benches on 13 extracted cells and adds a search transient, which with aaf's sign-off would need at least 300 core-minutes.
     - The budget of finding 20 holds for aaf4 too. The search's clock reaches trim_ctrl as a digital signal, which takes less than half the time of a clock made of voltages (doc/notes/aaf4-logic-in-ngspice.md), the search waits are 2.4 us a bit, the clock stops after the search, and the search transient runs at a 20 ns maximum step. The first full sign-off of aaf4 still took 126 core-minutes, because every operating point fell back to gmin stepping and the stability deck lost KLU on each reset; nodesets of the standby state, KLU kept in force and single cells with m for the follower banks brought it under budget (doc/notes/aaf4-operating-points.md). aaf4's transient mismatch rows take five samples.
     - the table in doc/notes/cpu-budget.md
   * - 25
     - high
     - With the cells taking the pins while auto is low, and auto raised only after the search, every trial would be made at the pin code and the search would return 0 or 31.
     - While busy is high the cells take the trial code whatever auto is, and tcode changes only when a search ends.
     - trim_ctrl's testbench (make logic), with auto low and high during searches; autotrim bench
   * - 26
     - medium
     - A fixed offset of the threshold is not half a code step at every code, so rounding by threshold alone spans -3.4 to +1.7% at ff_cold.
     - The first cut rounded with one phase window that spanned the change from code k to k + 1. That window gave way to three amplitude windows that span the two codes between which the gain crosses the -3 dB level (finding 29), so the rounding no longer depends on the phase at the cutoff.
     - trim_ctrl's testbench (rounding both ways); make search-table against the trim bench's best code
   * - 27
     - medium
     - The MSB's code change kicks pbias in all 13 DACs, which with 1 uA in bias_gen would leave about 2.5% of G error after 3 us.
     - The settle bench steps the code as the search does at ss_cold and reads G within 0.5% 376 to 429 ns after the steps of bits 4 and 3, with bias_gen's 10 uA diode. Every bit waits 2.4 us (doc/notes/aaf4-settling-waits.md).
     - make settle

Findings of the review of the first cut of aaf4
-----------------------------------------------

The first cut of aaf4 was read as netlists, RTL, benches, notes and the search's waveforms, CI was rerun on a clean clone, and the search was run at crossings of process, supply and temperature and at mismatch samples of another seed outside CI. It missed the 5% limit twice there, both at ff_cold with mismatch. The findings below explain why, and the search was changed as the last table describes.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 20

   * - #
     - severity
     - failing case
     - fix, or reason for none
     - test or run that covers it
   * - 28
     - high
     - Tone centre. The resistor string put the tone at vdd/2 (0.81 V at 1.62 V, 0.99 V at 1.98 V) while the signal sits at 0.9 V, and the cutoff at a fixed code moves by about 0.2% per 10 mV of input common mode, so the search landed about 2% low at 1.98 V and 2% high at 1.62 V.
     - vcm is a new input of aaf4 and trim_tone, the input's common mode (for example the ADC's common-mode reference). In trim mode trim_tone pushes a square current from a rail-switched node through a 9 kOhm poly resistor into u, which returns to vcm through 75 Ohm of poly and a mid-rail switch, so u = vcm +/- 20 mV at 1.8 V with every switch of the tone at a rail. The centre sits within 3 mV of the vcm pin at every corner and at vcm of 0.85 and 0.95 V (doc/notes/trim_tone-vcm.md). Every bench drives vcm from 0.9 V through 100 Ohm.
     - trim_tone's block bench (make blocks: settle_ns, tone_centre_mv, ivcm_ua); make centre
   * - 29
     - high
     - Threshold spread. The phase at the -3 dB frequency follows the sections' pole Q and moves from -175.5 to -185.6 degrees over the corners and -178.1 to -187.2 degrees over the mismatch samples of tt, about 2.4% of cutoff either way against a threshold set at tt.
     - The binary search stays on phase and only brings the code within a step or two. A walk of amplitude decisions then finds the two codes between which the gain crosses the -3 dB level, and a rounding decision on amplitude keeps the nearer one. phase_det has a second threshold capacitor for the amplitude windows, selected by trim_ctrl. The threshold bench prints both ratios and where the drawn ratios land at every corner and mismatch sample (doc/notes/aaf4-threshold.md).
     - make threshold; make search-table (doc/notes/aaf4-search-table.md); rows function_search and function_search_mismatch
   * - 30
     - high
     - Reset. tcode had no reset, so the reset test would find it unknown after rst_n.
     - rst_n sets tcode to 16 and clears found with every other register. A search ended by rst_n leaves 16 on tcode and found low.
     - trim_ctrl's testbench (make logic), which checks every output on its own after rst_n with the clock stopped and running
   * - 31
     - medium
     - CPU time. A CI run of the first cut on another machine took 42 min and 266 core-minutes, twice the table's 120, so a budget met by one fast run does not keep CI near 30 minutes.
     - Not met. aaf went from 57.1 to 45.2 core-minutes with nodesets of pbias and n1 (its operating points no longer fall back to gmin stepping), transients that start from the operating point where nothing needs the supply ramp, and stability decks per OTA place. aaf4 grew from 63.0 to 99.0, mostly in the autotrim bench (54.0), whose search is longer with the amplitude walk, and in a noise deck whose operating points now fall back to gmin stepping at three corners. Both together took 144.3 core-minutes in the CI run of 2026-12-26 (22 min 45 s on 8 cores), against the 80 asked. doc/notes/cpu-budget.md gives the table and what is left to cut.
     - the table in doc/notes/cpu-budget.md
   * - 32
     - medium
     - aaf4's stability deck put m on ota_trim, which ngspice can drop silently.
     - The stability benches of both filters are command benches that run each OTA place as its own follower deck, every cell of a bank and of a load an instance of its own. At tt they print the same pole Q and phase margins as before to the last digit for aaf, and within 0.003 degrees for aaf4.
     - rows pm_follower_* and q_* of both configurations

Findings of the review of the changed search
--------------------------------------------

The plan for the tone on vcm and the last decisions on amplitude was read against the specification, the locked rows and the measured first cut, by hand and with a short script on the ideal fourth-order response to the square tone, before the change was built.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 20

   * - #
     - severity
     - failing case
     - fix, or reason for none
     - test or run that covers it
   * - 33
     - high
     - Amplitude samples one clk past vout's peaks read 2A sin(292.5 degrees - phi), whose slope against the code is a quarter of the peaks' slope, so at ss_cold no code reaches the threshold and the walk climbs to code 31.
     - The amplitude windows sample 3, 4 and 5 clk after the tone's edges, the peaks of vout's fundamental near the target lying at 4. The threshold bench shows the amplitude reading crossing its drawn ratio between two codes at every corner and mismatch sample.
     - make threshold (amplitude_code, amplitude_cost_pct)
   * - 34
     - medium
     - No end to the walk. With vcm not yet up, every amplitude window reads high and the walk would step down past code 0 or wait for ever, with busy high. A search cut short by rst_n leaves nothing to tell the MCU.
     - The walk takes at most four steps and saturates at codes 0 and 31, and the search then ends in any case. found rises only when the walk has seen the gain cross, and rst_n clears it.
     - trim_ctrl's testbench (walks into codes 0 and 31, a walk with no crossing, rst_n in every kind of window); make vcm (vcm at 0 V and left open)
   * - 35
     - medium
     - Amplitude decision budget. One unit of a threshold capacitor against 31 is up to 0.9% of cutoff at the amplitude slope, and kT/C on the summing node about 1% at 3 sigma, so the rounding could keep a code 3% off.
     - The threshold is set in half-unit steps (two units in series give the half), and the budget at the amplitude slope is kept in doc/notes/aaf4-decision-budget.md.
     - make threshold; phase_det's block bench (error_mv)
   * - 36
     - high
     - Section w0 split. A mismatch sample at ff_cold put sec_hi's w0 15% above sec_lo's, so the response drooped by 1.5 dB at 708 kHz, lagged only 163.6 degrees at its cutoff, and the search ended three codes low at 0.880 MHz.
     - The stability bench prints each section's w0 and Q at codes 0 and 31 and at the code nearest 1 MHz, and the split. Each amplitude decision takes the best of three instants, so a shifted peak costs at most about 1% of cutoff, and the walk may take four steps. The split over the mismatch samples and what sets the cells' G mismatch are in doc/notes/aaf4-section-split.md.
     - stability bench (w0_split_pct); make search-table
