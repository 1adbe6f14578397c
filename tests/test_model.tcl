# Tests of the real-number model and benches/lib/model.tcl
source [file join $root_dir benches lib model.tcl]

namespace eval model::test {
    variable dir [file join $::root_dir build tests model]
    variable vvp {}
    variable ideal {}
}

# runs

# The testbench is compiled once and shared by every test that runs it.
proc model::test::vvp {} {
    variable dir
    variable vvp
    if {$vvp eq {}} {
        file delete -force $dir
        file mkdir $dir
        set vvp [model::compile $dir]
    }
    return $vvp
}

proc model::test::run {params} {
    variable dir
    model::cutoffs [vvp] $params $dir
}

proc model::test::ideal_cutoffs {} {
    variable ideal
    if {$ideal eq {}} {
        set ideal [run [case_path model_ideal.txt]]
    }
    return $ideal
}

proc model::test::scratch {name} {
    variable dir
    file mkdir $dir
    file join $dir $name
}

proc model::test::read_lines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    split [string trimright $text \n] \n
}

proc model::test::write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# exact response

proc model::test::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc model::test::add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc model::test::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set scale [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $scale}] [expr {($ai * $br - $ar * $bi) / $scale}]
}

proc model::test::subtract {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

# |vout / vin| from the nodal equations in phasor form: (1 + jw tau) i = G u at
# each OTA, (go + jw C) v to ground at each node and jw C_bridge between them
proc model::test::gain {row frequency} {
    lassign $row code g_a g_b tau_a tau_b go_a go_b c_n1 c_vout c_bridge
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set ota_a [divide [list $g_a 0.0] [list 1.0 [expr {$omega * $tau_a}]]]
    set ota_b [divide [list $g_b 0.0] [list 1.0 [expr {$omega * $tau_b}]]]
    set bridge [list 0.0 [expr {$omega * $c_bridge}]]
    set node_n1 [add [list $go_a [expr {$omega * $c_n1}]] $bridge]
    set node_vout [add [add [list $go_b [expr {$omega * $c_vout}]] $bridge] $ota_b]
    set forward [add $ota_b $bridge]
    set determinant [add [multiply $node_n1 $node_vout] [multiply [subtract $ota_a $bridge] $forward]]
    set h [divide [multiply $ota_a $forward] $determinant]
    expr {hypot([lindex $h 0], [lindex $h 1])}
}

proc model::test::exact_cutoff {row} {
    set target [expr {[gain $row 0.0] * pow(10.0, -3.0103 / 20.0)}]
    set low [expr {log(50e3)}]
    set high [expr {log(20e6)}]
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[gain $row [expr {exp($middle)}]] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {exp(0.5 * ($low + $high))}
}

# Transconductances rising with the code, unequal lag poles and output conductances,
# and a bridging capacitance
proc model::test::lag_rows {} {
    set rows {}
    for {set code 0} {$code < 32} {incr code} {
        set g [expr {25e-6 + 40e-6 * $code / 31.0}]
        lappend rows [list $code [expr {1.1 * $g}] $g 9e-9 12e-9 0.4e-6 0.7e-6 10e-12 4.2e-12 0.3e-12]
    }
    return $rows
}

# ideal biquad

# With C_n1 = 2 C_vout and G_A = G_B the filter is a Butterworth, so the
# cutoff is G / (2 pi sqrt(C_n1 C_vout)), which the file sets to
# 1 MHz x (0.5 + code / 31).
test model_ideal_cutoff {
    set cutoffs [model::test::ideal_cutoffs]
    foreach code {0 16 31} {
        expect_relative [dict get $cutoffs $code] [expr {1e6 * (0.5 + $code / 31.0)}] 1e-3
    }
}

test model_ideal_file_matches_formula {
    set pi [expr {acos(-1.0)}]
    foreach line [model::test::read_lines [case_path model_ideal.txt]] {
        lassign $line code g_a g_b tau_a tau_b go_a go_b c_n1 c_vout c_bridge
        expect_equal [list $tau_a $tau_b $go_a $go_b $c_n1 $c_vout $c_bridge] {0 0 0 0 1e-11 5e-12 0}
        expect_relative $g_a [expr {2.0 * $pi * 1e6 * sqrt($c_n1 * $c_vout) * (0.5 + $code / 31.0)}] 1e-10
        expect_equal $g_b $g_a
    }
}

# lag poles, output conductances and the bridge

test model_lag_cutoff {
    set rows [model::test::lag_rows]
    set path [model::write_params [model::test::scratch lag.txt] $rows]
    set cutoffs [model::test::run $path]
    foreach code {0 16 31} {
        expect_relative [dict get $cutoffs $code] [model::test::exact_cutoff [lindex $rows $code]] 1e-3
    }
}

# The reference itself gives the Butterworth cutoff without lag and output
# conductance. Lag raises the cutoff by about 2.5% per degree of excess phase
# of one OTA at w0 (4 degrees here), and output conductance lowers it. A bridge
# of 0.5 pF lowers it a little less than 0.5 pF to ground at both nodes.
test model_exact_cutoff_reference {
    set ideal {16 5e-5 5e-5 0 0 0 0 10e-12 5e-12 0}
    set expected [expr {5e-5 / (2.0 * acos(-1.0) * sqrt(50e-24))}]
    expect_relative [model::test::exact_cutoff $ideal] $expected 1e-6
    expect_true {[model::test::exact_cutoff [lreplace $ideal 3 4 10e-9 10e-9]] > 1.08 * $expected}
    expect_true {[model::test::exact_cutoff [lreplace $ideal 5 6 1e-6 1e-6]] < 0.995 * $expected}
    set grounded [model::test::exact_cutoff [lreplace $ideal 7 9 10.5e-12 5.5e-12 0]]
    set bridged [model::test::exact_cutoff [lreplace $ideal 9 9 0.5e-12]]
    expect_true {$grounded < 0.97 * $expected}
    expect_true {$bridged < 0.97 * $expected && $bridged > 1.001 * $grounded}
}

# error against the transistors

test model_error_pct {
    expect_near [model::error_pct 0.97e6 1.00e6] 3.0 1e-9
    expect_near [model::error_pct 1.03e6 1.00e6] 3.0 1e-9
    expect_near [model::error_pct 1.00e6 1.00e6] 0.0 1e-12
}

test model_error_pct_bad_input {
    expect_error {model::error_pct 1e6 0} "*must be > 0*"
    expect_error {model::error_pct 1e6 -1e6} "*must be > 0*"
    expect_error {model::error_pct 1e6 fast} "*not a number*"
    expect_error {model::error_pct {} 1e6} "*not a number*"
}

# parameter file failures

test model_params_missing {
    set path [model::test::scratch absent.txt]
    file delete $path
    expect_error {model::test::run $path} "*cannot open*"
}

test model_params_garbled {
    expect_error {model::test::run [case_path model_garbled.txt]} "*row 5 does not read as ten numbers*"
}

test model_params_short {
    set lines [lrange [model::test::read_lines [case_path model_ideal.txt]] 0 30]
    set path [model::test::write_lines [model::test::scratch short.txt] $lines]
    expect_error {model::test::run $path} "*31 rows, 32 expected*"
}

test model_params_out_of_order {
    set lines [model::test::read_lines [case_path model_ideal.txt]]
    set lines [lreplace $lines 3 4 [lindex $lines 4] [lindex $lines 3]]
    set path [model::test::write_lines [model::test::scratch swapped.txt] $lines]
    expect_error {model::test::run $path} "*row 3 holds code 4*"
}

test model_params_extra_row {
    set lines [model::test::read_lines [case_path model_ideal.txt]]
    set path [model::test::write_lines [model::test::scratch long.txt] [concat $lines [lindex $lines end]]]
    expect_error {model::test::run $path} "*more than 32 rows*"
}

test model_params_bad_values {
    set lines [model::test::read_lines [case_path model_ideal.txt]]
    foreach {column value pattern} {1 0 "*g_a = 0 must be > 0*" 4 -1e-9 "*tau_b = -1e-09 must be >= 0*"
                                    8 1e400 "*c_vout is not finite*"} {
        set row [lreplace [lindex $lines 7] $column $column $value]
        set path [model::test::write_lines [model::test::scratch bad.txt] [lreplace $lines 7 7 $row]]
        expect_error {model::test::run $path} $pattern
    }
}

# parameter writer

test model_write_params_round_trip {
    set rows [lmap line [model::test::read_lines [case_path model_ideal.txt]] {
        regexp -all -inline {\S+} $line
    }]
    set path [model::write_params [model::test::scratch ideal.txt] $rows]
    expect_equal [model::test::read_lines $path] [model::test::read_lines [case_path model_ideal.txt]]
    expect_equal [model::test::run $path] [model::test::ideal_cutoffs]
}

test model_write_params_bad_input {
    set rows [model::test::lag_rows]
    set path [model::test::scratch unused.txt]
    expect_error {model::write_params $path [lrange $rows 0 30]} "*32 rows, got 31*"
    expect_error {model::write_params $path [lreplace $rows 2 2 {2 1e-5 1e-5 0 0 0 0 1e-11 5e-12}]} "*row 2 has 9 values*"
    expect_error {model::write_params $path [lreplace $rows 2 2 {2 1e-5 fast 0 0 0 0 1e-11 5e-12 0}]} "*row 2 g_b*not a number*"
    expect_error {model::write_params $path [lreplace $rows 2 2 {3 1e-5 1e-5 0 0 0 0 1e-11 5e-12 0}]} "*row 2 holds code 3*"
}
