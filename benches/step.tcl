# step: 100 mV input step after trim, and the start-up from the supply ramp before it
source [file join [file dirname [info script]] lib bench.tcl]

set code [dict get [bench::trim] code]

# Step at 6 us with a 10 ns edge, once the filter has started (pbias settles by about
# 3 us at ss_cold). The response has settled well within the 4 us that follow.
set table [bench::transient step $code "pwl(0 0.85 6u 0.85 6.01u 0.95)" 10u 0 10n {vout}]
set times [dict get $table time]
set vout [dict get $table v(vout)]
bench::emit overshoot_pct [measure::overshoot $times $vout 6.005e-6]

# start-up: vout within 1 mV of its value at 5.5 to 5.99 us, from the start of the ramp
set settled [measure::settling_time $times $vout 0 5.99e-6 [expr {1e-3 / 0.85}] 0.49e-6]
bench::emit startup_us [expr {$settled * 1e6}]
bench::emit code_trimmed $code
