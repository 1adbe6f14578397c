# Unit tests of the testbench libraries: tclsh tests/run.tcl
package require Tcl 8.6

set test_dir [file dirname [file normalize [info script]]]
set root_dir [file dirname $test_dir]
set tests {}

source [file join $root_dir benches lib bench.tcl]

# harness

proc test {name body} {
    global tests
    if {[dict exists $tests $name]} {
        error "test $name is defined twice"
    }
    dict set tests $name $body
}

proc case_path {name} {
    file join $::test_dir cases $name
}

proc expect_true {condition {message {}}} {
    if {![uplevel 1 [list expr $condition]]} {
        if {$message eq {}} {
            set message "expected $condition"
        }
        error $message
    }
}

proc expect_equal {value expected} {
    if {$value ne $expected} {
        error "got \"$value\", expected \"$expected\""
    }
}

proc expect_near {value expected tolerance} {
    if {![string is double -strict $value] || abs($value - $expected) > $tolerance} {
        error "got $value, expected $expected within $tolerance"
    }
}

proc expect_relative {value expected fraction} {
    if {![string is double -strict $value]
            || abs($value - $expected) > $fraction * abs($expected)} {
        error "got $value, expected $expected within [expr {100.0 * $fraction}]%"
    }
}

# The pattern is matched against the error message with string match.
proc expect_error {script {pattern *}} {
    if {![catch {uplevel 1 $script} message]} {
        error "expected an error, got \"$message\""
    }
    if {![string match -nocase $pattern $message]} {
        error "error \"$message\" does not match \"$pattern\""
    }
}

# known misses

proc read_known_misses {path} {
    set misses [dict create]
    if {![file exists $path]} {
        return $misses
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} $line -> name reason
        dict set misses $name $reason
    }
    return $misses
}

proc one_line {text} {
    string trim [regsub -all {\s*\n\s*} $text { }]
}

# run

set misses [read_known_misses [file join $test_dir known_misses.txt]]
set passed 0
set failed 0
set unexpected 0

foreach file [lsort [glob -nocomplain -directory $test_dir test_*.tcl]] {
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "FAIL [file tail $file]: [one_line $message]"
        incr failed
        incr unexpected
    }
}

foreach {name body} $tests {
    if {[catch {apply [list {} $body]} message]} {
        incr failed
        set message [one_line $message]
        if {[dict exists $misses $name]} {
            puts "miss $name: $message (known miss: [dict get $misses $name])"
        } else {
            puts "FAIL $name: $message"
            incr unexpected
        }
    } else {
        incr passed
        if {[dict exists $misses $name]} {
            puts "pass $name (listed as a known miss but passes)"
        } else {
            puts "pass $name"
        }
    }
}

foreach name [dict keys $misses] {
    if {![dict exists $tests $name]} {
        puts stderr "known miss $name names no test"
    }
}

puts "$passed passed, $failed failed"
exit [expr {$unexpected > 0}]
