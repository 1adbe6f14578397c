# trim: all 32 codes swept, and the trim procedure run as the MCU would
source [file join [file dirname [info script]] lib bench.tcl]

# trim procedure
set trimmed [bench::trim]
set code_trimmed [dict get $trimmed code]

# sweep of every code, and the cutoff of each
set codes {}
for {set code 0} {$code < 32} {incr code} {
    lappend codes $code
}
set sweep [bench::response_sweep sweep "trim sweep" $codes 40]
set cutoffs {}
foreach code $codes {
    set table [dict get $sweep $code]
    set gains [dict get $table gdb]
    lappend cutoffs [measure::cutoff [dict get $table frequency] $gains]
    if {$code == $code_trimmed} {
        set gain_10k [lindex $gains 0]
    }
}

set code_best [measure::best_code $codes $cutoffs 1e6]
bench::emit fc_best_mhz [expr {[lindex $cutoffs $code_best] / 1e6}]
bench::emit fc_trimmed_mhz [expr {[lindex $cutoffs $code_trimmed] / 1e6}]
bench::emit code_best $code_best
bench::emit code_trimmed $code_trimmed
bench::emit fc_code0_mhz [expr {[lindex $cutoffs 0] / 1e6}]
bench::emit fc_code16_mhz [expr {[lindex $cutoffs 16] / 1e6}]
bench::emit fc_code31_mhz [expr {[lindex $cutoffs 31] / 1e6}]
bench::emit gain_10k_db $gain_10k
