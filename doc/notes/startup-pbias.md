# Start-up with the bank on pbias

With OTA B as a bank of 12 cells, pbias drives the gates of 585 DAC units instead of 90, about 20 pF, and bias_gen charges it with its 1 uA diode current. The filter then needs 9 to 12 us after the supply ramp before vout is within 1 mV of its final value (ff_hot, tt and ss_cold at code 0, in a transient run by hand). The step bench still stepped its input at 5 us, so it measured a filter that was still starting and read an overshoot of 0.84% at tt. With the step at 20 us the same filter shows 3.2%. The tone bench began its record at 12 us, and a first offset bench read vout at 10 us, both too early as well.

The step now comes at 20 us, the tone bench records from 20 us, and the offset bench reads vout at 30 us. The supply bench prints the start-up time (startup_us, vout within 1 mV at code 16), and the datasheet states it. The kick bench closes its switch at 15 us and the thd bench records from 21 us, so neither changed. A trial that moved the kick's switch to 6 us to save run time found vout still at 28 mV there, and was dropped.
