# supply: the run must have had the logic loaded and the search running
source [file join [file dirname [info script]] .. lib bench.tcl]

bench::check_logic_log run

set channel [open [file join [bench::dir] run.log] r]
set text [read $channel]
close $channel
if {![regexp -line {^busy_low_v\s*=\s*(\S+)} $text -> level] || ![string is double -strict $level]} {
    error "supply.sp printed no busy level"
}
if {$level < 0.9 * [bench::vdd]} {
    error "busy fell to $level V during the search, so isearch_ua is not a search's current"
}
