#!/usr/bin/env tclsh
# CPU time of a sign-off, bench by bench: tclsh doc/tables/cpu_table.tcl build/signoff/aaf ...
#
# signoff runs each simulation in a folder of its own, one core a run, so the time from the
# first file of a folder to its last is that run's time on its core. Fault runs sit under the
# configuration's faults folder and are counted by fault.

proc folder_seconds {folder} {
    set times {}
    foreach path [glob -nocomplain -directory $folder *] {
        # a link's target (the compiled RTL) keeps its own time
        if {[file type $path] eq "file"} {
            lappend times [file mtime $path]
        }
    }
    if {[llength $times] < 2} {
        return {}
    }
    return [expr {[tcl::mathfunc::max {*}$times] - [tcl::mathfunc::min {*}$times]}]
}

# every folder under root that holds files, with its bench: the first folder below spec
proc runs_under {root} {
    set runs {}
    set queue [list $root]
    while {[llength $queue] > 0} {
        set queue [lassign $queue folder]
        set has_files 0
        foreach path [glob -nocomplain -directory $folder *] {
            if {[file isdirectory $path]} {
                lappend queue $path
            } else {
                set has_files 1
            }
        }
        if {$has_files} {
            lappend runs $folder
        }
    }
    return $runs
}

if {$argc == 0} {
    puts stderr "usage: tclsh doc/tables/cpu_table.tcl build/signoff/NAME ..."
    exit 2
}

set grand 0.0
foreach output $argv {
    set config [file tail $output]
    set totals [dict create]
    set counts [dict create]
    foreach group {spec faults} {
        set base [file join $output $group]
        if {![file isdirectory $base]} {
            continue
        }
        foreach folder [runs_under $base] {
            set relative [file split [string range $folder [string length $base]+1 end]]
            if {[llength $relative] < 2} {
                continue
            }
            set seconds [folder_seconds $folder]
            if {$seconds eq {}} {
                continue
            }
            set key [expr {$group eq "spec" ? [lindex $relative 0] : "fault [lindex $relative 0]"}]
            dict incr counts $key
            if {![dict exists $totals $key]} {
                dict set totals $key 0.0
            }
            dict set totals $key [expr {[dict get $totals $key] + $seconds}]
        }
    }
    if {[dict size $totals] == 0} {
        puts stderr "no simulation folders under $output"
        exit 1
    }
    puts "\n$config\n"
    puts "| bench | runs | core-minutes |"
    puts "|---|---|---|"
    set sum 0.0
    foreach key [lsort [dict keys $totals]] {
        set minutes [expr {[dict get $totals $key] / 60.0}]
        set sum [expr {$sum + $minutes}]
        puts [format "| %s | %d | %.1f |" $key [dict get $counts $key] $minutes]
    }
    puts [format "| all | | %.1f |" $sum]
    set grand [expr {$grand + $sum}]
}
puts [format "\nall configurations: %.1f core-minutes" $grand]
