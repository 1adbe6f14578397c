# CPU budget of the sign-offs

CI must end within 120 minutes on a machine of 2 cores, so both filters' configurations together should keep to 80 core-minutes, measured bench by bench, with every locked row keeping its corners and samples. `make cpu-table` (doc/tables/cpu_table.tcl) reads the run folders of the last sign-off of each configuration: signoff runs each simulation in a folder of its own on one core (`set num_threads=1`), so the time from the first file of a folder to its last is that run's time on its core. The times include the wait for memory and caches that the other runs of the same sign-off cause, so they are higher than the same runs alone.

The budget is not met. The last CI run took 144.3 core-minutes for both filters, against 120.1 in the run before this change and 80 asked.

## The table

Measured on 2026-12-26 from the sign-off runs of `make check` in the run of `.ci/run` on a clean clone of the commit "Note the wake pulse of phase_det", with an empty HOME, on this machine: 8 cores, 23 GB of memory, every configuration run with signoff's default parallelism. The whole CI run took 22 min 45 s of wall time and ended with exit code 0. "runs" counts corners and mismatch samples, and a fault's runs are the benches that its planted copy ran.

**aaf** (`signoff run signoff/aaf.toml`)

| bench | runs | core-minutes | before this change |
|---|---|---|---|
| fault fault_circuit | 3 | 0.6 | 0.5 |
| fault fault_model_circuit | 7 | 7.0 | 5.5 |
| kick | 5 | 2.0 | 3.7 |
| model | 5 | 8.9 | 7.0 |
| noise | 5 | 1.5 | 2.0 |
| stability | 5 | 1.5 | 4.8 |
| step | 5 | 3.0 | 2.9 |
| supply | 1 | 0.8 | 0.6 |
| thd | 15 | 4.7 | 7.8 |
| tone | 5 | 8.5 | 10.6 |
| trim | 15 | 6.8 | 11.8 |
| all | | 45.2 | 57.1 |

**aaf4** (`signoff run signoff/aaf4.toml`)

| bench | runs | core-minutes | before this change |
|---|---|---|---|
| autotrim | 10 | 54.0 | 33.0 |
| noise | 5 | 10.8 | 5.0 |
| stability | 5 | 5.0 | 5.5 |
| supply | 1 | 1.0 | 0.7 |
| thd | 10 | 6.9 | 5.9 |
| trim | 15 | 21.3 | 12.9 |
| all | | 99.0 | 63.0 |

ota_trim's own sign-off adds its follower runs (0.1 core-minutes) and its DRC, LVS and extraction, which the table does not count. On a machine of 2 cores the 144 core-minutes, the builds and the tests would take about 80 minutes if each run kept the time it took here, inside the 120 minutes that CI allows; this is an estimate, not a run on 2 cores. The longest single run is aaf4's autotrim bench at ff_cold (596 s).

## What was cut

- aaf's operating points fell back to gmin stepping at about half of the codes, 1.5 to 2.4 s each. Nodesets of pbias and n1 (benches/nodesets/, `make nodesets`) let Newton converge directly, and the trim bench at tt went from 53 s to 26 s with the same cutoffs (doc/notes/aaf4-operating-points.md).
- aaf's tone, thd and kick benches start from the operating point instead of a supply ramp, since none of their figures needs the start-up: the tone transients are 12 us instead of 16, the 1 MHz level runs 6 us instead of 10, the thd run 22 us instead of 26, and the kick run 3 us instead of 8. Their figures at tt and ff_hot came out the same as before.
- Both stability benches run each OTA place as a follower deck of its own (no m on ota_trim), and aaf's took 18 s at tt instead of 67 s.
- The autotrim bench stops one 100 kHz period after busy falls, and a mismatch sample, whose row reads only the cutoff, 0.2 us after it.

## What grew, and why the budget is missed

- autotrim: the search itself grew from 23 to 24 us to 28 to 37 us with the amplitude walk and rounding, and the amplitude windows put more edges into every tone period. Its runs took 274 to 323 s at every corner and sample but ff_cold, which took 596 s.
- aaf4's trim bench: 68 to 111 s a run in the CI run, against 54 s for the same run at tt alone, so most of its growth is the contention of the other runs of the same sign-off.
- aaf4's noise deck grew from 5.0 to 10.8 core-minutes. It cannot name its corner, so it takes tt's nodesets at every corner, and at ss_cold, ss_hot and ff_cold its operating points now fall back to gmin stepping nine times a run (the runs took 120 to 248 s there, against 28 to 43 s at tt and ff_hot). Writing tt's file with the nodes of trim_tone and phase_det alone, as before, did not help: a run at ss_cold still stepped nine times and took 123 s alone (`signoff sim`, 2026-12-26, not committed). The new nodes of trim_tone and phase_det in standby, whose voltages only leakage sets, are the likely cause, and a noise bench that takes its own corner's nodesets, as the Tcl benches do, the likely cure; neither was tried.

Together the cuts saved about 12 core-minutes on aaf, while aaf4 grew by 36. The autotrim bench alone takes 54 core-minutes of the 80, so the budget needs a cheaper search transient as well as a cure for the noise deck: a shorter record of the filtered tones, fewer edges in the amplitude windows, or a model of the search's decisions around the transistor filter for the mismatch samples.
