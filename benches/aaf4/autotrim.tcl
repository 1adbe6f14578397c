# autotrim: aaf4 searches its own code with trim_ctrl in the loop, then filters two tones
source [file join [file dirname [info script]] .. lib bench.tcl]
bench::use aaf4

# aaf4 is its analog part and its logic, as in spice/aaf4.spice, with clk fed to the logic
# as a digital clock. With an argument, the tone's resistor string is fed from two sources a
# supply apart that centre it on that voltage; without one, from vdd and vss as in aaf4.
set centre [expr {$argc > 0 ? [lindex $argv 0] : {}}]

# Timing: supply and reference ramp over 1 us, rst_n is pulsed low from 0.5 to 1 us (d_cosim's
# flops see a reset only on its falling edge, so rst_n first rises), clk runs from
# 4.5 us, start is pulsed at 5 us once the filter has started, the search ends by 29.4 us
# (24.4 us with the rounding window), and at 30 us auto rises and clk stops. The tones start
# at 28 us, and one period of 100 kHz is recorded from 32 us, 2 us after the cells take the
# searched code.
set vdd [bench::vdd]
set start_us 5
set auto_us 30
set tones_us 28
set record_us 32
set stop_us 42.2

set deck [bench::preamble "* autotrim"]
append deck [bench::logic_models]
append deck [bench::clock [expr {$start_us - 0.5}] $auto_us]
# string map tries its keys in order, so the longer names come first
append deck [string map [list VDD $vdd START_EDGE [expr {$start_us + 0.001}]u \
    START_END [expr {$start_us + 0.2}]u START_FALL [expr {$start_us + 0.201}]u START ${start_us}u \
    AUTO_EDGE [expr {$auto_us + 0.001}]u AUTO ${auto_us}u TONES ${tones_us}u] {
vdd vdd 0 pwl(0 0 1u VDD)
iref 0 ibias pwl(0 0 1u 10u)
rref ibias 0 10meg
vrst rst_n 0 pwl(0 0 0.2u VDD 0.5u VDD 0.501u 0 1u 0 1.001u VDD)
vstart start 0 pwl(0 0 START 0 START_EDGE VDD START_END VDD START_FALL 0)
vauto auto 0 pwl(0 0 AUTO 0 AUTO_EDGE VDD)
vcode4 code4 0 pwl(0 0 1u VDD)
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vsrc source tone2 sin(0.9 0.05 100k TONES)
vtone2 tone2 0 sin(0 0.05 4meg TONES)
rsource source vin 1k
}]
if {$centre eq {}} {
    append deck "vrtop rtop 0 pwl(0 0 1u $vdd)\n"
    append deck "vrbot rbot 0 0\n"
} else {
    measure::check_number "tone centre" $centre
    append deck "vrtop rtop 0 pwl(0 0 1u [expr {$centre + $vdd / 2}])\n"
    append deck "vrbot rbot 0 pwl(0 0 1u [expr {$centre - $vdd / 2}])\n"
}
append deck "xanalog vin vout ibias busy_in tone_in az_in latch_in\n"
append deck "+ code4_in code3_in code2_in code1_in code0_in dec rtop rbot vdd 0 aaf4_analog\n"
append deck "xlogic d_clk rst_n start auto code4 code3 code2 code1 code0 dec\n"
append deck "+ busy_in tone_in az_in latch_in code4_in code3_in code2_in code1_in code0_in\n"
append deck "+ busy tcode4 tcode3 tcode2 tcode1 tcode0 vdd 0 aaf4_logic\n"
append deck [bench::adc_load]
set lines [list "set wr_singlescale" "set wr_vecnames" \
    "save v(vout) v(vin) v(busy) v(tcode4) v(tcode3) v(tcode2) v(tcode1) v(tcode0) v(xanalog.tone) v(xanalog.az) v(xanalog.latch) v(xanalog.pbias)" \
    "tran 20n ${stop_us}u 0 20n" \
    "meas tran busy_rise when v(busy)=[expr {$vdd / 2}] rise=1" \
    "meas tran busy_fall when v(busy)=[expr {$vdd / 2}] fall=1" \
    "echo RESULT busy_rise \$&busy_rise" \
    "echo RESULT busy_fall \$&busy_fall"]
for {set bit 0} {$bit < 5} {incr bit} {
    lappend lines "meas tran tcode$bit find v(tcode$bit) at=[expr {$stop_us - 0.1}]u" "echo RESULT tcode$bit \$&tcode$bit"
}
lappend lines "wrdata autotrim.txt v(vout) v(vin) v(xanalog.pbias)" \
    "wrdata strobes.txt v(xanalog.tone) v(xanalog.az) v(xanalog.latch)"
append deck [bench::control [join $lines \n]]

# When ngspice rejects a time point after trim_ctrl has stepped, d_cosim's Icarus shim
# reports a time reversal and applies the inputs at its own, later time; the shim expects
# this. A clock edge taken twice would show in the strobes, which are checked below.
set values [bench::run autotrim $deck {busy_rise busy_fall tcode0 tcode1 tcode2 tcode3 tcode4} \
    {{^Error: time reversal \(\S+->\S+\) in Icarus Shim VPI!$}}]
bench::check_logic_log autotrim
bench::check_strobes [file join [bench::dir] strobes.txt] [dict get $values busy_rise] [dict get $values busy_fall]

# the searched code, read from the tcode pins
set code 0
for {set bit 0} {$bit < 5} {incr bit} {
    set level [dict get $values tcode$bit]
    if {$level > 0.9 * $vdd} {
        incr code [expr {1 << $bit}]
    } elseif {$level > 0.1 * $vdd} {
        error "tcode$bit sits at $level V, neither low nor high"
    }
}
set busy_rise [dict get $values busy_rise]
set busy_fall [dict get $values busy_fall]
if {$busy_fall >= $auto_us * 1e-6} {
    error "the search was still running when auto rose at $auto_us us"
}

# the record, one 100 kHz period after the search
set table [measure::read_table [file join [bench::dir] autotrim.txt]]
set window [dict create]
foreach column {time v(vout) v(vin)} {
    dict set window $column {}
}
foreach t [dict get $table time] out [dict get $table v(vout)] in [dict get $table v(vin)] {
    if {$t >= $record_us * 1e-6 - 1e-12} {
        dict lappend window time $t
        dict lappend window v(vout) $out
        dict lappend window v(vin) $in
    }
}
set pass [bench::tone_gain_db $window 1e5]
set reject [expr {$pass - [bench::tone_gain_db $window 4e6]}]

# the cutoff at the searched code, from an AC run of the filter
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
bench::emit search_us [expr {($busy_fall - $start_us * 1e-6) * 1e6}]
bench::emit busy_us [expr {($busy_fall - $busy_rise) * 1e6}]
bench::emit fc_auto_mhz [expr {$cutoff / 1e6}]
bench::emit pass_100k_db $pass
bench::emit reject_4m_db $reject
