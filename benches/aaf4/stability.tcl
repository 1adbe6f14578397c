# stability: each section's w0 and Q, and the follower phase margin of aaf4's four OTA places
source [file join [file dirname [info script]] .. lib bench.tcl]
bench::use aaf4

# sections: codes 0 and 31, then the three codes around the estimate of the one nearest 1 MHz
proc section_lines {code} {
    return [list {*}[bench::alter_code $code] \
        "ac dec 40 10k 10meg" \
        "let h_hi = v(xdut.mid) / v(xdut.u)" \
        "let h_lo = v(vout) / v(xdut.mid)" \
        "let h = v(vout) / v(vin)" \
        "wrdata sections$code.txt h_hi h_lo h" \
        "destroy all"]
}

proc section_run {name codes} {
    set body [list "set wr_singlescale" "set wr_vecnames" "save v(xdut.u) v(xdut.mid) v(vout) v(vin)"]
    foreach code $codes {
        lappend body {*}[section_lines $code]
    }
    lappend body "echo RESULT done 1"
    set deck [bench::preamble "* stability, sections"]
    append deck [bench::fixture 0 "dc 0.9 ac 1"]
    append deck [bench::control [join $body \n]]
    bench::run $name $deck done

    set figures [dict create]
    foreach code $codes {
        set table [measure::read_table [file join [bench::dir] sections$code.txt]]
        set frequency [dict get $table frequency]
        set gains {}
        foreach magnitude [measure::magnitudes [dict get $table real(h)] [dict get $table imag(h)]] {
            lappend gains [expr {20 * log10($magnitude)}]
        }
        set entry [dict create cutoff [measure::cutoff $frequency $gains]]
        foreach section {hi lo} {
            lassign [measure::quadrature $frequency [dict get $table real(h_$section)] \
                [dict get $table imag(h_$section)]] w0 q
            dict set entry w0_$section $w0
            dict set entry q_$section $q
        }
        dict set figures $code $entry
    }
    return $figures
}

set sections [section_run sections {0 31}]

# The cutoff goes about as (14 + code)^a, so two codes give a close estimate; the run
# widens by a code at a time, three times at most, until two measured codes bracket 1 MHz.
set low [dict get $sections 0 cutoff]
set high [dict get $sections 31 cutoff]
if {$low >= 1e6 || $high <= 1e6} {
    error "codes 0 and 31 do not bracket 1 MHz ([expr {$low / 1e6}] and [expr {$high / 1e6}] MHz)"
}
set exponent [expr {log($high / $low) / log(45.0 / 14.0)}]
set estimate [expr {round(14 * pow(1e6 / $low, 1.0 / $exponent) - 14)}]
set estimate [expr {min(max($estimate, 1), 30)}]
set codes [list [expr {$estimate - 1}] $estimate [expr {$estimate + 1}]]
set sections [dict merge $sections [section_run sections_near $codes]]
for {set round 0} {$round < 3} {incr round} {
    set measured [lsort -integer [dict keys $sections]]
    set below {}
    set above {}
    foreach code $measured {
        if {[dict get $sections $code cutoff] < 1e6} {
            set below $code
        } elseif {$above eq {}} {
            set above $code
        }
    }
    if {$above - $below == 1} {
        break
    }
    set next [expr {[dict get $sections [expr {$below + 1}] cutoff] < 1e6 ? $below + 1 : $above - 1}]
    if {[dict exists $sections $next]} {
        error "the cutoffs are not monotonic in the code near 1 MHz"
    }
    set sections [dict merge $sections [section_run sections_more$round [list $next]]]
}
if {$above - $below != 1} {
    error "no two neighbouring codes bracket 1 MHz after three more runs"
}
set nearest [expr {abs(log([dict get $sections $below cutoff] / 1e6))
    <= abs(log([dict get $sections $above cutoff] / 1e6)) ? $below : $above}]

foreach {label code} [list code0 0 code31 31 nearest $nearest] {
    foreach section {hi lo} {
        bench::emit q_${section}_$label [dict get $sections $code q_$section]
        bench::emit w0_${section}_${label}_mhz [expr {[dict get $sections $code w0_$section] / 1e6}]
    }
}
bench::emit code_nearest $nearest
bench::emit fc_nearest_mhz [expr {[dict get $sections $nearest cutoff] / 1e6}]
bench::emit w0_split_pct [expr {100 * ([dict get $sections $nearest w0_hi] / [dict get $sections $nearest w0_lo] - 1)}]

# Each OTA place as a follower on its filter load, loop broken at its inverting input by a
# Tian probe, one deck a place. Every cell of a bank and of a load is an instance of its own.
# places: cells, filter capacitor, and the loads as count, inp, inn
set places {
    hi_a 2 sec_hi_c1_array {1 out mid}
    hi_b 1 sec_hi_c2_array {2 out mid 2 mid out}
    lo_a 2 sec_lo_c1_array {8 out mid}
    lo_b 8 sec_lo_c2_array {2 mid out}
}
set worst [dict create 0 {} 31 {}]
foreach {place cells capacitor loads} $places {
    set extra [expr {$place eq "lo_b" ? {adc phase_det} : {}}]
    set margins [bench::follower_margins $place $cells $capacitor $loads $extra 100meg]
    foreach code {0 31} {
        set margin [dict get $margins $code]
        bench::emit pm_${place}_code${code}_deg $margin
        dict lappend worst $code $margin
    }
}
foreach code {0 31} {
    bench::emit pm_follower_code${code}_deg [measure::lowest [dict get $worst $code]]
}
