# threshold: the filter's phase at its own -3 dB frequency, the threshold ratios that put the
# search's phase and amplitude decisions on a cutoff of 1 MHz, and where the ratios drawn in
# phase_det put them
source [file join [file dirname [info script]] .. lib bench.tcl]
bench::use aaf4

# phase_det samples vout as az falls and as latch rises, each about 0.9 ns late at tt (its
# block bench's sample_delay_ns). A phase window samples one clk after a tone fall and one
# clk after the next rise; an amplitude window samples 3, 4 or 5 clk after them, the peaks of
# vout's fundamental near the target lying at 4.
set tone 1e6
set clk 62.5e-9
set delay 0.9e-9

# the ratios drawn in phase_det: CT of 12 units, CT with CA of 27.5, against CS of 31
set drawn_phase [expr {12.0 / 31}]
set drawn_amplitude [expr {27.5 / 31}]

set codes {}
for {set code 0} {$code < 32} {incr code} {
    lappend codes $code
}
# Gray order: one leg switches from each code to the next, so each operating point starts
# near the last one.
set body [list "set wr_singlescale" "set wr_vecnames" "save v(vout) v(vin)"]
foreach code [lmap code $codes {expr {$code ^ ($code >> 1)}}] {
    lappend body {*}[bench::alter_code $code] "ac dec 40 10k 10meg" \
        "let h = v(vout) / v(vin)" "wrdata response$code.txt h" "destroy all"
}
lappend body "echo RESULT done 1"
set deck [bench::preamble "* threshold"]
append deck [bench::fixture 0 "dc 0.9 ac 1"]
append deck [bench::control [join $body \n]]
bench::run threshold $deck done

# Each code's cutoff, phase at the cutoff, and readings per volt of tone step: the sampled
# difference with its sign turned, so that each reading rises with the code and the decision
# keeps raising the code while the reading lies below the ratio. The amplitude reading is
# the best of the three instant pairs, as trim_ctrl counts them.
set cutoffs {}
set phases {}
set phase_readings {}
set peak_readings {}
set amplitude_readings {}
foreach code $codes {
    set table [measure::read_table [file join [bench::dir] response$code.txt]]
    set frequencies [dict get $table frequency]
    set re [dict get $table real(h)]
    set im [dict get $table imag(h)]
    set gains {}
    foreach magnitude [measure::magnitudes $re $im] {
        lappend gains [expr {20 * log10($magnitude)}]
    }
    set cutoff [measure::cutoff $frequencies $gains]
    lappend cutoffs $cutoff
    lappend phases [measure::gain_at $frequencies [measure::unwrapped_phases $re $im] $cutoff]
    set phase_delay [expr {$clk + $delay}]
    lappend phase_readings [expr {-[measure::square_difference $frequencies $re $im $tone $phase_delay $phase_delay]}]
    set best {}
    foreach count {3 4 5} {
        set instant [expr {$count * $clk + $delay}]
        set reading [expr {-[measure::square_difference $frequencies $re $im $tone $instant $instant]}]
        if {$count == 4} {
            lappend peak_readings $reading
        }
        if {$best eq {} || $reading > $best} {
            set best $reading
        }
    }
    lappend amplitude_readings $best
}

# The fractional code where a list that rises with the code first crosses a level, or
# nothing where no two neighbouring codes bracket it
proc crossing {values level} {
    for {set code 0} {$code < 31} {incr code} {
        set low [lindex $values $code]
        set high [lindex $values [expr {$code + 1}]]
        if {$low <= $level && $high > $level} {
            return [expr {$code + ($level - $low) / ($high - $low)}]
        }
    }
    return {}
}

# a list's value at a fractional code, linear in the log of the cutoff and linear otherwise
proc at_code {values code {logarithmic 0}} {
    set low [expr {int(floor($code))}]
    set high [expr {min($low + 1, 31)}]
    set fraction [expr {$code - $low}]
    set a [lindex $values $low]
    set b [lindex $values $high]
    if {$logarithmic} {
        return [expr {$a * pow($b / $a, $fraction)}]
    }
    return [expr {$a + $fraction * ($b - $a)}]
}

set logs [lmap cutoff $cutoffs {expr {log($cutoff)}}]
set target [crossing $logs [expr {log($tone)}]]
if {$target eq {}} {
    error "no two codes bracket a cutoff of 1 MHz"
}
set nearest [measure::best_code $codes $cutoffs $tone]

# The same readings from transients of the filter in trim mode, at the two codes around 1 MHz,
# with the tone that trim_tone makes, phase_det's threshold capacitors on u and its strobes
# running as in one kind of window every tone period. The core's G grows with the signal,
# so the filter reads about 2% faster at the tone's level than in AC, and each auto-zero of
# phase_det kicks vout through CS a little before the next sample. The differences at those
# two codes correct the AC readings of every code.
set below [expr {int(floor($target))}]
set vdd [bench::vdd]
proc trim_mode {code vdd kind} {
    # the tone rises at 0.5 us and every microsecond after; the strobes are timed from it
    set clk 62.5e-9
    set offset [dict get {phase 1 amplitude 4} $kind]
    set az_fall [expr {1.0e-6 + $offset * $clk}]
    set latch_rise [expr {1.5e-6 + $offset * $clk}]
    set fixture [bench::fixture $code "dc 0.9"]
    set lines [list \
        "vbusy busy_in 0 0\n" "vbusy busy_in 0 $vdd\n" \
        "vamp amp_in 0 0\n" "vamp amp_in 0 [expr {$kind eq {amplitude} ? $vdd : 0}]\n" \
        "vtone tone_in 0 0\n" "vtone tone_in 0 pulse(0 $vdd 0.5u 0.1n 0.1n 499.9n 1u)\n" \
        "vaz az_in 0 $vdd\n" "vaz az_in 0 pulse($vdd 0 $az_fall 0.1n 0.1n 624.9n 1u)\n" \
        "vlatch latch_in 0 0\n" "vlatch latch_in 0 pulse(0 $vdd $latch_rise 0.1n 0.1n 62.4n 1u)\n"]
    foreach {old new} $lines {
        if {[string first $old $fixture] < 0} {
            error "the threshold bench could not put the filter in trim mode: no '[string trim $old]'"
        }
        set fixture [string map [list $old $new] $fixture]
    }
    return $fixture
}
foreach kind {phase amplitude} {
    set body [list "set wr_singlescale" "set wr_vecnames" "save v(xdut.u) v(vout)"]
    foreach code [list $below [expr {$below + 1}]] {
        lappend body {*}[bench::alter_code $code] "tran 5n 9u 0 5n" \
            "wrdata level_${kind}$code.txt v(xdut.u) v(vout)" "destroy all"
    }
    lappend body "echo RESULT done 1"
    set deck [bench::preamble "* threshold, tone level, $kind windows"]
    append deck [trim_mode $below $vdd $kind]
    append deck [bench::control [join $body \n]]
    bench::run level_$kind $deck done
}

# readings at the instants of one window kind, over the tone periods that start at 6.5, 7.5
# and 8.5 us
proc value_at {times values t} {
    set index [lsearch -bisect -real $times $t]
    if {$index < 0 || $index >= [llength $times] - 1} {
        error "no sample around [expr {$t * 1e6}] us"
    }
    set t1 [lindex $times $index]
    set t2 [lindex $times $index+1]
    set v1 [lindex $values $index]
    set v2 [lindex $values $index+1]
    return [expr {$v1 + ($v2 - $v1) * ($t - $t1) / ($t2 - $t1)}]
}
proc transient_reading {table count clk delay} {
    set times [dict get $table time]
    set u [dict get $table v(xdut.u)]
    set vout [dict get $table v(vout)]
    set sum 0.0
    foreach rise {6.5e-6 7.5e-6 8.5e-6} {
        set first [expr {$rise - 0.5e-6 + $count * $clk + $delay}]
        set second [expr {$rise + $count * $clk + $delay}]
        set step [expr {[value_at $times $u $second] - [value_at $times $u $first]}]
        if {$step < 0.01} {
            error "the tone at u stepped by only $step V"
        }
        set sum [expr {$sum - ([value_at $times $vout $second] - [value_at $times $vout $first]) / $step}]
    }
    return [expr {$sum / 3}]
}
set shift_phase 0.0
set shift_amplitude 0.0
foreach code [list $below [expr {$below + 1}]] {
    set phase_reading [transient_reading [measure::read_table [file join [bench::dir] level_phase$code.txt]] 1 $clk $delay]
    set table [measure::read_table [file join [bench::dir] level_amplitude$code.txt]]
    set best {}
    foreach count {3 4 5} {
        set reading [transient_reading $table $count $clk $delay]
        if {$best eq {} || $reading > $best} {
            set best $reading
        }
    }
    bench::emit level_phase_code$code $phase_reading
    bench::emit level_amplitude_code$code $best
    set shift_phase [expr {$shift_phase + ($phase_reading - [lindex $phase_readings $code]) / 2}]
    set shift_amplitude [expr {$shift_amplitude + ($best - [lindex $amplitude_readings $code]) / 2}]
}
bench::emit level_shift_phase $shift_phase
bench::emit level_shift_amplitude $shift_amplitude
set phase_readings [lmap reading $phase_readings {expr {$reading + $shift_phase}}]
set peak_readings [lmap reading $peak_readings {expr {$reading + $shift_amplitude}}]
set amplitude_readings [lmap reading $amplitude_readings {expr {$reading + $shift_amplitude}}]

bench::emit code_nearest $nearest
bench::emit fc_nearest_mhz [expr {[lindex $cutoffs $nearest] / 1e6}]
bench::emit phase_fc_deg [lindex $phases $nearest]

# the ratios that would land each decision on 1 MHz here
bench::emit r_phase [at_code $phase_readings $target]
bench::emit r_amplitude [at_code $peak_readings $target]
bench::emit r_amplitude_best [at_code $amplitude_readings $target]

# where the drawn ratios land each decision, in percent of cutoff from 1 MHz
foreach {kind readings drawn} [list phase $phase_readings $drawn_phase amplitude $amplitude_readings $drawn_amplitude] {
    set landing [crossing $readings $drawn]
    if {$landing eq {}} {
        error "the $kind reading never crosses its drawn ratio [format %.4f $drawn] between two codes"
    }
    bench::emit ${kind}_code [expr {int(floor($landing))}]
    bench::emit ${kind}_cost_pct [expr {100 * ([at_code $cutoffs $landing 1] / $tone - 1)}]
}
foreach code [list [expr {max($nearest - 1, 0)}] $nearest [expr {min($nearest + 1, 31)}]] {
    bench::emit reading_phase_code$code [lindex $phase_readings $code]
    bench::emit reading_amplitude_code$code [lindex $amplitude_readings $code]
}
