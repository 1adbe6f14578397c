# noise: input-referred noise from 1 kHz to 1 MHz after trim, an estimate from .noise
source [file join [file dirname [info script]] lib bench.tcl]

namespace eval noise {
    # contributor groups, by the instance path of each noisy device
    variable groups {
        ota_a {\.xa\.}
        ota_b {\.xb\.}
        bias_gen {\.xbias\.}
        reference {^rref$}
        source {^rsource$}
    }
    variable groups_aaf4 {
        sec_hi_ota_a {\.xhi\.xa\.}
        sec_hi_ota_b {\.xhi\.xb\.}
        sec_lo_ota_a {\.xlo\.xa\.}
        sec_lo_ota_b {\.xlo\.xb\.}
        bias_gen {\.xbias\.}
        trim_tone {\.xtone\.}
        phase_det {\.xdet\.}
        buffers {\.xbuf_}
        reference {^rref$}
        source {^rsource$}
        vcm_source {^rvcm$}
    }
}

# Input-referred noise of each group in volts rms, split into flicker and white, from
# the per-device totals that .noise prints with one point per summary. A resistor's
# entries are inoise_total_NAME with _thermal and _1overf, a MOS device's are
# inoise_total.NAME with .1overf, .id, .rd and its other sources. The groups must
# account for the whole total.
proc noise::contributors {text total} {
    variable groups
    set totals [dict create]
    set flicker [dict create]
    foreach line [split $text \n] {
        if {![regexp {^inoise_total[._](\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        measure::check_number "noise of $name" $value
        if {[regexp {^(.+)[._]1overf$} $name -> device]} {
            dict set flicker $device $value
        } elseif {[regexp {^(.+)(_thermal|\.(id|rd|rs|rg|rbsb|rbps|rbpd|rbpb|rbdb|igs|igd|igb))$} $name]} {
            continue
        } else {
            dict set totals $name $value
        }
    }
    if {[dict size $totals] == 0} {
        error "the noise log lists no device contributions"
    }

    set power [dict create]
    foreach {group pattern} $groups {
        dict set power $group white 0.0
        dict set power $group flicker 0.0
    }
    set sum 0.0
    dict for {device value} $totals {
        set matched {}
        foreach {group pattern} $groups {
            if {[regexp -nocase $pattern $device]} {
                lappend matched $group
            }
        }
        if {[llength $matched] != 1} {
            error "noise source $device falls in [llength $matched] contributor groups"
        }
        set part [expr {[dict exists $flicker $device] ? [dict get $flicker $device] : 0.0}]
        if {$part > $value * (1 + 1e-9)} {
            error "flicker noise of $device exceeds its total"
        }
        dict set power $matched flicker [expr {[dict get $power $matched flicker] + $part * $part}]
        dict set power $matched white [expr {[dict get $power $matched white] + $value * $value - $part * $part}]
        set sum [expr {$sum + $value * $value}]
    }
    if {abs(sqrt($sum) / $total - 1) > 0.01} {
        error "contributors add up to [expr {sqrt($sum)}] V, not the total of $total V"
    }

    set result [dict create]
    dict for {group kinds} $power {
        dict for {kind value} $kinds {
            dict set result $group $kind [expr {sqrt(max($value, 0.0))}]
        }
    }
    return $result
}

proc noise::main {} {
    set code [dict get [bench::trim] code]

    # The 1 kOhm source resistor is left noisy, so its 4 uVrms is counted in the figure.
    set deck [bench::preamble "* noise, code $code"]
    append deck [bench::fixture $code "dc 0.9 ac 1"]
    append deck [bench::control [join {
        "unset sqrnoise"
        "noise v(vout) vsrc dec 20 1k 1meg 1"
        "setplot noise2"
        "let vin_uv = inoise_total * 1e6"
        "echo RESULT vin_uv $&vin_uv"
        "print all"
    } \n] sparse]
    set values [bench::run noise $deck vin_uv]

    set channel [open [file join [bench::dir] noise.log] r]
    set text [read $channel]
    close $channel
    set total [expr {[dict get $values vin_uv] * 1e-6}]
    set groups [contributors $text $total]

    bench::emit vin_noise_uvrms [dict get $values vin_uv]
    dict for {group kinds} $groups {
        dict for {kind value} $kinds {
            bench::emit ${group}_${kind}_uvrms [expr {$value * 1e6}]
        }
    }
    bench::emit code_trimmed $code
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    noise::main
}
