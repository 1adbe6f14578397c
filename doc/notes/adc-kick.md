# Kick of the ADC's sampling capacitor (open)

The kick bench reconnects the ADC's 1 pF, left at 0.8 V, to vout at 1.0 V through a kit switch, after trim. After 250 ns of acquisition the sampled value is still 8.4 mV low at tt (9.3 mV at ff_cold) on the extracted core, against the project's row `adc_kick` of 0.88 mV (half an LSB of a 10-bit converter on 1.8 V). On the schematic it was 8.2 and 9.1 mV. Charge sharing drops vout by about 44 mV, and only the filter's own loop, with a time constant of about 0.2 us, restores it. The first version of the bench used a plain transmission gate, which barely conducts at 1.0 V on 1.62 V at ss_cold and gave 72 mV there. The switches are now NMOS devices whose gates are driven to vdd above the signal, as a bootstrapped switch in the ADC would be.

No design attempt at this row has been made yet, so it is not yet a limit missed after three attempts. Its best figure is 9.30 mV at ff_cold on the extracted core (7.62 to 9.30 mV over the corners). A longer acquisition time works, and the datasheet now states 1 us, with the capacitor starting within 0.2 V of vout, as a requirement on the ADC. The own row `adc_kick_1us` holds that case and is met at every corner (0.32 mV at worst, ff_hot). It does not fit in a period at 2 MS/s, the lowest rate for a 1 MHz band. The likely fix is an output buffer, which changes the architecture and must go through a design review first. The row stays in signoff/pending with its figure.
