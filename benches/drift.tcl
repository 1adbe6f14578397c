# drift: one trim at 27 C, then the cutoff over temperature with the code held, from the model
source [file join [file dirname [info script]] model.tcl]

namespace eval drift {
    variable temperatures {-40 -10 27 55 85}
    variable checked {-40 85}
    variable band_pct 5
}

# Reference current at a temperature: constant, or proportional to absolute temperature
# with 10 uA at 27 C
proc drift::reference {kind temp} {
    switch -- $kind {
        constant {return 1e-05}
        ptat {return [expr {1e-05 * ($temp + 273.15) / 300.15}]}
        default {error "unknown reference '$kind'"}
    }
}

proc drift::label {temp} {
    return [string map {- m} $temp]
}

# Temperatures at which a curve of cutoff against temperature leaves the band about
# 1 MHz, interpolated between the points; an end of the list where it stays inside
proc drift::band {temps cutoffs band_pct} {
    measure::check_numbers temperatures $temps 2
    measure::check_numbers cutoffs $cutoffs 2
    measure::check_lengths temperatures $temps cutoffs $cutoffs
    set low [expr {1e6 * (1 - $band_pct / 100.0)}]
    set high [expr {1e6 * (1 + $band_pct / 100.0)}]
    set middle [lsearch -exact $temps 27]
    if {$middle < 0} {
        error "the trim temperature 27 is not among the temperatures"
    }
    set inside [lindex $cutoffs $middle]
    if {$inside < $low || $inside > $high} {
        error "the cutoff at 27 C, $inside Hz, is already outside the band"
    }

    set edges {}
    foreach step {-1 1} {
        set index $middle
        set edge [lindex $temps $index]
        while {[set next [expr {$index + $step}]] >= 0 && $next < [llength $temps]} {
            set f1 [lindex $cutoffs $index]
            set f2 [lindex $cutoffs $next]
            set t1 [lindex $temps $index]
            set t2 [lindex $temps $next]
            if {$f2 < $low || $f2 > $high} {
                set limit [expr {$f2 < $low ? $low : $high}]
                set edge [expr {$t1 + ($t2 - $t1) * ($limit - $f1) / double($f2 - $f1)}]
                break
            }
            set edge $t2
            set index $next
        }
        lappend edges $edge
    }
    return $edges
}

proc drift::main {} {
    variable temperatures
    variable checked
    variable band_pct

    set code [dict get [bench::trim] code]
    bench::emit code_trimmed $code
    set dir [bench::dir]
    set vvp [model::compile $dir]

    # The model reads the trimmed cutoff a little low (under 2%), so its curve is scaled
    # to the transistor cutoff at 27 C before the band is read from it.
    set anchor [dict get [model_bench::transistor_cutoffs $code] $code]
    bench::emit transistor_fc_27_mhz [expr {$anchor / 1e6}]

    # Both references give 10 uA at 27 C, so the block runs of a temperature and a
    # current are made once and their parameter rows kept.
    set characterised [dict create]
    foreach kind {constant ptat} {
        set cutoffs {}
        foreach temp $temperatures {
            set iref [reference $kind $temp]
            if {![dict exists $characterised $temp $iref]} {
                set ota_a [model_bench::characterise ota_trim $temp $iref]
                set ota_b [model_bench::characterise ota_bank $temp $iref]
                dict set characterised $temp $iref \
                    [model_bench::rows $ota_a $ota_b [model_bench::capacitors $temp]]
            }
            set rows [dict get $characterised $temp $iref]
            set params [file join $dir drift_${kind}_[label $temp].txt]
            model::write_params $params $rows
            set cutoff [dict get [model::cutoffs $vvp $params $dir] $code]
            lappend cutoffs $cutoff
            bench::emit model_fc_${kind}_[label $temp]_mhz [expr {$cutoff / 1e6}]
        }
        set scale [expr {$anchor / [lindex $cutoffs [lsearch -exact $temperatures 27]]}]
        set cutoffs [lmap cutoff $cutoffs {expr {$cutoff * $scale}}]
        foreach temp $temperatures cutoff $cutoffs {
            bench::emit fc_${kind}_[label $temp]_mhz [expr {$cutoff / 1e6}]
        }
        lassign [band $temperatures $cutoffs $band_pct] coldest hottest
        bench::emit band_${kind}_low_c $coldest
        bench::emit band_${kind}_high_c $hottest

        # transistors beside the model at both ends, at the typical corner only
        if {[bench::setting PROCESS] eq "tt"} {
            foreach temp $checked {
                set iref [reference $kind $temp]
                set cutoff [dict get [model_bench::transistor_cutoffs $code $temp $iref] $code]
                bench::emit transistor_fc_${kind}_[label $temp]_mhz [expr {$cutoff / 1e6}]
            }
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    drift::main
}
