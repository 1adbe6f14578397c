# autotrim: aaf4 searches its own code with trim_ctrl in the loop, then filters two tones
source [file join [file dirname [info script]] .. lib bench.tcl]
bench::use aaf4

# Arguments, both optional: the input's common mode, which moves vin and vcm together
# (0.9 V by default), and then vcm alone, as a level or "open" (a 1 GOhm leak to ground).
set centre [expr {$argc > 0 ? [lindex $argv 0] : 0.9}]
set vcm [expr {$argc > 1 ? [lindex $argv 1] : $centre}]
measure::check_number "common mode" $centre
set bench::common_mode $centre

# Timing: supply, reference and vcm ramp over 1 us, rst_n is pulsed low from 0.5 to 1 us
# (d_cosim's flops see a reset only on its falling edge, so rst_n first rises), clk runs from
# 3.5 us, and start is pulsed at 4 us once the filter has started. auto is high throughout,
# as an MCU that keeps the searched code would leave it, and the tones run at vin
# throughout, as the MCU's signal would. The run pauses as busy falls and stops one 100 kHz
# period after a 2 us wait; clk stops with busy. A mismatch sample, whose rows read only
# the cutoff at the code found, stops 0.2 us after busy falls. A search that has not ended
# by 4 + 50 us lets the run go on to its end, which the script reports as a failure.
set vdd [bench::vdd]
set half [expr {$vdd / 2.0}]
set start_us 4
set limit_us [expr {$start_us + 50}]
set stop_us [expr {$limit_us + 13}]
set record [expr {![regexp {_sample_[0-9]+$} [bench::setting CORNER]]}]
set after_us [expr {$record ? 12.05 : 0.2}]

set deck [bench::preamble "* autotrim"]
append deck [bench::logic_models]
append deck [bench::clock [expr {$start_us - 0.5}]]
# string map tries its keys in order, so the longer names come first
append deck [string map [list VDD $vdd CENTRE $centre START_EDGE [expr {$start_us + 0.001}]u \
    START_END [expr {$start_us + 0.2}]u START_FALL [expr {$start_us + 0.201}]u START ${start_us}u] {
vdd vdd 0 pwl(0 0 1u VDD)
iref 0 ibias pwl(0 0 1u 10u)
rref ibias 0 10meg
vrst rst_n 0 pwl(0 0 0.2u VDD 0.5u VDD 0.501u 0 1u 0 1.001u VDD)
vstart start 0 pwl(0 0 START 0 START_EDGE VDD START_END VDD START_FALL 0)
vauto auto 0 pwl(0 0 1u VDD)
vcode4 code4 0 pwl(0 0 1u VDD)
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vsrc source tone2 sin(CENTRE 0.05 100k)
vtone2 tone2 0 sin(0 0.05 4meg)
rsource source vin 1k
}]
if {$vcm eq "open"} {
    append deck "rvcm_leak vcm 0 1g\n"
} else {
    append deck [bench::vcm_source $vcm 1]
}
append deck "xanalog vin vout ibias vcm busy_in tone_in az_in latch_in amp_in\n"
append deck "+ code4_in code3_in code2_in code1_in code0_in dec vdd 0 aaf4_analog\n"
append deck "xlogic d_clk rst_n start auto code4 code3 code2 code1 code0 dec\n"
append deck "+ busy_in tone_in az_in latch_in amp_in code4_in code3_in code2_in code1_in code0_in\n"
append deck "+ busy tcode4 tcode3 tcode2 tcode1 tcode0 found vdd 0 aaf4_logic\n"
append deck [bench::adc_load]

set lines [list "set wr_singlescale" "set wr_vecnames" \
    "save v(vout) v(vin) v(busy) v(found) v(tcode4) v(tcode3) v(tcode2) v(tcode1) v(tcode0) v(xanalog.tone) v(xanalog.az) v(xanalog.latch) v(xanalog.amp) v(xanalog.pbias) v(xanalog.u) v(dec) v(xanalog.code4) v(xanalog.code3) v(xanalog.code2) v(xanalog.code1) v(xanalog.code0)" \
    "stop when time > [expr {$start_us + 1}]u" \
    "tran 20n ${stop_us}u 0 20n" \
    "delete all" \
    "stop when v(busy) < $half" \
    "resume" \
    "delete all" \
    "let record_end = time\[length(time) - 1\] + ${after_us}u" \
    "stop when time > \$&record_end" \
    "resume" \
    "let last = length(time) - 1" \
    "let end_time = time\[last\]" \
    "echo RESULT end_time \$&end_time" \
    "meas tran busy_rise when v(busy)=$half rise=1" \
    "meas tran busy_fall when v(busy)=$half fall=1" \
    "echo RESULT busy_rise \$&busy_rise" \
    "echo RESULT busy_fall \$&busy_fall"]
foreach pin {tcode0 tcode1 tcode2 tcode3 tcode4 found} {
    lappend lines "let level = v($pin)\[last\]" "echo RESULT $pin \$&level"
}
lappend lines "wrdata autotrim.txt v(vout) v(vin) v(xanalog.pbias)" \
    "wrdata strobes.txt v(xanalog.tone) v(xanalog.az) v(xanalog.latch) v(xanalog.amp) v(xanalog.u) v(dec) v(xanalog.code4) v(xanalog.code3) v(xanalog.code2) v(xanalog.code1) v(xanalog.code0)"
append deck [bench::control [join $lines \n]]

# ngspice reports the first pause of the run as "Too many iterations without convergence"
# and the later ones as "pause requested"; the run goes on at each. When ngspice rejects a
# time point after trim_ctrl has stepped, d_cosim's Icarus shim
# reports a time reversal and applies the inputs at its own, later time; the shim expects
# this. A clock edge taken twice would show in the strobes, which are checked below.
set values [bench::run autotrim $deck {end_time busy_rise busy_fall tcode0 tcode1 tcode2 tcode3 tcode4 found} \
    {{^Error: time reversal \(\S+->\S+\) in Icarus Shim VPI!$}}]
bench::check_logic_log autotrim
set busy_rise [dict get $values busy_rise]
set busy_fall [dict get $values busy_fall]
if {$busy_fall > $limit_us * 1e-6} {
    error "the search ran past [expr {$limit_us - $start_us}] us"
}
if {[dict get $values end_time] < $busy_fall + ($after_us - 0.05) * 1e-6} {
    error "the run stopped at [expr {[dict get $values end_time] * 1e6}] us, before its record was complete"
}
bench::check_strobes [file join [bench::dir] strobes.txt] $busy_rise $busy_fall

# the searched code and found, read from the pins at the end of the run
proc pin_level {name level} {
    set vdd [bench::vdd]
    if {$level > 0.9 * $vdd} {
        return 1
    } elseif {$level < 0.1 * $vdd} {
        return 0
    }
    error "$name sits at $level V, neither low nor high"
}
set code 0
for {set bit 0} {$bit < 5} {incr bit} {
    incr code [expr {[pin_level tcode$bit [dict get $values tcode$bit]] << $bit}]
}
set found [pin_level found [dict get $values found]]

# the record, one 100 kHz period from 2 us after the search
set table [measure::read_table [file join [bench::dir] autotrim.txt]]
if {$record} {
    set window [dict create]
    foreach column {time v(vout) v(vin)} {
        dict set window $column {}
    }
    foreach t [dict get $table time] out [dict get $table v(vout)] in [dict get $table v(vin)] {
        if {$t >= $busy_fall + 2e-6 - 1e-12} {
            dict lappend window time $t
            dict lappend window v(vout) $out
            dict lappend window v(vin) $in
        }
    }
    set pass [bench::tone_gain_db $window 1e5]
    set reject [expr {$pass - [bench::tone_gain_db $window 4e6]}]
}

# the cutoff at the searched code, from an AC run of the filter at the same common mode
set sweep [bench::response_sweep autotrim_ac "response at the searched code" [list $code] 40]
set response [dict get $sweep $code]
set cutoff [measure::cutoff [dict get $response frequency] [dict get $response gdb]]

# Start-up of the bias: pbias within 1 mV of its value just before the start pulse, from the
# start of the ramp. vout takes longer, because the sections slew their large capacitors
# to mid-supply; the supply bench reads that at tt.
set pbias [dict get $table v(xanalog.pbias)]
set settled [measure::settling_time [dict get $table time] $pbias 0 \
    [expr {($start_us - 0.01) * 1e-6}] [expr {1e-3 / [lindex $pbias end]}] 0.4e-6]

bench::emit pbias_settle_us [expr {$settled * 1e6}]
bench::emit code_auto $code
bench::emit found $found
bench::emit search_us [expr {($busy_fall - $start_us * 1e-6) * 1e6}]
bench::emit busy_us [expr {($busy_fall - $busy_rise) * 1e6}]
bench::emit fc_auto_mhz [expr {$cutoff / 1e6}]
if {$record} {
    bench::emit pass_100k_db $pass
    bench::emit reject_4m_db $reject
}
