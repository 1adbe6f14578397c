# tone: 100 kHz and 4 MHz tones of 100 mVpp each, at code 16 and after trim
source [file join [file dirname [info script]] lib bench.tcl]

# Two tones from the operating point, then one period of 100 kHz from 2 us, once the
# filter's response to their start has decayed (its envelope's time constant is 0.25 us or
# less). The 10 ns step puts 25 points in each 4 MHz cycle.
proc tones {name code} {
    set table [bench::transient $name $code "sin(0.9 0.05 100k)" 12u 1.9u 10n {vout vin} "sin(0 0.05 4meg)" 0]
    set pass [bench::tone_gain_db $table 1e5]
    set stop [bench::tone_gain_db $table 4e6]
    return [list $pass [expr {$pass - $stop}]]
}

# code 16 untrimmed is judged at the typical corner alone
if {[bench::setting CORNER] eq "tt"} {
    lassign [tones tone_code16 16] pass reject
    bench::emit pass_code16_db $pass
    bench::emit reject_code16_db $reject
}

set code [dict get [bench::trim] code]
lassign [tones tone_trimmed $code] pass reject
bench::emit pass_trimmed_db $pass
bench::emit reject_trimmed_db $reject
bench::emit code_trimmed $code

# Trim tone level. The MCU's 1 MHz tone is 20 mVpp, and its transient gain must match the
# small-signal gain that the search assumed, or the chip would pick another code. One trim
# step moves the 1 MHz gain by about 0.23 dB. The 200 mVpp figure is printed for the datasheet.
set small [lindex [bench::gains_10k_1m level_ac "small-signal gain" $code "db(v(vout)/v(vin))"] 1]
foreach {label amplitude} {20mvpp 0.01 200mvpp 0.1} {
    set table [bench::transient level_$label $code "sin(0.9 $amplitude 1meg)" 6u 1.9u 10n {vout vin} {} 0]
    bench::emit level_shift_${label}_db [expr {[bench::tone_gain_db $table 1e6] - $small}]
}
