# Tests of the drift bench's band and reference current
source [file join $root_dir benches drift.tcl]

namespace eval drift::test {
    variable temperatures {-40 -10 27 55 85}
}

# cutoff falling or rising linearly with temperature, 1 MHz at 27 C
proc drift::test::linear {slope_per_kelvin} {
    variable temperatures
    lmap temp $temperatures {expr {1e6 * (1 + $slope_per_kelvin * ($temp - 27))}}
}

test drift_band_falling {
    set edges [drift::band $drift::test::temperatures [drift::test::linear -0.002] 5]
    expect_near [lindex $edges 0] 2.0 1e-9
    expect_near [lindex $edges 1] 52.0 1e-9
}

test drift_band_rising {
    set edges [drift::band $drift::test::temperatures [drift::test::linear 0.002] 5]
    expect_near [lindex $edges 0] 2.0 1e-9
    expect_near [lindex $edges 1] 52.0 1e-9
}

test drift_band_unequal_sides {
    set edges [drift::band $drift::test::temperatures {1.06e6 1.03e6 1.0e6 0.99e6 0.96e6} 5]
    expect_near [lindex $edges 0] [expr {-10 - 30 * 0.02 / 0.03}] 1e-9
    expect_equal [lindex $edges 1] 85
}

test drift_band_whole_range {
    expect_equal [drift::band $drift::test::temperatures [drift::test::linear -0.0001] 5] {-40 85}
}

test drift_band_bad_input {
    expect_error {drift::band {-40 -10 55 85} {1e6 1e6 1e6 1e6} 5} "*27 is not among*"
    expect_error {drift::band $drift::test::temperatures {1e6 1e6 1.2e6 1e6 1e6} 5} "*already outside*"
    expect_error {drift::band $drift::test::temperatures {1e6 1e6 1e6 1e6} 5} "*cutoffs has 4*"
    expect_error {drift::band $drift::test::temperatures {1e6 1e6 1e6 fast 1e6} 5} "*not a number*"
}

test drift_reference {
    expect_equal [drift::reference constant -40] 1e-05
    expect_relative [drift::reference ptat 27] 1e-05 1e-12
    expect_relative [drift::reference ptat 85] [expr {1e-05 * 358.15 / 300.15}] 1e-12
    expect_error {drift::reference bandgap 27} "*unknown reference*"
}
