# Tests of benches/lib/measure.tcl

# signal makers

proc log_grid {start stop per_decade} {
    set count [expr {int(round(log10($stop / double($start)) * $per_decade))}]
    set result {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend result [expr {$start * pow(10.0, double($k) / $per_decade)}]
    }
    return $result
}

proc complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}

proc complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    list [expr {($ar*$br + $ai*$bi) / $d}] [expr {($ai*$br - $ar*$bi) / $d}]
}

proc complex_add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

# Second-order low-pass, optionally with an extra real pole, as {re im} lists.
proc lowpass {freqs f0 q {gain 1.0} {extra_pole {}}} {
    set re {}
    set im {}
    foreach f $freqs {
        set x [expr {$f / $f0}]
        set h [complex_divide [list $gain 0.0] [list [expr {1.0 - $x*$x}] [expr {$x / $q}]]]
        if {$extra_pole ne {}} {
            set h [complex_divide $h [list 1.0 [expr {$f / $extra_pole}]]]
        }
        lappend re [lindex $h 0]
        lappend im [lindex $h 1]
    }
    list $re $im
}

proc decibels {re im} {
    set result {}
    foreach x $re y $im {
        lappend result [expr {20.0 * log10(hypot($x, $y))}]
    }
    return $result
}

proc first_order_db {freqs pole} {
    set result {}
    foreach f $freqs {
        lappend result [expr {-10.0 * log10(1.0 + ($f / $pole) ** 2)}]
    }
    return $result
}

# Time points with steps spread between 0.5 and 1.5 of step, as ngspice gives.
proc uneven_times {stop step {seed 7}} {
    expr {srand($seed)}
    set result {0.0}
    set t 0.0
    while {$t < $stop} {
        set t [expr {min($stop, $t + $step * (0.5 + rand()))}]
        lappend result $t
    }
    return $result
}

# Sum of {frequency amplitude phase} tones plus an offset.
proc tones {times offset components} {
    set pi [expr {acos(-1.0)}]
    set result {}
    foreach t $times {
        set v $offset
        foreach {f amplitude phase} $components {
            set v [expr {$v + $amplitude * sin(2.0*$pi*$f*$t + $phase)}]
        }
        lappend result $v
    }
    return $result
}

# Step of a second-order low-pass from initial to final at t_step.
proc step_response {times t_step initial final f0 q} {
    set w [expr {2.0 * acos(-1.0) * $f0}]
    set zeta [expr {0.5 / $q}]
    set wd [expr {$w * sqrt(1.0 - $zeta*$zeta)}]
    set result {}
    foreach t $times {
        if {$t <= $t_step} {
            lappend result $initial
            continue
        }
        set u [expr {$t - $t_step}]
        set shape [expr {1.0 - exp(-$zeta*$w*$u)
            * (cos($wd*$u) + $zeta / sqrt(1.0 - $zeta*$zeta) * sin($wd*$u))}]
        lappend result [expr {$initial + ($final - $initial) * $shape}]
    }
    return $result
}

# Two-stage transconductor loop probed at the input x of the first stage:
# gm1 into R1 C1, then an inverting gm2 into Ro Co at d, with Cin at x.
# Returns v(x) and i(Vprobe) for one probe setting, from the node equations.
proc probe_solution {f av ai gm1 r1 c1 gm2 ro co cin} {
    set w [expr {2.0 * acos(-1.0) * $f}]
    if {$gm1 eq {}} {
        set forward [list $gm2 0.0]
    } else {
        set z1 [complex_divide [list $r1 0.0] [list 1.0 [expr {$w*$r1*$c1}]]]
        set forward [complex_multiply [list [expr {$gm1*$gm2}] 0.0] $z1]
    }
    set zo [complex_divide [list $ro 0.0] [list 1.0 [expr {$w*$ro*$co}]]]
    set ycin [list 0.0 [expr {$w*$cin}]]

    # vx (1 + (s Cin + G) Zo) = av + ai Zo, and i = ai - s Cin vx
    set numerator [complex_add [list $av 0.0] [complex_multiply [list $ai 0.0] $zo]]
    set denominator [complex_add {1.0 0.0} [complex_multiply [complex_add $ycin $forward] $zo]]
    set vx [complex_divide $numerator $denominator]
    set i [complex_add [list $ai 0.0] [complex_multiply {-1.0 0.0} [complex_multiply $ycin $vx]]]
    list $vx $i
}

# The return ratio G / (1/Zo + s Cin) of the same loop.
proc loop_gain_known {f gm1 r1 c1 gm2 ro co cin} {
    set w [expr {2.0 * acos(-1.0) * $f}]
    if {$gm1 eq {}} {
        set forward [list $gm2 0.0]
    } else {
        set z1 [complex_divide [list $r1 0.0] [list 1.0 [expr {$w*$r1*$c1}]]]
        set forward [complex_multiply [list [expr {$gm1*$gm2}] 0.0] $z1]
    }
    complex_divide $forward [list [expr {1.0 / $ro}] [expr {$w*($co + $cin)}]]
}

proc margin_known {args} {
    set low 1e3
    set high 1e9
    for {set k 0} {$k < 100} {incr k} {
        set middle [expr {sqrt($low * $high)}]
        lassign [loop_gain_known $middle {*}$args] re im
        if {hypot($re, $im) > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [loop_gain_known $low {*}$args] re im
    expr {180.0 + atan2($im, $re) * 180.0 / acos(-1.0)}
}

proc probe_lists {freqs args} {
    set lists [dict create]
    foreach f $freqs {
        lassign [probe_solution $f 1.0 0.0 {*}$args] v_run i_run
        dict lappend lists vv_re [lindex $v_run 0]
        dict lappend lists vv_im [lindex $v_run 1]
        dict lappend lists iv_re [lindex $i_run 0]
        dict lappend lists iv_im [lindex $i_run 1]
        lassign [probe_solution $f 0.0 1.0 {*}$args] v_run i_run
        dict lappend lists vi_re [lindex $v_run 0]
        dict lappend lists vi_im [lindex $v_run 1]
        dict lappend lists ii_re [lindex $i_run 0]
        dict lappend lists ii_im [lindex $i_run 1]
    }
    dict with lists {
        measure::loop_gain_tian $vv_re $vv_im $vi_re $vi_im $ii_re $ii_im $iv_re $iv_im
    }
}

# Synthetic trim: gain in dB for each code, counting calls per code.
proc trim_table {gains code} {
    global trim_calls
    dict incr trim_calls $code
    lindex $gains $code
}

proc linear_gains {offset slope} {
    set result {}
    for {set code 0} {$code < 32} {incr code} {
        lappend result [expr {$offset + $slope * $code}]
    }
    return $result
}

proc failing_measure {code} {
    if {$code == 8} {
        error "simulation of code 8 did not converge"
    }
    expr {-6.0 + 0.25 * $code}
}

# harness

test harness_expect_near {
    expect_near 1.004 1.0 0.005
    expect_error {expect_near 1.006 1.0 0.005} "got 1.006*"
    expect_error {expect_relative 2.0 1.0 0.5} "got 2.0*"
    expect_error {expect_error {set x 1}} "expected an error*"
}

# read_table

test read_table_good {
    set table [measure::read_table [case_path rc_ac.txt]]
    expect_equal [lsort [dict keys $table]] \
        [lsort {frequency real(v(out)) imag(v(out)) real(i(V1)) imag(i(V1))}]
    expect_equal [llength [dict get $table frequency]] 5
    expect_near [lindex [dict get $table frequency] 2] 1e6 1e-3
    expect_near [lindex [dict get $table real(v(out))] 2] 0.500487005 1e-12
    expect_near [lindex [dict get $table imag(v(out))] 2] -0.499999763 1e-12
    expect_near [lindex [dict get $table imag(i(V1))] 4] -9.91044713e-05 1e-16
}

test read_table_missing {
    expect_error {measure::read_table [case_path no_such_table.txt]} "*does not exist*"
}

test read_table_garbled {
    expect_error {measure::read_table [case_path rc_ac_short_row.txt]} "*line 4: 4 fields, header has 5*"
    expect_error {measure::read_table [case_path rc_ac_bad_field.txt]} "*line 3: \"-2.87250736e-0l\" is not a number*"
}

test read_table_empty {
    set channel [file tempfile path]
    try {
        expect_error {measure::read_table $path} "*is empty*"
        puts $channel " time            v(out)"
        flush $channel
        expect_error {measure::read_table $path} "*no rows*"
    } finally {
        close $channel
        file delete $path
    }
}

# cutoff and gain_at

test cutoff_butterworth {
    set freqs [log_grid 1e4 1e8 20]
    set gains [decibels {*}[lowpass $freqs 1e6 [expr {sqrt(0.5)}]]]
    expect_relative [measure::cutoff $freqs $gains] 1e6 0.001
}

test cutoff_first_order {
    set freqs [log_grid 1e4 1e8 20]
    expect_relative [measure::cutoff $freqs [first_order_db $freqs 2e6]] 2e6 0.001
}

test cutoff_reference {
    # 4.0103 dB below the passband instead of 3.0103 dB
    set freqs [log_grid 1e4 1e8 20]
    set gains [first_order_db $freqs 2e6]
    set expected [expr {2e6 * sqrt(pow(10.0, 0.40103) - 1.0)}]
    expect_relative [measure::cutoff $freqs $gains -1.0] $expected 0.001

    # with passband gain, the default reference follows the first point
    set raised {}
    foreach gain $gains {
        lappend raised [expr {$gain + 6.0}]
    }
    expect_relative [measure::cutoff $freqs $raised] 2e6 0.001
}

test cutoff_no_crossing {
    set freqs [log_grid 1e4 1e8 20]
    expect_error {measure::cutoff $freqs [first_order_db $freqs 1e9]} "no -3 dB crossing*"
}

test cutoff_bad_input {
    expect_error {measure::cutoff {1e3 1e4 1e5} {0 -1}} "*values*"
    expect_error {measure::cutoff {1e3 1e5 1e4} {0 -1 -6}} "*increasing*"
    expect_error {measure::cutoff {1e3 1e4 1e5} {0 x -6}} "*\"x\" is not a number*"
    expect_error {measure::cutoff {} {}} "*at least*"
}

test gain_at_interpolation {
    set freqs {1e3 1e4 1e5}
    set values {0.0 -10.0 -30.0}
    expect_near [measure::gain_at $freqs $values [expr {sqrt(1e7)}]] -5.0 1e-9
    expect_near [measure::gain_at $freqs $values [expr {sqrt(1e9)}]] -20.0 1e-9
    expect_near [measure::gain_at $freqs $values 1e4] -10.0 1e-12
    expect_near [measure::gain_at $freqs $values 1e5] -30.0 1e-12
}

test point_index_found {
    # a sweep of 40 points a decade lands on 1 MHz within rounding, first and last points too
    set freqs {1e4 9.999999e5 1.059254e6 1e7}
    expect_equal [measure::point_index $freqs 1e6] 1
    expect_equal [measure::point_index $freqs 1e4] 0
    expect_equal [measure::point_index $freqs 1e7] 3
    expect_equal [measure::point_index {1e4 1.0000004e6 2e6} 1e6] 1
}

test point_index_missing {
    expect_error {measure::point_index {1e4 5e5 1.1e6} 1e6} "*no point at*"
    expect_error {measure::point_index {1e4 1.00001e6} 1e6} "*no point at*"
    expect_error {measure::point_index {1e4 abc} 1e6} "*"
}

test integer_frequencies {
    # frequencies and gains as integers, as wrdata can print them
    expect_near [measure::gain_at {1000 4000 100000} {0 -10 -30} 1500] [expr {-10.0 * log(1.5) / log(4.0)}] 1e-9
    expect_relative [measure::cutoff {1000 1500 4000} {0 -2 -4}] [expr {1500 * pow(4000 / 1500.0, 1.0103 / 2.0)}] 1e-9
    expect_relative [measure::pole_q {1 2} {1 -1} {0 -1}] [expr {pow(2.0, 1.0 / 3.0)}] 1e-9
}

test gain_at_outside {
    set freqs {1e3 1e4 1e5}
    set values {0.0 -10.0 -30.0}
    expect_error {measure::gain_at $freqs $values 1.1e5} "*outside*"
    expect_error {measure::gain_at $freqs $values 999.0} "*outside*"
    expect_error {measure::gain_at $freqs {0 -10} 1e4} "*values*"
}

# pole_q

test pole_q_butterworth {
    set freqs [log_grid 1e4 1e8 20]
    expect_relative [measure::pole_q $freqs {*}[lowpass $freqs 1e6 0.707]] 0.707 0.01
}

test pole_q_peaked {
    # passband gain of 2 must not count
    set freqs [log_grid 1e4 1e8 20]
    expect_relative [measure::pole_q $freqs {*}[lowpass $freqs 1e6 1.2 2.0]] 1.2 0.01
}

test pole_q_extra_pole {
    set freqs [log_grid 1e4 1e9 20]
    set q [measure::pole_q $freqs {*}[lowpass $freqs 1e6 0.707 1.0 30e6]]
    expect_true {$q >= 0.707} "Q $q reads below the dominant pair"
    expect_true {$q < 0.75} "Q $q reads far above the dominant pair"
}

test pole_q_no_crossing {
    set freqs [log_grid 1e4 1e8 20]
    set re {}
    set im {}
    foreach f $freqs {
        lassign [complex_divide {1.0 0.0} [list 1.0 [expr {$f / 1e6}]]] x y
        lappend re $x
        lappend im $y
    }
    expect_error {measure::pole_q $freqs $re $im} "*never crosses -90*"
    expect_error {measure::pole_q $freqs $re [lrange $im 1 end]} "*values*"
}

test quadrature_frequency {
    set freqs [log_grid 1e4 1e8 20]
    lassign [measure::quadrature $freqs {*}[lowpass $freqs 1.3e6 1.31 0.9]] f q
    expect_relative $f 1.3e6 0.002
    expect_relative $q 1.31 0.01
    # an extra pole pulls the -90 degree point below w0, never above it
    lassign [measure::quadrature $freqs {*}[lowpass $freqs 1e6 0.54 1.0 30e6]] f q
    expect_true {$f < 1e6 && $f > 0.95e6} "-90 degrees at $f Hz"
    expect_error {measure::quadrature $freqs {1 0} {0 -1}} "*"
}

# loop gain and phase margin

test tian_two_pole {
    set circuit {100e-6 100e3 16e-12 1e-3 10e3 0.5e-12 0.5e-12}
    set freqs [log_grid 1e3 1e9 20]
    lassign [probe_lists $freqs {*}$circuit] t_re t_im

    foreach f $freqs re $t_re im $t_im {
        lassign [loop_gain_known $f {*}$circuit] known_re known_im
        expect_near [expr {hypot($re - $known_re, $im - $known_im)}] 0.0 \
            [expr {1e-9 * hypot($known_re, $known_im)}]
    }
    set expected [margin_known {*}$circuit]
    expect_true {$expected > 45.0 && $expected < 75.0}
    expect_near [measure::phase_margin $freqs $t_re $t_im] $expected 1.0
}

test tian_one_pole {
    set circuit {{} {} {} 1e-3 1e6 1e-12 0.0}
    set freqs [log_grid 1e3 1e10 20]
    lassign [probe_lists $freqs {*}$circuit] t_re t_im
    expect_near [lindex $t_re 0] 1000.0 1.0
    expect_near [measure::phase_margin $freqs $t_re $t_im] 90.0 1.0
}

# The deck holds the circuit of tian_two_pole in ideal elements.
test tian_ngspice {
    set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        measure_tian_[pid]_[clock clicks]]
    file mkdir $work
    set here [pwd]
    try {
        file copy [case_path tian_vccs.cir] $work
        cd $work
        exec -ignorestderr ngspice -b tian_vccs.cir
        set table [measure::read_table [file join $work tian_vccs.txt]]
    } finally {
        cd $here
        file delete -force $work
    }

    set expected [margin_known 100e-6 100e3 16e-12 1e-3 10e3 0.5e-12 0.5e-12]
    expect_near [bench::probe_phase_margin $table] $expected 1.0

    dict unset table real(vi)
    expect_error {bench::probe_phase_margin $table} "*no real(vi) column*"
}

test phase_margin_bad_loop {
    set freqs [log_grid 1e3 1e9 20]
    lassign [probe_lists $freqs {} {} {} 1e-3 1e6 1e-12 0.0] t_re t_im

    set inverted [lmap value $t_re {expr {-$value}}]
    set negated [lmap value $t_im {expr {-$value}}]
    expect_error {measure::phase_margin $freqs $inverted $negated} "*expected near 0*"

    set small_re [lmap value $t_re {expr {$value * 1e-4}}]
    set small_im [lmap value $t_im {expr {$value * 1e-4}}]
    expect_error {measure::phase_margin $freqs $small_re $small_im} "*never falls through 1*"

    expect_error {measure::phase_margin [lrange $freqs 0 30] \
        [lrange $t_re 0 30] [lrange $t_im 0 30]} "*never falls through 1*"
    expect_error {measure::loop_gain_tian {1} {0} {1} {0} {1} {0} {1}} "*wrong # args*"
    expect_error {measure::loop_gain_tian {1 2} {0} {1} {0} {1} {0} {1} {0}} "*values*"
}

# dft_amplitude and thd

test thd_third_harmonic {
    set times [uneven_times 53e-6 10e-9]
    set values [tones $times 0.9 {100e3 0.1 0.3 300e3 1e-3 1.1}]
    expect_near [measure::thd $times $values 100e3] -40.0 0.2
}

test thd_pure_tone {
    set times [uneven_times 32e-6 5e-9]
    set values [tones $times 0.9 {100e3 0.1 0.0}]
    set thd [measure::thd $times $values 100e3]
    expect_true {$thd < -100.0} "THD of a pure tone is $thd dBc"
}

test thd_short_record {
    set times [uneven_times 19e-6 10e-9]
    set values [tones $times 0.0 {100e3 0.1 0.0}]
    expect_error {measure::thd $times $values 100e3} "*less than two periods*"
    expect_error {measure::thd $times $values 100e3 1} "*number of harmonics*"
}

test dft_two_tone {
    set times [uneven_times 30.1e-6 5e-9]
    set values [tones $times 0.9 {100e3 0.2 0.4 4e6 0.02 1.3}]
    expect_relative [measure::dft_amplitude $times $values 100e3] 0.2 0.005
    expect_relative [measure::dft_amplitude $times $values 4e6] 0.02 0.005
}

test dft_bad_record {
    set times [uneven_times 9e-6 10e-9]
    set values [tones $times 0.0 {100e3 0.1 0.0}]
    expect_error {measure::dft_amplitude $times $values 100e3} "*less than one period*"
    expect_error {measure::dft_amplitude $times [lrange $values 1 end] 200e3} "*values*"
    expect_error {measure::dft_amplitude [lreverse $times] $values 200e3} "*must not decrease*"
    expect_error {measure::dft_amplitude $times $values 0} "*positive*"
}

# overshoot

test overshoot_rising {
    set times [uneven_times 20e-6 2e-9]
    set values [step_response $times 1e-6 0.2 0.7 1e6 [expr {sqrt(0.5)}]]
    expect_near [measure::overshoot $times $values 1e-6] [expr {100.0 * exp(-acos(-1.0))}] 0.02

    # Q = 1.2 gives 23.7%
    set values [step_response $times 1e-6 0.2 0.7 1e6 1.2]
    set zeta [expr {0.5 / 1.2}]
    set expected [expr {100.0 * exp(-acos(-1.0) * $zeta / sqrt(1.0 - $zeta*$zeta))}]
    expect_near [measure::overshoot $times $values 1e-6] $expected 0.02
}

test overshoot_falling {
    set times [uneven_times 20e-6 2e-9]
    set values [step_response $times 2e-6 1.0 0.5 1e6 [expr {sqrt(0.5)}]]
    expect_near [measure::overshoot $times $values 2e-6] [expr {100.0 * exp(-acos(-1.0))}] 0.02
}

test overshoot_none {
    set times [uneven_times 20e-6 2e-9]
    set rising {}
    set falling {}
    foreach t $times {
        set shape [expr {$t > 1e-6 ? 1.0 - exp(-($t - 1e-6) / 0.5e-6) : 0.0}]
        lappend rising [expr {0.2 + 0.5 * $shape}]
        lappend falling [expr {0.7 - 0.5 * $shape}]
    }
    expect_equal [measure::overshoot $times $rising 1e-6] 0.0
    expect_equal [measure::overshoot $times $falling 1e-6] 0.0
}

test overshoot_bad_input {
    set times [uneven_times 20e-6 2e-9]
    set values [step_response $times 1e-6 0.2 0.7 1e6 1.2]
    expect_error {measure::overshoot $times $values 0.0} "*outside the record*"
    expect_error {measure::overshoot $times $values 21e-6} "*outside the record*"
    expect_error {measure::overshoot $times [lmap t $times {expr {0.5}}] 1e-6} "*no step*"
}

# trim_search and best_code

test trim_upper_neighbour {
    # SAR stops at 11 (-3.25 dB) but 12 (-3.0 dB) is nearer
    global trim_calls
    set trim_calls {}
    set result [measure::trim_search [list trim_table [linear_gains -6.0 0.25]]]
    expect_equal [dict get $result code] 12
    expect_near [dict get $result gain_db] -3.0 1e-12
    expect_equal [dict get $result steps] {16 8 12 10 11}
    expect_equal [lsort -integer -unique [dict values $trim_calls]] 1
}

test trim_sar_result {
    # 11 (-3.05 dB) beats 12 (-2.8 dB)
    set result [measure::trim_search [list trim_table [linear_gains -5.8 0.25]]]
    expect_equal [dict get $result code] 11
    expect_equal [dict get $result steps] {16 8 12 10 11}
}

test trim_lower_neighbour {
    global trim_calls
    set trim_calls {}
    set gains [linear_gains -6.0 0.25]
    lset gains 10 -3.02
    lset gains 11 -3.2
    lset gains 12 -2.5
    set result [measure::trim_search [list trim_table $gains]]
    expect_equal [dict get $result code] 10
    expect_near [dict get $result gain_db] -3.02 1e-12
    expect_equal [dict get $result steps] {16 8 12 10 11}
    expect_equal [lsort -integer -unique [dict values $trim_calls]] 1
}

test trim_edges {
    global trim_calls
    set trim_calls {}
    set result [measure::trim_search [list trim_table [linear_gains -20.0 0.1]]]
    expect_equal [dict get $result code] 31
    expect_equal [dict get $result steps] {16 24 28 30 31}

    set trim_calls {}
    set result [measure::trim_search [list trim_table [linear_gains 1.0 0.1]]]
    expect_equal [dict get $result code] 0
    expect_near [dict get $result gain_db] 1.0 1e-12
    expect_equal [dict get $result steps] {16 8 4 2 1 0}
    expect_equal [lsort -integer -unique [dict values $trim_calls]] 1
}

test trim_ties {
    # 11 and 12 equally far from -3 dB
    set result [measure::trim_search [list trim_table [linear_gains -5.875 0.25]] -3.0]
    expect_equal [dict get $result code] 11

    # 10 and 12 equally far, 11 farther
    set gains [linear_gains -6.0 0.25]
    lset gains 10 -3.25
    lset gains 11 -3.5
    lset gains 12 -2.75
    set result [measure::trim_search [list trim_table $gains] -3.0]
    expect_equal [dict get $result code] 10
}

test trim_errors {
    expect_error {measure::trim_search failing_measure} "*code 8 did not converge*"
    expect_error {measure::trim_search {lindex {}}} "*code 16 returned \"\"*"
    expect_error {measure::trim_search [list trim_table [linear_gains -6.0 0.25]] low} "*not a number*"
}

# lowest, the worst of a bench's margins

test lowest_order {
    expect_equal [measure::lowest {61.5 84.2}] 61.5
    expect_equal [measure::lowest {84.2 61.5}] 61.5
    expect_equal [measure::lowest {85.7 87.2 -3.5}] -3.5
    expect_equal [measure::lowest {72.0}] 72.0
}

test lowest_bad_input {
    expect_error {measure::lowest {84.2 nan}} "*not a number*"
    expect_error {measure::lowest {84.2 {}}} "*not a number*"
    expect_error {measure::lowest {}} "*at least 1*"
}

test best_code_order {
    set values {0.8e6 0.95e6 1.03e6 1.2e6}
    expect_equal [measure::best_code {0 1 2 3} $values 1e6] 2
    expect_equal [measure::best_code {3 2 1 0} [lreverse $values] 1e6] 2
    set values {0.8e6 0.97e6 1.04e6 1.2e6}
    expect_equal [measure::best_code {0 1 2 3} $values 1e6] 1
    expect_equal [measure::best_code {3 2 1 0} [lreverse $values] 1e6] 1
}

test best_code_tie {
    expect_equal [measure::best_code {4 5} {0.9e6 1.1e6} 1e6] 4
    expect_equal [measure::best_code {5 4} {0.9e6 1.1e6} 1e6] 4
    expect_equal [measure::best_code {7 3 9} {1.1e6 1.3e6 0.9e6} 1e6] 7
}

test best_code_bad_input {
    expect_error {measure::best_code {} {} 1e6} "*at least*"
    expect_error {measure::best_code {1 2} {1e6} 1e6} "*values*"
    expect_error {measure::best_code {1 2} {1e6 fast} 1e6} "*not a number*"
}

# fit_slope

test fit_slope_known {
    expect_near [measure::fit_slope {1 2 3 4} {3.5 4.0 4.5 5.0}] 0.5 1e-12
    expect_near [measure::fit_slope {4 1 3 2} {-5 1 -3 -1}] -2.0 1e-12

    # G against tail current on log-log axes
    set xs {}
    set ys {}
    foreach current {1e-6 2e-6 5e-6 10e-6 20e-6} {
        lappend xs [expr {log($current)}]
        lappend ys [expr {log(3e-3 * pow($current, 0.5))}]
    }
    expect_near [measure::fit_slope $xs $ys] 0.5 1e-9
}

test fit_slope_bad_input {
    expect_error {measure::fit_slope {1} {2}} "*at least 2*"
    expect_error {measure::fit_slope {2 2 2} {1 2 3}} "*all x values are equal*"
    expect_error {measure::fit_slope {1 2 3} {1 2}} "*values*"
}

# settling_time

proc exponential_step {tau from to t_edge t_end dt} {
    set times {}
    set values {}
    set count [expr {round($t_end / $dt)}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $dt}]
        lappend times $t
        if {$t <= $t_edge} {
            lappend values $from
        } else {
            lappend values [expr {$to + ($from - $to) * exp(-($t - $t_edge) / $tau)}]
        }
    }
    return [list $times $values]
}

test settling_time_exponential {
    # a step from 1 to 2 with tau = 100 ns: within 0.5% of 2 after tau * ln(100)
    lassign [exponential_step 100e-9 1.0 2.0 1e-6 5e-6 1e-9] times values
    expect_relative [measure::settling_time $times $values 1e-6 5e-6 0.005 0.5e-6] [expr {100e-9 * log(100)}] 0.01
    # a falling step from 2 to 1: within 0.5% of 1 after tau * ln(200)
    lassign [exponential_step 100e-9 2.0 1.0 1e-6 5e-6 1e-9] times values
    expect_relative [measure::settling_time $times $values 1e-6 5e-6 0.005 0.5e-6] [expr {100e-9 * log(200)}] 0.01
    # twice the time constant gives twice the time
    lassign [exponential_step 200e-9 2.0 1.0 1e-6 5e-6 1e-9] times values
    expect_relative [measure::settling_time $times $values 1e-6 5e-6 0.005 0.5e-6] [expr {200e-9 * log(200)}] 0.01
}

test settling_time_bad_input {
    lassign [exponential_step 100e-9 1.0 2.0 1e-6 5e-6 1e-9] times values
    expect_error {measure::settling_time $times $values 5e-6 1e-6 0.005 0.5e-6} "*t_edge*"
    expect_error {measure::settling_time $times $values 1e-6 9e-6 0.005 0.5e-6} "*does not span*"
    expect_error {measure::settling_time $times [lrange $values 1 end] 1e-6 5e-6 0.005 0.5e-6} "*"
    expect_error {measure::settling_time $times $values 1e-6 5e-6 abc 0.5e-6} "*"
}

# square_difference

proc flat_response {magnitude phase_deg} {
    set freqs {}
    set re {}
    set im {}
    foreach f {1e5 1e6 1e7 1e8 1e9} {
        lappend freqs $f
        lappend re [expr {$magnitude * cos($phase_deg * acos(-1) / 180)}]
        lappend im [expr {$magnitude * sin($phase_deg * acos(-1) / 180)}]
    }
    return [list $freqs $re $im]
}

proc square_series {delay_fraction nharm} {
    set sum 0.0
    for {set n 1} {$n <= $nharm} {incr n 2} {
        set sum [expr {$sum + 4.0 / ($n * acos(-1)) * sin(2 * acos(-1) * $n * $delay_fraction)}]
    }
    return $sum
}

test square_difference_flat {
    # no filter: the difference is the square wave's own, a quarter period after the edges
    lassign [flat_response 1.0 0.0] freqs re im
    expect_near [measure::square_difference $freqs $re $im 1e6 250e-9 250e-9 9] [square_series 0.25 9] 1e-9
    expect_near [measure::square_difference $freqs $re $im 1e6 250e-9 250e-9 201] 1.0 0.01
    # half the magnitude halves it
    lassign [flat_response 0.5 0.0] freqs re im
    expect_near [measure::square_difference $freqs $re $im 1e6 250e-9 250e-9 9] [expr {0.5 * [square_series 0.25 9]}] 1e-9
}

test square_difference_phase {
    # 180 degrees of lag turns the sign; 90 degrees at a zero delay gives -(4/pi) sum 1/n
    lassign [flat_response 1.0 -180.0] freqs re im
    expect_near [measure::square_difference $freqs $re $im 1e6 62.5e-9 62.5e-9 1] [expr {-4 / acos(-1) * sin(acos(-1) / 8)}] 1e-9
    lassign [flat_response 1.0 -90.0] freqs re im
    expect_near [measure::square_difference $freqs $re $im 1e6 0 0 3] [expr {-4 / acos(-1) * (1 + 1 / 3.0)}] 1e-9
    # the lag of a later sample against an earlier one, in both orders
    lassign [flat_response 1.0 0.0] freqs re im
    set early [measure::square_difference $freqs $re $im 1e6 50e-9 50e-9 1]
    set late [measure::square_difference $freqs $re $im 1e6 100e-9 100e-9 1]
    expect_true {$late > $early}
    # unequal delays, in both orders: the mean of the two symmetric cases
    set both [measure::square_difference $freqs $re $im 1e6 50e-9 100e-9 1]
    set swapped [measure::square_difference $freqs $re $im 1e6 100e-9 50e-9 1]
    expect_near $both [expr {($early + $late) / 2}] 1e-12
    expect_near $swapped $both 1e-12
}

test square_difference_bad_input {
    lassign [flat_response 1.0 0.0] freqs re im
    expect_error {measure::square_difference $freqs $re $im 1e10 0 0 3} "*outside*"
    expect_error {measure::square_difference $freqs [lrange $re 1 end] $im 1e6 0 0 3} "*"
    expect_error {measure::square_difference $freqs $re $im 1e6 0 0 0} "*positive integer*"
    expect_error {measure::square_difference $freqs $re $im abc 0 0 3} "*"
    expect_error {measure::square_difference $freqs $re $im 1e6 0 abc 3} "*"
}

# crossings

test crossings_square {
    # a square wave of period 4 between 0 and 2, edges one unit long
    set times {0 1 2 3 4 5 6 7 8}
    set values {0 2 2 0 0 2 2 0 0}
    expect_equal [measure::crossings $times $values 1.0 rise] {0.5 4.5}
    expect_equal [measure::crossings $times $values 1.0 fall] {2.5 6.5}
    # a level nearer the top moves rising edges later and falling ones earlier
    expect_equal [measure::crossings $times $values 1.5 rise] {0.75 4.75}
    expect_equal [measure::crossings $times $values 1.5 fall] {2.25 6.25}
}

test crossings_bad_input {
    expect_error {measure::crossings {0 1 2} {0 1 0} 0.5 up} "*rise or fall*"
    expect_error {measure::crossings {0 1 2} {0 1} 0.5 rise} "*"
    expect_error {measure::crossings {0 1 2} {0 x 0} 0.5 rise} "*"
    expect_equal [measure::crossings {0 1 2} {0 0.2 0} 0.5 rise] {}
}
