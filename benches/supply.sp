* supply: current at code 16 with the reference, from a supply ramp
.include spice/biquad.spice
.include spice/aaf.spice

* supply, reference from vdd, code 16
vdd vdd 0 pwl(0 0 1u {vdd})
iref vdd ibias pwl(0 0 1u 10u)
rref ibias 0 10meg
vcode4 code4 0 pwl(0 0 1u {vdd})
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* quiet input through the source resistance, ADC load
vsrc source 0 0.9
rsource source vin 1k
xdut vin vout code4 code3 code2 code1 code0 ibias vdd 0 aaf
cadc vout 0 1p

.control
set num_threads=1
save i(vdd) v(vout)
tran 10n 10u
meas tran idd avg i(vdd) from=8u to=10u
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"

* start-up: vout within 1 mV of where it ends
meas tran settled avg v(vout) from=9u to=10u
let near = settled - 1m
meas tran startup when v(vout)=near rise=1
let startup_us = startup * 1e6
echo "startup_us = $&startup_us"
.endc
.end
