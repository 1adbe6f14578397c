Design review
=============

The plan of the filter was reviewed before design work by working concrete cases through it at the worst corners, with real loads, and by recomputing its budgets. Nothing was simulated in the review itself. The first table keeps its findings, most serious first, with what the design did about each. The second keeps the cases of a later reading of the plan that held. The last two keep the findings of the review of the first landing and of the plan for the drawn core and the model, numbered on from the first table.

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
     - The pair runs in weak inversion, so G follows the tail current (measured exponent 0.92). The DAC base is Nb = 14 units, which gives fc(31)/fc(0) of 2.8 to 2.9, and code 16 lands at 1.09 MHz at tt. Code 31 reaches 1.21 MHz at ss_hot and code 0 stays at 0.74 MHz at ff_cold.
     - trim bench, rows cutoff_code0 and cutoff_code31 at every corner; ota_block bench for the exponent
   * - 2
     - high
     - Excess phase. Mirror poles near 20 MHz give about 4 degrees per OTA, which raises the pole Q above 0.81 at ff_cold, code 31.
     - C1 and C2 are set from simulation for a Q near 0.70 at tt with the 1 pF load counted. The measured excess phase is 2.7 to 3.4 degrees at tt, above the 2 degree design budget, and the pole Q stays at 0.74 or less at every corner.
     - stability bench, rows q_code0 and q_code31 at every corner; ota_block bench prints the excess phase per code
   * - 3
     - high
     - Model rows. A model with only G, output conductance and capacitance reads the cutoff about 2.5% low per degree of excess phase, so the model rows fail.
     - The model is not built yet. Its description in the datasheet carries one lag pole per OTA fitted from the block bench, trapezoidal integration, and an error taken as a magnitude.
     - model rows, listed in signoff/pending until the model exists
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
     - Wording corrected in the datasheet. The drift report belongs to the model, which is not built yet.
     - model drift report, listed in signoff/pending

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
     - Still open at 250 ns. The kick bench shows 8.4 mV of sampled error after 250 ns at tt on the extracted core. The datasheet now states a 1 us acquisition time as a requirement on the ADC, which the own row adc_kick_1us holds at every corner. The likely fix for 250 ns is an output buffer, which needs a review of its own.
     - kick bench, own rows adc_kick (listed in signoff/pending) and adc_kick_1us
   * - 3
     - The model agreement rows have only a maximum, so a signed error would pass any model that reads low.
     - The model is not built. Its error is defined as 100 x abs(f_model - f_transistors) / f_transistors in the datasheet, and its measurement test will use one model that reads low and one that reads high.
     - model rows, listed in signoff/pending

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
     - Not built yet. It comes with the model: an offset bench at every corner and over the mismatch samples, reported in the datasheet from the extracted core.
     - not built yet (listed with the model in signoff/pending)
   * - 9
     - medium
     - Drift after one trim. Trimmed at 27 °C, the cutoff holds 5% only from about -3 to 58 °C, and no document says so.
     - Not built yet. The model's drift report gives the cutoff over temperature after one trim at every process and supply corner, checked against transistors at both ends.
     - not built yet (listed with the model in signoff/pending)
   * - 10
     - medium
     - ADC kick. The 250 ns row is unmet and no acquisition time is promised as a met row.
     - The datasheet states an acquisition time of 1 us with the ADC's capacitor at most 0.2 V from vout, and the own row adc_kick_1us holds the sampled error there to half an LSB of 10 bits. The 250 ns row stays pending.
     - kick bench, own row adc_kick_1us at every corner (met on the extracted core, 0.32 mV at worst)
   * - 11
     - medium
     - The leaf schematics were label grids from a writer script, with no wires, so the Krummenacher core could not be read at a review.
     - ota_trim and bias_gen are drawn by hand with wires, each device group with the reason for its size, and each DAC leg and set of mirror units as one vector instance. The writer is removed. netgen found the old and new netlists equal ("Circuits match uniquely").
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
     - Not built yet. The model bench will measure C1 and C2 with an AC run at each corner.
     - not built yet (model rows in signoff/pending)
   * - 14
     - high
     - A layout fault in the models configuration is refused, and a patched layout script without a build step leaves the clean GDS in place.
     - fault_layout lives in signoff/ota_trim.toml with build = "make gds" and fails = "lvs". fault_circuit sits in bias_gen, which stays schematic, and is remade with make netlist.
     - faults check of both configurations
   * - 15
     - high
     - A row met on the schematic and missed after extraction could land only by going on the pending list.
     - Every filter row runs on the extracted core. None was missed after extraction, and none was moved to the pending list. The largest loss of margin is in q_code31, from 0.079 to 0.062 below its limit at ff_hot. A first layout with split tails moved G by 8% at ss_cold and was redrawn (doc/notes/tail-width-bin.md).
     - signoff run signoff/aaf.toml; make schematic for the schematic column
   * - 16
     - medium
     - One ota_trim netlist cannot serve both LVS, which refuses ideal elements, and the schematic runs, which need the wire loads.
     - make writes build/netlist/ota_trim.spice with the wire loads and build/lvs/ota_trim.spice without them (lvs_ignore). The analog configuration takes the second, the filter's the first.
     - lvs of signoff/ota_trim.toml; --schematic runs of signoff/aaf.toml
