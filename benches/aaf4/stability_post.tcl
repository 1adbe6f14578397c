# stability: each section's Q and the worst follower phase margin of the four OTA places
source [file join [file dirname [info script]] .. lib bench.tcl]

foreach code {0 31} {
    set table [measure::read_table [file join [bench::dir] stability_code$code.txt]]
    set frequency [dict get $table frequency]
    foreach section {hi lo} {
        bench::emit q_${section}_code$code [measure::pole_q $frequency \
            [dict get $table real(h_$section)] [dict get $table imag(h_$section)]]
    }

    set margins {}
    foreach place {1 2 3 4} label {hi_a hi_b lo_a lo_b} {
        set probe [dict create frequency $frequency]
        foreach name {vv vi ii iv} {
            foreach part {real imag} {
                dict set probe "$part\($name\)" [dict get $table "$part\($name$place\)"]
            }
        }
        set margin [bench::probe_phase_margin $probe]
        bench::emit pm_${label}_code${code}_deg $margin
        lappend margins $margin
    }
    bench::emit pm_follower_code${code}_deg [measure::lowest $margins]
}
