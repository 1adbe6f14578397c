# thd: 200 mVpp at 100 kHz after trim
source [file join [file dirname [info script]] lib bench.tcl]
bench::use_argument

set code [dict get [bench::trim] code]

# The sine starts at 2 us, once the supply ramp is over; pbias has settled by about 3 us at
# ss_cold. Two periods from 6 us; a 50 ns step reads the same THD as 5 ns within 0.03 dB.
set table [bench::transient thd $code "sin(0.9 0.1 100k 2u)" 26u 5.9u 50n {vout}]
bench::emit thd_dbc [measure::thd [dict get $table time] [dict get $table v(vout)] 1e5]
bench::emit code_trimmed $code
