# Deck fixture, ngspice runs and the trim procedure shared by the filter's testbenches
package require Tcl 8.6

source [file join [file dirname [info script]] measure.tcl]

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable trim_cache [dict create]
    variable product aaf
    # the input's common mode: vin's DC level in the AC benches and aaf4's vcm
    variable common_mode 0.9
    namespace export code_level alter_code
}

# The filter under test: aaf, or aaf4 with its logic held still (the analog part with its
# kit buffers, the control lines in normal mode and the code lines from the pins).
proc bench::use {name} {
    variable product
    if {$name ni {aaf aaf4}} {
        error "no filter named '$name'"
    }
    set product $name
}

# bench script argument: the filter, aaf when none is given
proc bench::use_argument {} {
    use [expr {$::argc > 0 ? [lindex $::argv 0] : "aaf"}]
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
    variable product
    set text "$title\n"
    append text ".include [setting HEADER]\n"
    append text ".include [setting NETLIST]\n"
    if {$product eq "aaf"} {
        append text ".include [file join $root spice biquad.spice]\n"
        append text ".include [file join $root spice aaf.spice]\n"
    } else {
        append text ".include [standard_cells]\n"
        append text ".include [file join $root spice sec_hi.spice]\n"
        append text ".include [file join $root spice sec_lo.spice]\n"
        append text ".include [file join $root spice aaf4.spice]\n"
    }
    return $text
}

# The kit standard cells that aaf4 uses, copied from the kit's library into the run folder
# once, because the whole library takes seconds to read.
proc bench::standard_cells {{names {sky130_fd_sc_hd__buf_2}}} {
    set path [file join [dir] standard_cells.spice]
    if {[file exists $path]} {
        return $path
    }
    set library [file join [setting_or_default PDK_ROOT /opt/pdk] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set channel [open $library r]
    set text [read $channel]
    close $channel
    set out "* kit standard cells, copied from $library\n"
    foreach name $names {
        set first [string first "\n.subckt $name " $text]
        set last [string first "\n.ends" $text $first]
        if {$first < 0 || $last < 0} {
            error "the kit's library holds no cell $name"
        }
        append out [string range $text $first+1 $last+5]\n
    }
    set channel [open $path w]
    puts -nonewline $channel $out
    close $channel
    return $path
}

proc bench::setting_or_default {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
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
    append text [dut $ramp_us]
    if {$adc_load} {
        append text [adc_load]
    }
    return $text
}

# The filter. aaf4's control lines stay in normal mode: busy, tone, latch and amp low, az
# high. Without a supply ramp, the operating points start from the nodesets of the standby
# state at the run's corner (benches/nodesets/ and benches/aaf4/nodesets/, written by make
# nodesets).
proc bench::dut {ramp_us} {
    variable product
    variable root
    if {$product eq "aaf"} {
        set text "xdut vin vout code4 code3 code2 code1 code0 ibias vdd 0 aaf\n"
        if {$ramp_us == 0} {
            append text ".include [nodesets]\n"
        }
        return $text
    }
    set vdd [vdd]
    set text ""
    foreach {line level} [list busy 0 tone 0 az $vdd latch 0 amp 0] {
        if {$ramp_us > 0 && $level != 0} {
            append text "v$line ${line}_in 0 pwl(0 0 [format %gu $ramp_us] $level)\n"
        } else {
            append text "v$line ${line}_in 0 $level\n"
        }
    }
    append text [vcm_source {} $ramp_us]
    append text "xdut vin vout ibias vcm busy_in tone_in az_in latch_in amp_in code4 code3 code2 code1 code0 dec vdd 0 aaf4_analog\n"
    if {$ramp_us == 0} {
        append text ".include [nodesets]\n"
    }
    return $text
}

# aaf4's vcm pin, driven as the MCU's common-mode buffer would drive it: the common mode (or
# the level given) behind the buffer's output resistance of 100 Ohm, rising with the supply
# where it ramps
proc bench::vcm_source {{level {}} {ramp_us 0}} {
    variable common_mode
    if {$level eq {}} {
        set level $common_mode
    }
    measure::check_number "vcm level" $level
    if {$ramp_us > 0} {
        set source "pwl(0 0 [format %gu $ramp_us] $level)"
    } else {
        set source $level
    }
    return "vvcm vcm_source 0 $source\nrvcm vcm_source vcm 100\n"
}

# The nodesets of the filter at the run's corner. A mismatch sample takes those of its
# corner, and a corner of a run outside CI (a crossing such as ff_cold_low_supply) those of
# the corner whose name it starts with, or tt's; a nodeset is only a starting guess.
proc bench::nodesets {} {
    variable root
    variable product
    set corner [setting CORNER]
    regsub {_sample_[0-9]+$} $corner {} corner
    set folder [expr {$product eq "aaf" ? [file join $root benches nodesets] : [file join $root benches aaf4 nodesets]}]
    if {![file exists [file join $folder $corner.spice]]} {
        if {![regexp {^(ss_cold|ss_hot|ff_cold|ff_hot)_} $corner -> corner]} {
            set corner tt
        }
    }
    set path [file join $folder $corner.spice]
    if {![file exists $path]} {
        error "$path is missing; make nodesets writes it"
    }
    return $path
}

# aaf4's logic: trim_ctrl's RTL in d_cosim (Icarus) and the bridges at its pins
proc bench::logic_models {} {
    variable root
    set vvp [file join $root build rtl trim_ctrl.vvp]
    if {![file exists $vvp]} {
        error "$vvp is missing; make rtl builds it"
    }
    set half [expr {[vdd] / 2.0}]
    return [join [list \
        ".model trim_ctrl_in adc_bridge in_low=$half in_high=$half" \
        ".model trim_ctrl_out dac_bridge out_low=0 out_high=[vdd] out_undef=0" \
        ".model trim_ctrl_rtl d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\]" ""] \n]
}

# The 16 MHz clock as a digital node d_clk, from start_us until the search is over: it runs
# for one microsecond and then as long as busy is high. Its edges reach only the logic, so
# they stay digital: as a voltage, every edge would stop the analog solver (about five times
# the run time of a search).
proc bench::clock {start_us} {
    variable root
    set vdd [vdd]
    set half [expr {$vdd / 2.0}]
    set first [expr {$start_us * 1e-6}]
    set until [expr {($start_us + 1) * 1e-6}]
    return [join [list \
        ".include [file join $root benches aaf4 clock.spice]" \
        "bclk_run clk_run 0 v = (time > $first && (time < $until || v(busy) > $half)) ? $vdd : 0" \
        "xclock clk_run d_clk bench_clock" ""] \n]
}

# A missing or misnamed .vvp lets ngspice run on with the logic's outputs held at 0, and
# leaves only these lines in the log.
proc bench::check_logic_log {name} {
    set channel [open [file join [dir] $name.log] r]
    set text [read $channel]
    close $channel
    foreach pattern {"Unable to open" "mismatched"} {
        if {[string first $pattern $text] >= 0} {
            error "d_cosim did not load trim_ctrl in $name: the log reports \"$pattern\""
        }
    }
}

# The strobes that trim_ctrl gave the analog part during a search, as its buffers drove
# them. az falls with busy and rises three clk later, which wakes phase_det. Every tone
# period is 1 us. Five phase windows come first (amp low), with az falling one clk after a
# tone fall and latch rising one clk after a tone rise; then amp rises once and stays high,
# and the amplitude windows fall 3, 4 or 5 clk after the tone's edges, at most 18 of them.
# latch is one clk wide, az is high for 400 ns or more before it falls, and amp never moves
# while az is low.
proc bench::check_strobes {path busy_rise busy_fall} {
    set table [measure::read_table $path]
    set times [dict get $table time]
    set half [expr {[vdd] / 2.0}]
    set clk 62.5e-9
    set tolerance 3e-9
    set inside [list]
    foreach name {tone az latch amp} {
        foreach direction {rise fall} {
            set edges {}
            foreach t [measure::crossings $times [dict get $table v(xanalog.$name)] $half $direction] {
                if {$t > $busy_rise && $t < $busy_fall + 2 * $clk} {
                    lappend edges $t
                }
            }
            dict set inside $name $direction $edges
        }
    }
    set rises [dict get $inside tone rise]
    foreach earlier [lrange $rises 0 end-1] later [lrange $rises 1 end] {
        if {abs($later - $earlier - 1e-6) > $tolerance} {
            error "a tone period of [expr {($later - $earlier) * 1e9}] ns at [expr {$earlier * 1e6}] us"
        }
    }

    # amp rises once, after the phase windows
    set amp_rises [dict get $inside amp rise]
    if {[llength $amp_rises] != 1} {
        error "amp rose [llength $amp_rises] times in the search, not once"
    }
    set amp_on [lindex $amp_rises 0]
    foreach t [dict get $inside amp fall] {
        if {$t < $busy_fall - $tolerance} {
            error "amp fell at [expr {$t * 1e6}] us, before the search ended"
        }
    }

    set phase_windows 0
    set amplitude_windows 0
    foreach t [dict get $inside latch rise] {
        if {$t < $amp_on} {incr phase_windows} else {incr amplitude_windows}
    }
    if {$phase_windows != 5} {
        error "$phase_windows phase windows in the search, not 5"
    }
    if {$amplitude_windows < 1 || $amplitude_windows > 18} {
        error "$amplitude_windows amplitude windows in the search, not 1 to 18"
    }

    # each strobe edge at its count after a tone edge, but for the az fall that comes with
    # busy and wakes phase_det
    foreach {strobe direction tone_direction} {az fall fall latch rise rise} {
        foreach t [dict get $inside $strobe $direction] {
            if {$strobe eq "az" && $t < $busy_rise + $clk} {
                continue
            }
            set nearest {}
            foreach edge [dict get $inside tone $tone_direction] {
                if {$edge < $t && ($nearest eq {} || $edge > $nearest)} {
                    set nearest $edge
                }
            }
            set counts [expr {$t < $amp_on ? {1} : {3 4 5}}]
            set matched 0
            foreach count $counts {
                if {$nearest ne {} && abs($t - $nearest - $count * $clk) <= $tolerance} {
                    set matched 1
                }
            }
            if {!$matched} {
                error "$strobe $direction at [expr {$t * 1e6}] us is not $counts clk after a tone edge"
            }
        }
    }
    foreach up [dict get $inside latch rise] down [dict get $inside latch fall] {
        if {$down eq {} || abs($down - $up - $clk) > $tolerance} {
            error "latch at [expr {$up * 1e6}] us is not one clk wide"
        }
    }

    # az high long enough before each fall, and amp still while az is low
    set az_rises [measure::crossings $times [dict get $table v(xanalog.az)] $half rise]
    foreach t [dict get $inside az fall] {
        if {$t < $busy_rise + $clk} {
            continue
        }
        set last {}
        foreach rise $az_rises {
            if {$rise < $t} {
                set last $rise
            }
        }
        if {$last ne {} && $t - $last < 400e-9 - $tolerance} {
            error "az fell at [expr {$t * 1e6}] us after only [expr {($t - $last) * 1e9}] ns high"
        }
        set next {}
        foreach rise $az_rises {
            if {$rise > $t && $next eq {}} {
                set next $rise
            }
        }
        if {$t < $amp_on && $next ne {} && $amp_on < $next} {
            error "amp rose at [expr {$amp_on * 1e6}] us while az was low"
        }
    }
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
# Error lines that match a pattern of tolerated are let through; the caller must then check
# for itself what they could have spoiled.
proc bench::run {name deck {needed {}} {tolerated {}}} {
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
            set excused 0
            foreach pattern $tolerated {
                if {[regexp -- $pattern $line]} {
                    set excused 1
                }
            }
            if {!$excused} {
                error "ngspice reports a failure in $name: [string trim $line]"
            }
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
    return ".control\nset num_threads=1\n[logic_tolerance]$option$body\n.endc\n.end\n"
}

# With XSPICE devices ngspice cuts the truncation tolerance to 1, which makes aaf4's search
# reject several times more time points, and each rejected point after trim_ctrl has stepped
# is a time reversal in d_cosim's shim. aaf4's decks keep the usual value of 7.
proc bench::logic_tolerance {} {
    variable product
    return [expr {$product eq "aaf4" ? "set xtrtol=7\n" : ""}]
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

# Gain in dB from vin to vout at one frequency of a transient record
proc bench::tone_gain_db {table frequency} {
    set time [dict get $table time]
    set out [measure::dft_amplitude $time [dict get $table v(vout)] $frequency]
    set in [measure::dft_amplitude $time [dict get $table v(vin)] $frequency]
    return [expr {20 * log10($out / $in)}]
}

# The trim procedure, once per run folder. One ngspice session steps the code pins through
# the codes that the search asks for, because a fresh session spends about 8 s on set-up and
# its first operating point, and each further code only about 0.5 s. The session runs the
# same successive approximation as measure::trim_search and prints each gain it takes; the
# search is then run again in Tcl on those gains, and fails if it asks for a code that the
# session did not measure.
proc bench::trim {} {
    variable trim_cache
    if {![dict exists $trim_cache result]} {
        set gains [trim_gains]
        dict set trim_cache result [measure::trim_search [list bench::measured_gain $gains]]
    }
    return [dict get $trim_cache result]
}

proc bench::measured_gain {gains code} {
    if {![dict exists $gains $code]} {
        error "the trim session did not measure code $code"
    }
    return [dict get $gains $code]
}

# nutmeg lines that set the code pins from the shell variable named
proc bench::alter_code_from {variable} {
    set lines {}
    set vdd [vdd]
    for {set bit 0} {$bit < 5} {incr bit} {
        set weight [expr {1 << $bit}]
        lappend lines "let level = $vdd * (floor(\$$variable / $weight) - 2 * floor(\$$variable / [expr {2 * $weight}]))" \
            "alter vcode$bit dc = \$&level"
    }
    return $lines
}

# gain at 1 MHz against 10 kHz at the code in the shell variable named, as RESULT gainCODE
proc bench::gain_step_lines {variable} {
    return [list {*}[alter_code_from $variable] \
        "ac dec 2 10k 1meg" \
        "let gdb = db(v(vout))" \
        "let last = length(gdb) - 1" \
        "let first = real(frequency\[0\])" \
        "let final = real(frequency\[last\])" \
        "let gain = gdb\[last\] - gdb\[0\]" \
        "echo RESULT first\$$variable \$&first" \
        "echo RESULT final\$$variable \$&final" \
        "echo RESULT gain\$$variable \$&gain"]
}

proc bench::trim_gains {} {
    set body [list "set code = 0"]
    lappend body "foreach bit 16 8 4 2 1" \
        "let trial = \$code + \$bit" \
        "set trial = \"\$&trial\"" \
        {*}[gain_step_lines trial] \
        "if gain le -3.0103" \
        "set code = \"\$trial\"" \
        "end" \
        "destroy all" \
        "end"
    lappend body "foreach delta -1 0 1" \
        "let neighbour = \$code + \$delta" \
        "set neighbour = \"\$&neighbour\"" \
        "if neighbour ge 0 and neighbour le 31" \
        {*}[gain_step_lines neighbour] \
        "destroy all" \
        "end" \
        "end" \
        "echo RESULT done 1"
    set deck [preamble "* trim procedure"]
    append deck [fixture 0 "dc 0.9 ac 1"]
    append deck [control [join $body \n]]
    set values [run trim $deck done]

    set gains [dict create]
    dict for {key value} $values {
        if {[regexp {^gain(\d+)$} $key -> code]} {
            if {abs([dict get $values first$code] - 1e4) > 1 || abs([dict get $values final$code] - 1e6) > 1} {
                error "the trim step at code $code did not run at 10 kHz and 1 MHz"
            }
            dict set gains $code $value
        }
    }
    if {[dict size $gains] == 0} {
        error "the trim session measured no code"
    }
    return $gains
}

# Transient from a supply ramp over ramp_us, or from the operating point where ramp_us is 0;
# returns the table of the saved nodes
proc bench::transient {name code input tstop tstart tmax nodes {tone2 {}} {ramp_us 1}} {
    set deck [preamble "* $name, code $code"]
    append deck [fixture $code $input $ramp_us $tone2]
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

# Small-signal response of the filter in dB at each of a list of codes, one AC run a code in
# one deck, after the setup lines (another temperature or reference). By default the sweep
# runs from 10 kHz to 10 MHz. With a band {low high}, each code gets the 10 kHz point alone
# and then the band, which saves the AC points below and above the cutoffs; the 10 kHz
# point stays first, as the passband reference. Returns a dict of code -> table with the
# columns frequency and gdb.
proc bench::response_sweep {name title codes points_per_decade {setup {}} {band {}}} {
    set body [list "set wr_singlescale" "set wr_vecnames" "save v(vout)" {*}$setup]
    foreach code $codes {
        lappend body {*}[alter_code $code]
        if {$band eq {}} {
            lappend body "ac dec $points_per_decade 10k 10meg" \
                "let gdb = db(v(vout))" "wrdata $name$code.txt gdb" "destroy all"
        } else {
            lassign $band low high
            lappend body "ac dec 1 10k 10k" "let gdb = db(v(vout))" "wrdata ${name}${code}_ref.txt gdb" \
                "destroy all" \
                "ac dec $points_per_decade $low $high" "let gdb = db(v(vout))" "wrdata $name$code.txt gdb" \
                "destroy all"
        }
    }
    lappend body "echo RESULT done 1"
    variable common_mode
    set deck [preamble "* $title"]
    append deck [fixture 0 "dc $common_mode ac 1"]
    append deck [control [join $body \n]]
    run $name $deck done

    set tables [dict create]
    foreach code $codes {
        set table [read_response [file join [dir] $name$code.txt]]
        if {$band ne {}} {
            set reference [read_response [file join [dir] ${name}${code}_ref.txt]]
            if {[llength [dict get $reference frequency]] != 1} {
                error "$title at code $code has more than one reference point"
            }
            foreach column {frequency gdb} {
                dict set table $column [concat [dict get $reference $column] [dict get $table $column]]
            }
        }
        if {abs([lindex [dict get $table frequency] 0] - 1e4) > 1} {
            error "$title at code $code does not start at 10 kHz"
        }
        dict set tables $code $table
    }
    return $tables
}

proc bench::read_response {path} {
    set table [measure::read_table $path]
    foreach column {frequency gdb} {
        if {![dict exists $table $column]} {
            error "[file tail $path] holds no $column column"
        }
    }
    return $table
}

# The phase margin at codes 0 and 31 of one OTA place as a follower on its filter load, loop
# broken at its inverting input by a Tian probe: cells ota_trim instances in parallel, the
# filter capacitor array, and loads as triples of count, inp and inn (mid is the input's
# level, out the follower's output, and every load's output is held at mid-supply). extra
# may name adc (the 1 pF sampling capacitor) and phase_det (on standby). Returns a dict of
# code -> margin in degrees.
proc bench::follower_margins {place cells capacitor loads extra top} {
    set vdd [vdd]
    set deck [preamble "* follower $place"]
    append deck "vdd vdd 0 $vdd\n"
    for {set bit 0} {$bit < 5} {incr bit} {
        append deck "vcode$bit code$bit 0 0\n"
    }
    append deck "iref 0 ibias 10u\nrref ibias 0 10meg\nxbias ibias pbias vdd 0 bias_gen\n"
    append deck "vmid mid 0 0.9\nvq q 0 0.9\n"
    for {set i 0} {$i < $cells} {incr i} {
        append deck "xota$i mid x out code0 code1 code2 code3 code4 pbias vdd 0 ota_trim\n"
    }
    append deck "vprobe x out dc 0 ac 1\niprobe 0 x dc 0 ac 0\n"
    append deck "xc out 0 $capacitor\n"
    set index 0
    foreach {count inp inn} $loads {
        for {set i 0} {$i < $count} {incr i} {
            append deck "xload$index $inp $inn q code0 code1 code2 code3 code4 pbias vdd 0 ota_trim\n"
            incr index
        }
    }
    if {"adc" in $extra} {
        append deck "cadc out 0 1p\n"
    }
    if {"phase_det" in $extra} {
        append deck "vdet_u det_u 0 0.9\nvdet_az det_az 0 $vdd\nvdet_off det_off 0 0\n"
        append deck "xdet out det_u det_az det_off det_off det_off det_dec vdd 0 phase_det\n"
    }
    set body [list "set wr_singlescale" "set wr_vecnames" "save v(x) i(vprobe)"]
    foreach code {0 31} {
        lappend body {*}[alter_code $code] \
            "alter @vprobe\[acmag\] = 1" "alter @iprobe\[acmag\] = 0" \
            "ac dec 40 10k $top" "set first = \$curplot" \
            "let vv = v(x)" "let iv = i(vprobe)" \
            "alter @vprobe\[acmag\] = 0" "alter @iprobe\[acmag\] = 1" \
            "ac dec 40 10k $top" \
            "let vi = v(x)" "let ii = i(vprobe)" \
            "let vv = {\$first}.vv" "let iv = {\$first}.iv" \
            "wrdata probe_${place}_$code.txt vv vi iv ii" "destroy all"
    }
    lappend body "echo RESULT done 1"
    append deck [control [join $body \n]]
    run follower_$place $deck done

    set margins [dict create]
    foreach code {0 31} {
        set table [measure::read_table [file join [dir] probe_${place}_$code.txt]]
        dict set margins $code [probe_phase_margin $table]
    }
    return $margins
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
