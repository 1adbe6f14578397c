# Switches at mid-supply in trim_tone

The plain way to build trim_tone connects u to one of two taps near the middle of the resistor string through a transmission gate. A switch at mid-supply conducts badly in this process. At ss_cold (1.62 V, -40 C) with both terminals near 0.9 V, a pfet_01v8 of W = 1 um, L = 0.15 um measures 1.2 MOhm and an nfet_01v8 of the same size 8 MOhm. LVT devices are better but still weak, at 26 kOhm for a pfet_01v8_lvt of 1/0.35 um and 540 kOhm for an nfet_01v8_lvt of 1/0.15 um. A tap switch of a few hundred ohms would be about 100 um wide and would put more capacitance on u than the two OTA inputs it drives (121 fF).

We therefore make the tone at the ends of the string, where the switches see the full supply as gate drive, and u stays fixed at the middle of the string. Each end has one unit (eleven resistors in parallel) with a switch path through it and a switch path around it. When tone is high, the top end bypasses its unit and the bottom end goes through its unit, so u sits at 23/45 of rtop - rbot. When tone is low, it is the other way round and u sits at 22/45. Both paths of an end carry an equal switch, so the switch resistance only adds to the total of the string and does not change the step by more than its share (about 5% at tt).

The two switches of a pair are driven make-before-break by a cross-coupled OAI21 pair (top, PMOS) and a cross-coupled AOI21 pair (bottom, NMOS). An open end must be avoided, because the string current of about 0.7 mA would discharge the few tens of femtofarads on that node within picoseconds.

Outside a search all four end switches are off, so the string floats at the voltage of u and adds only its capacitance and the switches' leakage there. The input switch still sits at 0.9 V, but it only carries the gate current of u, so a slow switch is acceptable. It is an LVT pair (pfet 10/0.35 um, nfet 5/0.15 um) of 2.4 kOhm at ss_cold, and the block bench reads a THD at u of -88 dBc or better for 200 mVpp at 100 kHz from the 1 kOhm source.
