# Measurements on ngspice results for the filter testbenches
package require Tcl 8.6

namespace eval measure {
    namespace export read_table cutoff gain_at pole_q loop_gain_tian \
        phase_margin dft_amplitude thd overshoot trim_search best_code \
        fit_slope

    variable pi [expr {acos(-1.0)}]
}

# input checks

proc measure::is_number {text} {
    regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $text
}

proc measure::check_number {what value} {
    if {![is_number $value]} {
        error "$what: \"$value\" is not a number"
    }
}

proc measure::check_numbers {what values {minimum 1}} {
    set count [llength $values]
    if {$count < $minimum} {
        error "$what: need at least $minimum values, got $count"
    }
    foreach value $values {
        if {![is_number $value]} {
            error "$what: \"$value\" is not a number"
        }
    }
}

proc measure::check_lengths {args} {
    set first [lindex $args 0]
    set count [llength [lindex $args 1]]
    foreach {what values} $args {
        if {[llength $values] != $count} {
            error "$what has [llength $values] values but $first has $count"
        }
    }
}

proc measure::check_frequencies {freqs} {
    check_numbers frequencies $freqs 2
    set previous 0.0
    foreach f $freqs {
        if {$f <= $previous} {
            error "frequencies must be positive and increasing (at $f)"
        }
        set previous $f
    }
}

# Repeated time points are accepted because a transient record may hold
# them at breakpoints.
proc measure::check_record {times values} {
    check_numbers times $times 2
    check_numbers values $values 2
    check_lengths times $times values $values
    set previous [lindex $times 0]
    foreach t [lrange $times 1 end] {
        if {$t < $previous} {
            error "times must not decrease (at $t)"
        }
        set previous $t
    }
    if {[lindex $times end] <= [lindex $times 0]} {
        error "record spans no time"
    }
}

# complex helpers

proc measure::magnitudes {re im} {
    set result {}
    foreach x $re y $im {
        lappend result [expr {hypot($x, $y)}]
    }
    return $result
}

proc measure::unwrapped_phases {re im} {
    variable pi
    set result {}
    set previous {}
    foreach x $re y $im {
        set phase [expr {atan2($y, $x) * 180.0 / $pi}]
        if {$previous ne {}} {
            set phase [expr {$phase + 360.0 * round(($previous - $phase) / 360.0)}]
        }
        lappend result $phase
        set previous $phase
    }
    return $result
}

# table reading

# ngspice writes a complex vector as two columns under the same name, so
# such a pair is stored as real(NAME) and imag(NAME).
proc measure::read_table {path} {
    if {![file isfile $path]} {
        error "table $path does not exist"
    }
    set channel [open $path r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }

    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] > 0} {
            lappend lines $number $fields
        }
    }
    if {[llength $lines] == 0} {
        error "table $path is empty"
    }
    if {[llength $lines] == 2} {
        error "table $path has a header but no rows"
    }

    # header
    set header [lindex $lines 1]
    set keys {}
    set count [llength $header]
    for {set column 0} {$column < $count} {incr column} {
        set name [lindex $header $column]
        if {[is_number $name]} {
            error "table $path: first line holds numbers, not column names"
        }
        if {$column + 1 < $count && [lindex $header $column+1] eq $name} {
            lappend keys "real($name)" "imag($name)"
            incr column
        } else {
            lappend keys $name
        }
    }
    foreach name [lsort -unique $header] {
        if {[llength [lsearch -all -exact $header $name]] > 2} {
            error "table $path: column name $name appears more than twice"
        }
    }
    if {[llength [lsort -unique $keys]] != [llength $keys]} {
        error "table $path: repeated column names in \"$header\""
    }

    # rows
    set columns [lrepeat $count {}]
    foreach {number fields} [lrange $lines 2 end] {
        if {[llength $fields] != $count} {
            error "table $path line $number: [llength $fields] fields, header has $count"
        }
        for {set column 0} {$column < $count} {incr column} {
            set value [lindex $fields $column]
            if {![is_number $value]} {
                error "table $path line $number: \"$value\" is not a number"
            }
            lset columns $column end+1 $value
        }
    }

    set table [dict create]
    foreach key $keys values $columns {
        dict set table $key $values
    }
    return $table
}

# frequency response

proc measure::cutoff {freqs gains_db {ref_db {}}} {
    check_frequencies $freqs
    check_numbers gains $gains_db
    check_lengths frequencies $freqs gains $gains_db
    if {$ref_db eq {}} {
        set ref_db [lindex $gains_db 0]
    }
    check_number "reference gain" $ref_db

    set level [expr {$ref_db - 3.0103}]
    set last [expr {[llength $freqs] - 1}]
    for {set i 0} {$i < $last} {incr i} {
        set g1 [lindex $gains_db $i]
        set g2 [lindex $gains_db $i+1]
        if {$g1 >= $level && $g2 < $level} {
            set f1 [lindex $freqs $i]
            set f2 [lindex $freqs $i+1]
            set fraction [expr {($level - $g1) / double($g2 - $g1)}]
            return [expr {$f1 * pow(double($f2) / $f1, $fraction)}]
        }
    }
    error "no -3 dB crossing: the gain never falls below $level dB"
}

# Index of the point at frequency f, within a part in a million
proc measure::point_index {freqs f} {
    check_frequencies $freqs
    check_number frequency $f
    set best {}
    set index 0
    foreach point $freqs {
        set distance [expr {abs($point / double($f) - 1)}]
        if {$best eq {} || $distance < $best} {
            set best $distance
            set found $index
        }
        incr index
    }
    if {$best > 1e-6} {
        error "no point at $f Hz"
    }
    return $found
}

proc measure::gain_at {freqs values f} {
    check_frequencies $freqs
    check_numbers values $values
    check_lengths frequencies $freqs values $values
    check_number frequency $f

    set last [expr {[llength $freqs] - 1}]
    if {$f < [lindex $freqs 0] || $f > [lindex $freqs $last]} {
        error "frequency $f lies outside the data ([lindex $freqs 0] to [lindex $freqs $last])"
    }
    for {set i 0} {$i < $last} {incr i} {
        set f2 [lindex $freqs $i+1]
        if {$f <= $f2} {
            set f1 [lindex $freqs $i]
            set v1 [lindex $values $i]
            set v2 [lindex $values $i+1]
            return [expr {$v1 + ($v2 - $v1) * log(double($f) / $f1) / log(double($f2) / $f1)}]
        }
    }
    return [lindex $values $last]
}

# The sampled difference of aaf4's search, per unit of tone step: a square tone of
# frequency f_tone through the response H (freqs, re, im), sampled start_delay after a
# falling edge and end_delay after the next rising edge, the later sample minus the earlier.
# The odd harmonics up to nharm are summed, with H interpolated in log frequency on
# magnitude and unwrapped phase.
proc measure::square_difference {freqs re im f_tone start_delay end_delay {nharm 9}} {
    variable pi
    check_frequencies $freqs
    check_numbers "real parts" $re
    check_numbers "imaginary parts" $im
    check_lengths frequencies $freqs "real parts" $re "imaginary parts" $im
    check_number "tone frequency" $f_tone
    check_number "start delay" $start_delay
    check_number "end delay" $end_delay
    if {![string is integer -strict $nharm] || $nharm < 1} {
        error "number of harmonics must be a positive integer, got \"$nharm\""
    }
    set magnitudes [magnitudes $re $im]
    set phases [unwrapped_phases $re $im]
    set sum 0.0
    for {set n 1} {$n <= $nharm} {incr n 2} {
        set f [expr {$n * $f_tone}]
        set magnitude [gain_at $freqs $magnitudes $f]
        set phase [expr {[gain_at $freqs $phases $f] * $pi / 180.0}]
        set sum [expr {$sum + 2.0 / ($n * $pi) * $magnitude
            * (sin(2 * $pi * $f * $end_delay + $phase) + sin(2 * $pi * $f * $start_delay + $phase))}]
    }
    return $sum
}

# The -90 degree point of a second-order section: its frequency (w0 / 2 pi) and the gain
# there over the gain at the first frequency, which is the pole Q
proc measure::quadrature {freqs re im} {
    check_frequencies $freqs
    check_numbers "real part" $re
    check_numbers "imaginary part" $im
    check_lengths frequencies $freqs "real part" $re "imaginary part" $im

    set magnitudes [magnitudes $re $im]
    set phases [unwrapped_phases $re $im]
    set reference [lindex $magnitudes 0]
    if {$reference == 0} {
        error "response is zero at the first frequency"
    }

    set last [expr {[llength $freqs] - 1}]
    for {set i 0} {$i < $last} {incr i} {
        set p1 [lindex $phases $i]
        set p2 [lindex $phases $i+1]
        if {$p1 >= -90.0 && $p2 < -90.0} {
            set m1 [lindex $magnitudes $i]
            set m2 [lindex $magnitudes $i+1]
            if {$m1 == 0 || $m2 == 0} {
                error "response is zero next to the -90 degree crossing"
            }
            # same fraction of the log-frequency step for both quantities
            set fraction [expr {(-90.0 - $p1) / ($p2 - $p1)}]
            set f1 [lindex $freqs $i]
            set f2 [lindex $freqs $i+1]
            set frequency [expr {$f1 * pow(double($f2) / $f1, $fraction)}]
            set magnitude [expr {$m1 * pow(double($m2) / $m1, $fraction)}]
            return [list $frequency [expr {$magnitude / $reference}]]
        }
    }
    error "phase never crosses -90 degrees"
}

proc measure::pole_q {freqs re im} {
    return [lindex [quadrature $freqs $re $im] 1]
}

# loop gain by Tian's method
#
# The loop is broken at one point by a probe of two sources, with x the
# node on one side of the break and y the node on the other:
#
#   Vprobe x y DC 0 AC {av}     0 V in series, positive terminal at x
#   Iprobe 0 x DC 0 AC {ai}     injects into x
#
# Two AC runs are made, the first with av=1 ai=0, the second with av=0
# ai=1. The arguments are, each as a list over frequency:
#
#   vv   v(x) in the first run
#   vi   v(x) in the second run
#   iv   i(Vprobe) in the first run
#   ii   i(Vprobe) in the second run
#
# i(Vprobe) is the ngspice branch current, positive from x through the
# source to y. Turning the probe round gives wrong results, while which
# side of the break x is on does not matter. With
#
#   X = 2 (iv vi - vv ii) + vv + ii
#
# the loop gain is T = X / (1 - X), positive for negative feedback. For a
# break with admittance parameters Y the probe gives
# T = (Yxy + Yyx) / (Yxx + Yyy), which is the return ratio when one side
# does not load back on the other (a gate, or an ideal transconductor).
proc measure::loop_gain_tian {vv_re vv_im vi_re vi_im ii_re ii_im iv_re iv_im} {
    set names {vv_re vv_im vi_re vi_im ii_re ii_im iv_re iv_im}
    set pairs {}
    foreach name $names {
        check_numbers $name [set $name]
        lappend pairs $name [set $name]
    }
    check_lengths {*}$pairs

    set t_re {}
    set t_im {}
    foreach a $vv_re b $vv_im c $vi_re d $vi_im \
            e $ii_re f $ii_im g $iv_re h $iv_im {
        # X from the products iv vi and vv ii
        set x_re [expr {2.0 * (($g*$c - $h*$d) - ($a*$e - $b*$f)) + $a + $e}]
        set x_im [expr {2.0 * (($g*$d + $h*$c) - ($a*$f + $b*$e)) + $b + $f}]

        set den_re [expr {1.0 - $x_re}]
        set den_im [expr {-$x_im}]
        set den [expr {$den_re*$den_re + $den_im*$den_im}]
        if {$den == 0} {
            error "probe quantities give an infinite loop gain"
        }
        lappend t_re [expr {($x_re*$den_re + $x_im*$den_im) / $den}]
        lappend t_im [expr {($x_im*$den_re - $x_re*$den_im) / $den}]
    }
    return [list $t_re $t_im]
}

proc measure::phase_margin {freqs t_re t_im} {
    check_frequencies $freqs
    check_numbers "real part" $t_re
    check_numbers "imaginary part" $t_im
    check_lengths frequencies $freqs "real part" $t_re "imaginary part" $t_im

    set magnitudes [magnitudes $t_re $t_im]
    set phases [unwrapped_phases $t_re $t_im]

    # A phase near 180 degrees here means a reversed probe or positive feedback.
    set start [lindex $phases 0]
    if {abs($start) >= 90.0} {
        error "loop gain phase is $start degrees at the first frequency, expected near 0"
    }

    set last [expr {[llength $freqs] - 1}]
    for {set i 0} {$i < $last} {incr i} {
        set m1 [lindex $magnitudes $i]
        set m2 [lindex $magnitudes $i+1]
        if {$m1 >= 1.0 && $m2 < 1.0} {
            if {$m2 == 0} {
                error "loop gain is zero at [lindex $freqs $i+1]"
            }
            set fraction [expr {log($m1) / (log($m1) - log($m2))}]
            set p1 [lindex $phases $i]
            set p2 [lindex $phases $i+1]
            return [expr {180.0 + $p1 + $fraction * ($p2 - $p1)}]
        }
    }
    error "loop gain magnitude never falls through 1"
}

# Worst (lowest) of several figures, such as a margin over codes
proc measure::lowest {values} {
    check_numbers values $values
    return [tcl::mathfunc::min {*}$values]
}

# spectra of transient records

# Points before the record take its first value, because the window start
# may fall a rounding error before it.
proc measure::resample {times values start step count} {
    set result {}
    set last [expr {[llength $times] - 1}]
    set i 0
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$start + $k * $step}]
        while {$i < $last && [lindex $times $i+1] < $t} {
            incr i
        }
        if {$i == $last} {
            lappend result [lindex $values $last]
            continue
        }
        set t1 [lindex $times $i]
        set t2 [lindex $times $i+1]
        if {$t <= $t1 || $t2 == $t1} {
            lappend result [lindex $values $i]
        } else {
            set v1 [lindex $values $i]
            set v2 [lindex $values $i+1]
            lappend result [expr {$v1 + ($v2 - $v1) * ($t - $t1) / ($t2 - $t1)}]
        }
    }
    return $result
}

proc measure::whole_periods {times f} {
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    return [expr {int(floor($span * $f * (1.0 + 1e-9)))}]
}

proc measure::samples_after {times start} {
    set count 0
    foreach t $times {
        if {$t >= $start} {
            incr count
        }
    }
    return $count
}

# Amplitudes of the components that make cycles[i] whole cycles in the
# samples, which cover a whole number of periods.
proc measure::amplitudes {samples cycles} {
    variable pi
    set count [llength $samples]
    set cosines {}
    set sines {}
    for {set k 0} {$k < $count} {incr k} {
        set angle [expr {2.0 * $pi * $k / $count}]
        lappend cosines [expr {cos($angle)}]
        lappend sines [expr {sin($angle)}]
    }

    set result {}
    foreach cycle $cycles {
        set a 0.0
        set b 0.0
        set index 0
        foreach value $samples {
            set a [expr {$a + $value * [lindex $cosines $index]}]
            set b [expr {$b + $value * [lindex $sines $index]}]
            set index [expr {($index + $cycle) % $count}]
        }
        lappend result [expr {2.0 * hypot($a, $b) / $count}]
    }
    return $result
}

# Every other tone in the record must also complete whole periods in the
# window to avoid leakage, for example by making the record span a whole
# number of periods of the lowest tone.
proc measure::dft_amplitude {times values f} {
    check_record $times $values
    check_number frequency $f
    if {$f <= 0} {
        error "frequency must be positive, got $f"
    }

    set periods [whole_periods $times $f]
    if {$periods < 1} {
        error "record holds less than one period of $f Hz"
    }
    set end [lindex $times end]
    set start [expr {$end - $periods / double($f)}]

    # at least as fine as the record itself, to avoid aliasing
    set count [expr {max(64 * $periods, [samples_after $times $start])}]
    set step [expr {($end - $start) / $count}]
    set samples [resample $times $values $start $step $count]
    return [lindex [amplitudes $samples [list $periods]] 0]
}

proc measure::thd {times values f0 {nharm 9}} {
    check_record $times $values
    check_number frequency $f0
    if {$f0 <= 0} {
        error "frequency must be positive, got $f0"
    }
    if {![string is integer -strict $nharm] || $nharm < 2} {
        error "number of harmonics must be an integer of 2 or more, got \"$nharm\""
    }

    set periods [whole_periods $times $f0]
    if {$periods < 2} {
        error "record holds less than two periods of $f0 Hz"
    }
    set end [lindex $times end]
    set start [expr {$end - $periods / double($f0)}]

    set count [expr {max(16 * $nharm * $periods, [samples_after $times $start])}]
    set step [expr {($end - $start) / $count}]
    set samples [resample $times $values $start $step $count]

    # mean removal
    set sum 0.0
    foreach value $samples {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set centred {}
    foreach value $samples {
        lappend centred [expr {$value - $mean}]
    }

    set cycles {}
    for {set harmonic 1} {$harmonic <= $nharm} {incr harmonic} {
        lappend cycles [expr {$harmonic * $periods}]
    }
    set found [amplitudes $centred $cycles]
    set fundamental [lindex $found 0]
    if {$fundamental == 0} {
        error "no component at $f0 Hz"
    }
    set power 0.0
    foreach amplitude [lrange $found 1 end] {
        set power [expr {$power + $amplitude * $amplitude}]
    }
    if {$power == 0} {
        error "harmonics are exactly zero"
    }
    return [expr {20.0 * log10(sqrt($power) / $fundamental)}]
}

# step response

proc measure::overshoot {times values t_step} {
    check_record $times $values
    check_number "step time" $t_step
    set first [lindex $times 0]
    set end [lindex $times end]
    if {$t_step <= $first || $t_step >= $end} {
        error "step time $t_step lies outside the record ($first to $end)"
    }

    # value before the step
    set initial {}
    foreach t $times value $values {
        if {$t >= $t_step} {
            break
        }
        set initial $value
    }

    # time-weighted mean of the last 5%
    set start [expr {$end - 0.05 * ($end - $first)}]
    set area 0.0
    set previous_t {}
    set previous_v {}
    foreach t $times value $values {
        if {$t > $start} {
            if {$previous_t ne {} && $previous_t < $start} {
                set previous_v [expr {$previous_v + ($value - $previous_v)
                    * ($start - $previous_t) / ($t - $previous_t)}]
                set previous_t $start
            }
            if {$previous_t ne {}} {
                set area [expr {$area + 0.5 * ($value + $previous_v) * ($t - $previous_t)}]
            }
        }
        set previous_t $t
        set previous_v $value
    }
    set final [expr {$area / ($end - $start)}]

    set range [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    set size [expr {$final - $initial}]
    if {$size == 0 || abs($size) < 1e-6 * $range} {
        error "no step in the record (step of $size against a range of $range)"
    }

    set direction [expr {$size > 0 ? 1.0 : -1.0}]
    set peak $final
    foreach t $times value $values {
        if {$t > $t_step && $direction * ($value - $peak) > 0} {
            set peak $value
        }
    }
    set result [expr {100.0 * ($peak - $final) / $size}]
    return [expr {$result > 0 ? $result : 0.0}]
}

# Times at which the record crosses a level in one direction (rise or fall), interpolated
proc measure::crossings {times values level direction} {
    check_record $times $values
    check_number level $level
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, got \"$direction\""
    }
    set result {}
    set previous_t {}
    foreach t $times value $values {
        if {$previous_t ne {}} {
            set below_before [expr {$previous_v < $level}]
            set below_now [expr {$value < $level}]
            if {($direction eq "rise" && $below_before && !$below_now)
                    || ($direction eq "fall" && !$below_before && $below_now)} {
                set fraction [expr {($level - $previous_v) / double($value - $previous_v)}]
                lappend result [expr {$previous_t + $fraction * ($t - $previous_t)}]
            }
        }
        set previous_t $t
        set previous_v $value
    }
    return $result
}

# Time after t_edge until the record stays within a fraction of its final value, the final
# value being the mean over the last `window` seconds before t_end.
proc measure::settling_time {times values t_edge t_end fraction window} {
    check_record $times $values
    foreach {what value} [list "edge time" $t_edge "end time" $t_end fraction $fraction window $window] {
        check_number $what $value
    }
    if {$t_end <= $t_edge || $window <= 0 || $window > $t_end - $t_edge || $fraction <= 0} {
        error "settling needs t_edge < t_end - window, a positive window and a positive fraction"
    }
    if {[lindex $times 0] > $t_edge || [lindex $times end] < $t_end} {
        error "the record does not span $t_edge to $t_end s"
    }

    set sum 0.0
    set count 0
    foreach t $times value $values {
        if {$t >= $t_end - $window && $t <= $t_end} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {$count < 2} {
        error "fewer than two points in the final window"
    }
    set final [expr {$sum / $count}]
    if {$final == 0} {
        error "the final value is zero"
    }

    set last $t_edge
    foreach t $times value $values {
        if {$t > $t_edge && $t < $t_end && abs($value - $final) > $fraction * abs($final)} {
            set last $t
        }
    }
    return [expr {$last - $t_edge}]
}

# trim

proc measure::measure_once {measure_cmd code gains_name steps_name} {
    upvar 1 $gains_name gains $steps_name steps
    if {![dict exists $gains $code]} {
        set gain [{*}$measure_cmd $code]
        if {![is_number $gain]} {
            error "measurement of code $code returned \"$gain\", not a number"
        }
        dict set gains $code $gain
        lappend steps $code
    }
    return [dict get $gains $code]
}

proc measure::trim_search {measure_cmd {target_db -3.0103}} {
    check_number "target gain" $target_db
    if {[llength $measure_cmd] == 0} {
        error "empty measure command"
    }
    set gains [dict create]
    set steps {}

    # successive approximation, MSB first
    set code 0
    foreach bit {16 8 4 2 1} {
        set trial [expr {$code | $bit}]
        if {[measure_once $measure_cmd $trial gains steps] <= $target_db} {
            set code $trial
        }
    }

    # the result and its neighbours
    set candidates {}
    set values {}
    foreach neighbour [list [expr {$code - 1}] $code [expr {$code + 1}]] {
        if {$neighbour >= 0 && $neighbour <= 31} {
            lappend candidates $neighbour
            lappend values [measure_once $measure_cmd $neighbour gains steps]
        }
    }
    set best [best_code $candidates $values $target_db]
    return [dict create code $best gain_db [dict get $gains $best] steps $steps]
}

proc measure::best_code {codes values target} {
    check_numbers codes $codes
    check_numbers values $values
    check_lengths codes $codes values $values
    check_number target $target

    set best {}
    foreach code $codes value $values {
        set distance [expr {abs($value - $target)}]
        if {$best eq {} || $distance < $best_distance
                || ($distance == $best_distance && $code < $best)} {
            set best $code
            set best_distance $distance
        }
    }
    return $best
}

# fits

proc measure::fit_slope {xs ys} {
    check_numbers x $xs 2
    check_numbers y $ys 2
    check_lengths x $xs y $ys

    set first [lindex $xs 0]
    set spread 0
    foreach x $xs {
        if {$x != $first} {
            set spread 1
            break
        }
    }
    if {!$spread} {
        error "all x values are equal"
    }

    set count [llength $xs]
    set x_sum 0.0
    set y_sum 0.0
    foreach x $xs y $ys {
        set x_sum [expr {$x_sum + $x}]
        set y_sum [expr {$y_sum + $y}]
    }
    set x_mean [expr {$x_sum / $count}]
    set y_mean [expr {$y_sum / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set dx [expr {$x - $x_mean}]
        set sxx [expr {$sxx + $dx * $dx}]
        set sxy [expr {$sxy + $dx * ($y - $y_mean)}]
    }
    return [expr {$sxy / $sxx}]
}
