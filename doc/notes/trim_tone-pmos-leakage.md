# PMOS leakage in trim_tone at ff_hot

With standard pfet_01v8 devices in the gate logic and as the top switches of the string, the block bench read an idle current of 1.4 uA at ff_hot, against 2.7 nA at tt. An off pfet_01v8 with L = 0.15 um leaks about 44 nA per um of width with 1.98 V across it at ff and 85 C, against 0.1 nA at tt.

About half of that current came from the two inverters that drove the bottom switches and went straight to ground. The other half came from the two top switches. Their leakage flows through the floating string into u and out through the input switch and the 1 kOhm source, which put 0.7 mV of offset on vin and 0.9 mV on u. It also loaded u enough that the 200 mVpp, 100 kHz sine read -0.016 dB and -79.6 dBc at u.

Every PMOS of the cell except the input switch is now pfet_01v8_hvt. In the same case it leaks about 6 pA per um. It gives up about 20% of drive, which the settling budget of u absorbs. The idle current at ff_hot is now 0.8 nA, and the sine reads -115.7 dBc at u.
