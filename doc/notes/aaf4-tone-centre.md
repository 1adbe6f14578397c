# The tone's centre and the searched code

The filter's cutoff at a fixed code moves by about 0.2% for every 10 mV of input common mode, because the transconductor's G rises with it. The first cut made the search's tone from a resistor string between vdd and vss, so the tone sat at vdd/2 while the signal sat at 0.9 V, and the search landed about 2% low at 1.98 V and 2% high at 1.62 V. With the tone on vcm (doc/notes/trim_tone-vcm.md), the tone sits within 3 mV of the vcm pin at every corner, and the search sees the filter at the common mode that it will filter at, as long as vcm is the signal's common mode.

`make centre` runs the autotrim bench at tt with vin's DC level and vcm moved together to 0.85, 0.9 and 0.95 V (vcm behind its 100 Ohm, as in every bench), and reads the cutoff at the code found from an AC run at that same common mode. Its run of 2026-12-26, with the extracted ota_trim:

| common mode of vin and vcm | code found | found | cutoff at that code and common mode |
|---|---|---|---|
| 0.85 V | 12 | high | 0.987 MHz |
| 0.90 V | 12 | high | 0.997 MHz |
| 0.95 V | 12 | high | 1.007 MHz |

The cutoff at code 12 moves by 1% for 50 mV of common mode either way, and one code step at tt is about 3.5%, so all three searches keep code 12, the best code at 0.9 V. The first cut's search with the tone at 0.99 V and the signal at 0.9 V landed one code low, at 0.961 MHz. The search no longer needs the signal's common mode at vdd/2. It needs vcm at the signal's common mode, which the ADC's common-mode reference gives.
