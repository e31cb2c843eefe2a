# drawing procedures that the block scripts share; each script sources this file before it leaves the
# project's root

# rectangles in um, on the 5 nm grid
proc snapped {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [snapped $x1]um [snapped $y1]um [snapped $x2]um [snapped $y2]um
    paint $layer
}

# a cut with both metals grown round it
proc cut {type lower upper x1 y1 x2 y2 {grow 0.06}} {
    rect $lower [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    rect $upper [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    rect $type $x1 $y1 $x2 $y2
}

# rectangles in the script's own units (microns)
proc draw {layer left bottom right top} {
    box [format %.3f $left] [format %.3f $bottom] [format %.3f $right] [format %.3f $top]
    paint $layer
}

# via1 with its metal stretched along y for the end enclosure
proc via {left bottom right top} {
    draw metal1 $left [expr {$bottom - 0.05}] $right [expr {$top + 0.05}]
    draw metal2 $left [expr {$bottom - 0.05}] $right [expr {$top + 0.05}]
    draw via1 $left $bottom $right $top
}

# a placed cell moved to x y in um, on the 5 nm grid; its outline in um
proc move_cell {name x y} {
    select cell $name
    move to [snapped $x]um [snapped $y]um
    select cell $name
    set b [box values]
    select clear
    return [list [expr {[lindex $b 0] / 200.0}] [expr {[lindex $b 1] / 200.0}] \
                 [expr {[lindex $b 2] / 200.0}] [expr {[lindex $b 3] / 200.0}]]
}

# ports in schematic order, each as name layer left bottom right top in the script's own units
proc ports {specs} {
    foreach {name layer left bottom right top} $specs {
        box $left $bottom $right $top
        label $name center $layer
        port make
    }
}

# outline for placement
proc outline {width height} {
    select top cell
    property FIXED_BBOX "0 0 $width $height"
    select clear
}
