# Tests of the noise bench's contributor groups
source [file join $root_dir benches noise.tcl]

namespace eval noise::test {}

# A log in the form that ngspice prints for the noise2 plot: MOS devices with a dot
# and their sources, resistors with an underscore
proc noise::test::log {entries} {
    set lines {"inoise_total = 1.0e-04"}
    foreach {device thermal flicker} $entries {
        set total [expr {sqrt($thermal * $thermal + $flicker * $flicker)}]
        if {[string match m.* $device]} {
            lappend lines "inoise_total.$device = $total" \
                "inoise_total.$device.id = [expr {0.8 * $thermal}]" \
                "inoise_total.$device.rd = [expr {0.6 * $thermal}]" \
                "inoise_total.$device.1overf = $flicker"
        } else {
            lappend lines "inoise_total_$device = $total" \
                "inoise_total_${device}_1overf = $flicker" \
                "inoise_total_${device}_thermal = $thermal"
        }
    }
    join $lines \n
}

test noise_contributors_groups {
    set text [noise::test::log {
        m.xdut.xbiquad.xa.x1.msky130_fd_pr__nfet_01v8_lvt 3e-5 4e-5
        m.xdut.xbiquad.xa.x2.msky130_fd_pr__pfet_01v8_lvt 4e-5 0
        m.xdut.xbiquad.xb.x0.x1.msky130_fd_pr__nfet_01v8_lvt 2e-5 1e-5
        m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8 1e-5 0
        rref 1e-6 0
        rsource 4e-6 0
    }]
    set total [expr {sqrt(9e-10 + 16e-10 + 16e-10 + 4e-10 + 1e-10 + 1e-10 + 1e-12 + 16e-12)}]
    set groups [noise::contributors $text $total]
    expect_relative [dict get $groups ota_a white] 5e-5 1e-9
    expect_relative [dict get $groups ota_a flicker] 4e-5 1e-9
    expect_relative [dict get $groups ota_b white] 2e-5 1e-9
    expect_relative [dict get $groups ota_b flicker] 1e-5 1e-9
    expect_relative [dict get $groups bias_gen white] 1e-5 1e-9
    expect_equal [dict get $groups bias_gen flicker] 0.0
    expect_relative [dict get $groups source white] 4e-6 1e-9
    expect_relative [dict get $groups reference white] 1e-6 1e-9
}

test noise_contributors_bad_input {
    set text [noise::test::log {m.xdut.xbiquad.xa.x1.m 3e-5 4e-5}]
    expect_error {noise::contributors $text 1e-4} "*add up to*"
    expect_error {noise::contributors [noise::test::log {m.xdut.xother.m 1e-5 0}] 1e-5} "*0 contributor groups*"
    expect_error {noise::contributors "inoise_total = 1e-4" 1e-4} "*no device contributions*"
    expect_error {noise::contributors "inoise_total_rsource = fast" 1e-5} "*not a number*"
    expect_error {noise::contributors "inoise_total.m.xa.m = 1e-6\ninoise_total.m.xa.m.1overf = 2e-6" 1e-6} "*exceeds*"
}
