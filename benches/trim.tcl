# trim: all 32 codes swept, and the trim procedure run as the MCU would
source [file join [file dirname [info script]] lib bench.tcl]

# trim procedure
set trimmed [bench::trim]
set code_trimmed [dict get $trimmed code]

# sweep of every code
set body {}
for {set code 0} {$code < 32} {incr code} {
    for {set bit 0} {$bit < 5} {incr bit} {
        set level [expr {(($code >> $bit) & 1) ? [bench::vdd] : 0}]
        lappend body "alter vcode$bit dc = $level"
    }
    lappend body "ac dec 40 10k 10meg" "let gdb = db(v(vout))" "wrdata sweep$code.txt gdb" "destroy all"
}
lappend body "echo RESULT done 1"
set deck [bench::preamble "* trim sweep"]
append deck [bench::fixture 0 "dc 0.9 ac 1"]
append deck [bench::control "set wr_singlescale\nset wr_vecnames\nsave v(vout)\n[join $body \n]"]
bench::run sweep $deck done

# cutoff of each code
set codes {}
set cutoffs {}
for {set code 0} {$code < 32} {incr code} {
    set table [measure::read_table [file join [bench::dir] sweep$code.txt]]
    set frequencies [dict get $table frequency]
    set gains [dict get $table gdb]
    if {abs([lindex $frequencies 0] - 1e4) > 1} {
        error "sweep of code $code does not start at 10 kHz"
    }
    lappend codes $code
    lappend cutoffs [measure::cutoff $frequencies $gains]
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
