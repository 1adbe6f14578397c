# The tone's centre and the searched code

trim_tone's string runs from vdd to vss, so the tone's centre follows vdd/2, while the filter's input common mode in use is set by whatever drives vin. The plan asked for the code that the search finds with the tone centred at 0.81, 0.9 and 0.99 V, at tt, to equal the one at 0.9 V. `make centre` runs the autotrim bench with the string fed from two sources a supply apart, centred on each voltage, with everything else as in the autotrim bench (vin at 0.9 V DC). Its run of 2026-12-25:

| tone centre | code found | cutoff at that code, vin at 0.9 V |
|---|---|---|
| 0.81 V | 12 | 0.997 MHz |
| 0.90 V | 12 | 0.997 MHz |
| 0.99 V | 11 | 0.961 MHz |

At 0.99 V the search lands one code lower. The transconductor's G rises with its input common mode, so the cutoff that the search sees at 0.99 V is higher than the one at 0.9 V, and the search takes one code less to put it on 1 MHz. At tt code 12 sits 0.1 of a code step from the threshold and code 11 1.0 step below it (threshold bench, doc/notes/aaf4-threshold.md), so the shift of 90 mV in common mode moved the decision by more than half a step. The cutoff at the code found is still within 5% of 1 MHz when the signal is then filtered at 0.9 V, but the margin is gone.

So the claim of the plan holds at 0.81 V and not at 0.99 V. An integrator should keep the signal's common mode at vdd/2, where the tone sits, and the datasheet of aaf4 must say so. The run was made at tt alone, and the corners were not run.
