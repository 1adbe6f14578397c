# threshold: the filter's phase at its own -3 dB frequency, and the threshold ratio r that
# puts the search's decision on a cutoff of 1 MHz
source [file join [file dirname [info script]] .. lib bench.tcl]
bench::use aaf4

# phase_det samples vout as az falls, one clk (62.5 ns) after a falling edge of the tone,
# and as latch rises, one clk after the next rising edge, each about 0.9 ns late at tt
# (its block bench's sample_delay_ns).
set tone 1e6
set start_delay 63.4e-9
set end_delay 63.4e-9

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

# cutoff, phase at the cutoff and the sampled difference of a 1 MHz tone at each code
set cutoffs {}
set differences {}
set phases {}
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
    lappend differences [measure::square_difference $frequencies $re $im $tone $start_delay $end_delay]
}

# the code nearest 1 MHz, and r where the cutoff crosses 1 MHz between two codes
set nearest [measure::best_code $codes $cutoffs $tone]
set crossing {}
for {set code 0} {$code < 31} {incr code} {
    set low [lindex $cutoffs $code]
    set high [lindex $cutoffs [expr {$code + 1}]]
    if {$low <= $tone && $high > $tone} {
        set fraction [expr {($tone - $low) / ($high - $low)}]
        set d_low [lindex $differences $code]
        set d_high [lindex $differences [expr {$code + 1}]]
        set crossing [expr {-($d_low + $fraction * ($d_high - $d_low))}]
        break
    }
}
if {$crossing eq {}} {
    error "no two codes bracket a cutoff of 1 MHz"
}

bench::emit code_nearest $nearest
bench::emit fc_nearest_mhz [expr {[lindex $cutoffs $nearest] / 1e6}]
bench::emit phase_fc_deg [lindex $phases $nearest]
bench::emit r_threshold $crossing
foreach code [list [expr {max($nearest - 1, 0)}] $nearest [expr {min($nearest + 1, 31)}]] {
    bench::emit difference_code${code} [expr {-[lindex $differences $code]}]
}
