# ota_block: one ota_trim on its own bias_gen, its transconductance over the trim codes
source [file join [file dirname [info script]] lib bench.tcl]

namespace eval block {
    namespace import ::bench::code_level ::bench::alter_code
    variable codes {}
    for {set code 0} {$code < 32} {incr code} {
        lappend codes $code
    }
}

# First frequency at which a curve reaches a level, interpolated on log frequency
proc block::crossing {frequencies values level} {
    measure::check_frequencies $frequencies
    measure::check_numbers values $values
    measure::check_lengths frequencies $frequencies values $values
    measure::check_number level $level
    for {set index 1} {$index < [llength $frequencies]} {incr index} {
        set before [expr {double([lindex $values [expr {$index - 1}]]) - $level}]
        set after [expr {double([lindex $values $index]) - $level}]
        if {$before == 0} {
            return [lindex $frequencies [expr {$index - 1}]]
        }
        if {($before < 0) != ($after < 0) || $after == 0} {
            set lower [lindex $frequencies [expr {$index - 1}]]
            set upper [lindex $frequencies $index]
            set share [expr {$before / ($before - $after)}]
            return [expr {$lower * pow(double($upper) / $lower, $share)}]
        }
    }
    error "curve never reaches $level between [lindex $frequencies 0] and [lindex $frequencies end]"
}

# Lag of a transconductance at one frequency, in degrees, from its phase in degrees
proc block::excess_phase {frequencies phases frequency} {
    return [expr {-[measure::gain_at $frequencies $phases $frequency]}]
}

# code pins as DC sources
proc block::code_sources {code} {
    set text ""
    for {set bit 0} {$bit < 5} {incr bit} {
        append text "vcode$bit code$bit 0 [code_level $code $bit]\n"
    }
    return $text
}

proc block::read_run {name columns} {
    set table [measure::read_table [file join [bench::dir] $name.txt]]
    foreach column [list frequency {*}$columns] {
        if {![dict exists $table $column]} {
            error "$name.txt holds no $column column"
        }
    }
    return $table
}

# One OTA at every code. It has its own supply source, and vforce holds out at 0.9 V
# so that its current is the short-circuit output current.
proc block::run_ota {} {
    set vdd [bench::vdd]
    set deck [bench::preamble "* ota_trim block, all codes"]
    append deck "vdd vdd 0 $vdd\n"
    append deck "vdd_ota vdd_ota 0 $vdd\n"
    append deck "iref 0 ibias 10u\n"
    append deck "rref ibias 0 10meg\n"
    append deck "xbias ibias pbias vdd 0 bias_gen\n"
    append deck [code_sources 0]
    append deck "vinp inp 0 dc 0.9 ac 1\n"
    append deck "vinn inn 0 dc 0.9\n"
    append deck "vforce out 0 dc 0.9 ac 0\n"
    append deck "xota inp inn out code0 code1 code2 code3 code4 pbias vdd_ota 0 ota_trim\n"

    set body {"set wr_singlescale" "set wr_vecnames"}
    set needed {}
    variable codes
    foreach code $codes {
        lappend body {*}[alter_code $code]
        lappend body "op" "let supply = -i(vdd_ota)" "echo RESULT supply$code \$&supply"
        lappend body "ac dec 100 10k 10meg"
        lappend body "let magnitude = mag(i(vforce))" "let phase_deg = 180 / pi * cph(i(vforce))"
        lappend body "wrdata ota$code.txt magnitude phase_deg"
        lappend needed supply$code
    }

    # output conductance from a source on out, inputs at AC ground
    lappend body {*}[alter_code 16]
    lappend body "alter vinp ac = 0" "alter vforce ac = 1"
    lappend body "ac lin 1 10k 10k" "let conductance = -real(i(vforce))" "echo RESULT go \$&conductance"
    lappend needed go

    append deck [bench::control [join $body \n]]
    return [bench::run ota $deck $needed]
}

# phase of the whole filter at every code, for its w0
proc block::run_filter {} {
    set deck [bench::preamble "* filter phase, all codes"]
    append deck [bench::fixture 0 "dc 0.9 ac 1"]
    set body {"set wr_singlescale" "set wr_vecnames"}
    variable codes
    foreach code $codes {
        lappend body {*}[alter_code $code]
        lappend body "ac dec 100 10k 10meg"
        lappend body "let phase_deg = 180 / pi * cph(v(vout))"
        lappend body "wrdata filter$code.txt phase_deg"
    }
    lappend body "echo RESULT done 1"
    append deck [bench::control [join $body \n]]
    bench::run filter $deck done
}

proc block::main {} {
    variable codes
    set values [run_ota]
    run_filter

    # transconductance at 10 kHz, and its lag at the filter's w0
    foreach code $codes {
        set ota [read_run ota$code {magnitude phase_deg}]
        set frequencies [dict get $ota frequency]
        set g($code) [measure::gain_at $frequencies [dict get $ota magnitude] 1e4]
        set supply($code) [dict get $values supply$code]
        if {$g($code) <= 0 || $supply($code) <= 0} {
            error "code $code gives G = $g($code) S at a supply current of $supply($code) A"
        }

        set filter [read_run filter$code phase_deg]
        set f0($code) [crossing [dict get $filter frequency] [dict get $filter phase_deg] -90]
        set excess($code) [excess_phase $frequencies [dict get $ota phase_deg] $f0($code)]
    }

    # Every current in the OTA is mirrored from the DAC sum, so its supply current is
    # proportional to the tail current and stands in for it in the fit.
    set log_supply [lmap code $codes {expr {log($supply($code))}}]
    set log_g [lmap code $codes {expr {log($g($code))}}]
    set exponent [measure::fit_slope $log_supply $log_g]

    set go [dict get $values go]
    if {$go <= 0} {
        error "output conductance at code 16 is not positive: $go S"
    }

    foreach code $codes {
        bench::emit g_code${code}_us [expr {$g($code) * 1e6}]
    }
    bench::emit g_exponent $exponent
    foreach code {0 16 31} {
        bench::emit excess_phase_code${code}_deg $excess($code)
    }
    bench::emit excess_phase_max_deg [tcl::mathfunc::max {*}[lmap code $codes {set excess($code)}]]
    bench::emit f0_code16_mhz [expr {$f0(16) / 1e6}]
    bench::emit go_code16_us [expr {$go * 1e6}]
    bench::emit ota_gain_code16_db [expr {20 * log10($g(16) / $go)}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    block::main
}
