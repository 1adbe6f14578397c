* phase_det: trip points of the phase and amplitude windows, decision time, supply current and loads
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The held charge must stay exact to tens of attocoulombs: the default chgtol of 10 fC
* moves the trip by a few tenths of a millivolt. Gear integration, because the
* trapezoidal rule rings in the capacitor currents that the load figures integrate.
.option chgtol=1e-18 method=gear

* sample capacitor units: the phase ratio is units_tone / units_sample, and the amplitude
* ratio adds units_amp to units_tone
.param units_tone=12 units_amp=15.5 units_sample=31

* timing: az falls at count 9, and latch rises at count 1 half a tone period later,
* or five and a half periods later for the rounding decision
.param fall_at=562.5n short_window=500n long_window=5.5u

* windows one period later, with amp changed while az is high: an amplitude window
* (az 4 clk after the tone falls, latch 4 clk after it rises, amp rising 1.35 us before)
* and a phase window (amp falling 1.16 us before)
.param amp_at=400n amp_fall_at=1750n late_fall_at=1562.5n

* supplies: the cell apart from its drivers, so that its own current can be read
vdd vdd 0 {vdd}
vblock vblock 0 dc {vdd} pwl(0 0 20n {vdd})

* control shapes, selected by the gains of the E sources (alter keeps the mismatch draw)
vratio ratio 0 {units_tone/units_sample}
vratio_amp ratio_amp 0 {(units_tone+units_amp)/units_sample}
ven_shape en_shape 0 pwl(0 0 20n 0 21n 1)
vaz_short az_short 0 pwl(0 0 20n 0 21n 1 {fall_at} 1 {fall_at+1n} 0 {fall_at+short_window+62.5n} 0 {fall_at+short_window+63.5n} 1)
vaz_long az_long 0 pwl(0 0 20n 0 21n 1 {fall_at} 1 {fall_at+1n} 0 {fall_at+long_window+62.5n} 0 {fall_at+long_window+63.5n} 1)
vlatch_short latch_short 0 pwl(0 0 {fall_at+short_window} 0 {fall_at+short_window+1n} 1 {fall_at+short_window+62.5n} 1 {fall_at+short_window+63.5n} 0)
vlatch_long latch_long 0 pwl(0 0 {fall_at+long_window} 0 {fall_at+long_window+1n} 1 {fall_at+long_window+62.5n} 1 {fall_at+long_window+63.5n} 0)
vaz_amp az_amp 0 pwl(0 0 20n 0 21n 1 {amp_fall_at} 1 {amp_fall_at+1n} 0 {amp_fall_at+short_window+62.5n} 0 {amp_fall_at+short_window+63.5n} 1)
vlatch_amp latch_amp 0 pwl(0 0 {amp_fall_at+short_window} 0 {amp_fall_at+short_window+1n} 1 {amp_fall_at+short_window+62.5n} 1 {amp_fall_at+short_window+63.5n} 0)
vaz_late az_late 0 pwl(0 0 20n 0 21n 1 {late_fall_at} 1 {late_fall_at+1n} 0 {late_fall_at+short_window+62.5n} 0 {late_fall_at+short_window+63.5n} 1)
vlatch_late latch_late 0 pwl(0 0 {late_fall_at+short_window} 0 {late_fall_at+short_window+1n} 1 {late_fall_at+short_window+62.5n} 1 {late_fall_at+short_window+63.5n} 0)
vamp_rise amp_rise 0 pwl(0 0 {amp_at} 0 {amp_at+1n} 1)
vamp_fall amp_fall 0 pwl(0 1 {amp_at} 1 {amp_at+1n} 0)
een en_in 0 en_shape 0 {vdd}
eaz_short az_mid 0 az_short 0 {vdd}
eaz_long az_mid2 az_mid az_long 0 0
eaz_amp az_mid3 az_mid2 az_amp 0 0
eaz_late az_in az_mid3 az_late 0 0
elatch_short latch_mid 0 latch_short 0 {vdd}
elatch_long latch_mid2 latch_mid latch_long 0 0
elatch_amp latch_mid3 latch_mid2 latch_amp 0 0
elatch_late latch_in latch_mid3 latch_late 0 0
eamp_rise amp_mid 0 amp_rise 0 0
eamp_fall amp_in amp_mid amp_fall 0 0
xbuffer_en en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbuffer_amp amp_in 0 0 vdd vdd amp sky130_fd_sc_hd__buf_2
xbuffer_az az_in 0 0 vdd vdd az sky130_fd_sc_hd__buf_2
xbuffer_latch latch_in 0 0 vdd vdd latch sky130_fd_sc_hd__buf_2

* tone node: 40 mV steps in 1 ns about vdd/2, high for the first half of each microsecond
vtone tone 0 dc {vdd/2+0.02} pulse({vdd/2+0.02} {vdd/2-0.02} 500n 1n 1n 499n 1u)
rtone tone u_source 100
vmeter_u u_source u 0

* filter output: 25 pF behind 1 kOhm at 0.9 V, a 5 mV probe step while az is high,
* the trial step in the window, and an optional 1 MHz tone response that crosses zero near
* the two samples as it does at the threshold; the late steps serve the windows one period later
vlevel level 0 0.9
vprobe_shape probe_shape 0 pwl(0 0 300n 0 320n 1)
vstep_shape step_shape 0 pwl(0 0 {fall_at+250n} 0 {fall_at+270n} 1)
vstep_late_shape step_late_shape 0 pwl(0 0 1700n 0 1720n 1)
vstep_amp_shape step_amp_shape 0 pwl(0 0 1950n 0 1970n 1)
vsine_shape sine_shape 0 sin(0 1 1meg 0 0 152.5)
eprobe probe_out level probe_shape 0 0.005
estep step_out probe_out step_shape 0 0
estep_late step_late_out step_out step_late_shape 0 0
estep_amp step_amp_out step_late_out step_amp_shape 0 0
esine filtered step_amp_out sine_shape 0 0
rsource filtered vout_node 1k
cvout vout_node 0 25p
vmeter_vout vout_node vout 0

xdut vout u az latch en amp dec vblock 0 phase_det

.control
set num_threads=1
save v(vdd) v(ratio) v(ratio_amp) v(amp) v(vout) v(u) v(az) v(latch) v(dec) i(vblock) i(vmeter_vout) i(vmeter_u)

* plain bit: 500 ns window, first a run without a step
tran 2n 1.2u
meas tran supply avg v(vdd) from=100n to=1.1u
meas tran units avg v(ratio) from=100n to=1.1u
meas tran units_amp avg v(ratio_amp) from=100n to=1.1u
let half = supply / 2
set threshold = $&half
set full = $&supply
set ratio = $&units
set ratio_amp = $&units_amp
meas tran t_az when v(az)=$threshold fall=1
meas tran t_latch when v(latch)=$threshold rise=1
meas tran v_az find v(vout) at=t_az
meas tran v_latch find v(vout) at=t_latch
meas tran u_az find v(u) at=t_az
meas tran u_latch find v(u) at=t_latch
let start = -$ratio * (u_latch - u_az) - (v_latch - v_az)
let below = start - 1m
let above = start + 1m
set lo = $&below
set hi = $&above
setplot const
let k = 0
while k < 9
  let mid = ($lo + $hi) / 2
  alter estep gain = $&mid
  tran 2n 1.2u
  meas tran decision find v(dec) at=1187.5n
  if decision > $threshold
    set hi = $&mid
  else
    set lo = $&mid
  end
  setplot const
  let k = k + 1
end
let trip_step = ($lo + $hi) / 2
set trip_gain = $&trip_step

* the trip, measured at the pins
alter estep gain = $trip_gain
tran 2n 1.2u
meas tran t_az when v(az)=$threshold fall=1
meas tran t_latch when v(latch)=$threshold rise=1
meas tran v_az find v(vout) at=t_az
meas tran v_latch find v(vout) at=t_latch
meas tran u_az find v(u) at=t_az
meas tran u_latch find v(u) at=t_latch
let trip_mv = (v_latch - v_az) * 1e3
let du_mv = (u_latch - u_az) * 1e3
let r_eff_phase = -trip_mv / du_mv
let error_phase_mv = trip_mv + $ratio * du_mv
echo "trip_mv = $&trip_mv"
echo "du_mv = $&du_mv"
echo "r_eff_phase = $&r_eff_phase"
echo "error_phase_mv = $&error_phase_mv"
set trip_at = $&trip_mv
set error_phase = $&error_phase_mv
setplot const

* amplitude window, amp rising 1.35 us before it while az is high
alter estep gain = 0
alter eamp_rise gain = $full
alter eaz_short gain = 0
alter eaz_amp gain = $full
alter elatch_short gain = 0
alter elatch_amp gain = $full
tran 2n 2.4u
meas tran t_az when v(az)=$threshold fall=1
meas tran t_latch when v(latch)=$threshold rise=1
meas tran v_az find v(vout) at=t_az
meas tran v_latch find v(vout) at=t_latch
meas tran u_az find v(u) at=t_az
meas tran u_latch find v(u) at=t_latch
let start = -$ratio_amp * (u_latch - u_az) - (v_latch - v_az)
let below = start - 1m
let above = start + 1m
set lo = $&below
set hi = $&above
setplot const
let k = 0
while k < 9
  let mid = ($lo + $hi) / 2
  alter estep_amp gain = $&mid
  tran 2n 2.4u
  meas tran decision find v(dec) at=2375n
  if decision > $threshold
    set hi = $&mid
  else
    set lo = $&mid
  end
  setplot const
  let k = k + 1
end
let trip_step = ($lo + $hi) / 2
alter estep_amp gain = $&trip_step
tran 0.5n 2.4u
meas tran t_az when v(az)=$threshold fall=1
meas tran t_latch when v(latch)=$threshold rise=1
meas tran v_az find v(vout) at=t_az
meas tran v_latch find v(vout) at=t_latch
meas tran u_az find v(u) at=t_az
meas tran u_latch find v(u) at=t_latch
meas tran qu_amp integ i(vmeter_u) from=1995n to=2055n
let trip_amp_mv = (v_latch - v_az) * 1e3
let du_amp_mv = (u_latch - u_az) * 1e3
let r_eff_amp = -trip_amp_mv / du_amp_mv
let error_amp_mv = trip_amp_mv + $ratio_amp * du_amp_mv
let cu_amp_ff = qu_amp / 40m * 1e15
echo "trip_amp_mv = $&trip_amp_mv"
echo "du_amp_mv = $&du_amp_mv"
echo "r_eff_amp = $&r_eff_amp"
echo "error_amp_mv = $&error_amp_mv"
echo "cu_amp_ff = $&cu_amp_ff"
set error_amp = $&error_amp_mv
setplot const

* phase window one period late, first with amp low, then with amp falling 1.16 us before it
alter eamp_rise gain = 0
alter estep_amp gain = 0
alter eaz_amp gain = 0
alter eaz_late gain = $full
alter elatch_amp gain = 0
alter elatch_late gain = $full
let below = $trip_gain - 1m
let above = $trip_gain + 1m
set lo = $&below
set hi = $&above
setplot const
let k = 0
while k < 8
  let mid = ($lo + $hi) / 2
  alter estep_late gain = $&mid
  tran 2n 2.2u
  meas tran decision find v(dec) at=2187.5n
  if decision > $threshold
    set hi = $&mid
  else
    set lo = $&mid
  end
  setplot const
  let k = k + 1
end
let trip_late = ($lo + $hi) / 2
let trip_late_mv = trip_late * 1e3
let late_shift_mv = trip_late_mv - $trip_at
echo "late_shift_mv = $&late_shift_mv"
set trip_late_gain = $&trip_late
alter eamp_fall gain = $full
let below = $trip_late_gain - 0.25m
let above = $trip_late_gain + 0.25m
set lo = $&below
set hi = $&above
setplot const
let k = 0
while k < 7
  let mid = ($lo + $hi) / 2
  alter estep_late gain = $&mid
  tran 2n 2.2u
  meas tran decision find v(dec) at=2187.5n
  if decision > $threshold
    set hi = $&mid
  else
    set lo = $&mid
  end
  setplot const
  let k = k + 1
end
let amp_switch_mv = (($lo + $hi) / 2 - $trip_late_gain) * 1e3
echo "amp_switch_mv = $&amp_switch_mv"
alter eamp_fall gain = 0
alter eaz_late gain = 0
alter elatch_late gain = 0
alter estep_late gain = 0
alter eaz_short gain = $full
alter elatch_short gain = $full

let error_phase = $error_phase
let error_amp = $error_amp
if abs(error_amp) > abs(error_phase)
  let error_mv = error_amp
else
  let error_mv = error_phase
end
echo "error_mv = $&error_mv"
setplot const

* 1 mV above the trip: decision time, supply current, and the charge into vout and u
* for the loads, taken again with neither the probe nor the step to remove what the
* cell draws on its own
let over = $trip_gain + 1m
set over_gain = $&over
alter estep gain = $over_gain
tran 0.5n 1.2u
meas tran t_latch when v(latch)=$threshold rise=1
meas tran t_dec when v(dec)=$threshold rise=1
let decide_ns = (t_dec - t_latch) * 1e9
echo "decide_ns = $&decide_ns"
meas tran isearch avg i(vblock) from=150n to=1150n
let isearch_ua = -isearch * 1e6
echo "isearch_ua = $&isearch_ua"
meas tran q_az integ i(vmeter_vout) from=290n to=450n
meas tran q_window integ i(vmeter_vout) from={562.5n+240n} to={562.5n+400n}
meas tran qu_az integ i(vmeter_u) from=495n to=555n
meas tran qu_window integ i(vmeter_u) from=995n to=1055n
set q_az_step = $&q_az
set q_window_step = $&q_window
let cu_az_ff = -qu_az / 40m * 1e15
let cu_window_ff = qu_window / 40m * 1e15
echo "cu_az_ff = $&cu_az_ff"
echo "cu_window_ff = $&cu_window_ff"
setplot const
alter eprobe gain = 0
alter estep gain = 0
tran 0.5n 1.2u
meas tran q_az integ i(vmeter_vout) from=290n to=450n
meas tran q_window integ i(vmeter_vout) from={562.5n+240n} to={562.5n+400n}
let cvout_az_ff = ($q_az_step - q_az) / 5m * 1e15
let cvout_window_ff = ($q_window_step - q_window) / $over_gain * 1e15
echo "cvout_az_ff = $&cvout_az_ff"
echo "cvout_window_ff = $&cvout_window_ff"
setplot const
* rounding decision: 5.5 us window, the tone still running
alter eprobe gain = 5m
alter eaz_short gain = 0
alter eaz_long gain = $full
alter elatch_short gain = 0
alter elatch_long gain = $full
let below = $trip_gain - 0.25m
let above = $trip_gain + 0.25m
set lo = $&below
set hi = $&above
setplot const
let k = 0
while k < 5
  let mid = ($lo + $hi) / 2
  alter estep gain = $&mid
  tran 5n 6.2u
  meas tran decision find v(dec) at=6187.5n
  if decision > $threshold
    set hi = $&mid
  else
    set lo = $&mid
  end
  setplot const
  let k = k + 1
end
let trip_long_mv = ($lo + $hi) / 2 * 1e3
let leak_mv = trip_long_mv - $trip_at
echo "trip_long_mv = $&trip_long_mv"
echo "leak_mv = $&leak_mv"
alter eaz_short gain = $full
alter eaz_long gain = 0
alter elatch_short gain = $full
alter elatch_long gain = 0

* an 18 mV tone response through the window: the delay of the samples after the pin
* edges, from the shift of the trip and the slopes of vout there
alter esine gain = 18m
alter estep gain = 0
tran 2n 1.2u
meas tran t_az when v(az)=$threshold fall=1
meas tran t_latch when v(latch)=$threshold rise=1
meas tran v_az find v(vout) at=t_az
meas tran v_latch find v(vout) at=t_latch
meas tran u_az find v(u) at=t_az
meas tran u_latch find v(u) at=t_latch
let start = -$ratio * (u_latch - u_az) - (v_latch - v_az)
let below = start - 1m
let above = start + 1m
set lo = $&below
set hi = $&above
setplot const
let k = 0
while k < 8
  let mid = ($lo + $hi) / 2
  alter estep gain = $&mid
  tran 2n 1.2u
  meas tran decision find v(dec) at=1187.5n
  if decision > $threshold
    set hi = $&mid
  else
    set lo = $&mid
  end
  setplot const
  let k = k + 1
end
let tone_gain = ($lo + $hi) / 2
alter estep gain = $&tone_gain
tran 2n 1.2u
meas tran t_az when v(az)=$threshold fall=1
meas tran t_latch when v(latch)=$threshold rise=1
meas tran v_az find v(vout) at=t_az
meas tran v_latch find v(vout) at=t_latch
let az_before = t_az - 2n
let az_after = t_az + 2n
let latch_before = t_latch - 2n
let latch_after = t_latch + 2n
meas tran v_az_before find v(vout) at=$&az_before
meas tran v_az_after find v(vout) at=$&az_after
meas tran v_latch_before find v(vout) at=$&latch_before
meas tran v_latch_after find v(vout) at=$&latch_after
let slope_az = (v_az_after - v_az_before) / 4n
let slope_latch = (v_latch_after - v_latch_before) / 4n
let tone_trip_mv = (v_latch - v_az) * 1e3
let tone_shift_mv = tone_trip_mv - $trip_at
let sample_delay_ns = -tone_shift_mv * 1e-3 / (slope_latch - slope_az) * 1e9
echo "tone_shift_mv = $&tone_shift_mv"
echo "sample_delay_ns = $&sample_delay_ns"
alter esine gain = 0
setplot const

* en low: dec held low and the same loads on vout and u, then the leakage once the
* floating stage nodes have settled, a few microseconds after the supply ramp
alter een gain = 0
alter eprobe gain = 0
tran 0.5n 1.2u
meas tran q_off integ i(vmeter_vout) from=290n to=450n
set q_off_quiet = $&q_off
setplot const
alter eprobe gain = 5m
tran 0.5n 1.2u
meas tran dec_high max v(dec) from=100n to=1.2u
meas tran q_off integ i(vmeter_vout) from=290n to=450n
meas tran qu_off integ i(vmeter_u) from=495n to=555n
let dec_off_v = dec_high
let cvout_off_ff = (q_off - $q_off_quiet) / 5m * 1e15
let cu_off_ff = -qu_off / 40m * 1e15
echo "dec_off_v = $&dec_off_v"
echo "cvout_off_ff = $&cvout_off_ff"
echo "cu_off_ff = $&cu_off_ff"
tran 5n 5u
meas tran ioff avg i(vblock) from=4u to=5u
meas tran iu_off avg i(vmeter_u) from=4u to=5u
let ioff_na = -ioff * 1e9
let iu_off_na = iu_off * 1e9
echo "ioff_na = $&ioff_na"
echo "iu_off_na = $&iu_off_na"
.endc
.end
