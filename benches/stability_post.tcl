# stability: phase margin and pole Q from the tables that stability.sp wrote
source [file join [file dirname [info script]] lib bench.tcl]

foreach code {0 31} {
    set table [measure::read_table [file join [bench::dir] stability_code$code.txt]]
    bench::emit pm_follower_code${code}_deg [bench::probe_phase_margin $table]
    bench::emit q_code$code [measure::pole_q [dict get $table frequency] \
        [dict get $table real(h)] [dict get $table imag(h)]]
}
