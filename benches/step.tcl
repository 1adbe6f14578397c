# step: 100 mV input step after trim
source [file join [file dirname [info script]] lib bench.tcl]

set code [dict get [bench::trim] code]

# Step at 20 us with a 10 ns edge. The filter needs up to about 12 us after the supply ramp
# to start, because bias_gen's 1 uA charges the DAC gates of all 13 cells on pbias.
set table [bench::transient step $code "pwl(0 0.85 20u 0.85 20.01u 0.95)" 30u 19u 5n {vout}]
bench::emit overshoot_pct [measure::overshoot [dict get $table time] [dict get $table v(vout)] 20.005e-6]
bench::emit code_trimmed $code
