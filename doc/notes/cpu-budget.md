# CPU budget of the sign-offs

CI must end within 120 minutes on a machine of 2 cores, so each filter's configuration keeps to 100 core-minutes, measured bench by bench. `make cpu-table` (doc/tables/cpu_table.tcl) reads the run folders of the last sign-off of each configuration: signoff runs each simulation in a folder of its own on one core (`set num_threads=1`), so the time from the first file of a folder to its last is that run's time on its core. The times include the wait for memory and caches that the other runs of the same sign-off cause, so they are a little higher than the same runs alone.

## The table

Measured on 2026-12-26 from the sign-off runs of `make check` in the run of `.ci/run` on a clean clone of the commit "Share the tone gain between the tone and autotrim benches", with an empty HOME, on this machine: 8 cores, 23 GB of memory, every configuration run with signoff's default parallelism. The whole CI run took 19 min 1 s of wall time. "runs" counts corners and mismatch samples, and a fault's runs are the benches that its planted copy ran.

**aaf** (`signoff run signoff/aaf.toml`)

| bench | runs | core-minutes |
|---|---|---|
| fault fault_circuit | 3 | 0.5 |
| fault fault_model_circuit | 7 | 5.5 |
| kick | 5 | 3.7 |
| model | 5 | 7.0 |
| noise | 5 | 2.0 |
| stability | 5 | 4.8 |
| step | 5 | 2.9 |
| supply | 1 | 0.6 |
| thd | 15 | 7.8 |
| tone | 5 | 10.6 |
| trim | 15 | 11.8 |
| all | | 57.1 |

**aaf4** (`signoff run signoff/aaf4.toml`)

| bench | runs | core-minutes |
|---|---|---|
| autotrim | 10 | 33.0 |
| noise | 5 | 5.0 |
| stability | 5 | 5.5 |
| supply | 1 | 0.7 |
| thd | 10 | 5.9 |
| trim | 15 | 12.9 |
| all | | 63.0 |

Both filters together: 120.1 core-minutes.

Both filters keep within 100 core-minutes: aaf at 57.1 and aaf4 at 63.0. The times vary from run to run on this machine. An earlier CI run of the same day, on the same benches and netlists, took 27 min 19 s and measured 81.6 and 92.9 core-minutes, so the budget is judged on that larger pair: aaf4 has the smaller margin. ota_trim's own sign-off adds its follower runs (0.1 core-minutes) and its DRC, LVS and extraction (4, 2 and 2 s in the same run), which the table does not count. On a machine of 2 cores the two filters' 120 to 175 core-minutes, the builds and the tests would take about 65 to 90 minutes if each run kept the time it took here; this is an estimate from the two tables, not a run on 2 cores. The longest single run is aaf4's autotrim bench at ff_cold, so the wall time on 2 cores is set by the sum, not by one run. In the CI run signoff printed N/A for its lock check, because a clean clone in /tmp has no ../shared/lock beside it; `signoff lock` in the project's own checkout found the three locked files unchanged (LOCK PASS).

## Where the time went, and what was cut

aaf took about 192 core-minutes before this landing (thd about 200 s a run, tone 380 s, kick 330 s, step 210 s, trim 100 s). What changed, with every locked row keeping its corners and samples:

- trim: the trim procedure runs in one ngspice session (bench::trim), and the trim bench reads it from its own 32-code sweep instead of a second session; the codes are swept in Gray order.
- thd: two periods of 100 kHz from 5.9 us at a 50 ns step, instead of a longer record from 21 us.
- tone: one 100 kHz period from 5.9 us at 10 ns.
- kick, step: the switch and the step at 6 us, once pbias has settled (doc/notes/startup-pbias.md), with the step recorded from the start so that the same run prints the start-up time.
- supply: a 10 us transient.

aaf4 repeats aaf's benches on a circuit with 13 cells, two more leaves and nine kit buffers, and adds the search transient:

- autotrim: trim_ctrl's clock is a digital node (doc/notes/aaf4-logic-in-ngspice.md), the search waits 2.4 us a bit (doc/notes/aaf4-settling-waits.md), the clock stops after the search, and the transient runs at a 20 ns maximum step, from the ramp to one 100 kHz period recorded from 32 us. A trial at 25 ns (2026-12-26) found the same codes at every corner but took longer at ff_cold (680 s against 451 s) and saved little elsewhere, so it was dropped.
- trim, thd, noise and stability: the operating points start from nodesets of the standby state, KLU stays in force in the stability deck, and the stability deck's follower banks are single cells with m (doc/notes/aaf4-operating-points.md). The noise deck solves its search's AC runs with KLU and its .noise with the sparse solver.

The first full sign-off of aaf4 took 126 core-minutes (2026-12-26, `signoff run signoff/aaf4.toml -j 7`, before the operating-point fixes).
