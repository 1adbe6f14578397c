# Drawing steps shared by the ota_trim layout scripts, coordinates in um

namespace eval layout {
    variable pads [dict create]
}

proc layout::rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# square contact centred on (x, y), with both metals around it
proc layout::via {type x y} {
    lassign [dict get {
        mcon {0.23 locali metal1}
        via1 {0.30 metal1 metal2}
        via2 {0.40 metal2 metal3}
        via3 {0.40 metal3 metal4}
    } $type] size lower upper
    set half [expr {$size / 2.0}]
    set outer [expr {$half + 0.1}]
    foreach layer [list $lower $upper] {
        rect $layer [expr {$x - $outer}] [expr {$y - $outer}] [expr {$x + $outer}] [expr {$y + $outer}]
    }
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# contacts from one metal up to another at (x, y), e.g. locali to metal3
proc layout::stack {x y from to} {
    set order {locali mcon metal1 via1 metal2 via2 metal3 via3 metal4}
    set first [lsearch $order $from]
    set last [lsearch $order $to]
    for {set i [expr {$first + 1}]} {$i < $last} {incr i 2} {
        via [lindex $order $i] $x $y
    }
}

# 1 um metal3 pin of a device group, lower-left at (x, y), reached from metal2
proc layout::pad {net x y} {
    set cx [expr {$x + 0.5}]
    set cy [expr {$y + 0.5}]
    via via2 $cx $cy
    rect metal3 $x $y [expr {$x + 1.0}] [expr {$y + 1.0}]
    box ${x}um ${y}um [expr {$x + 1.0}]um [expr {$y + 1.0}]um
    label $net c metal3
    variable pads
    dict lappend pads [cellname list self] [list $net [expr {$x + 0.5}] [expr {$y + 0.5}]]
}
