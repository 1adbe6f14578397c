# Tail-current DAC of ota_trim: unit array, leg switches and code inverters

namespace eval layout {}

# substrate tap bar, n or p, strapped on metal1 unless strap is 0
proc layout::dac_tap {type x0 y0 x1 y1 {strap 1}} {
    rect ${type}subdiff $x0 $y0 $x1 $y1
    rect locali [expr {$x0 + 0.085}] [expr {$y0 + 0.085}] [expr {$x1 - 0.085}] [expr {$y1 - 0.085}]
    rect ${type}subdiffcont [expr {$x0 + 0.165}] [expr {$y0 + 0.165}] [expr {$x1 - 0.165}] [expr {$y1 - 0.165}]
    if {$strap} {
        rect mcon [expr {$x0 + 0.165}] [expr {$y0 + 0.165}] [expr {$x1 - 0.165}] [expr {$y1 - 0.165}]
        rect metal1 $x0 $y0 $x1 $y1
    }
}

# Places a kit device with its channel centred on (x, y). The generator shifts
# the channel inside the cell when one gate contact is left out, so each kind
# carries its own offset from the cell's lower-left corner.
proc layout::dac_device {name kind x y} {
    lassign [dict get {
        unit   {pfet {w 1 l 4 botc 0} 2.47 0.81}
        pinv   {pfet {w 1 l 0.15 botc 0} 0.545 0.81}
        ninv   {nfet {w 0.5 l 0.15 topc 0} 0.365 0.69}
        switch {pfet {w 1 l 0.5 topc 0} 0.72 1.0}
    } $kind] model params dx dy
    set x0 [expr {$x - $dx}]
    set y0 [expr {$y - $dy}]
    box ${x0}um ${y0}um ${x0}um ${y0}um
    magic::gencell sky130::sky130_fd_pr__${model}_01v8 $name {*}$params nf 1 guard 0
}

proc layout::dac {} {
    load ota_trim_dac -force
    set width 57.0
    set height 67.0

    # Unit map, top row first: d dummy, b base (drain on nt), 0 to 4 leg units.
    # Every leg and the base are mirrored about both axes of the 7 x 7 core.
    set map {
        ddddddddd
        ddb444bdd
        d343b343d
        db42124bd
        db4b0b4bd
        db42124bd
        d343b343d
        ddb444bdd
        ddddddddd
    }
    set pitch_x 5.5
    set pitch_y 6.0
    set x_first 9.0
    set y_first 16.0
    set x_left 5.81
    set x_spine 55.75

    # vertical buses left of the array
    set bus_x {pbias 1.0 nt 1.7 leg4 2.4 leg3 3.1 leg2 3.8 leg1 4.5 leg0 5.2}
    set bus_top [dict create]

    # unit array
    set rows [llength $map]
    for {set r 0} {$r < $rows} {incr r} {
        set line [lindex $map [expr {$rows - 1 - $r}]]
        set yc [expr {$y_first + $r * $pitch_y}]
        set drains [dict create]
        set gate_min ""
        set gate_max ""

        dac_tap n $x_left [expr {$yc - 1.4}] [expr {$x_spine + 0.5}] [expr {$yc - 0.9}]

        for {set c 0} {$c < [string length $line]} {incr c} {
            set code [string index $line $c]
            set xc [expr {$x_first + $c * $pitch_x}]
            dac_device unit_${r}_$c unit $xc $yc
            rect metal1 [expr {$xc - 2.26}] [expr {$yc - 0.9}] [expr {$xc - 2.03}] [expr {$yc - 0.5}]

            if {$code eq "d"} {
                rect metal1 [expr {$xc + 2.03}] [expr {$yc - 0.9}] [expr {$xc + 2.26}] [expr {$yc - 0.5}]
                rect metal1 [expr {$xc - 2.26}] [expr {$yc + 0.4}] [expr {$xc - 1.9}] [expr {$yc + 0.935}]
                continue
            }

            set net [expr {$code eq "b" ? "nt" : "leg$code"}]
            dict lappend drains $net [expr {$xc + 2.145}]
            if {$gate_min eq ""} {
                set gate_min $xc
            }
            set gate_max $xc
        }
        if {$gate_min eq ""} {
            continue
        }

        # gate strap and pbias track
        rect metal1 [expr {$gate_min - 1.98}] [expr {$yc + 0.705}] [expr {$gate_max + 1.98}] [expr {$yc + 1.6}]
        rect metal1 0.75 [expr {$yc + 1.1}] [expr {$gate_max + 1.98}] [expr {$yc + 1.6}]
        via via1 1.0 [expr {$yc + 1.35}]
        dict set bus_top pbias [expr {$yc + 1.35}]

        # drain tracks
        set track 1
        foreach net {nt leg4 leg3 leg2 leg1 leg0} {
            if {![dict exists $drains $net]} {
                continue
            }
            set bx [dict get $bus_x $net]
            set ty [expr {$yc + 1.35 + 0.7 * $track}]
            set xs [dict get $drains $net]
            set x_end [tcl::mathfunc::max {*}$xs]
            rect metal1 [expr {$bx - 0.25}] [expr {$ty - 0.25}] [expr {$x_end + 0.25}] [expr {$ty + 0.25}]
            via via1 $bx $ty
            foreach xd $xs {
                via via1 $xd $yc
                rect metal2 [expr {$xd - 0.15}] $yc [expr {$xd + 0.15}] $ty
                via via1 $xd $ty
            }
            dict set bus_top $net $ty
            incr track
        }
    }

    # array taps and vdd spine
    set y_top [expr {$y_first + ($rows - 1) * $pitch_y + 1.25}]
    dac_tap n $x_left $y_top [expr {$x_spine + 0.5}] [expr {$y_top + 0.5}]
    dac_tap n $x_left [expr {$y_first - 1.4}] [expr {$x_left + 0.5}] [expr {$y_top + 0.5}] 0
    dac_tap n $x_spine [expr {$y_first - 1.4}] [expr {$x_spine + 0.5}] [expr {$y_top + 0.5}]
    rect metal1 $x_spine 9.6 [expr {$x_spine + 0.5}] [expr {$y_first - 1.4}]
    rect nwell 3.2 6.0 [expr {$x_spine + 0.8}] [expr {$y_top + 0.8}]

    # p-tap ring around the inverter NMOS
    dac_tap p 3.5 2.0 25.5 2.5
    dac_tap p 3.5 5.0 25.5 5.5 0
    dac_tap p 3.5 2.0 4.0 5.5
    dac_tap p 25.0 2.0 25.5 5.5

    # n-well ring around the inverter PMOS and the switches
    # Its bottom side and the p-tap ring's top side carry no metal1, so the
    # inverter outputs can cross both rings on metal1.
    dac_tap n 3.5 6.3 25.5 6.8 0
    dac_tap n 3.5 9.6 25.5 10.1
    dac_tap n 3.5 6.3 4.0 10.1
    dac_tap n 25.0 6.3 25.5 10.1
    rect metal1 25.5 9.6 $x_spine 10.1

    # inverters and leg switches, one slice per bit
    set channel 10.55
    for {set b 0} {$b < 5} {incr b} {
        set a [expr {6.0 + 4.0 * $b}]
        set s [expr {$a + 1.5}]
        dac_device inv_n$b ninv $a 4.0
        dac_device inv_p$b pinv $a 8.0
        dac_device switch$b switch $s 8.0

        # NMOS source to the vss side of the ring
        rect metal1 [expr {$a - 0.335}] 4.25 [expr {$a - 0.105}] 4.65
        rect metal1 [expr {$a - 0.915}] 4.42 [expr {$a - 0.105}] 4.65
        rect metal1 [expr {$a - 0.915}] 2.0 [expr {$a - 0.685}] 4.65

        # PMOS source to the vdd side of the ring
        rect metal1 [expr {$a - 0.335}] 7.1 [expr {$a - 0.105}] 7.5
        rect metal1 [expr {$a - 0.915}] 7.1 [expr {$a - 0.105}] 7.33
        rect metal1 [expr {$a - 0.915}] 7.1 [expr {$a - 0.685}] 9.7

        # code input to both gates
        pad code$b [expr {$a - 0.5}] 0.0
        rect metal2 [expr {$a - 0.15}] 0.5 [expr {$a + 0.15}] 9.185
        via via1 $a 3.11
        via via1 $a 9.185

        # inverter output to the switch gate
        rect metal1 [expr {$a + 0.105}] 3.75 [expr {$a + 0.335}] 7.5
        rect metal1 [expr {$a + 0.105}] 5.6 [expr {$s + 0.115}] 5.83
        rect metal1 [expr {$s - 0.115}] 5.6 [expr {$s + 0.115}] 7.1

        # switch source to its leg, drain to nt
        set leg_y [expr {$channel + 0.7 * ($b + 1)}]
        foreach {xd ty} [list [expr {$s - 0.395}] $leg_y [expr {$s + 0.395}] $channel] {
            via via1 $xd 8.0
            rect metal2 [expr {$xd - 0.15}] 8.0 [expr {$xd + 0.15}] $ty
            via via1 $xd $ty
        }
        set bx [dict get $bus_x leg$b]
        rect metal1 [expr {$bx - 0.25}] [expr {$leg_y - 0.25}] [expr {$s - 0.145}] [expr {$leg_y + 0.25}]
        via via1 $bx $leg_y
        rect metal2 [expr {$bx - 0.15}] $leg_y [expr {$bx + 0.15}] [dict get $bus_top leg$b]
    }

    # nt track under every switch drain
    rect metal1 1.45 [expr {$channel - 0.25}] [expr {$s + 0.645}] [expr {$channel + 0.25}]
    via via1 1.7 $channel

    # pbias and nt down to their pads
    rect metal2 0.85 0.5 1.15 [dict get $bus_top pbias]
    pad pbias 0.5 0.0
    rect metal2 1.55 1.3 1.85 [dict get $bus_top nt]
    rect metal2 1.55 1.3 3.65 1.6
    rect metal2 3.35 0.5 3.65 1.6
    pad nt 3.0 0.0

    # supply pads
    via via1 25.0 2.25
    rect metal2 24.85 0.5 25.15 2.25
    pad vss 24.5 0.0
    set y_vdd [expr {$y_top + 0.25}]
    via via1 [expr {$x_spine + 0.25}] $y_vdd
    rect metal2 [expr {$x_spine + 0.1}] $y_vdd [expr {$x_spine + 0.4}] [expr {$height - 0.5}]
    pad vdd [expr {$x_spine - 0.25}] [expr {$height - 1.0}]

    return [list $width $height]
}
