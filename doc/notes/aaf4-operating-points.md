# aaf4's operating points and the CPU budget

## The failure

The first full sign-off of aaf4 took 126 core-minutes (`signoff run signoff/aaf4.toml -j 7`, 2026-12-26), over the budget of 100. The AC benches cost the most for their work: the trim bench took 2 minutes a run at tt and 5.5 minutes at ss_cold, and the stability bench 4 to 7 minutes a corner for four AC runs.

## Causes

Three, found by timing single operating points with `rusage` in copies of the run folders:

- Newton's first try failed at every operating point of aaf4, and ngspice fell back to dynamic gmin stepping: about 2.5 s an operating point at tt and 11 s at ss_cold, against 0.2 s for the filter without trim_tone and phase_det. The trim bench solves 32 of them. In normal mode those two cells hold nodes between two off devices (the string's taps, the stacks of their logic gates, the comparator stages with their feet off), whose voltages only leakage sets, and gates that feed back on each other. A shunt of 1 GOhm on every node (`.option rshunt`) did not help; starting guesses for those nodes did, at tt alone. At ss_cold even the filter without the two cells needs stepping.
- The stability deck set `option klu` and then `reset` for each code, and the reset dropped the option, so its large matrix (the filter and the four followers) ran on the sparse solver.
- The stability deck held every bank of the four followers and their loads as separate cells, 28 of them beside the filter's 13, and took 4.5 GB of memory, enough for five corners at once to exhaust a machine of 23 GB.

## The fix

- `make nodesets` runs the standby_op bench (benches/aaf4/standby_op.sp, aaf4_analog in normal mode at code 16) at every corner, and benches/aaf4/nodesets.tcl writes the node voltages into benches/aaf4/nodesets/CORNER.spice as `.nodeset` lines. Which nodes was timed on five operating points of the trim sweep at each corner (codes 0, 31, 8, 24 and 12). At tt the nodes of trim_tone and phase_det alone let Newton converge at all five, in 4.9 s, while every node, with the OTAs' values of code 16, failed at three and took 19 s. At ss_cold and ff_cold only every node converged at all five (6 and 8 s, against 75 and 51 s from the cells' nodes), and at ss_hot and ff_hot every node was as good or better. So tt's file holds the cells' nodes and the other corners' every node. The Tcl benches include the file of their corner (a mismatch sample takes its corner's), and the two decks, which cannot name their corner, include tt's. The trim bench at ss_cold then took 52 s instead of 426 s, and the thd bench 40 s instead of 135 s (`signoff sim`, one run each, 2026-12-26).
- The stability deck set the code pins with `alter` and no `reset`, so KLU stayed in force, and each follower bank stood as one ota_trim with m equal to its count of cells. It took 64 s at tt instead of about 180. An m on a subcircuit of our own can be dropped by ngspice without a message, though, so the bench is now a command bench (benches/aaf4/stability.tcl) that runs the filter in one deck and each OTA place as a follower in a deck of its own, every cell of a bank and of a load an instance of its own. The largest deck holds ten cells, and the bench took 29 s at tt with the same pole Q and phase margins to the last digit (`signoff sim`, 2026-12-26).

A nodeset only starts Newton and is released once it has converged, but where nodes are set by leakage alone, a different start can end on a slightly different point. At ss_cold the trim bench's cutoffs moved by up to 0.23% (code 31: 1.5442 to 1.5478 MHz; best code 0.9977 to 0.9989 MHz), under a tenth of a code step. The nodesets must be written again (`make nodesets`) when a cell changes; a stale file costs time, not correctness, since Newton then falls back to stepping as before.

## The same for aaf

aaf's operating points fell back to gmin stepping at about half of its codes as well, at 1.5 to 2.4 s each. Nodesets of pbias and the biquad's inner node n1 alone, from its standby state at code 16 (benches/nodesets/, written by `make nodesets` with benches/standby_op.sp), cut its trim bench at tt from 53 s to 26 s with the same cutoffs, and the sweep's responses agreed within 3e-5 dB (2026-12-26). Every AC bench of aaf that builds its deck with bench::fixture takes them.
