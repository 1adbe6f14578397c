# Start-up with the bank on pbias

With OTA B as a bank of 12 cells, pbias drives the gates of 585 DAC units instead of 90, about 20 pF, and bias_gen charges it with its 1 uA diode current. The filter then needs 9 to 12 us after the supply ramp before vout is within 1 mV of its final value (ff_hot, tt and ss_cold at code 0, in a transient run by hand). The step bench still stepped its input at 5 us, so it measured a filter that was still starting and read an overshoot of 0.84% at tt. With the step at 20 us the same filter shows 3.2%. The tone bench began its record at 12 us, and a first offset bench read vout at 10 us, both too early as well.

The step now comes at 20 us, the tone bench records from 20 us, and the offset bench reads vout at 30 us. The supply bench prints the start-up time (startup_us, vout within 1 mV at code 16), and the datasheet states it. The kick bench closes its switch at 15 us and the thd bench records from 21 us, so neither changed. A trial that moved the kick's switch to 6 us to save run time found vout still at 28 mV there, and was dropped.

## The fix: the full reference into the PMOS diode

bias_gen now mirrors the 10 uA reference 1:1 (MN1 is ten units, as MN0) into a PMOS diode of 130 DAC units instead of 1 uA into 13. Each DAC unit still carries 77 nA, so no cutoff moves, but pbias is charged and held by ten times the current. The gates on pbias now settle in about 1.5 us instead of 9 to 12. The supply current at code 16 rises by 9 uA, from 168.9 to 178.0 uA at tt, still inside the 200 uA row.

In a run of the step bench alone (`signoff sim signoff/aaf.toml step --corner ss_cold,tt`), vout came within 1 mV of its final value 3.4 us after the start of the supply ramp at tt and 3.8 us at ss_cold, the 1 us ramp included. The step bench now prints this start-up time at every corner, and the transient benches start their work after 5 us: the step comes at 6 us, the thd and tone records start at 5.9 us, and the kick's switch closes at 6 us. In the CI sign-off of 2026-12-26 the step bench read 3.0 to 3.8 us over the five corners. aaf4's autotrim bench prints the time that pbias takes to settle (1.7 to 1.9 us over the corners and samples of the CI run) before its start pulse at 5 us, and aaf4's supply bench the start-up of vout at tt (3.9 us).
