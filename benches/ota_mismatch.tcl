# ota_mismatch: the factors of one ota_trim's transconductance, and each device group's share of its mismatch
source [file join [file dirname [info script]] lib bench.tcl]

namespace eval mismatch {
    variable codes {12 5}
    variable base_units 14
    variable bias_units 130
    variable reference 10e-6
    # threshold step of the sensitivity runs, taken both ways
    variable step 2e-3

    # device groups: name, cell, model, gate, channel nets, and the net at which a
    # 0 V source reads the group's current ({} where none is needed)
    variable groups {
        pair1        ota_trim nfet_01v8_lvt inp   {d1 s1}     {}
        pair2        ota_trim nfet_01v8_lvt inn   {d2 s2}     {}
        triode1      ota_trim nfet_01v8_lvt inp   {s1 s2}     {}
        triode2      ota_trim nfet_01v8_lvt inn   {s1 s2}     {}
        tail1        ota_trim nfet_01v8     nt    {s1 vss}    s1
        tail2        ota_trim nfet_01v8     nt    {s2 vss}    s2
        dac_diode    ota_trim nfet_01v8     nt    {nt vss}    nt
        dac_unit     ota_trim pfet_01v8     pbias {nt vdd}    {}
        dac_leg0     ota_trim pfet_01v8     pbias {leg0 vdd}  {}
        dac_leg1     ota_trim pfet_01v8     pbias {leg1 vdd}  {}
        dac_leg2     ota_trim pfet_01v8     pbias {leg2 vdd}  {}
        dac_leg3     ota_trim pfet_01v8     pbias {leg3 vdd}  {}
        dac_leg4     ota_trim pfet_01v8     pbias {leg4 vdd}  {}
        load1        ota_trim pfet_01v8_lvt d1    {d1 vdd}    d1
        load2        ota_trim pfet_01v8_lvt d2    {d2 vdd}    d2
        mirror1      ota_trim pfet_01v8_lvt d1    {out vdd}   out
        mirror2      ota_trim pfet_01v8_lvt d2    {nm vdd}    nm
        return_diode ota_trim nfet_01v8     nm    {nm vss}    nm
        return_out   ota_trim nfet_01v8     nm    {out vss}   out
        bias_diode   bias_gen pfet_01v8     pbias {pbias vdd} {}
        ref_diode    bias_gen nfet_01v8     ibias {ibias vss} ibias
        ref_mirror   bias_gen nfet_01v8     ibias {pbias vss} pbias
    }

    # factors of G, and the groups whose threshold mismatch lands in each. The bias
    # generator is one for the whole filter, so its factor is no cell-to-cell mismatch.
    variable factors {
        dac    {dac_unit dac_leg0 dac_leg1 dac_leg2 dac_leg3 dac_leg4}
        tail   {tail1 tail2 dac_diode}
        core   {pair1 pair2 triode1 triode2}
        output {load1 load2 mirror1 mirror2 return_diode return_out}
        bias   {bias_diode ref_diode ref_mirror}
    }
    variable cell_factors {dac tail core output}
}

# subcircuit text of one cell, continuation lines joined
proc mismatch::cell_lines {path cell} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {!$inside} {
            if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
                set inside 1
                lappend lines $line
            }
            continue
        }
        if {[string match +* $line]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
        if {[regexp -nocase {^\.ends} $line]} {
            return $lines
        }
    }
    error "$path holds no complete subcircuit $cell"
}

proc mismatch::size {rest key} {
    if {![regexp -nocase "(?:^|\\s)$key=(\[0-9.eE+-\]+)(?:\\s|$)" $rest -> value]} {
        error "no plain $key= in '$rest'"
    }
    return $value
}

# The cell rewritten as NAME_probe: each grouped device is renamed after its group, and a
# 0 V source reads the current of every group that has a probe net.
proc mismatch::probe_cell {path cell devices_name} {
    variable groups
    upvar 1 $devices_name devices
    set body {}
    set sources {}
    set count [dict create]
    foreach line [lrange [cell_lines $path $cell] 1 end-1] {
        set pattern {^([xX]\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\S+)(.*)$}
        if {![regexp $pattern $line -> name drain gate source bulk model rest]} {
            lappend body $line
            continue
        }
        set found {}
        foreach {group group_cell group_model group_gate channel probe} $groups {
            if {$group_cell eq $cell && $group_model eq $model && $group_gate eq $gate
                    && [lsort $channel] eq [lsort [list $drain $source]]} {
                lappend found $group
            }
        }
        if {[llength $found] == 0} {
            lappend body $line
            continue
        }
        if {[llength $found] > 1} {
            error "$name in $cell matches the groups $found"
        }
        set group [lindex $found 0]
        set index [expr {[dict exists $count $group] ? [dict get $count $group] : 0}]
        dict set count $group [expr {$index + 1}]
        foreach multiplier {m mult} {
            if {[regexp -nocase "(?:^|\\s)$multiplier=(\\S+)" $rest -> value] && $value ne "1"} {
                error "$name in $cell has $multiplier=$value"
            }
        }
        lappend devices($group) [list [size $rest w] [size $rest l] $model]

        set probe [lindex [dict get [group_table] $group] 3]
        if {$probe ne {}} {
            set node i_$group
            if {$drain eq $probe} {
                set drain $node
            } else {
                set source $node
            }
            if {$index == 0} {
                if {[string match n* $model]} {
                    lappend sources "vi_$group $probe $node 0"
                } else {
                    lappend sources "vi_$group $node $probe 0"
                }
            }
        }
        lappend body "x${group}_$index $drain $gate $source $bulk sky130_fd_pr__$model$rest"
    }
    foreach {group group_cell} $groups {
        if {$group_cell eq $cell && ![dict exists $count $group]} {
            error "no device of $cell falls in the group $group"
        }
    }
    set head [lindex [cell_lines $path $cell] 0]
    regsub -nocase "^(\\.subckt\\s+)$cell\\M" $head "\\1${cell}_probe" head
    return [join [list $head {*}$body {*}$sources ".ends"] \n]\n
}

# group -> {cell model gate probe}
proc mismatch::group_table {} {
    variable groups
    set table [dict create]
    foreach {group cell model gate channel probe} $groups {
        dict set table $group [list $cell $model $gate $probe]
    }
    return $table
}

# the header's copy of one of the kit's model files
proc mismatch::model_file {name} {
    set channel [open [bench::setting HEADER] r]
    set header [read $channel]
    close $channel
    foreach {-> path} [regexp -all -inline -line "^\\.include\\s+(\\S*/$name)\\s*\$" $header] {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        return $text
    }
    error "the header reads no $name"
}

# Pelgrom coefficients (V um) of the kit's threshold mismatch
proc mismatch::pelgrom {} {
    set channel [open [bench::setting HEADER] r]
    set header [read $channel]
    close $channel
    set factor 1.0
    regexp -nocase {mismatch_factor\s*=\s*([0-9.eE+-]+)} $header -> factor
    set coefficients [dict create]
    foreach {-> model value} [regexp -all -inline -line {sw_mm_vth0_sky130_fd_pr__(\S+)\s*=\s*([0-9.eE+-]+)} [model_file models_global.spice]] {
        dict set coefficients $model [expr {$value * $factor}]
    }
    return $coefficients
}

# Where the kit puts the mismatch term inside swx_vth (nfet_01v8), delvto scales it by the
# model's geometry factor, about 1.08 at W = 3 um, L = 2 um.
proc mismatch::model_scale {models model width length} {
    set start [string first ".subckt  sky130_fd_pr__$model " $models]
    if {$start < 0} {
        set start [string first ".subckt sky130_fd_pr__$model " $models]
    }
    set end [string first ".ends sky130_fd_pr__$model" $models $start]
    if {$start < 0 || $end < 0} {
        error "the kit's models hold no subcircuit sky130_fd_pr__$model"
    }
    set block [string range $models $start $end]
    if {![regexp {swx_vth\s*=\s*\{([^\}]*)\}} $block -> threshold] || ![string match *sw_mm_vth0* $threshold]} {
        return 1.0
    }
    if {![regexp {delvto\s*=\s*\{swx_vth\*([-0-9.*/+()lw ]+)\}} $block -> product]} {
        error "delvto of $model is no product of swx_vth"
    }
    return [expr [string map [list l $length w $width] $product]]
}

proc mismatch::instance {group {index 0}} {
    lassign [dict get [group_table] $group] cell model
    set top [expr {$cell eq "ota_trim" ? "xota" : "xbias"}]
    return "m.$top.x${group}_$index.msky130_fd_pr__$model"
}

proc mismatch::current {group} {
    lassign [dict get [group_table] $group] cell
    set top [expr {$cell eq "ota_trim" ? "xota" : "xbias"}]
    return "i(v.$top.vi_$group)"
}

# operating point and 10 kHz point at one code, as RESULT lines with the suffix given
proc mismatch::point_lines {suffix} {
    set lines {op}
    foreach {key group} {dac dac_diode tail1 tail1 tail2 tail2 bias ref_mirror} {
        lappend lines "let value = [current $group]" "echo RESULT ${key}_$suffix \$&value"
    }
    lappend lines "let value = i(vforce)" "echo RESULT offset_$suffix \$&value"
    lappend lines "let value = -i(vdd_ota)" "echo RESULT supply_$suffix \$&value"
    lappend lines "ac lin 1 10k 10k"
    lappend lines "let value = real(i(vforce))" "echo RESULT g_$suffix \$&value"
    foreach group {load1 load2 mirror1 mirror2 return_diode return_out} {
        lappend lines "let value = real([current $group])" "echo RESULT ac_${group}_$suffix \$&value"
    }
    lappend lines "destroy all"
    return $lines
}

# G with the threshold of one group's first device stepped both ways. The step goes on
# delvto, where the models put their mismatch: on pfet_01v8_lvt a gate step of the same
# size moves G about 15% more.
proc mismatch::sensitivity_lines {code} {
    variable step
    set lines {}
    foreach group [dict keys [group_table]] {
        set parameter "@[instance $group]\[delvto\]"
        lappend lines "let base = $parameter" "set base = \"\$&base\"" "destroy all"
        foreach {sign label} {1 up -1 down} {
            lappend lines "let shifted = \$base + [expr {$sign * $step}]" "alter $parameter = \$&shifted" \
                "op" "ac lin 1 10k 10k" "let value = real(i(vforce))" \
                "echo RESULT ${label}_${group}_$code \$&value" "destroy all"
        }
        lappend lines "let shifted = \$base" "alter $parameter = \$&shifted"
    }
    return $lines
}

# gm/Id of the first device of each group; the legs are left out, since a leg that is
# switched off carries no current
proc mismatch::operating_lines {code} {
    set lines {op}
    foreach group [dict keys [group_table]] {
        if {[string match dac_leg* $group]} {
            continue
        }
        set device [instance $group]
        lappend lines "let value = abs(@$device\[gm\] / @$device\[id\])" \
            "echo RESULT gm_id_${group}_$code \$&value"
    }
    lappend lines "destroy all"
    return $lines
}

# the sum of each group's threshold shifts as the models drew them (delvto, corner part included)
proc mismatch::draw_lines {devices_name} {
    upvar 1 $devices_name devices
    set lines {op}
    foreach group [dict keys [group_table]] {
        set count [llength $devices($group)]
        lappend lines "let draw = 0"
        for {set index 0} {$index < $count} {incr index} {
            lappend lines "let draw = draw + @[instance $group $index]\[delvto\]"
        }
        lappend lines "echo RESULT draw_$group \$&draw"
    }
    lappend lines "destroy all"
    return $lines
}

proc mismatch::run {devices_name} {
    variable codes
    upvar 1 $devices_name devices
    set netlist [bench::setting NETLIST]
    set vdd [bench::vdd]
    set deck [bench::preamble "* ota_trim mismatch factors"]
    append deck [probe_cell $netlist ota_trim devices]
    append deck [probe_cell $netlist bias_gen devices]
    # The DAC units move G by only 0.05% per mV, so a 2 mV step is below the default
    # reltol of 1e-3; the tighter value keeps their sensitivity out of the solver's noise.
    append deck ".option reltol=1e-6\n"
    append deck "vdd vdd 0 $vdd\n"
    append deck "vdd_ota vdd_ota 0 $vdd\n"
    append deck "iref 0 ibias 10u\n"
    append deck "rref ibias 0 10meg\n"
    append deck "xbias ibias pbias vdd 0 bias_gen_probe\n"
    for {set bit 0} {$bit < 5} {incr bit} {
        append deck "vcode$bit code$bit 0 0\n"
    }
    append deck "vinp inp 0 dc 0.9 ac 0.5\n"
    append deck "vinn inn 0 dc 0.9 ac 0.5 180\n"
    append deck "vforce out 0 dc 0.9\n"
    append deck "xota inp inn out code0 code1 code2 code3 code4 pbias vdd_ota 0 ota_trim_probe\n"

    set body [draw_lines devices]
    set needed [lmap group [dict keys [group_table]] {string cat draw_ $group}]
    foreach code $codes {
        foreach point [list $code [expr {$code + 1}]] {
            lappend body {*}[bench::alter_code $point] {*}[point_lines $point]
            foreach key {dac tail1 tail2 bias offset supply g ac_load1 ac_load2 ac_mirror1 ac_mirror2
                    ac_return_diode ac_return_out} {
                lappend needed ${key}_$point
            }
        }
        lappend body {*}[bench::alter_code $code] {*}[operating_lines $code] {*}[sensitivity_lines $code]
        foreach group [dict keys [group_table]] {
            lappend needed up_${group}_$code down_${group}_$code
            if {![string match dac_leg* $group]} {
                lappend needed gm_id_${group}_$code
            }
        }
    }
    append deck [bench::control [join $body \n]]
    return [bench::run mismatch $deck $needed]
}

proc mismatch::main {} {
    variable codes
    variable factors
    variable cell_factors
    variable base_units
    variable bias_units
    variable reference
    variable step

    set values [run devices]
    set coefficients [pelgrom]
    set models [model_file models_fet.spice]
    set table [group_table]

    # threshold sigma of one device of each group, and the sum of the group's draws
    foreach group [dict keys $table] {
        set sizes [lsort -unique $devices($group)]
        if {[llength $sizes] != 1} {
            error "the devices of $group differ in size: $sizes"
        }
        lassign [lindex $sizes 0] width length model
        set sigma_vt($group) [expr {[dict get $coefficients $model] * [model_scale $models $model $width $length]
            / sqrt($width * $length)}]
        bench::emit devices_$group [llength $devices($group)]
        bench::emit sigma_vt_mv_$group [expr {$sigma_vt($group) * 1e3}]
        bench::emit draw_${group}_mv [expr {[dict get $values draw_$group] * 1e3}]
    }

    foreach code $codes {
        set upper [expr {$code + 1}]
        foreach point [list $code $upper] {
            foreach key {g dac tail1 tail2 bias ac_load1 ac_load2} {
                set $key\($point) [dict get $values ${key}_$point]
            }
            set core($point) [expr {$ac_load1($point) - $ac_load2($point)}]
            set tail($point) [expr {($tail1($point) + $tail2($point)) / 2}]
            if {$g($point) <= 0 || $core($point) <= 0 || $tail($point) <= 0} {
                error "code $point gives G = $g($point) S, a core G of $core($point) S and a tail of $tail($point) A"
            }
        }
        foreach key {offset supply ac_mirror1 ac_mirror2 ac_return_diode ac_return_out} {
            set $key [dict get $values ${key}_$code]
        }
        set units [expr {$base_units + $code}]
        set exponent [expr {log($core($upper) / $core($code)) / log($tail($upper) / $tail($code))}]

        bench::emit g_us_code$code [expr {$g($code) * 1e6}]
        bench::emit g_core_us_code$code [expr {$core($code) * 1e6}]
        bench::emit out_ratio_code$code [expr {$g($code) / $core($code)}]
        bench::emit mirror_gain_1_code$code [expr {$ac_mirror1 / $ac_load1($code)}]
        bench::emit mirror_gain_2_code$code [expr {$ac_mirror2 / $ac_load2($code)}]
        bench::emit return_gain_code$code [expr {$ac_return_out / $ac_return_diode}]
        bench::emit i_bias_ua_code$code [expr {$bias($code) * 1e6}]
        bench::emit bias_ratio_code$code [expr {$bias($code) / $reference}]
        bench::emit i_dac_ua_code$code [expr {$dac($code) * 1e6}]
        bench::emit dac_ratio_code$code [expr {$dac($code) / ($units * $bias($code) / $bias_units)}]
        bench::emit i_tail1_ua_code$code [expr {$tail1($code) * 1e6}]
        bench::emit i_tail2_ua_code$code [expr {$tail2($code) * 1e6}]
        bench::emit tail_ratio_1_code$code [expr {$tail1($code) / ($dac($code) / 2)}]
        bench::emit tail_ratio_2_code$code [expr {$tail2($code) / ($dac($code) / 2)}]
        bench::emit g_exponent_code$code $exponent
        bench::emit offset_na_code$code [expr {$offset * 1e9}]
        bench::emit supply_ua_code$code [expr {$supply * 1e6}]

        # threshold budget: each group's sigma of G from its sensitivity and Pelgrom's law
        foreach group [dict keys $table] {
            set up [dict get $values up_${group}_$code]
            set down [dict get $values down_${group}_$code]
            if {$up <= 0 || $down <= 0} {
                error "G is not positive with $group stepped at code $code"
            }
            set sensitivity [expr {log($up / $down) / (2 * $step)}]
            set share($group) [expr {sqrt([llength $devices($group)]) * abs($sensitivity) * $sigma_vt($group)}]
            bench::emit sens_${group}_pct_per_mv_code$code [expr {$sensitivity * 0.1}]
            if {[dict exists $values gm_id_${group}_$code]} {
                bench::emit gm_id_${group}_code$code [dict get $values gm_id_${group}_$code]
            }
        }
        set cell 0.0
        set total 0.0
        foreach {factor members} $factors {
            set variance 0.0
            foreach group $members {
                set variance [expr {$variance + $share($group) ** 2}]
            }
            bench::emit budget_${factor}_pct_code$code [expr {100 * sqrt($variance)}]
            if {$factor in $cell_factors} {
                set cell [expr {$cell + $variance}]
            }
            set total [expr {$total + $variance}]
        }
        bench::emit budget_cell_pct_code$code [expr {100 * sqrt($cell)}]
        bench::emit budget_total_pct_code$code [expr {100 * sqrt($total)}]
    }
}

# figures of one run, from the log that signoff keeps of it
proc mismatch::read_figures {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc mismatch::statistics {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($count - 1))}]]
}

proc mismatch::covariance {xs ys} {
    lassign [statistics $xs] x_mean
    lassign [statistics $ys] y_mean
    set sum 0.0
    foreach x $xs y $ys {
        set sum [expr {$sum + ($x - $x_mean) * ($y - $y_mean)}]
    }
    return [expr {$sum / ([llength $xs] - 1)}]
}

# The spread over the samples in the signoff sim folders given (one of them with the
# corner's nominal run, since --samples runs the samples alone), split into the log terms of G:
# ln G = ln(out_ratio) + ln(core) + n ln(tail) + n ln(dac) + n ln(bias) + constant, where
# core is g_core / I_tail^n and n is the nominal run's exponent. Each share is the term's
# covariance with ln G over var(ln G), so the shares add up to 100%.
proc mismatch::summary {folders} {
    variable codes
    variable factors
    set nominal {}
    set samples {}
    set paths {}
    foreach folder $folders {
        lappend paths {*}[glob -nocomplain [file join $folder spec ota_mismatch * command.log]]
    }
    foreach path [lsort -dictionary $paths] {
        if {[string match *_sample_* [file tail [file dirname $path]]]} {
            lappend samples [read_figures $path]
        } else {
            set nominal [read_figures $path]
        }
    }
    if {$nominal eq {} || [llength $samples] < 3} {
        error "[join $folders {, }] hold no nominal run or fewer than three samples"
    }
    puts "[llength $samples] samples in [join $folders {, }]"
    foreach code $codes {
        set exponent [dict get $nominal g_exponent_code$code]
        set terms [dict create]
        foreach figures $samples {
            set tail [expr {([dict get $figures tail_ratio_1_code$code] + [dict get $figures tail_ratio_2_code$code]) / 2}]
            set current [expr {([dict get $figures i_tail1_ua_code$code] + [dict get $figures i_tail2_ua_code$code]) / 2}]
            dict lappend terms g [expr {log([dict get $figures g_us_code$code])}]
            dict lappend terms output [expr {log([dict get $figures out_ratio_code$code])}]
            dict lappend terms core [expr {log([dict get $figures g_core_us_code$code]) - $exponent * log($current)}]
            dict lappend terms tail [expr {$exponent * log($tail)}]
            dict lappend terms dac [expr {$exponent * log([dict get $figures dac_ratio_code$code])}]
            dict lappend terms bias [expr {$exponent * log([dict get $figures bias_ratio_code$code])}]
            foreach name {mirror_gain_1 mirror_gain_2 return_gain tail_ratio_1 tail_ratio_2} {
                dict lappend terms $name [expr {log([dict get $figures ${name}_code$code])}]
            }
            dict lappend terms offset_na [dict get $figures offset_na_code$code]
            dict lappend terms g_us [dict get $figures g_us_code$code]
        }
        set g [dict get $terms g]
        set variance [covariance $g $g]
        lassign [statistics [dict get $terms g_us]] mean
        puts [format "code %d: n = %.3f, G nominal %.2f uS, mean %.2f uS, sigma %.2f%%" $code $exponent \
            [dict get $nominal g_us_code$code] $mean [expr {100 * sqrt($variance)}]]
        set total 0.0
        foreach {factor members} $factors {
            set values [dict get $terms $factor]
            set share [expr {[covariance $values $g] / $variance}]
            set total [expr {$total + $share}]
            set sigma [lindex [statistics $values] 1]
            set own [expr {$factor in {output core} ? $sigma : $sigma / $exponent}]
            puts [format "  %-7s factor %5.2f%%  in G %5.2f%%  share %6.1f%%  budget %5.2f%%" $factor \
                [expr {100 * $own}] [expr {100 * $sigma}] [expr {100 * $share}] \
                [dict get $nominal budget_${factor}_pct_code$code]]
        }
        puts [format "  shares add up to %.1f%%, budget of the cell %.2f%%, with the bias generator %.2f%%" \
            [expr {100 * $total}] [dict get $nominal budget_cell_pct_code$code] [dict get $nominal budget_total_pct_code$code]]
        foreach {factor members} $factors {
            foreach group $members {
                set sensitivity [dict get $nominal sens_${group}_pct_per_mv_code$code]
                set devices [dict get $nominal devices_$group]
                set sigma_vt [dict get $nominal sigma_vt_mv_$group]
                puts [format "    %-12s %3d x %5.2f mV at %7.4f %%/mV: %5.2f%%" $group $devices $sigma_vt \
                    $sensitivity [expr {sqrt($devices) * abs($sensitivity) * $sigma_vt}]]
            }
        }
        foreach name {mirror_gain_1 mirror_gain_2 return_gain tail_ratio_1 tail_ratio_2} {
            puts [format "  %-13s sigma %5.2f%%" $name [expr {100 * [lindex [statistics [dict get $terms $name]] 1]}]]
        }
        lassign [statistics [dict get $terms offset_na]] mean sigma
        puts [format "  offset        mean %.0f nA, sigma %.0f nA" $mean $sigma]

        # the same terms predicted from each sample's own threshold draws and the nominal sensitivities
        set predicted_total [lrepeat [llength $samples] 0.0]
        foreach {factor members} $factors {
            set predicted {}
            foreach figures $samples {
                set sum 0.0
                foreach group $members {
                    set shift [expr {[dict get $figures draw_${group}_mv] - [dict get $nominal draw_${group}_mv]}]
                    set sum [expr {$sum + [dict get $nominal sens_${group}_pct_per_mv_code$code] * $shift / 100}]
                }
                lappend predicted $sum
            }
            set predicted_total [lmap a $predicted_total b $predicted {expr {$a + $b}}]
            set measured [dict get $terms $factor]
            set correlation [expr {[covariance $predicted $measured]
                / sqrt([covariance $predicted $predicted] * [covariance $measured $measured])}]
            puts [format "  %-7s from the draws: sigma %5.2f%%, correlation with the measured term %.3f" $factor \
                [expr {100 * [lindex [statistics $predicted] 1]}] $correlation]
        }
        set slope [expr {[covariance $predicted_total $g] / [covariance $predicted_total $predicted_total]}]
        set fit [expr {[covariance $predicted_total $g] ** 2 / ([covariance $predicted_total $predicted_total] * $variance)}]
        puts [format "  ln G against the sum from the draws: slope %.3f, R2 %.3f" $slope $fit]
    }

    # the models' threshold draws against the Pelgrom sigma used in the budget
    puts "threshold draws, pooled over the devices of each group and the samples"
    foreach {factor members} $factors {
        foreach group $members {
            set squares 0.0
            set count 0
            foreach figures $samples {
                set devices [dict get $figures devices_$group]
                set shift [expr {[dict get $figures draw_${group}_mv] - [dict get $nominal draw_${group}_mv]}]
                set squares [expr {$squares + $shift ** 2 / $devices}]
                incr count
            }
            puts [format "  %-12s sigma %5.2f mV, budget %5.2f mV" $group [expr {sqrt($squares / $count)}] \
                [dict get $nominal sigma_vt_mv_$group]]
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[lindex $::argv 0] eq "summary"} {
        mismatch::summary [lrange $::argv 1 end]
    } else {
        mismatch::main
    }
}
