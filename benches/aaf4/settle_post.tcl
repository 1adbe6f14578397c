# settle: time for G to come within 0.5% of its final value after each code step
source [file join [file dirname [info script]] .. lib bench.tcl]

set table [measure::read_table [file join [bench::dir] settle.txt]]
set times [dict get $table time]
set g [dict get $table gcell]

# code steps of settle.sp, each held 4 us; the final G is the mean of its last 0.5 us
set settle [dict create]
foreach {edge end label} {5e-6 9e-6 15_to_16 9e-6 13e-6 16_to_8 13e-6 17e-6 8_to_24} {
    set time [measure::settling_time $times $g $edge $end 0.005 0.5e-6]
    dict set settle $label $time
    bench::emit settle_${label}_ns [expr {$time * 1e9}]
}

# bit 4 is set from 15 and again from 8; bit 3 is tried as bit 4 clears
bench::emit settle_bit4_ns [expr {1e9 * max([dict get $settle 15_to_16], [dict get $settle 8_to_24])}]
bench::emit settle_bit3_ns [expr {1e9 * [dict get $settle 16_to_8]}]
