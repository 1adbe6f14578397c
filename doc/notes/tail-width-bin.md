# Split tails in another width bin

The first layout of the core split each tail (M5, M6, W = 3 um, L = 2 um) into two W = 1.5 um halves, so that the tails and the DAC diode M7 (two devices of W = 3 um) would all share one centroid in a single row. LVS merged the halves and passed. On the extracted core, though, G at every code came out 7.5 to 9% low at ss_cold, and the cutoff at code 16 fell from 1.016 to 0.932 MHz there, while tt moved by 0.2%.

The cause is the kit's width binning. A W = 1.5 um nfet_01v8 falls in another bin than W = 3 um and has a higher threshold at the slow corner, so a pair of halves mirrors less current from a W = 3 um diode than one W = 3 um device does. An operating point of the mirror alone, 0.3 uA per unit diode, gave 7.7% less current in the halves at ss and -40 °C, 4.3% at ss and 27 °C, and 0.3% at tt and 27 °C.

The tail row now keeps every device at the schematic's W = 3 um, as D M7A M5 M6 M7B D. The diode's centroid is at the centre of the row, and the two tails sit symmetrically about it. G at ss_cold on the extracted core is then within 1% of the schematic (25.1 against 24.9 uS at code 0, ota_block bench). Halves of a mirror should only ever be matched against halves of the same width.
