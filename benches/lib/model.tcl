# Parameter files, compilation and cutoff runs of the real-number model
package require Tcl 8.6

if {[info commands ::measure::check_number] eq {}} {
    source [file join [file dirname [info script]] measure.tcl]
}

namespace eval model {
    variable source_dir [file normalize [file join [file dirname [info script]] .. .. model]]
    variable columns {code g_a g_b tau_a tau_b go_a go_b c_n1 c_vout c_bridge}
}

# One row per trim code, in code order, in the column order of model::columns
proc model::write_params {path rows} {
    variable columns
    if {[llength $rows] != 32} {
        error "parameter table needs 32 rows, got [llength $rows]"
    }
    set text ""
    set index 0
    foreach row $rows {
        if {[llength $row] != [llength $columns]} {
            error "row $index has [llength $row] values, expected $columns"
        }
        foreach name $columns value $row {
            measure::check_number "row $index $name" $value
        }
        if {[lindex $row 0] != $index} {
            error "row $index holds code [lindex $row 0]"
        }
        set fields [list $index]
        foreach value [lrange $row 1 end] {
            lappend fields [format %.12g $value]
        }
        append text [join $fields " "] \n
        incr index
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# iverilog is silent on a clean compile, so any output counts as a failure.
proc model::compile {dir} {
    variable source_dir
    file mkdir $dir
    set vvp [file join [file normalize $dir] aaf_model.vvp]
    set sources [list [file join $source_dir aaf_model_tb.sv] [file join $source_dir aaf_model.sv]]
    if {[catch {exec iverilog -g2012 -o $vvp {*}$sources 2>@1} output]} {
        error "iverilog failed: $output"
    }
    if {[string trim $output] ne ""} {
        error "iverilog printed warnings: $output"
    }
    return $vvp
}

# Cutoff in Hz per trim code, as a dict with the 32 codes in order
proc model::cutoffs {vvp params_path dir} {
    set vvp [file normalize $vvp]
    set params_path [file normalize $params_path]
    file mkdir $dir
    set log [file join [file normalize $dir] aaf_model.log]

    set here [pwd]
    cd $dir
    try {
        set failed [catch {exec vvp -n $vvp +params=$params_path < /dev/null 2>@1} output options]
    } finally {
        cd $here
    }
    set channel [open $log w]
    puts $channel $output
    close $channel

    if {$failed} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            error "vvp exited with status [lindex $status 2] (see $log): [string trim $output]"
        }
        error "vvp failed (see $log): $output"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {error|fatal} $line]} {
            error "vvp reports a failure (see $log): [string trim $line]"
        }
    }

    set found [dict create]
    set done 0
    foreach line [split $output \n] {
        if {![regexp {^RESULT\s+(\S+)\s+(\S+)\s*$} $line -> key value]} {
            continue
        }
        if {$key eq "done"} {
            set done [expr {$value eq "1"}]
            continue
        }
        if {![regexp {^fc_code([0-9]+)$} $key -> code]} {
            continue
        }
        set code [scan $code %d]
        if {$code > 31} {
            error "vvp printed a cutoff for code $code"
        }
        if {[dict exists $found $code]} {
            error "vvp printed the cutoff of code $code twice"
        }
        measure::check_number "cutoff of code $code" $value
        if {$value <= 0} {
            error "cutoff of code $code is $value, not > 0"
        }
        dict set found $code $value
    }
    if {!$done} {
        error "vvp did not finish the run (no RESULT done 1, see $log)"
    }

    set result [dict create]
    for {set code 0} {$code < 32} {incr code} {
        if {![dict exists $found $code]} {
            error "vvp printed no cutoff for code $code (see $log)"
        }
        dict set result $code [dict get $found $code]
    }
    return $result
}

# A model that reads low counts as much as one that reads high.
proc model::error_pct {model transistors} {
    measure::check_number "model cutoff" $model
    measure::check_number "transistor cutoff" $transistors
    if {$transistors <= 0} {
        error "transistor cutoff must be > 0, got $transistors"
    }
    expr {100.0 * abs($model - $transistors) / $transistors}
}
