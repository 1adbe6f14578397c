# model: the real-number model, with every parameter from this run, against the transistor filter
source [file join [file dirname [info script]] ota_block.tcl]
source [file join [file dirname [info script]] lib model.tcl]

namespace eval model_bench {
    variable pi [expr {acos(-1.0)}]
    variable compared {0 16 31}
}

# One transconductor (ota_trim, or OTA B's bank) on its own bias, at every code. Three
# AC runs a code: inp driven (G, its phase, the inp capacitance and the one that couples
# inp to inn), inn driven (the inn capacitance and the coupling back) and out driven with
# both inputs at AC ground (go, the out capacitance). Capacitances are read at 1 MHz,
# conductances at 10 kHz.
proc model_bench::characterise {cell {temp {}} {reference 10u}} {
    set deck [bench::preamble "* $cell, all codes"]
    append deck "vdd vdd 0 [bench::vdd]\n"
    append deck "iref 0 ibias $reference\n"
    append deck "rref ibias 0 10meg\n"
    append deck "xbias ibias pbias vdd 0 bias_gen\n"
    append deck [block::code_sources 0]
    append deck "vinp inp 0 dc 0.9 ac 0\n"
    append deck "vinn inn 0 dc 0.9 ac 0\n"
    append deck "vforce out 0 dc 0.9 ac 0\n"
    append deck "xdut inp inn out code0 code1 code2 code3 code4 pbias vdd 0 $cell\n"

    # ac dec 1 from 10 kHz to 1 MHz gives three points, so index 2 is 1 MHz. The bank
    # has thousands of nodes, so only the source currents are kept, and each code's
    # plots are dropped once read.
    set body [list "set wr_singlescale" "set wr_vecnames" "save i(vforce) i(vinp) i(vinn)" \
        {*}[temperature $temp]]
    set needed {}
    foreach code $block::codes {
        lappend body {*}[bench::alter_code $code]

        lappend body "alter vinp ac = 1" "ac dec 1 10k 1meg"
        lappend body "let out_current = i(vforce)" "let in_current = i(vinp)" "let other_current = i(vinn)"
        lappend body "let g = mag(out_current\[0\])" "let c = -imag(in_current\[2\]) / (2 * pi * 1e6)"
        lappend body "let cm = imag(other_current\[2\]) / (2 * pi * 1e6)"
        lappend body "let f = real(frequency\[2\])" "echo RESULT f$code \$&f"
        lappend body "echo RESULT g$code \$&g" "echo RESULT cinp$code \$&c" "echo RESULT cnp$code \$&cm"
        lappend body "ac dec 50 100k 5meg" "let phase_deg = 180 / pi * cph(i(vforce))"
        lappend body "wrdata ${cell}_phase$code.txt phase_deg"

        lappend body "alter vinp ac = 0" "alter vinn ac = 1" "ac dec 1 10k 1meg"
        lappend body "let in_current = i(vinn)" "let other_current = i(vinp)"
        lappend body "let c = -imag(in_current\[2\]) / (2 * pi * 1e6)" "let cm = imag(other_current\[2\]) / (2 * pi * 1e6)"
        lappend body "echo RESULT cinn$code \$&c" "echo RESULT cpn$code \$&cm"

        lappend body "alter vinn ac = 0" "alter vforce ac = 1" "ac dec 1 10k 1meg"
        lappend body "let out_current = i(vforce)"
        lappend body "let go = -real(out_current\[0\])" "let c = -imag(out_current\[2\]) / (2 * pi * 1e6)"
        lappend body "echo RESULT go$code \$&go" "echo RESULT cout$code \$&c"
        lappend body "alter vforce ac = 0" "destroy all"

        foreach name {f g cinp cinn cnp cpn go cout} {
            lappend needed $name$code
        }
    }
    append deck [bench::control [join $body \n]]
    set values [bench::run $cell $deck $needed]

    set result [dict create]
    foreach code $block::codes {
        if {abs([dict get $values f$code] - 1e6) > 1} {
            error "$cell at code $code: the capacitances were not read at 1 MHz"
        }
        foreach name {g cinp cinn cnp cpn go cout} {
            set value [dict get $values $name$code]
            if {$value <= 0} {
                error "$cell at code $code: $name is not positive ($value)"
            }
            dict set result $code $name $value
        }
        set phase [block::read_run ${cell}_phase$code phase_deg]
        dict set result $code frequency [dict get $phase frequency]
        dict set result $code phase_deg [dict get $phase phase_deg]
    }
    return $result
}

# Another temperature than the corner's, for the drift runs
proc model_bench::temperature {temp} {
    if {$temp eq {}} {
        return {}
    }
    measure::check_number temperature $temp
    return [list "option temp = $temp"]
}

# C1 and C2 as built, wiring estimates included, with the ADC's load on C2
proc model_bench::capacitors {{temp {}}} {
    set deck [bench::preamble "* capacitor arrays"]
    append deck "vc1 top1 0 dc 0.9 ac 1\n"
    append deck "xc1 top1 0 c1_array\n"
    append deck "vc2 vout 0 dc 0.9 ac 1\n"
    append deck "xc2 vout 0 c2_array\n"
    append deck [bench::adc_load]
    append deck [bench::control [join [list {*}[temperature $temp] \
        "ac lin 1 1meg 1meg" \
        "let c1 = -imag(i(vc1)) / (2 * pi * 1e6)" \
        "let c2 = -imag(i(vc2)) / (2 * pi * 1e6)" \
        "echo RESULT c1 \$&c1" \
        "echo RESULT c2 \$&c2"] \n]]
    set values [bench::run capacitors $deck {c1 c2}]
    foreach name {c1 c2} {
        if {[dict get $values $name] <= 0} {
            error "capacitor $name is not positive: [dict get $values $name] F"
        }
    }
    return $values
}

# Lag time constant that gives a transconductance its excess phase at w0
proc model_bench::lag {characterisation code w0} {
    variable pi
    set frequencies [dict get $characterisation $code frequency]
    set phases [dict get $characterisation $code phase_deg]
    set excess [block::excess_phase $frequencies $phases [expr {$w0 / (2 * $pi)}]]
    if {$excess < 0 || $excess >= 45} {
        error "code $code: excess phase of $excess degrees at w0 is outside 0 to 45"
    }
    return [expr {tan($excess * $pi / 180) / $w0}]
}

# Parameter rows of the model: G, lag and go of each OTA, the node capacitances with
# the terminals of the OTAs on each node, and the bridge between n1 and vout. OTA B's
# input pair couples its two gates, which sit on n1 and vout, so part of each input
# capacitance is a bridge rather than a capacitance to ground. The two couplings differ
# by about a tenth, and the model takes their mean.
proc model_bench::rows {ota_a ota_b capacitors} {
    set rows {}
    foreach code $block::codes {
        set g_a [dict get $ota_a $code g]
        set g_b [dict get $ota_b $code g]
        set c_bridge [expr {0.5 * ([dict get $ota_b $code cnp] + [dict get $ota_b $code cpn])}]
        set c_n1 [expr {[dict get $capacitors c1] + [dict get $ota_a $code cout]
            + [dict get $ota_b $code cinp] - $c_bridge}]
        set c_vout [expr {[dict get $capacitors c2] + [dict get $ota_b $code cout]
            + [dict get $ota_b $code cinn] - $c_bridge + [dict get $ota_a $code cinn]}]
        set w0 [expr {sqrt($g_a * $g_b / ($c_n1 * $c_vout))}]
        lappend rows [list $code $g_a $g_b [lag $ota_a $code $w0] [lag $ota_b $code $w0] \
            [dict get $ota_a $code go] [dict get $ota_b $code go] $c_n1 $c_vout $c_bridge]
    }
    return $rows
}

# Cutoff of the transistor filter at a few codes
proc model_bench::transistor_cutoffs {codes {temp {}} {reference {}}} {
    set setup [temperature $temp]
    if {$reference ne {}} {
        lappend setup "alter iref dc = $reference"
    }
    set cutoffs [dict create]
    dict for {code table} [bench::response_sweep filter "filter response" $codes 100 $setup] {
        dict set cutoffs $code [measure::cutoff [dict get $table frequency] [dict get $table gdb]]
    }
    return $cutoffs
}

proc model_bench::write_table {path rows cutoffs} {
    set channel [open $path w]
    puts $channel "code g_a_us g_b_us fc_mhz"
    foreach row $rows {
        lassign $row code g_a g_b
        puts $channel [format "%d %.4f %.4f %.5f" $code [expr {$g_a * 1e6}] [expr {$g_b * 1e6}] \
            [expr {[dict get $cutoffs $code] / 1e6}]]
    }
    close $channel
}

proc model_bench::main {} {
    variable compared
    set dir [bench::dir]

    # parameters from block simulations at this corner
    set ota_a [characterise ota_trim]
    set ota_b [characterise ota_bank]
    set rows [rows $ota_a $ota_b [capacitors]]
    set params [file join $dir model_params.txt]
    model::write_params $params $rows

    # the model at every code, the transistors at three
    set model_cutoffs [model::cutoffs [model::compile $dir] $params $dir]
    set transistor_cutoffs [transistor_cutoffs $compared]
    write_table [file join $dir model_table.txt] $rows $model_cutoffs

    foreach code $compared {
        bench::emit fc_code${code}_mhz [expr {[dict get $model_cutoffs $code] / 1e6}]
    }
    foreach code $compared {
        bench::emit transistor_fc_code${code}_mhz [expr {[dict get $transistor_cutoffs $code] / 1e6}]
    }
    foreach code $compared {
        bench::emit fc_error_code${code}_pct [model::error_pct \
            [dict get $model_cutoffs $code] [dict get $transistor_cutoffs $code]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    model_bench::main
}
