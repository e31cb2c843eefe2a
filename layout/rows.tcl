# drawing procedures that the bias cells share (okt_ref, okt_leg and okt_rcv): single-finger devices from
# the kit's generators in an nfet row over the vss rail and a pfet row under the vdd rail, each terminal
# dropped on metal 2 to a metal 1 track of its net in the channel between the rows. A script sets rail,
# row_n_bottom and row_p_top, names its nets with tracks, draws, then calls close_cell.
source [file join [file dirname [file normalize [info script]]] draw.tcl]

# one track a net, upwards from y0
proc tracks {nets y0 pitch} {
    global track ends
    set k 0
    foreach net $nets {
        set track($net) [expr {$y0 + $k * $pitch}]
        set ends($net) {}
        incr k
    }
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# vertical met2 from a met1 point to the net's channel track
proc drop {net x y {start m1}} {
    global track ends
    if {$start eq "m1"} {via1 $x $y}
    set yt $track($net)
    rect m2 [expr {$x - 0.13}] [expr {min($y, $yt)}] [expr {$x + 0.13}] [expr {max($y, $yt)}]
    via1 $x $yt
    lappend ends($net) $x
    foreach b [drop_boxes $net $x $y $start] {m2box {*}$b}
}

# the metal 2 that a drop draws: its line, and the pads of its vias
proc drop_boxes {net x y {start m1}} {
    global track
    set yt $track($net)
    set out [list [list $net [expr {$x - 0.13}] [expr {min($y, $yt)}] [expr {$x + 0.13}] [expr {max($y, $yt)}]]]
    lappend out [list $net [expr {$x - 0.16}] [expr {$yt - 0.16}] [expr {$x + 0.16}] [expr {$yt + 0.16}]]
    if {$start eq "m1"} {lappend out [list $net [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]]}
    return $out
}

# metal 2 of each net as drawn, and the pairs of nets closer than the spacing rule, which the drawing's
# log prints: LVS names the nets that touch, this says where
set m2boxes {}
proc m2box {net x1 y1 x2 y2} {
    global m2boxes
    lappend m2boxes [list $net $x1 $y1 $x2 $y2]
}
proc near {a b} {
    lassign $a na ax1 ay1 ax2 ay2
    lassign $b nb bx1 by1 bx2 by2
    set gx [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
    set gy [expr {max($by1 - $ay2, $ay1 - $by2)}]
    if {$gx > 0 && $gy > 0} {
        set gap [expr {hypot($gx, $gy)}]
    } else {
        set gap [expr {max($gx, $gy)}]
    }
    # two nets must keep the spacing; one net's pieces may also touch
    if {$na eq $nb} {return [expr {$gap > 0.001 && $gap < 0.139}]}
    return [expr {$gap < 0.139}]
}
proc crossings {} {
    global m2boxes
    set n [llength $m2boxes]
    for {set i 0} {$i < $n} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            if {[near [lindex $m2boxes $i] [lindex $m2boxes $j]]} {
                lassign [lindex $m2boxes $i] a ax ay
                lassign [lindex $m2boxes $j] b bx by
                puts "crossing: $a at [format %.2f $ax],[format %.2f $ay] and $b at [format %.2f $bx],[format %.2f $by]"
            }
        }
    }
}

# whether metal 2 boxes to be drawn keep clear of every other net's metal 2 drawn so far
proc clear {boxes} {
    global m2boxes
    foreach b $boxes {
        foreach o $m2boxes {
            if {[near $b $o]} {return 0}
        }
    }
    return 1
}

# a generated device with its own origin at x y
proc place {name gencell x y orient args} {
    box values 0 0 0 0
    magic::gencell sky130::$gencell $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def $orient child 0 0 parent [snapped $x]um [snapped $y]um
    identify $name
    select clear
}

# nfet with its gate contact on top, diffusion bottom at yb
proc nfet {name kind w l x yb} {
    place $name sky130_fd_pr__$kind $x [expr {$yb + $w / 2.0 + 0.155}] 0 \
        w $w l $l nf 1 guard 0 topc 1 botc 0
}

# pfet with its gate contact below, diffusion top at yt
proc pfet {name w l x yt} {
    place $name sky130_fd_pr__pfet_01v8 $x [expr {$yt - $w / 2.0 - 0.18}] 0 \
        w $w l $l nf 1 guard 0 topc 0 botc 1
}

# nfet unit wired to the channel: drain left, source right
proc nwire {x yb w l d g s} {
    global rail
    set e [expr {$l / 2.0 + 0.145}]
    set yg [expr {$yb + $w + 0.275}]
    if {$s eq "vss"} {
        rect m1 [expr {$x + $e - 0.115}] [expr {$rail - 0.2}] [expr {$x + $e + 0.115}] [expr {$yb + 0.2}]
        set xg [expr {$x + $e}]
    } else {
        set xg [expr {$x + $e + 0.6}]
    }
    rect m1 [expr {$x - 0.1}] [expr {$yg - 0.115}] [expr {$xg + 0.16}] [expr {$yg + 0.115}]
    foreach one [nfet_drops $x $yb $w $l $d $g $s] {drop {*}$one}
}

# the drops of an nfet unit: drain, source unless on vss, and gate
proc nfet_drops {x yb w l d g s} {
    set e [expr {$l / 2.0 + 0.145}]
    set yg [expr {$yb + $w + 0.275}]
    set ym [expr {$yb + $w / 2.0}]
    if {$s eq "vss"} {
        return [list [list $d [expr {$x - $e}] $ym] [list $g [expr {$x + $e}] [expr {$yg + 0.1}]]]
    }
    # at short lengths the two strips' vias sit apart in height
    set dy [expr {$l < 0.5 ? 0.6 : 0.0}]
    return [list [list $d [expr {$x - $e}] [expr {$ym + $dy}]] [list $s [expr {$x + $e}] [expr {$ym - $dy}]] \
                 [list $g [expr {$x + $e + 0.6}] [expr {$yg + 0.1}]]]
}

# a row of nfets from cx, each {name kind w l drain gate source}, each moved right until its drops keep
# clear of the metal 2 already drawn; low-vt devices keep their implant clear of the others. Returns the
# row's right end
proc nfet_row {cx yb devices} {
    foreach {name kind w l d g s} $devices {
        set lvt [string match *lvt $kind]
        set x [expr {$cx + $l / 2.0 + 0.29 + ($lvt ? 0.5 : 0.0)}]
        while {1} {
            set boxes {}
            foreach drop [nfet_drops $x $yb $w $l $d $g $s] {lappend boxes {*}[drop_boxes {*}$drop]}
            if {[clear $boxes]} break
            set x [expr {$x + 0.05}]
        }
        nfet $name $kind $w $l $x $yb
        nwire $x $yb $w $l $d $g $s
        set cx [expr {$x + $l / 2.0 + 0.29 + 1.0 + ($lvt ? 0.5 : 0.0)}]
        if {$s ne "vss"} {set cx [expr {$cx + 0.6}]}
    }
    return $cx
}

# pfet unit wired to the channel: drain left, source right up to the rail
proc pwire {x yt w l d g} {
    global row_p_top
    set e [expr {$l / 2.0 + 0.145}]
    set yg [expr {$yt - $w - 0.32}]
    set ym [expr {$yt - $w / 2.0}]
    drop $d [expr {$x - $e}] $ym
    rect m1 [expr {$x + $e - 0.115}] [expr {$yt - 0.2}] [expr {$x + $e + 0.115}] [expr {$row_p_top + 0.7}]
    set xg [expr {$x + $e}]
    rect m1 [expr {$x - 0.1}] [expr {$yg - 0.115}] [expr {$xg + 0.16}] [expr {$yg + 0.115}]
    drop $g $xg [expr {$yg - 0.1}]
}

# a row of pfets on vdd from cx, each {name w l drain gate}; returns the row's right end
proc pfet_row {cx devices} {
    global row_p_top
    foreach {name w l d g} $devices {
        set x [expr {$cx + $l / 2.0 + 0.29}]
        pfet $name $w $l $x $row_p_top
        pwire $x $row_p_top $w $l $d $g
        set cx [expr {$x + $l / 2.0 + 0.29 + 1.0}]
    }
    return $cx
}

# an n-well on vdd from left to right, from its lowest diffusion yb up under the rail, tapped to the rail
proc vdd_well {left right yb} {
    global row_p_top
    rect nwell $left [expr {$yb - 1.0}] $right [expr {$row_p_top + 2.2}]
    rect nsd [expr {$left + 0.4}] [expr {$row_p_top + 0.9}] [expr {$right - 0.4}] [expr {$row_p_top + 1.8}]
    rect nsc [expr {$left + 0.6}] [expr {$row_p_top + 1.0}] [expr {$right - 0.6}] [expr {$row_p_top + 1.3}]
    rect li [expr {$left + 0.4}] [expr {$row_p_top + 0.9}] [expr {$right - 0.4}] [expr {$row_p_top + 1.9}]
    rect mcon [expr {$left + 0.5}] [expr {$row_p_top + 1.5}] [expr {$right - 0.5}] [expr {$row_p_top + 1.8}]
}

# one pfet finger of a mirror, its diffusion top at yt and its source strapped up to the rail over it; its
# drain by what drain names: "dummy" ties drain and gate to the source, "gate" ties the drain down to the
# gate bar (a diode finger), and a net takes a via at the diffusion's middle for that net's metal 2 strap
proc mirror_finger {name x yt w l drain} {
    set e [expr {$l / 2.0 + 0.145}]
    set yb [expr {$yt - $w}]
    set yg [expr {$yb - 0.32}]
    pfet $name $w $l $x $yt
    rect m1 [expr {$x + $e - 0.115}] [expr {$yt - 0.2}] [expr {$x + $e + 0.115}] [expr {$yt + 0.7}]
    switch -- $drain {
        dummy {
            rect m1 [expr {$x - $e - 0.115}] [expr {$yt - 0.2}] [expr {$x - $e + 0.115}] [expr {$yt + 0.7}]
            rect m1 [expr {$x + $e - 0.115}] [expr {$yg - 0.115}] [expr {$x + $e + 0.115}] [expr {$yb + 0.2}]
            rect m1 [expr {$x - 0.48}] [expr {$yg - 0.115}] [expr {$x + $e + 0.115}] [expr {$yg + 0.115}]
        }
        gate {
            rect m1 [expr {$x - $e - 0.115}] [expr {$yg - 0.115}] [expr {$x - $e + 0.115}] [expr {$yb + 0.2}]
        }
        default {
            via1 [expr {$x - $e}] [expr {$yt - $w / 2.0}]
        }
    }
}

# the metal 1 gate bar of a run of mirror fingers from first to last, at yg; dropped to net's track at its
# right end when net is given
proc gate_bar {first last yg l {net ""}} {
    set e [expr {$l / 2.0 + 0.145}]
    rect m1 [expr {$first - $e - 0.115}] [expr {$yg - 0.115}] [expr {$last + $e + 0.16}] [expr {$yg + 0.115}]
    if {$net ne ""} {drop $net [expr {$last + $e}] [expr {$yg - 0.1}]}
}

# a pfet mirror row under the vdd rail, one finger a unit from x at pitch, each finger named xpm_ and its
# place in the row, each finger's drain as fingers gives it (see mirror_finger). Each run of fingers between
# dummies has a gate bar dropped to gate's track; each drain net a metal 2 strap along its fingers' middles,
# dropped to its track at its first finger. The n-well on vdd reaches from well_left to past the row's right
# end. Returns the row's right end
proc mirror_row {x w l pitch gate fingers well_left} {
    global row_p_top
    set yg [expr {$row_p_top - $w - 0.32}]
    set ym [expr {$row_p_top - $w / 2.0}]
    set e [expr {$l / 2.0 + 0.145}]
    set run {}
    set nets {}
    set unit 0
    foreach drain $fingers {
        if {$drain eq "dummy" && $run ne ""} {
            gate_bar {*}$run $yg $l $gate
            set run {}
        }
        mirror_finger xpm_$unit $x $row_p_top $w $l $drain
        incr unit
        if {$drain ne "dummy"} {
            if {$run eq ""} {set run [list $x $x]}
            lset run 1 $x
        }
        if {$drain ni {dummy gate}} {
            if {$drain ni $nets} {
                lappend nets $drain
                set strap_start($drain) [expr {$x - $e}]
            }
            set strap_end($drain) [expr {$x - $e}]
        }
        set x [expr {$x + $pitch}]
    }
    if {$run ne ""} {gate_bar {*}$run $yg $l $gate}
    set right [expr {$x - $pitch + 1.2}]
    foreach net $nets {
        rect m2 [expr {$strap_start($net) - 0.16}] [expr {$ym - 0.2}] [expr {$strap_end($net) + 0.16}] [expr {$ym + 0.2}]
        m2box $net [expr {$strap_start($net) - 0.16}] [expr {$ym - 0.2}] [expr {$strap_end($net) + 0.16}] [expr {$ym + 0.2}]
        drop $net $strap_start($net) $ym m2
    }
    vdd_well $well_left [expr {$right + 0.3}] [expr {$row_p_top - $w}]
    return $right
}

# the channel's tracks, each from its first drop to its last
proc draw_tracks {} {
    global track ends
    foreach net [array names track] {
        if {[llength $ends($net)] < 2} continue
        set xs [lsort -real $ends($net)]
        rect m1 [expr {[lindex $xs 0] - 0.2}] [expr {$track($net) - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$track($net) + 0.2}]
    }
}

# vss rail along the bottom with its substrate tap, vdd rail along the top
proc rails {width height} {
    global rail row_p_top
    set tap [expr {$rail / 2.0}]
    rect m1 0 0 $width $rail
    rect psd 0.4 [expr {$tap - 0.6}] [expr {$width - 0.4}] [expr {$tap + 0.6}]
    rect psc 0.5 [expr {$tap - 0.4}] [expr {$width - 0.5}] [expr {$tap}]
    rect li 0.4 [expr {$tap - 0.6}] [expr {$width - 0.4}] [expr {$tap + 0.8}]
    rect mcon 0.5 [expr {$tap + 0.3}] [expr {$width - 0.5}] [expr {$tap + 0.7}]
    rect m1 0 [expr {$row_p_top + 0.5}] $width $height
}

# the cell's closing: the channel's tracks, the metal 2 crossings in the log, the rails with the vss and vdd
# ports on them (the vdd rail up to top, the cell's top unless given), and the fixed outline, width by height
proc close_cell {width height vss_index vdd_index {top ""}} {
    global rail row_p_top
    if {$top eq ""} {set top $height}
    draw_tracks
    crossings
    rails $width $top
    box values 0um 0um [snapped $width]um [snapped $rail]um
    label vss c metal1
    port make $vss_index
    box values 0um [snapped [expr {$row_p_top + 0.5}]]um [snapped $width]um [snapped $top]um
    label vdd c metal1
    port make $vdd_index
    select top cell
    property FIXED_BBOX "0 0 [expr {round($width * 200)}] [expr {round($height * 200)}]"
    select clear
}

# a pin on the bottom edge: a 2 um metal 2 tab over the vss rail, then up to the net's track
proc bottom_pin {net x index} {
    global rail track ends
    rect m2 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] [expr {$rail + 0.5}]
    box [snapped [expr {$x - 1.0}]]um 0um [snapped [expr {$x + 1.0}]]um 2um
    label $net c metal2
    port make $index
    rect m2 [expr {$x - 0.13}] [expr {$rail + 0.5}] [expr {$x + 0.13}] $track($net)
    via1 $x $track($net)
    lappend ends($net) $x
    m2box $net [expr {$x - 1.0}] 0 [expr {$x + 1.0}] [expr {$rail + 0.5}]
    m2box $net [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $track($net)
    m2box $net [expr {$x - 0.16}] [expr {$track($net) - 0.16}] [expr {$x + 0.16}] [expr {$track($net) + 0.16}]
}

# the first x from x0 rightwards where a bottom pin of net keeps clear of the metal 2 drawn so far
proc free_pin {net x0} {
    global rail track
    set x $x0
    while {![clear [list [list $net [expr {$x - 1.0}] 0 [expr {$x + 1.0}] [expr {$rail + 0.5}]] \
                        [list $net [expr {$x - 0.16}] 0 [expr {$x + 0.16}] [expr {$track($net) + 0.16}]]]]} {
        set x [expr {$x + 0.05}]
    }
    return $x
}

# a net up from its track to a 2 um metal 2 tab on the top edge, labelled as a port when index is given
proc top_pin {net x height {index ""}} {
    global row_p_top track
    rect m2 [expr {$x - 0.13}] $track($net) [expr {$x + 0.13}] [expr {$row_p_top + 0.5}]
    rect m2 [expr {$x - 1.0}] [expr {$row_p_top + 0.5}] [expr {$x + 1.0}] $height
    m2box $net [expr {$x - 0.13}] $track($net) [expr {$x + 0.13}] $height
    m2box $net [expr {$x - 1.0}] [expr {$row_p_top + 0.5}] [expr {$x + 1.0}] $height
    if {$index ne ""} {
        box [snapped [expr {$x - 1.0}]]um [snapped [expr {$height - 2.0}]]um [snapped [expr {$x + 1.0}]]um [snapped $height]um
        label $net c metal2
        port make $index
    }
}

# resistor segments in series: half the distance between a segment's end contacts, and the metal 1
# jumpers that alternate ends (first_end -1 puts the first segment's free end at the bottom)
set seg 0.83
proc res_ends {l} {return [expr {($l - 0.16) / 2.0 + 1.08}]}
proc chain {xc yc l n first_end} {
    global seg
    set d [res_ends $l]
    set end $first_end
    for {set i 0} {$i < $n - 1} {incr i} {
        set end [expr {-$end}]
        set xa [expr {$xc + ($i - ($n - 1) / 2.0) * $seg}]
        set y [expr {$yc + $end * $d}]
        rect m1 [expr {$xa - 0.125}] [expr {$y - 0.3}] [expr {$xa + $seg + 0.125}] [expr {$y + 0.3}]
    }
}

# mim top plate to its net's track through a met3 island left of the capacitor
proc top_plate {net c cy size} {
    set left [expr {$c - $size / 2.0 - 0.53}]
    set xi [expr {$c - $size / 2.0 - 0.93 - 1.6}]
    rect m4 [expr {$xi - 0.3}] [expr {$cy - 0.3}] [expr {$left + 0.6}] [expr {$cy + 0.8}]
    rect m3 [expr {$xi - 0.25}] [expr {$cy - 1.2}] [expr {$xi + 0.25}] [expr {$cy + 0.8}]
    rect via3 [expr {$xi - 0.2}] [expr {$cy + 0.1}] [expr {$xi + 0.2}] [expr {$cy + 0.5}]
    rect m2 [expr {$xi - 0.25}] [expr {$cy - 1.2}] [expr {$xi + 0.25}] [expr {$cy - 0.5}]
    m2box $net [expr {$xi - 0.25}] [expr {$cy - 1.2}] [expr {$xi + 0.25}] [expr {$cy - 0.5}]
    rect via2 [expr {$xi - 0.2}] [expr {$cy - 1.1}] [expr {$xi + 0.2}] [expr {$cy - 0.7}]
    drop $net $xi [expr {$cy - 0.9}] m2
}

# a top plate's metal 4 bar ends at an island at xi, whose cuts take it down to a drop to the net's track
proc island {net xi ybar} {
    rect m4 [expr {$xi - 0.3}] $ybar [expr {$xi + 0.3}] [expr {$ybar + 0.6}]
    rect via3 [expr {$xi - 0.2}] [expr {$ybar + 0.1}] [expr {$xi + 0.2}] [expr {$ybar + 0.5}]
    rect m3 [expr {$xi - 0.25}] [expr {$ybar - 0.8}] [expr {$xi + 0.25}] [expr {$ybar + 0.6}]
    rect via2 [expr {$xi - 0.2}] [expr {$ybar - 0.7}] [expr {$xi + 0.2}] [expr {$ybar - 0.3}]
    rect m2 [expr {$xi - 0.25}] [expr {$ybar - 0.8}] [expr {$xi + 0.25}] [expr {$ybar - 0.2}]
    m2box $net [expr {$xi - 0.25}] [expr {$ybar - 0.8}] [expr {$xi + 0.25}] [expr {$ybar - 0.2}]
    drop $net $xi [expr {$ybar - 0.5}] m2
}

# mim bottom plate down to the vss rail at x, a met3 tab with its cuts inside the rail
proc bottom_plate {x cy size} {
    global rail
    set yb [expr {$cy - $size / 2.0 - 0.2}]
    rect m3 [expr {$x - 1.0}] 0.2 [expr {$x + 1.0}] [expr {$yb + 0.5}]
    rect m2 [expr {$x - 0.5}] 0.2 [expr {$x + 0.5}] [expr {$rail - 0.2}]
    m2box vss [expr {$x - 0.5}] 0.2 [expr {$x + 0.5}] [expr {$rail - 0.2}]
    rect via2 [expr {$x - 0.4}] 0.3 [expr {$x + 0.4}] [expr {$rail / 2.0 - 0.2}]
    rect via1 [expr {$x - 0.37}] [expr {$rail / 2.0 + 0.1}] [expr {$x + 0.37}] [expr {$rail - 0.4}]
}
