# ota_trim: the three device groups placed and joined on metal3 and metal4
set here [file dirname [info script]]
foreach part {common core mirrors dac} {
    source [file join $here $part.tcl]
}

# device groups
lassign [layout::core] core_width core_height
lassign [layout::mirrors] mirrors_width mirrors_height
lassign [layout::dac] dac_width dac_height

# Floorplan: the core sits under the mirrors, the DAC to their right. Channels
# below, between and above the groups carry metal3 tracks, and metal4 stubs run
# straight out of each group's pins to them.
set bottom 4.0
set between 6.0
set left_width [expr {max($core_width, $mirrors_width)}]
set place(core) [list 0.0 $bottom]
set place(mirrors) [list 0.0 [expr {$bottom + $core_height + $between}]]
set place(dac) [list [expr {$left_width + 3.0}] $bottom]
set core_top [expr {$bottom + $core_height}]
set mirrors_bottom [lindex $place(mirrors) 1]
set top [expr {max($mirrors_bottom + $mirrors_height, $bottom + $dac_height)}]

load ota_trim -force
foreach group {core mirrors dac} {
    lassign $place($group) x y
    box 0um 0um 0um 0um
    getcell ota_trim_$group child 0 0 parent ${x}um ${y}um
}
load ota_trim

# pin centres of the groups in the top cell's um, one list per net and group
proc pins {group net} {
    global place
    lassign $place($group) x0 y0
    set result {}
    foreach pad [dict get $layout::pads ota_trim_$group] {
        lassign $pad name x y
        if {$name eq $net} {
            lappend result [list [expr {$x0 + $x}] [expr {$y0 + $y}]]
        }
    }
    if {$result eq {}} {
        error "group $group has no pin $net"
    }
    return $result
}

set half 0.3
proc stub {x y0 y1} {
    global half
    layout::rect metal4 [expr {$x - $half}] [expr {min($y0, $y1) - $half}] \
        [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
}
proc track {y x0 x1} {
    global half
    layout::rect metal3 [expr {min($x0, $x1) - $half}] [expr {$y - $half}] \
        [expr {max($x0, $x1) + $half}] [expr {$y + $half}]
}

# Joins the pins of one net to a track at height y: a via3 on each pin, a
# metal4 stub to the track and a via3 there. The track reaches any extra x too.
proc join_pins {y pinlist {extra {}}} {
    set xs $extra
    foreach pin $pinlist {
        lassign $pin x pin_y
        layout::via via3 $x $pin_y
        stub $x $pin_y $y
        layout::via via3 $x $y
        lappend xs $x
    }
    track $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# port label on a wire of the top cell, centred on (x, y)
proc tag {net layer x y} {
    global half
    box [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
    label $net c $layer
}

# A pin that becomes a port: a metal4 stub out of the group to y, labelled there
proc port {net pin y} {
    lassign $pin x pin_y
    layout::via via3 $x $pin_y
    stub $x $pin_y $y
    tag $net metal4 $x $y
}

# bottom channel: vss and nt tracks, the DAC's inputs leave downwards
set trunk -2.0
set vss_low 1.0
join_pins $vss_low [concat [pins core vss] [pins dac vss]] $trunk
join_pins 2.4 [concat [pins core nt] [pins dac nt]]
foreach net {pbias code0 code1 code2 code3 code4} {
    port $net [lindex [pins dac $net] 0] 0.3
}

# middle channel: the drains of the pair up to their loads, vss to the trunk
set vss_high [expr {$core_top + 1.5}]
join_pins $vss_high [pins mirrors vss] $trunk
join_pins [expr {$core_top + 2.7}] [concat [pins core d1] [pins mirrors d1]]
join_pins [expr {$core_top + 3.9}] [concat [pins core d2] [pins mirrors d2]]
foreach net {inp inn} {
    set pin [lindex [pins core $net] 0]
    port $net $pin [expr {[lindex $pin 1] + 1.0}]
}

# vss trunk on the left, labelled at its foot
layout::via via3 $trunk $vss_low
layout::via via3 $trunk $vss_high
stub $trunk $vss_low $vss_high
tag vss metal4 $trunk $vss_low

# top channel: vdd across both groups, out leaves upwards
set vdd_track [expr {$top + 1.5}]
join_pins $vdd_track [concat [pins mirrors vdd] [pins dac vdd]]
tag vdd metal3 [lindex [pins mirrors vdd] 0 0] $vdd_track
port out [lindex [pins mirrors out] 0] [expr {$top + 2.7}]

gds write build/gds/ota_trim.gds
quit -noprompt
