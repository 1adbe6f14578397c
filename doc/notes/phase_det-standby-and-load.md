# phase_det with en low, and its load at the high MIM corner

## Standby current

With en low every stage of phase_det is switched off (x to vss, footers open), and the logic should draw leakage only. The first cut used standard PMOS at minimum length in its gates. Each such device leaks 37 nA at ff and 85 C with the full supply across it, and the cell drew 418 nA with en low at ff_hot. The logic now uses HVT PMOS at minimum length, as the kit's standard cells do (0.07 nA for the same device). With the threshold select of the amplitude windows added, the cell draws 0.13 to 2.0 nA with en low over the corners (0.3 nA at tt).

The stage inputs x2 and x3 are left floating with en low, so their inverters carry footers instead of pull-downs. A pull-down on those nodes would leak into the charge they hold through a 5 us window. With 52 fF on x2, each picoampere that leaks for 5 us is about 0.04 mV at the input.

## Load on vout at the high MIM corner

CS and CD were first 31 units of 2.5 um MIM, 435 fF at tt. At the ss corners, which take the high MIM corner, a unit is 20% larger, and vout saw 505 fF, over the 0.5 pF allowed. The units are now 2.4 um (13.0 fF at tt), so vout sees 467 to 482 fF at ss, 390 to 402 fF at tt and 318 to 332 fF at ff, in a search and with en low. The ratio CT / CS is unchanged. The smaller CS raises the sampled kT/C noise by 4%.
