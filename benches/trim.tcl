# trim: all 32 codes swept, and the trim procedure run as the MCU would
source [file join [file dirname [info script]] lib bench.tcl]
bench::use_argument

# sweep of every code, and the cutoff of each
set codes {}
for {set code 0} {$code < 32} {incr code} {
    lappend codes $code
}
# The codes are swept in Gray order, one leg switching from each code to the next, so that
# each operating point starts near the last one.
set gray {}
foreach code $codes {
    lappend gray [expr {$code ^ ($code >> 1)}]
}
set sweep [bench::response_sweep sweep "trim sweep" $gray 40]

# The procedure reads the 1 MHz gain against 10 kHz, both points of the sweep, so it
# runs on the sweep's tables rather than in a session of its own.
set gains [dict create]
set cutoffs {}
foreach code $codes {
    set table [dict get $sweep $code]
    set frequencies [dict get $table frequency]
    set response [dict get $table gdb]
    lappend cutoffs [measure::cutoff $frequencies $response]
    set index [measure::point_index $frequencies 1e6]
    dict set gains $code [expr {[lindex $response $index] - [lindex $response 0]}]
}
set trimmed [measure::trim_search [list bench::measured_gain $gains]]
set code_trimmed [dict get $trimmed code]
set gain_10k [lindex [dict get $sweep $code_trimmed gdb] 0]

set code_best [measure::best_code $codes $cutoffs 1e6]
bench::emit fc_best_mhz [expr {[lindex $cutoffs $code_best] / 1e6}]
bench::emit fc_trimmed_mhz [expr {[lindex $cutoffs $code_trimmed] / 1e6}]
bench::emit code_best $code_best
bench::emit code_trimmed $code_trimmed
bench::emit fc_code0_mhz [expr {[lindex $cutoffs 0] / 1e6}]
bench::emit fc_code16_mhz [expr {[lindex $cutoffs 16] / 1e6}]
bench::emit fc_code31_mhz [expr {[lindex $cutoffs 31] / 1e6}]
bench::emit gain_10k_db $gain_10k
