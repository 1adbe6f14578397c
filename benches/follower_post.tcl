# follower: phase margin at codes 0 and 31 from the tables that follower.sp wrote, and the worst
source [file join [file dirname [info script]] lib bench.tcl]

set margins {}
foreach code {0 31} {
    set table [measure::read_table [file join [bench::dir] follower_code$code.txt]]
    set margin [bench::probe_phase_margin $table]
    bench::emit pm_code${code}_deg $margin
    lappend margins $margin
}
bench::emit pm_worst_deg [measure::lowest $margins]
