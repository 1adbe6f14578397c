# ota_trim core group: input pair, triode pair, tails and DAC diode

# One nf=1 NMOS centred at x with its diffusion starting at y. The generator
# shifts the diffusion away from the gate pad inside its bounding box, so we
# set the box corner from the pad side to line up the diffusion edges.
proc layout::core_device {name model w l x y pad} {
    set left [expr {$x - $l / 2.0 - 0.29}]
    if {$pad eq "top"} {
        set bottom [expr {$y - 0.13}]
        set top 1
    } else {
        set bottom [expr {$y - 0.44}]
        set top 0
    }
    box ${left}um ${bottom}um ${left}um ${bottom}um
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 guard 0 \
        topc $top botc [expr {1 - $top}]
}

# source or drain strip of a device centred at x, side -1 or 1
proc layout::core_strip {x l side} {
    return [expr {$x + $side * ($l / 2.0 + 0.145)}]
}

# p-tap ring on local interconnect, 0.17 um wide, outer edges given
proc layout::core_ring {x0 y0 x1 y1} {
    set w 0.17
    foreach side [list \
        [list $x0 $y0 $x1 [expr {$y0 + $w}]] \
        [list $x0 [expr {$y1 - $w}] $x1 $y1] \
        [list $x0 $y0 [expr {$x0 + $w}] $y1] \
        [list [expr {$x1 - $w}] $y0 $x1 $y1]] {
        layout::rect psubdiff {*}$side
        layout::rect locali {*}$side
    }
    layout::rect psubdiffcont [expr {$x0 + 0.4}] $y0 [expr {$x1 - 0.4}] [expr {$y0 + $w}]
    layout::rect psubdiffcont [expr {$x0 + 0.4}] [expr {$y1 - $w}] [expr {$x1 - 0.4}] $y1
    layout::rect psubdiffcont $x0 [expr {$y0 + 0.4}] [expr {$x0 + $w}] [expr {$y1 - 0.4}]
    layout::rect psubdiffcont [expr {$x1 - $w}] [expr {$y0 + 0.4}] $x1 [expr {$y1 - 0.4}]
}

# metal2 wire at height y with a via1 down to metal1 at every point
proc layout::core_bus {y points} {
    set points [lsort -real $points]
    layout::rect metal2 [lindex $points 0] [expr {$y - 0.15}] [lindex $points end] [expr {$y + 0.15}]
    foreach x $points {
        layout::via via1 $x $y
    }
}

# vertical metal1 wire of width 0.3
proc layout::core_column {x y0 y1} {
    layout::rect metal1 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
}

proc layout::core {} {
    load ota_trim_core -force
    set width 28.0
    set height 19.5

    # routing columns and pads
    set column(s1) 0.5
    set column(inp) 4.0
    set column(d1) 6.5
    set column(d2) 20.5
    set column(inn) 23.0
    set column(s2) 26.5
    set column(nt) 27.5
    set padY [expr {$height - 0.5}]

    # Pair rows with the source on the left strip, A for M1 and B for M2. Row 1
    # contacts its inp gates on top and row 2 at the bottom, which leaves one
    # shared inn gate band between the rows.
    set pairX {8.5 10.5 12.5 14.5 16.5 18.5}
    set rowBottom(1) 12.8
    set rowBottom(2) 7.0
    set rowPattern(1) {D A B A M3 D}
    set rowPattern(2) {D B A B M4 D}
    set terminals(A) {s1 d1 inp}
    set terminals(B) {s2 d2 inn}
    set terminals(M3) {s1 s2 inp}
    set terminals(M4) {s1 s2 inn}
    set terminals(D) {vss vss vss}
    set padSide(1,inp) top
    set padSide(1,inn) bottom
    set padSide(1,vss) top
    set padSide(2,inp) bottom
    set padSide(2,inn) top
    set padSide(2,vss) bottom
    # bus heights above the diffusion bottom
    set slot(s1) 3.5
    set slot(s2) 1.5
    set slot(d1) 4.5
    set slot(d2) 0.5

    foreach row {1 2} {
        set y $rowBottom($row)
        foreach x $pairX kind $rowPattern($row) index {0 1 2 3 4 5} {
            lassign $terminals($kind) source drain gate
            set side $padSide($row,$gate)
            layout::core_device pair_${row}_$index nfet_01v8_lvt 5 1 $x $y $side
            if {$kind eq "D"} {
                # dummy gate pad tied to both strips
                if {$side eq "top"} {
                    layout::rect metal1 [expr {$x - 0.76}] [expr {$y + 4.9}] [expr {$x + 0.76}] [expr {$y + 5.39}]
                } else {
                    layout::rect metal1 [expr {$x - 0.76}] [expr {$y - 0.39}] [expr {$x + 0.76}] [expr {$y + 0.1}]
                }
                continue
            }
            lappend strips($row,$source) [layout::core_strip $x 1 -1]
            lappend strips($row,$drain) [layout::core_strip $x 1 1]
        }

        # source and drain buses out to the columns
        foreach net {s1 s2 d1 d2} {
            layout::core_bus [expr {$y + $slot($net)}] [concat $strips($row,$net) $column($net)]
        }

        # dummies to the ring
        set middle [expr {$y + 2.5}]
        layout::via mcon 7.225 $middle
        layout::rect metal1 7.225 [expr {$middle - 0.15}] 7.97 [expr {$middle + 0.15}]
        layout::via mcon 19.775 $middle
        layout::rect metal1 19.03 [expr {$middle - 0.15}] 19.775 [expr {$middle + 0.15}]
    }

    # pair gates
    set inpTop [expr {$rowBottom(1) + 5.275}]
    layout::rect metal1 10.02 [expr {$inpTop - 0.115}] 16.98 [expr {$inpTop + 0.115}]
    layout::core_bus $inpTop [list 10.5 $column(inp)]
    set innBand [expr {$rowBottom(2) + 5.16}]
    set innMiddle [expr {($innBand + $rowBottom(1) - 0.16) / 2.0}]
    layout::rect metal1 10.02 $innBand 16.98 [expr {$rowBottom(1) - 0.16}]
    layout::core_bus $innMiddle [list 16.5 $column(inn)]
    set inpBottom [expr {$rowBottom(2) - 0.275}]
    layout::core_bus $inpBottom [list 12.5 $column(inp)]

    # pair ring
    layout::core_ring 7.14 6.0 19.86 18.77

    # Tail row, symmetric about x = 13.5, with the diode halves outside the
    # tails. Every device keeps the schematic's W = 3 um, because W = 1.5 um
    # halves fall in another width bin and mirrored 7.7% less current at ss, -40 C.
    set tailTop 4.3
    set tailX {6.0 9.0 12.0 15.0 18.0 21.0}
    set tailName {dummy_left m7a m5 m6 m7b dummy_right}
    set tailWidth {3 3 3 3 3 3}
    # side of the vss source strip, the other strip is the drain
    set tailSource {0 -1 -1 1 1 0}
    set tailDrain {{} nt s1 s2 nt {}}
    set tailSlot(s1) [expr {$tailTop - 0.4}]
    set tailSlot(s2) [expr {$tailTop - 1.1}]
    set vssLine 0.5
    foreach x $tailX name $tailName w $tailWidth source $tailSource drain $tailDrain {
        set bottom [expr {$tailTop - $w}]
        layout::core_device $name nfet_01v8 $w 2 $x $bottom top
        if {$source == 0} {
            foreach side {-1 1} {
                set strip [layout::core_strip $x 2 $side]
                layout::rect metal1 [expr {$strip - 0.115}] $vssLine [expr {$strip + 0.115}] $bottom
            }
            layout::rect metal1 [expr {$x - 1.26}] [expr {$tailTop - 0.1}] [expr {$x + 1.26}] [expr {$tailTop + 0.39}]
            continue
        }
        set strip [layout::core_strip $x 2 $source]
        layout::rect metal1 [expr {$strip - 0.115}] $vssLine [expr {$strip + 0.115}] $bottom
        set strip [layout::core_strip $x 2 [expr {-$source}]]
        if {$drain eq "nt"} {
            layout::rect metal1 [expr {$strip - 0.115}] [expr {$tailTop - 0.1}] [expr {$strip + 0.115}] [expr {$tailTop + 0.2}]
        } else {
            lappend strips(tail,$drain) $strip
        }
    }
    foreach net {s1 s2} {
        layout::core_bus $tailSlot($net) [concat $strips(tail,$net) $column($net)]
    }

    # tail gates and diode
    set ntLine [expr {$tailTop + 0.275}]
    layout::rect metal1 8.02 [expr {$ntLine - 0.115}] 18.98 [expr {$ntLine + 0.115}]
    layout::core_bus $ntLine [list 18.0 $column(nt)]

    # tail ring with the vss line on its bottom side
    layout::core_ring 1.1 0.415 25.9 5.37
    layout::rect metal1 1.1 0.35 25.9 0.65
    foreach x $tailX {
        layout::via mcon $x $vssLine
    }

    # join the two rings
    layout::rect locali 13.4 5.3 13.6 6.1

    # columns
    layout::core_column $column(s1) $tailSlot(s1) [expr {$rowBottom(1) + $slot(s1)}]
    layout::core_column $column(s2) $tailSlot(s2) [expr {$rowBottom(1) + $slot(s2)}]
    layout::core_column $column(inp) $inpBottom $padY
    layout::core_column $column(d1) [expr {$rowBottom(2) + $slot(d1)}] $padY
    layout::core_column $column(d2) [expr {$rowBottom(2) + $slot(d2)}] $padY
    layout::core_column $column(inn) $innMiddle $padY
    layout::core_column $column(nt) $vssLine $ntLine

    # pads
    foreach net {inp d1 d2 inn} {
        layout::via via1 $column($net) $padY
        layout::pad $net [expr {$column($net) - 0.5}] [expr {$height - 1.0}]
    }
    foreach x {7.5 19.5} {
        layout::stack $x $vssLine locali metal2
        layout::pad vss [expr {$x - 0.5}] 0
    }
    layout::via via1 $column(nt) $vssLine
    layout::pad nt [expr {$column(nt) - 0.5}] 0

    return [list $width $height]
}
