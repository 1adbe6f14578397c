# PMOS loads with their B = 3 mirrors, and the NMOS output mirror

# tap ring with its contacts and a metal1 band, outer edges given
proc layout::mirrors_ring {tap contact x0 y0 x1 y1} {
    set band 0.5
    set inset 0.135
    foreach {layer offset} [list $tap 0 locali 0 metal1 0 $contact $inset mcon $inset] {
        set a0 [expr {$x0 + $offset}]
        set b0 [expr {$y0 + $offset}]
        set a1 [expr {$x1 - $offset}]
        set b1 [expr {$y1 - $offset}]
        set width [expr {$band - 2 * $offset}]
        layout::rect $layer $a0 $b0 $a1 [expr {$b0 + $width}]
        layout::rect $layer $a0 [expr {$b1 - $width}] $a1 $b1
        layout::rect $layer $a0 $b0 [expr {$a0 + $width}] $b1
        layout::rect $layer [expr {$a1 - $width}] $b0 $a1 $b1
    }
}

proc layout::mirrors {} {
    load ota_trim_mirrors -force
    set width 40.5
    set height 17.0

    # Nets run along the rows on metal2 tracks and between them on metal1
    # columns outside the rings, so a track may cross any other column.
    set track {
        n_out 3.35 n_nm 4.75 n_gate 5.87
        p_gate_d2 8.88 p_gate_d1 9.68
        p_d1 11.3 p_d2 12.1 p_nm 12.9 p_out 13.7
    }
    set column {d1 1.0 d2 37.5 nm 38.5 out 39.5}
    set column_tracks {
        d1 {p_gate_d1 p_d1}
        d2 {p_gate_d2 p_d2}
        nm {n_nm n_gate p_nm}
        out {n_out p_out}
    }
    foreach name [dict keys $track] {
        dict set reach $name {}
    }

    # tap rings and n-well
    layout::rect nwell 2.32 7.62 36.48 16.08
    layout::mirrors_ring ntap nsc 2.5 7.8 36.3 15.9
    layout::mirrors_ring ptap psc 2.5 1.5 36.3 7.1

    # PMOS row, d1 family at 1 4 5 8 and d2 family at 2 3 6 7
    set pmos_row {
        xmpdl dummy dummy
        xmp3a p_out p_gate_d1
        xmp4a p_nm p_gate_d2
        xmp4b p_nm p_gate_d2
        xmp1 p_d1 p_gate_d1
        xmp3b p_out p_gate_d1
        xmp2 p_d2 p_gate_d2
        xmp4c p_nm p_gate_d2
        xmp3c p_out p_gate_d1
        xmpdr dummy dummy
    }
    set y 10.3
    set index 0
    foreach {name drain gate} $pmos_row {
        set x [expr {7.63 + 2.4 * $index}]
        box ${x}um ${y}um ${x}um ${y}um
        magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt $name \
            w 4 l 1 nf 1 guard 0 topc 0 botc 1

        # source up to the vdd ring
        layout::rect metal1 [expr {$x + 0.21}] [expr {$y + 4.4}] [expr {$x + 0.44}] 15.5

        if {$drain eq "dummy"} {
            layout::rect metal1 [expr {$x + 1.50}] [expr {$y + 4.4}] [expr {$x + 1.73}] 15.5
            if {$index == 0} {
                layout::rect metal1 2.9 [expr {$y + 0.07}] [expr {$x + 0.6}] [expr {$y + 0.29}]
            } else {
                layout::rect metal1 [expr {$x + 1.3}] [expr {$y + 0.07}] 35.9 [expr {$y + 0.29}]
            }
        } else {
            set drain_x [expr {$x + 1.61}]
            layout::via via1 $drain_x [dict get $track $drain]
            dict lappend reach $drain $drain_x

            # gate pad down to its own track
            set gate_x [expr {$x + 0.97}]
            set gate_y [dict get $track $gate]
            layout::rect metal1 [expr {$gate_x - 0.2}] $gate_y [expr {$gate_x + 0.2}] [expr {$y + 0.2}]
            layout::via via1 $gate_x $gate_y
            dict lappend reach $gate $gate_x
        }
        incr index
    }

    # NMOS row, diodes at 2 3 6 and outputs at 1 4 5
    set nmos_row {
        xmndl dummy
        xmn2a n_out
        xmn1a n_nm
        xmn1b n_nm
        xmn2b n_out
        xmn2c n_out
        xmn1c n_nm
        xmndr dummy
    }
    set y 2.47
    set index 0
    foreach {name drain} $nmos_row {
        set x [expr {3.61 + 4.0 * $index}]
        box ${x}um ${y}um ${x}um ${y}um
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name \
            w 3 l 3 nf 1 guard 0 topc 1 botc 0

        # source down to the vss ring
        layout::rect metal1 [expr {$x + 0.03}] 1.9 [expr {$x + 0.26}] [expr {$y + 0.2}]

        if {$drain eq "dummy"} {
            layout::rect metal1 [expr {$x + 3.32}] 1.9 [expr {$x + 3.55}] [expr {$y + 0.2}]
            if {$index == 0} {
                layout::rect metal1 2.9 [expr {$y + 3.30}] [expr {$x + 0.4}] [expr {$y + 3.51}]
            } else {
                layout::rect metal1 [expr {$x + 3.2}] [expr {$y + 3.30}] 35.9 [expr {$y + 3.51}]
            }
        } else {
            set drain_x [expr {$x + 3.43}]
            layout::via via1 $drain_x [dict get $track $drain]
            dict lappend reach $drain $drain_x

            set gate_x [expr {$x + 1.79}]
            layout::via via1 $gate_x [dict get $track n_gate]
            dict lappend reach n_gate $gate_x
        }
        incr index
    }

    # tracks out to their columns
    dict for {net tracks} $column_tracks {
        set x [dict get $column $net]
        set heights {}
        foreach name $tracks {
            set y [dict get $track $name]
            layout::via via1 $x $y
            lappend heights $y
            set ends [concat [dict get $reach $name] $x]
            layout::rect metal2 [tcl::mathfunc::min {*}$ends] [expr {$y - 0.15}] \
                [tcl::mathfunc::max {*}$ends] [expr {$y + 0.15}]
        }
        dict set column_span $net $heights
    }

    # bottom pads
    foreach {net pad_x} {d1 0.5 d2 37.0} {
        set x [dict get $column $net]
        layout::via via1 $x 1.1
        layout::rect metal2 [expr {$x - 0.3}] 0.5 [expr {$x + 0.3}] 1.1
        layout::pad $net $pad_x 0
        dict lappend column_span $net 1.1
    }
    layout::via via1 19.0 1.75
    layout::rect metal2 18.7 0.5 19.3 1.75
    layout::pad vss 18.5 0

    # top pads
    layout::via via1 39.5 15.9
    layout::rect metal2 39.2 15.9 39.8 16.5
    layout::pad out 39.0 16.0
    dict lappend column_span out 15.9
    layout::via via1 19.0 15.65
    layout::rect metal2 18.7 15.65 19.3 16.5
    layout::pad vdd 18.5 16.0

    # columns
    dict for {net heights} $column_span {
        set x [dict get $column $net]
        layout::rect metal1 [expr {$x - 0.2}] [tcl::mathfunc::min {*}$heights] \
            [expr {$x + 0.2}] [tcl::mathfunc::max {*}$heights]
    }

    return [list $width $height]
}
