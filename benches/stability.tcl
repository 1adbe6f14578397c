# stability: the pole Q of the filter and the follower phase margin of OTA B's bank, codes 0 and 31
source [file join [file dirname [info script]] lib bench.tcl]

# the filter's response for the pole Q
set body [list "set wr_singlescale" "set wr_vecnames" "save v(vout)"]
foreach code {0 31} {
    lappend body {*}[bench::alter_code $code] "ac dec 40 10k 1g" "let h = v(vout)" \
        "wrdata response$code.txt h" "destroy all"
}
lappend body "echo RESULT done 1"
set deck [bench::preamble "* stability, filter"]
append deck [bench::fixture 0 "dc 0.9 ac 1"]
append deck [bench::control [join $body \n]]
bench::run filter $deck done

# OTA B's bank of twelve as a follower on C2 and the ADC, with OTA A's inverting input on it
set margins [bench::follower_margins bank 12 c2_array {1 mid out} {adc} 1g]

foreach code {0 31} {
    bench::emit pm_follower_code${code}_deg [dict get $margins $code]
    set table [measure::read_table [file join [bench::dir] response$code.txt]]
    bench::emit q_code$code [measure::pole_q [dict get $table frequency] \
        [dict get $table real(h)] [dict get $table imag(h)]]
}
