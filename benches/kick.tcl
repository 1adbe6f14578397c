# kick: the ADC's 1 pF, left at 0.8 V by its last conversion, reconnects to vout at 1.0 V
source [file join [file dirname [info script]] lib bench.tcl]

set code [dict get [bench::trim] code]
set vdd [bench::vdd]

# The sampling switch and the precharge switch are kit NMOS devices whose gates swing
# to vdd above the level that they pass, as a bootstrapped switch in the ADC would.
# A plain transmission gate barely conducts at 1.0 V on 1.62 V at ss_cold.
# The run starts from the operating point, with the capacitor precharged; edges are 1 ns,
# 10 ns apart, and the switch closes at 1 us. The error is read after 250 ns of
# acquisition, half a period at 2 MS/s, and at longer windows for the datasheet. A 5 ns
# step reads the 250 ns error within 2 uV of a 1 ns step.
set deck [bench::preamble "* kick, code $code"]
append deck [bench::fixture $code "1.0" 0 {} 0]
append deck [string map [list HIGH_P [expr {$vdd + 0.8}] HIGH_S [expr {$vdd + 1.0}]] {
vprecharge pre 0 0.8
vphi_p phi_p 0 pwl(0 HIGH_P 0.99u HIGH_P 0.991u 0)
vphi_s phi_s 0 pwl(0 0 1u 0 1.001u HIGH_S)
xsample vout phi_s hold 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprecharge pre phi_p hold 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
csample hold 0 1p
}]
# acquisition windows after the switch closes at 1 us
set windows {250n 1.25u 500n 1.5u 1u 2u 2u 3u}
set lines {
    "save v(vout) v(hold)"
    "tran 5n 3.01u 0 5n"
    "meas tran settled find v(vout) at=0.98u"
    "meas tran precharged find v(hold) at=0.98u"
    "echo RESULT settled $&settled"
    "echo RESULT precharged $&precharged"
}
set needed {settled precharged}
foreach {window time} $windows {
    lappend lines "meas tran sampled_$window find v(hold) at=$time" \
        "let error_$window = (sampled_$window - settled) * 1000" \
        "echo RESULT error_$window \$&error_$window"
    lappend needed error_$window
}
append deck [bench::control [join $lines \n]]
set values [bench::run kick $deck $needed]

# the kick is meant from 0.8 V to 1.0 V
if {abs([dict get $values settled] - 1.0) > 0.02 || abs([dict get $values precharged] - 0.8) > 0.01} {
    error "kick bench did not start from vout at 1.0 V and the capacitor at 0.8 V"
}
bench::emit sample_error_mv [expr {abs([dict get $values error_250n])}]
foreach window {500n 1u 2u} {
    bench::emit sample_error_${window}_mv [expr {abs([dict get $values error_$window])}]
}
bench::emit code_trimmed $code
