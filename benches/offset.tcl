# offset: vout - vin at DC with the input at 0.9 V, after trim
source [file join [file dirname [info script]] lib bench.tcl]

set code [dict get [bench::trim] code]

# The operating point is taken 30 us after a supply ramp, because a failed operating
# point would quietly become a transient one. The filter starts within about 12 us.
set deck [bench::preamble "* offset, code $code"]
append deck [bench::fixture $code "dc 0.9" 1]
append deck [bench::control [join {
    "save v(vin) v(vout)"
    "tran 20n 30u 29u"
    "meas tran input avg v(vin) from=29.5u to=30u"
    "meas tran output avg v(vout) from=29.5u to=30u"
    "meas tran swing pp v(vout) from=29.5u to=30u"
    "echo RESULT input $&input"
    "echo RESULT output $&output"
    "echo RESULT swing $&swing"} \n]]
set values [bench::run offset $deck {input output swing}]

if {abs([dict get $values input] - 0.9) > 1e-3} {
    error "the input did not settle at 0.9 V: [dict get $values input] V"
}
if {[dict get $values swing] > 1e-5} {
    error "vout still moves by [dict get $values swing] V at the end of the run"
}
bench::emit offset_mv [expr {([dict get $values output] - [dict get $values input]) * 1e3}]
bench::emit code_trimmed $code
