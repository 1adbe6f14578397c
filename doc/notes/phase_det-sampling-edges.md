# Sampling edges of phase_det

phase_det holds vout on one capacitor CS between two edges, and x, the far side of CS, is the input of a charge amplifier (stage 1). Both samples are taken when the sampling switch MSN/MSP opens. Four failures of the first cuts decided how the edges are made.

## The switch at mid-rail

x sits at the LVT inverter's trip point, 0.71 V at ss_cold and 0.95 V at ff_hot. A transmission gate of standard devices conducts poorly there at 1.62 V and -40 C: about 29 kOhm, so the 48 nA that CS carries from an 18 mV, 1 MHz tone response dropped 1.4 mV across it. In a deck with ideal control edges, the trip with the tone moved by 3.1 mV at ss_cold against 0.7 mV at tt. The switches are LVT now.

## Both samples in the same state

The first cut took the first sample when stage 1 left auto-zero, with x held by the auto-zero loop, and the second on the charge amplifier. The two states split the switch's channel charge differently, so the error grew with the switch's width and moved with the corner. Releasing stage 1 a few hundred picoseconds before the switch opened did not help, because x still carried its own release kick when the switch opened, and the error reached 1 to 2 mV at the cold corners.

Stage 1 is now auto-zeroed only by a 10 to 30 ns pulse after az rises (and again after amp changes, doc/notes/phase_det-amplitude-threshold.md) and then waits, for 400 ns or more, as a charge amplifier. Both edges meet it settled, the charge of the switch cancels between them, and the error with a step input is -0.01 to -0.07 mV over the five corners.

## Releases with the input held off

Stages 2 and 3 are auto-zeroed inverters, and each stores the release of the stage before it. A stage that is released while vout still reaches x would store the signal of that interval as well, which moves the first sample by the release delay. So the sampling switch stays open from az falling until stage 3 is released, and CD, parked on vss, stands in for CS on vout. Stage 3 must wait until stage 2 has settled: with a 13 ns wait at tt, stage 2 was still moving and the trip was about 0.3 mV off. The wait is now 40 to 110 ns.

## The release of stage 3

No later stage stores the release of stage 3. With 4 units in C3 and a gain of 1.5 in stage 1, it put up to 0.19 mV at the input at ff_hot, even with a half-width dummy on x3. With 8 units in C3 and a gain of 2.2 (CF of 14 units against 31) it is down to tens of microvolts.

## Simulation accuracy

The trip depends on tens of attocoulombs held on x. With ngspice's default chgtol of 10 fC, the ff_hot error read -0.16, -0.32, -0.22 and -0.10 mV for four sizes of a delay capacitor that has nothing to do with it. With `.option chgtol=1e-18` it read -0.20 mV in every case. The bench sets that option, and gear integration as well, because the trapezoidal rule rang in the capacitor currents that the load figures integrate.
