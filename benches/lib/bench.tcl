# Deck fixture, ngspice runs and the trim procedure shared by the filter's testbenches
package require Tcl 8.6

source [file join [file dirname [info script]] measure.tcl]

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable trim_cache [dict create]
    namespace export code_level alter_code
}

# signoff's settings for this run
proc bench::setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "SIGNOFF_$name is not set; run this bench through signoff"
    }
    return $::env(SIGNOFF_$name)
}

proc bench::dir {} {
    return [setting DIR]
}

proc bench::vdd {} {
    return [setting VDD]
}

# models, cells and the SPICE levels above them
proc bench::preamble {title} {
    variable root
    set text "$title\n"
    append text ".include [setting HEADER]\n"
    append text ".include [setting NETLIST]\n"
    append text ".include [file join $root spice biquad.spice]\n"
    append text ".include [file join $root spice aaf.spice]\n"
    return $text
}

# Code pins, the reference, the supply, the 1 kOhm source and the 1 pF ADC load.
# With ramp_us > 0 the supply, the reference and the code pins all rise together
# over that time, so a transient starts from a powered-down filter. A second
# tone, where given, is a source in series with the first. Without adc_load the bench
# brings its own sampling capacitor.
proc bench::fixture {code input {ramp_us 0} {tone2 {}} {adc_load 1}} {
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "trim code must be 0 to 31, got '$code'"
    }
    set vdd [vdd]
    set text ""
    if {$ramp_us > 0} {
        set edge [format %gu $ramp_us]
        append text "vdd vdd 0 pwl(0 0 $edge $vdd)\n"
        append text "iref 0 ibias pwl(0 0 $edge 10u)\n"
    } else {
        append text "vdd vdd 0 $vdd\n"
        append text "iref 0 ibias 10u\n"
    }
    append text "rref ibias 0 10meg\n"
    for {set bit 0} {$bit < 5} {incr bit} {
        set level [code_level $code $bit]
        if {$ramp_us > 0} {
            append text "vcode$bit code$bit 0 pwl(0 0 $edge $level)\n"
        } else {
            append text "vcode$bit code$bit 0 $level\n"
        }
    }
    if {$tone2 eq ""} {
        append text "vsrc source 0 $input\n"
    } else {
        append text "vsrc source tone2 $input\n"
        append text "vtone2 tone2 0 $tone2\n"
    }
    append text "rsource source vin 1k\n"
    append text "xdut vin vout code4 code3 code2 code1 code0 ibias vdd 0 aaf\n"
    if {$adc_load} {
        append text [adc_load]
    }
    return $text
}

# level of one code pin, and the alter lines that set a code on the vcode sources
proc bench::code_level {code bit} {
    return [expr {(($code >> $bit) & 1) ? [vdd] : 0}]
}

proc bench::alter_code {code} {
    set lines {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines "alter vcode$bit dc = [code_level $code $bit]"
    }
    return $lines
}

# the ADC's sampling capacitor, tracking
proc bench::adc_load {} {
    return "cadc vout 0 1p\n"
}

# Run one deck in the run folder; the log must be clean and hold every result asked for.
proc bench::run {name deck {needed {}}} {
    set dir [dir]
    set path [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set handle [open $path w]
    puts -nonewline $handle $deck
    close $handle
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b -o $log $path < /dev/null} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $name (see $log): $message"
    }
    if {![file exists $log]} {
        error "ngspice wrote no log for $name"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|simulation\(s\) aborted|timestep too small|singular matrix|no convergence} $line]} {
            error "ngspice reports a failure in $name: [string trim $line]"
        }
    }
    set values [results $text]
    foreach key $needed {
        if {![dict exists $values $key]} {
            error "$name printed no result '$key' (see $log)"
        }
    }
    return $values
}

# RESULT lines echoed by a deck's control block
proc bench::results {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^RESULT\s+(\S+)\s+(\S+)\s*$} $line -> key value]} {
            if {![string is double -strict $value]} {
                error "result $key is not a number: '$value'"
            }
            dict set values $key $value
        }
    }
    return $values
}

# One figure for signoff
proc bench::emit {name value} {
    if {![string is double -strict $value]} {
        error "figure $name is not a number: '$value'"
    }
    puts [format "%s = %.6g" $name $value]
}

# KLU runs the thirteen-cell filter about a quarter faster than the default solver,
# but breaks .noise, so a noise deck asks for sparse.
proc bench::control {body {solver klu}} {
    switch -- $solver {
        klu {set option "option klu\n"}
        sparse {set option ""}
        default {error "unknown solver '$solver'"}
    }
    return ".control\nset num_threads=1\n$option$body\n.endc\n.end\n"
}

# Small-signal gain in dB at 10 kHz and at 1 MHz, at one code
proc bench::gains_10k_1m {name title code expression} {
    set deck [preamble "* $title, code $code"]
    append deck [fixture $code "dc 0.9 ac 1"]
    append deck [control [join [list \
        "ac dec 2 10k 1meg" \
        "let gdb = $expression" \
        "let last = length(gdb) - 1" \
        "let low = gdb\[0\]" \
        "let high = gdb\[last\]" \
        "let first = real(frequency\[0\])" \
        "let final = real(frequency\[last\])" \
        "echo RESULT low \$&low" \
        "echo RESULT high \$&high" \
        "echo RESULT first \$&first" \
        "echo RESULT final \$&final"] \n]]
    set values [run $name $deck {low high first final}]
    if {abs([dict get $values first] - 1e4) > 1 || abs([dict get $values final] - 1e6) > 1} {
        error "$title at code $code did not run at 10 kHz and 1 MHz"
    }
    return [list [dict get $values low] [dict get $values high]]
}

# Trim step: gain at 1 MHz against 10 kHz
proc bench::gain_1m_db {code} {
    lassign [gains_10k_1m trim_code$code "trim step" $code "db(v(vout))"] low high
    return [expr {$high - $low}]
}

# The trim procedure, once per run folder
proc bench::trim {} {
    variable trim_cache
    if {![dict exists $trim_cache result]} {
        dict set trim_cache result [measure::trim_search bench::gain_1m_db]
    }
    return [dict get $trim_cache result]
}

# Transient from a supply ramp; returns the table of the saved nodes
proc bench::transient {name code input tstop tstart tmax nodes {tone2 {}}} {
    set deck [preamble "* $name, code $code"]
    append deck [fixture $code $input 1 $tone2]
    set vectors [lmap node $nodes {string cat "v(" $node ")"}]
    append deck [control [join [list \
        "set wr_singlescale" "set wr_vecnames" \
        "save [join $vectors]" \
        "tran $tmax $tstop $tstart $tmax" \
        "wrdata $name.txt [join $vectors]" \
        "echo RESULT done 1"] \n]]
    run $name $deck done
    return [measure::read_table [file join [dir] $name.txt]]
}

# Small-signal response of the filter in dB from 10 kHz to 10 MHz at each of a list of
# codes, one AC run a code in one deck, after the setup lines (another temperature or
# reference). Returns a dict of code -> table with the columns frequency and gdb.
proc bench::response_sweep {name title codes points_per_decade {setup {}}} {
    set body [list "set wr_singlescale" "set wr_vecnames" "save v(vout)" {*}$setup]
    foreach code $codes {
        lappend body {*}[alter_code $code] "ac dec $points_per_decade 10k 10meg" \
            "let gdb = db(v(vout))" "wrdata $name$code.txt gdb" "destroy all"
    }
    lappend body "echo RESULT done 1"
    set deck [preamble "* $title"]
    append deck [fixture 0 "dc 0.9 ac 1"]
    append deck [control [join $body \n]]
    run $name $deck done

    set tables [dict create]
    foreach code $codes {
        set table [measure::read_table [file join [dir] $name$code.txt]]
        foreach column {frequency gdb} {
            if {![dict exists $table $column]} {
                error "$name$code.txt holds no $column column"
            }
        }
        if {abs([lindex [dict get $table frequency] 0] - 1e4) > 1} {
            error "$title at code $code does not start at 10 kHz"
        }
        dict set tables $code $table
    }
    return $tables
}

# Phase margin from the table of a Tian probe run (columns vv, vi, ii, iv)
proc bench::probe_phase_margin {table} {
    set columns {}
    foreach name {vv vi ii iv} {
        foreach part {real imag} {
            set column "$part\($name\)"
            if {![dict exists $table $column]} {
                error "probe table holds no $column column"
            }
            lappend columns [dict get $table $column]
        }
    }
    lassign [measure::loop_gain_tian {*}$columns] t_re t_im
    return [measure::phase_margin [dict get $table frequency] $t_re $t_im]
}
