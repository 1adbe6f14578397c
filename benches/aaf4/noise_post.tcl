# noise: contributors by block from noise.sp's log, and a check of its trim procedure
source [file join [file dirname [info script]] .. noise.tcl]

set channel [open [file join [bench::dir] run.log] r]
set text [read $channel]
close $channel

# the deck's figures as it printed them
set printed [dict create]
foreach line [split $text \n] {
    if {[regexp {^(gain_code(\d+)|code_trimmed|vin_noise_uvrms)\s*=\s*(\S+)\s*$} $line -> name code value]} {
        measure::check_number $name $value
        dict set printed $name $value
    }
}
foreach name {code_trimmed vin_noise_uvrms} {
    if {![dict exists $printed $name]} {
        error "noise.sp printed no $name"
    }
}

# the procedure again, on the deck's gains
set gains [dict create]
dict for {name value} $printed {
    if {[regexp {^gain_code(\d+)$} $name -> code]} {
        dict set gains $code $value
    }
}
set code [dict get [measure::trim_search [list bench::measured_gain $gains]] code]
if {$code != [dict get $printed code_trimmed]} {
    error "noise.sp trimmed to code [dict get $printed code_trimmed], the procedure gives $code"
}

set channel [open [file join [bench::dir] contributors.txt] r]
set contributions [read $channel]
close $channel
set noise::groups $noise::groups_aaf4
set total [expr {[dict get $printed vin_noise_uvrms] * 1e-6}]
dict for {group kinds} [noise::contributors $contributions $total] {
    dict for {kind value} $kinds {
        bench::emit ${group}_${kind}_uvrms [expr {$value * 1e6}]
    }
}
