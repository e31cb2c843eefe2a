source [file join [file dirname [file normalize [info script]]] rows.tcl]
file mkdir build/layout
cd build/layout
file delete -force okt_leg.mag
load okt_leg -force
snap internal

# mirror sizes, as ip/okt_leg.spice gives them: every leg is a number of the reference's pfet fingers
set mirror_w 8.0
set mirror_l 1.0
set vb1_fingers 25
set boost_fingers 200
set vb2_fingers 7
set vbb_fingers 7
set rep_fingers 6
# the boost's fingers go in bands of this many above the other legs' row
set band_fingers 50
# the boost's switch onto vb1, in units of one finger
set switch_w 5.0
set switch_l 0.15
set switch_units 16
# the boost's gate switches
set pass_w 2.0
set pass_l 0.15
set pullup_w 2.0
set pullup_l 0.15

# ports in schematic order
set k 1
foreach port {vp wk vb1 bst vb2 vbb rep vdd vss} {
    set port_index($port) $k
    incr k
}

# frame: the switches over the vss rail, the channel's tracks, the mirror row under the first vdd rail, and
# the boost's bands above it, each under a rail of its own
set rail 3.0
set row_n_bottom [expr {$rail + 0.6}]
set nets {vp vpb wk vb1 bst vb2 vbb rep}
set track_y0 [expr {$row_n_bottom + $switch_w + 2.4}]
set track_pitch 0.7
tracks $nets $track_y0 $track_pitch
set row_p_top [expr {$track_y0 + ([llength $nets] - 1) * $track_pitch + 3.0 + $mirror_w}]
set mirror_top [expr {$row_p_top + 0.5 + $rail}]

# mirror row: the boost gate's pull-up, then one finger a unit, dummies at both ends
set well_left 1.0
set cx [pfet_row [expr {$well_left + 1.4}] [list xpbu $pullup_w $pullup_l vpb wk]]
set mirror_pitch 2.0
set mirror_left [expr {$cx + 1.0}]
set fingers [list dummy {*}[lrepeat $vb1_fingers vb1] dummy {*}[lrepeat $vb2_fingers vb2] \
    {*}[lrepeat $vbb_fingers vbb] {*}[lrepeat $rep_fingers rep] dummy]
set mirror_right [mirror_row $mirror_left $mirror_w $mirror_l $mirror_pitch vp $fingers $well_left]
# an output's pin under the middle of its own fingers
foreach net {vb1 vb2 vbb rep} count [list $vb1_fingers $vb2_fingers $vbb_fingers $rep_fingers] {
    set pin($net) [expr {$mirror_left + $mirror_pitch * ([lsearch $fingers $net] + int($count / 2))}]
}

# nfets under the mirror row: the boost gate's pass switch, then the boost's switch onto vb1, each moved
# clear of the mirror's drops
set devices [list xpbg nfet_01v8 $pass_w $pass_l vpb wk vp]
for {set i 0} {$i < $switch_units} {incr i} {lappend devices xsb_$i nfet_01v8_lvt $switch_w $switch_l bst wk vb1}
set n_right [nfet_row 6.0 $row_n_bottom $devices]

# the boost's bands, each a run of fingers between dummies on vpb, drains strapped on metal 2; a band's
# gate bar and drain strap reach two metal 3 risers right of the bands, which come down to the tracks
set bands [expr {($boost_fingers + $band_fingers - 1) / $band_fingers}]
set band_right [expr {$mirror_left + ($band_fingers + 1) * $mirror_pitch + 1.2}]
set x_vpb [expr {max($band_right, $mirror_right, $n_right) + 1.2}]
set x_bst [expr {$x_vpb + 1.6}]
set band_rail 2.0
# a finger's strips, either side of its centre
set e [expr {$mirror_l / 2.0 + 0.145}]
set band_bottom $mirror_top
set left $boost_fingers
for {set b 0} {$b < $bands} {incr b} {
    set count [expr {min($left, $band_fingers)}]
    set left [expr {$left - $count}]
    set yb [expr {$band_bottom + 1.0}]
    set yt [expr {$yb + $mirror_w}]
    set yg [expr {$yb - 0.32}]
    set ym [expr {$yt - $mirror_w / 2.0}]
    set band_top [expr {$yt + 0.5 + $band_rail}]
    set x $mirror_left
    for {set i 0} {$i < $count + 2} {incr i} {
        mirror_finger xpb_${b}_$i $x $yt $mirror_w $mirror_l [expr {$i == 0 || $i == $count + 1 ? "dummy" : "bst"}]
        set x [expr {$x + $mirror_pitch}]
    }
    set first [expr {$mirror_left + $mirror_pitch}]
    set last [expr {$mirror_left + $count * $mirror_pitch}]
    # gate bar, then on metal 2 past the right dummy to the vpb riser
    gate_bar $first $last $yg $mirror_l
    via1 [expr {$last + $e}] $yg
    rect m2 [expr {$last + $e - 0.16}] [expr {$yg - 0.16}] [expr {$x_vpb + 0.3}] [expr {$yg + 0.16}]
    rect m2 [expr {$x_vpb - 0.3}] [expr {$yg - 0.3}] [expr {$x_vpb + 0.3}] [expr {$yg + 0.3}]
    rect via2 [expr {$x_vpb - 0.2}] [expr {$yg - 0.2}] [expr {$x_vpb + 0.2}] [expr {$yg + 0.2}]
    # drain strap on to the bst riser
    rect m2 [expr {$first - $e - 0.16}] [expr {$ym - 0.2}] [expr {$x_bst + 0.3}] [expr {$ym + 0.2}]
    rect m2 [expr {$x_bst - 0.3}] [expr {$ym - 0.3}] [expr {$x_bst + 0.3}] [expr {$ym + 0.3}]
    rect via2 [expr {$x_bst - 0.2}] [expr {$ym - 0.2}] [expr {$x_bst + 0.2}] [expr {$ym + 0.2}]
    # well from the band below's up under this band's rail, tapped to the rail
    rect nwell $well_left [expr {$band_bottom - 1.4}] [expr {$band_right + 0.3}] $band_top
    rect nsd [expr {$well_left + 0.4}] [expr {$yt + 0.9}] [expr {$band_right - 0.1}] [expr {$yt + 1.8}]
    rect nsc [expr {$well_left + 0.6}] [expr {$yt + 1.0}] [expr {$band_right - 0.3}] [expr {$yt + 1.3}]
    rect li [expr {$well_left + 0.4}] [expr {$yt + 0.9}] [expr {$band_right - 0.1}] [expr {$yt + 1.9}]
    rect mcon [expr {$well_left + 0.5}] [expr {$yt + 1.5}] [expr {$band_right - 0.2}] [expr {$yt + 1.8}]
    rect m1 0 [expr {$yt + 0.5}] [expr {$x_bst + 1.0}] $band_top
    lappend band_gates $yg
    lappend band_straps $ym
    set band_bottom $band_top
}
set height $band_bottom
set width [expr {$x_bst + 1.0}]

# risers from the top band down to the channel, where they drop to their tracks
set land [expr {$track_y0 + [llength $nets] * $track_pitch + 0.6}]
foreach net {vpb bst} xr [list $x_vpb $x_bst] top [list [lindex $band_gates end] [lindex $band_straps end]] {
    rect m3 [expr {$xr - 0.3}] [expr {$land - 0.3}] [expr {$xr + 0.3}] [expr {$top + 0.3}]
    rect m2 [expr {$xr - 0.3}] [expr {$land - 0.3}] [expr {$xr + 0.3}] [expr {$land + 0.3}]
    rect via2 [expr {$xr - 0.2}] [expr {$land - 0.2}] [expr {$xr + 0.2}] [expr {$land + 0.2}]
    m2box $net [expr {$xr - 0.3}] [expr {$land - 0.3}] [expr {$xr + 0.3}] [expr {$land + 0.3}]
    drop $net $xr $land m2
}

# the rails joined up the left edge
rect m1 0 [expr {$row_p_top + 0.5}] 1.0 $height

# pins on the bottom edge: the inputs at the left, each output under its fingers, each moved clear of the
# switches' drops
set pin(vp) 2.0
set pin(wk) 4.6
set pin(bst) [expr {$mirror_left + $mirror_pitch * int($vb1_fingers / 2)}]
foreach net {vp wk vb1 bst vb2 vbb rep} {
    bottom_pin $net [free_pin $net $pin($net)] $port_index($net)
}

close_cell $width $height $port_index(vss) $port_index(vdd) $mirror_top

puts "okt_leg size [format %.2f $width] x [format %.2f $height]"
writeall force
quit -noprompt
