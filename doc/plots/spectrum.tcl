#!/usr/bin/env tclsh
# Harmonics of the THD bench's record, in dBc, for doc/plots/spectrum.gp:
# tclsh doc/plots/spectrum.tcl THD_TABLE OUTPUT
source [file join [file dirname [info script]] .. .. benches lib measure.tcl]

set fundamental 1e5
set harmonics 10

lassign $argv input output
set table [measure::read_table $input]
set times [dict get $table time]
set values [dict get $table v(vout)]

# the same window and resampling as measure::thd
set periods [measure::whole_periods $times $fundamental]
if {$periods < 2} {
    error "$input holds less than two periods of the fundamental"
}
set end [lindex $times end]
set start [expr {$end - $periods / $fundamental}]
set count [expr {max(16 * $harmonics * $periods, [measure::samples_after $times $start])}]
set samples [measure::resample $times $values $start [expr {($end - $start) / $count}] $count]
set mean [expr {[tcl::mathop::+ {*}$samples] / $count}]
set centred [lmap value $samples {expr {$value - $mean}}]

set cycles {}
for {set harmonic 1} {$harmonic <= $harmonics} {incr harmonic} {
    lappend cycles [expr {$harmonic * $periods}]
}
set found [measure::amplitudes $centred $cycles]

set channel [open $output w]
puts $channel "frequency_khz level_dbc"
set harmonic 1
foreach amplitude $found {
    puts $channel [format "%g %.2f" [expr {$harmonic * $fundamental / 1e3}] \
        [expr {20 * log10($amplitude / [lindex $found 0])}]]
    incr harmonic
}
close $channel
