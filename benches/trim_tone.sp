* trim_tone: tone level and centre on vcm, settling into its load, currents, input switch
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param busy_on=0 busy_at=1 tone_at=1 source_amplitude=0.1 probe=0 vcm_level=0.9

* the block on a supply of its own, ramped, so that its current can be read
vdd vdd 0 {vdd}
vblock vblock 0 dc {vdd} pwl(0 0 100n {vdd})

* vcm from the integrator's common-mode buffer, 100 Ohm output resistance
vcm_source vcm_ideal 0 {vcm_level}
rcm_source vcm_ideal vcm 100

* reference and bias
iref vdd ibias 10u
rref ibias 0 10meg
xbias ibias pbias vdd 0 bias_gen

* busy and tone from kit buffers
vbusy busy_in 0 dc {busy_on*vdd} pulse(0 {vdd} {busy_at} 100p 100p 1 2)
vtone tone_in 0 dc 0 pulse(0 {vdd} {tone_at} 100p 100p 499.9n 1u)
xbuffer_busy busy_in 0 0 vdd vdd busy sky130_fd_sc_hd__buf_2
xbuffer_tone tone_in 0 0 vdd vdd tone sky130_fd_sc_hd__buf_2

* Breakpoints every 40 ps for 3 ns after the two measured tone edges hold the time step
* where settling is read. With the step left free, the tail of u read tens of ps early.
vgrid_fall grid_fall 0 pulse(0 1 {tone_at + 500n} 1p 1p 10p 40p 75)
vgrid_rise grid_rise 0 pulse(0 1 {tone_at + 1u} 1p 1p 10p 40p 75)
rgrid_fall grid_fall 0 1meg
rgrid_rise grid_rise 0 1meg

* input through the source resistance
vsource source 0 dc 0.9 sin(0.9 {source_amplitude} 100k)
rsource source vin 1k

xdut vin u busy tone vcm vblock 0 trim_tone
iprobe 0 u dc 0 ac {probe}

* OTA A of sec_hi at code 16, closed as a follower on C1 to hold its operating point
xota1 u n1 n1 0 0 0 0 vdd pbias vdd 0 ota_trim
xota2 u n1 n1 0 0 0 0 vdd pbias vdd 0 ota_trim
c1 n1 0 11.8p

* phase_det with amp high, so that both of its threshold capacitors (CT and CA, 28 units) load
* u, and its comparator held in auto-zero as between windows
vdet_vout det_vout 0 0.9
vdet_on det_on 0 {vdd}
vdet_latch det_latch 0 0
xdet det_vout u det_on det_latch det_on det_on det_dec vdd 0 phase_det

* ideal 1 kOhm as the noise reference, and a quiet input for .noise
rreference reference 0 1k
creference reference 0 1p
vquiet quiet 0 dc 0 ac 1

.control
set num_threads=1
save v(u) v(tone) v(source) v(vdd) v(vcm) i(vblock) i(vcm_source)

* normal mode: a 200 mVpp, 100 kHz sine, one period on a 1024-point grid
tran 9.765625n 11.990234375u 2u 5n
meas tran iblock avg i(vblock) from=2u to=11.99u
meas tran icm_off avg i(vcm_source) from=2u to=11.99u
let ioff_na = (abs(iblock) + abs(icm_off)) * 1e9
echo "ioff_na = $&ioff_na"
linearize v(u) v(source)
set specwindow=none
fft v(u) v(source)
let harmonics = mag(v(u))
let fundamental = mag(v(source))
let thd_u_dbc = 20 * log10(sqrt(harmonics[2]^2 + harmonics[3]^2 + harmonics[4]^2 + harmonics[5]^2) / harmonics[1])
let gain_100k_db = 20 * log10(harmonics[1] / fundamental[1])
echo "thd_u_dbc = $&thd_u_dbc"
echo "gain_100k_db = $&gain_100k_db"

* trim mode: busy at 200 ns, tone falls at 600 ns and rises at 1.1 us
alterparam busy_at=200n
alterparam tone_at=100n
alterparam source_amplitude=0
reset
tran 2p 1.56u 0.5u 250p
meas tran supply avg v(vdd) from=0.5u to=1.5u
meas tran low avg v(u) from=1.0u to=1.1u
meas tran high avg v(u) from=1.45u to=1.55u
meas tran vcm_low avg v(vcm) from=1.0u to=1.1u
meas tran vcm_high avg v(vcm) from=1.45u to=1.55u
meas tran isearch avg i(vblock) from=0.55u to=1.55u
meas tran icm_avg avg i(vcm_source) from=0.55u to=1.55u
meas tran icm_max max i(vcm_source) from=0.55u to=1.55u
meas tran icm_min min i(vcm_source) from=0.55u to=1.55u
let tone_pp_mv = (high - low) * 1e3
let tone_centre_v = (high + low) / 2
let tone_centre_mv = (high + low - vcm_high - vcm_low) / 2 * 1e3
let isearch_ua = -isearch * 1e6
let ivcm_ua = ((abs(icm_max) gt abs(icm_min)) * abs(icm_max) + (abs(icm_max) le abs(icm_min)) * abs(icm_min)) * 1e6
let ivcm_avg_ua = -icm_avg * 1e6
echo "tone_pp_mv = $&tone_pp_mv"
echo "tone_centre_mv = $&tone_centre_mv"
echo "isearch_ua = $&isearch_ua"
echo "ivcm_ua = $&ivcm_ua"
echo "ivcm_avg_ua = $&ivcm_avg_ua"

* edges: 50% of the tone input, and u through the middle of its step
let half = supply / 2
meas tran tone_fall when v(tone)=$&half fall=1 td=0.55u
meas tran tone_rise when v(tone)=$&half rise=1 td=0.55u
meas tran u_fall when v(u)=$&tone_centre_v fall=1 td=0.55u
meas tran u_rise when v(u)=$&tone_centre_v rise=1 td=0.55u
let lag_ns = ((u_fall - tone_fall) + (u_rise - tone_rise)) / 2 * 1e9
echo "lag_ns = $&lag_ns"

* settling: the last time u is more than 1% of the step away from its level
set rise_at = $&tone_rise
set fall_at = $&tone_fall
set high_level = $&high
set low_level = $&low
set band = $&tone_pp_mv
linearize v(u)
let step = time[1] - time[0]
let outside_high = abs(v(u) - $high_level) gt ($band * 1e-5)
let outside_low = abs(v(u) - $low_level) gt ($band * 1e-5)
let rise_first = floor(($rise_at - 0.5u) / step)
let rise_last = floor(($rise_at + 300n - 0.5u) / step)
let fall_first = floor(($fall_at - 0.5u) / step)
let fall_last = floor(($fall_at + 300n - 0.5u) / step)
let settle_rise = vecmax(outside_high[rise_first, rise_last] * time[rise_first, rise_last]) - $rise_at
let settle_fall = vecmax(outside_low[fall_first, fall_last] * time[fall_first, fall_last]) - $fall_at
let settle_ns = ((settle_rise gt settle_fall) * settle_rise + (settle_rise le settle_fall) * settle_fall) * 1e9
echo "settle_ns = $&settle_ns"

* the centre with vcm 50 mV off 0.9 V, on a coarser step
alterparam vcm_level=0.85
reset
tran 20p 1.56u 0.5u 1n
meas tran low avg v(u) from=1.0u to=1.1u
meas tran high avg v(u) from=1.45u to=1.55u
meas tran vcm_low avg v(vcm) from=1.0u to=1.1u
meas tran vcm_high avg v(vcm) from=1.45u to=1.55u
let tone_centre_085_mv = (high + low - vcm_high - vcm_low) / 2 * 1e3
let tone_pp_085_mv = (high - low) * 1e3
echo "tone_centre_085_mv = $&tone_centre_085_mv"
echo "tone_pp_085_mv = $&tone_pp_085_mv"

alterparam vcm_level=0.95
reset
tran 20p 1.56u 0.5u 1n
meas tran low avg v(u) from=1.0u to=1.1u
meas tran high avg v(u) from=1.45u to=1.55u
meas tran vcm_low avg v(vcm) from=1.0u to=1.1u
meas tran vcm_high avg v(vcm) from=1.45u to=1.55u
let tone_centre_095_mv = (high + low - vcm_high - vcm_low) / 2 * 1e3
let tone_pp_095_mv = (high - low) * 1e3
echo "tone_centre_095_mv = $&tone_centre_095_mv"
echo "tone_pp_095_mv = $&tone_pp_095_mv"

* small signal at 10 kHz: source resistance of u in trim mode, input switch in normal mode
alterparam vcm_level=0.9
alterparam busy_on=1
alterparam busy_at=1
alterparam tone_at=1
alterparam probe=1
reset
ac lin 1 10k 10k
let rth_ohm = mag(v(u))
echo "rth_ohm = $&rth_ohm"
set thevenin = $&rth_ohm
alterparam busy_on=0
reset
ac lin 1 10k 10k
let ron_ohm = mag(v(u)) - 1k
echo "ron_ohm = $&ron_ohm"

* the resistors must make their thermal noise: u against an ideal 1 kOhm, power per ohm, 100 kHz to 1 MHz
alterparam busy_on=1
alterparam probe=0
reset
noise v(u) vquiet lin 2 100k 1meg
let noise_u_nv = onoise_total / sqrt(900k) * 1e9
echo "noise_u_nv = $&noise_u_nv"
set tone_noise = $&onoise_total
noise v(reference) vquiet lin 2 100k 1meg
let noise_ratio = ($tone_noise^2 / $thevenin) / (onoise_total^2 / 1k)
echo "noise_ratio = $&noise_ratio"
.endc
.end
