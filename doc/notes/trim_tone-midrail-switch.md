# Switches at mid-supply in trim_tone

A switch at mid-supply conducts badly in this process. At ss_cold (1.62 V, -40 C) with both terminals near 0.9 V, a pfet_01v8 of W = 1 um, L = 0.15 um measures 1.2 MOhm and an nfet_01v8 of the same size 8 MOhm. LVT devices are better but still weak, at 26 kOhm for a pfet_01v8_lvt of 1/0.35 um and 540 kOhm for an nfet_01v8_lvt of 1/0.15 um. At tt the LVT nfet is the stronger of the two (about 3 kOhm for 1/0.15 um, against 14 kOhm for the LVT pfet of 1/0.35 um), so a gate that is fast enough at tt can be far too slow at ss_cold.

The first trim_tone therefore had no mid-supply switch in the tone path at all. It made the tone at the ends of a resistor string between vdd and vss, with the switches at the rails, and the string drew about 0.7 mA during a search. That design was replaced by a tone centred on vcm (doc/notes/trim_tone-vcm.md).

The present design needs one mid-supply switch, MPT and MNT, which returns the tone current to vcm. It sits behind the 75 Ohm poly resistor RZ rather than on u, so we could make it large: 200/0.35 um of LVT pfet (about 125 Ohm at ss_cold) with a 20/0.15 um LVT nfet that helps at tt and ff. A switch this wide is mostly channel capacitance at m and vcm, so widening it further slows u at tt without helping ss_cold much.

The input switch also sits at 0.9 V, but it only carries the current of the capacitance on u, so a slow switch is acceptable. It is an LVT pair (pfet 10/0.35 um, nfet 5/0.15 um) of 2.4 kOhm at ss_cold. With phase_det's 27 threshold capacitors on u, the block bench reads a THD at u of -77 dBc at ss_cold and -87.8 dBc or better at the other corners for 200 mVpp at 100 kHz from the 1 kOhm source.
