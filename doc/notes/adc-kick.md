# Kick of the ADC's sampling capacitor

The kick bench reconnects the ADC's 1 pF, left at 0.8 V by its last conversion, to vout at 1.0 V through a kit switch, after trim, and reads the sampled value after 250 ns of acquisition (half a period at 2 MS/s). The project's row `adc_kick` holds the error to 0.88 mV, half an LSB of a 10-bit converter on 1.8 V. In the first design, with one ota_trim as OTA B and C2 of 6 MIM units, it was 8.4 mV at tt and 9.30 mV at ff_cold on the extracted core (7.62 to 9.30 mV over the corners). The first version of the bench used a plain transmission gate, which barely conducts at 1.0 V on 1.62 V at ss_cold and gave 72 mV there, so the switches are NMOS devices whose gates are driven to vdd above the signal, as a bootstrapped switch in the ADC would be.

## Analysis

Charge sharing steps vout by

    dV = (vout - v_hold) Cs / (Cs + C2')

where Cs is the 1 pF and C2' the rest of the vout node. With C2' about 3.2 pF that is 48 mV. Nothing but the filter's own loop restores it, and a charge dropped on vout decays as the filter's impulse response, whose shape depends only on w0 and Q. Both are fixed by the specification, so the error after 250 ns is dV times a fixed factor, about 0.19 at ff_cold. The only lever is C2'.

C2 cannot grow alone, because w0 = sqrt(G_A G_B / (C1 C2)) and Q = sqrt(G_A C2 / (G_B C1)). There are two ways to keep both:

| scaling by k | w0 and Q | supply current at code 16, tt | k for 0.88 mV at ff_cold | current there |
|---|---|---|---|---|
| both OTAs, C1 and C2 | kept | 24 k + 11 uA | 10.6 | 265 uA, over the 200 uA row |
| OTA B and C2 only | kept | 12 k + 23 uA | 10.6 | 150 uA |

Each ota_trim draws about 12 uA at code 16, and bias_gen with the reference about 11 uA. Scaling OTA B and C2 alone keeps the filter's w0 and Q because both enter as the ratio C2 / G_B, and it is the only one of the two that fits the supply row.

## Attempts

1. OTA B as 12 ota_trim in parallel, C2 of 98 MIM units in one array, C1 unchanged at 20 units (`signoff sim signoff/aaf.toml kick --corner ff_cold`, 2026-12-25, extracted core): 0.761 mV, met. The supply bench at tt read 168.9 uA. A review of the change found that the bank's 12 inputs add about 0.7 pF to n1, which lowered the cutoff at code 31 at ss_hot from 1.227 to 1.187 MHz, and asked for a run time of the whole sign-off.
2. The design as built: OTA B as a bank of 12 cells, C2 as 12 slices of 8 units beside them, C1 at 19 units to give back what the bank's inputs take. In the signoff run of `make check` the error after 250 ns was 0.58 to 0.75 mV over the corners (worst at ff_hot), met at every corner, and the supply current at code 16 was 168.9 uA.

The row is met from the first attempt on, so no third attempt was made. The cost is a filter of about 170 uA instead of 35 uA and about 0.13 mm2 instead of 0.02 mm2, and the sign-off simulates 13 extracted cells instead of 2.
