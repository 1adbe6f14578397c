# thd: 200 mVpp at 100 kHz after trim
source [file join [file dirname [info script]] lib bench.tcl]
bench::use_argument

set code [dict get [bench::trim] code]

# The sine starts from the operating point, and two periods are recorded from 2 us, once
# the filter's response to its start has decayed. A 50 ns step reads the same THD as 5 ns
# within 0.03 dB.
set table [bench::transient thd $code "sin(0.9 0.1 100k)" 22u 1.9u 50n {vout} {} 0]
bench::emit thd_dbc [measure::thd [dict get $table time] [dict get $table v(vout)] 1e5]
bench::emit code_trimmed $code
