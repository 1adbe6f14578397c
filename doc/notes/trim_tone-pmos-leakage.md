# PMOS leakage in trim_tone at ff_hot

With standard pfet_01v8 devices in the gate logic and as the top switches of the first design's resistor string, the block bench read an idle current of 1.4 uA at ff_hot, against 2.7 nA at tt. An off pfet_01v8 with L = 0.15 um leaks about 44 nA per um of width with 1.98 V across it at ff and 85 C, against 0.1 nA at tt.

About half of that current came from the two inverters that drove the bottom switches and went straight to ground. The other half came from the two top switches. Their leakage flowed through the floating string into u and out through the input switch and the 1 kOhm source, which put 0.7 mV of offset on vin and 0.9 mV on u. It also loaded u enough that the 200 mVpp, 100 kHz sine read -0.016 dB and -79.6 dBc at u.

Every PMOS of the cell at minimum length is therefore pfet_01v8_hvt. In the same case it leaks about 6 pA per um and gives up about 20% of drive, which the settling budget of u absorbs. The same holds in the present design (doc/notes/trim_tone-vcm.md), where the rail driver MPD behaves like the old top switches: while it is off, its leakage would flow through RT into u. The two LVT PMOS that remain, the input switch and the return switch MPT, sit at mid-supply with their gates at vdd, 0.7 to 1.1 V above their sources, so they leak very little. The current from vdd and vcm together in normal mode is now 0.12 nA at ff_hot, and the sine reads -106 dBc at u.
