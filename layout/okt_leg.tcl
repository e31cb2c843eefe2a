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
set boost_fingers 8
set vb2_fingers 7
set vbb_fingers 7
set rep_fingers 6
# the boost's gate switches
set pass_w 2.0
set pass_l 0.15
set pullup_w 2.0
set pullup_l 0.15

# ports in schematic order
set k 1
foreach port {vp chg vb1 bst vb2 vbb rep vdd vss} {
    set port_index($port) $k
    incr k
}

# frame: the boost's pass gate over the vss rail, the channel's tracks, the mirror row under the vdd rail
set rail 3.0
set row_n_bottom [expr {$rail + 0.6}]
set nets {vp vpb chg vb1 bst vb2 vbb rep}
set track_y0 [expr {$row_n_bottom + $pass_w + 2.4}]
set track_pitch 0.7
tracks $nets $track_y0 $track_pitch
set row_p_top [expr {$track_y0 + ([llength $nets] - 1) * $track_pitch + 3.0 + $mirror_w}]
set height [expr {$row_p_top + 0.5 + $rail}]

# the inputs' pins at the left end
set pin(vp) 2.0
set pin(chg) 4.6

# boost gate: the pass gate joins vpb to vp while chg is high, the pull-up holds vpb at vdd while it is low
set n_right [nfet_row 6.0 $row_n_bottom [list xpbg nfet_01v8 $pass_w $pass_l vpb chg vp]]
set well_left 7.0
set cx [pfet_row [expr {$well_left + 1.4}] [list xpbu $pullup_w $pullup_l vpb chg]]

# mirror row, one finger a unit, dummies at both ends and after the boost
set mirror_pitch 2.0
set groups [list dummy 1 vb1 $vb1_fingers gap 1 bst $boost_fingers dummy 1 \
    vb2 $vb2_fingers vbb $vbb_fingers rep $rep_fingers dummy 1]
set p_yb [expr {$row_p_top - $mirror_w}]
set p_yg [expr {$p_yb - 0.32}]
set p_ym [expr {$row_p_top - $mirror_w / 2.0}]
set x [expr {$cx + 1.0}]
set unit 0
set e [expr {$mirror_l / 2.0 + 0.145}]
set run_net ""

# gate bar of one run of fingers with a common gate
proc close_run {} {
    global run_net run_first run_last e p_yg
    if {$run_net eq ""} return
    rect m1 [expr {$run_first - $e - 0.115}] [expr {$p_yg - 0.115}] [expr {$run_last + $e + 0.16}] [expr {$p_yg + 0.115}]
    drop $run_net [expr {$run_last + $e}] [expr {$p_yg - 0.1}]
    set run_net ""
}

foreach {group count} $groups {
    if {$group eq "gap"} {set x [expr {$x + $mirror_pitch}]; continue}
    set gate vp
    if {$group eq "bst"} {set gate vpb}
    if {$group eq "dummy" || $gate ne $run_net} close_run
    set group_left $x
    for {set i 0} {$i < $count} {incr i} {
        set name xpm_$unit
        incr unit
        pfet $name $mirror_w $mirror_l $x $row_p_top
        rect m1 [expr {$x + $e - 0.115}] [expr {$row_p_top - 0.2}] [expr {$x + $e + 0.115}] [expr {$row_p_top + 0.7}]
        if {$group eq "dummy"} {
            rect m1 [expr {$x - $e - 0.115}] [expr {$row_p_top - 0.2}] [expr {$x - $e + 0.115}] [expr {$row_p_top + 0.7}]
            rect m1 [expr {$x + $e - 0.115}] [expr {$p_yg - 0.115}] [expr {$x + $e + 0.115}] [expr {$p_yb + 0.2}]
            rect m1 [expr {$x - 0.48}] [expr {$p_yg - 0.115}] [expr {$x + $e + 0.115}] [expr {$p_yg + 0.115}]
        } else {
            if {$run_net eq ""} {set run_net $gate; set run_first $x}
            set run_last $x
            via1 [expr {$x - $e}] $p_ym
            if {![info exists strap_start($group)]} {set strap_start($group) [expr {$x - $e}]}
            set strap_end($group) [expr {$x - $e}]
        }
        set x [expr {$x + $mirror_pitch}]
    }
    # an output's pin under the middle of its own fingers, between two drains
    if {$group ni {dummy}} {
        set pin($group) [expr {$group_left + $mirror_pitch * int($count / 2)}]
    }
}
close_run
set mirror_right [expr {$x - $mirror_pitch + 1.2}]
foreach net [array names strap_start] {
    rect m2 [expr {$strap_start($net) - 0.16}] [expr {$p_ym - 0.2}] [expr {$strap_end($net) + 0.16}] [expr {$p_ym + 0.2}]
    m2box $net [expr {$strap_start($net) - 0.16}] [expr {$p_ym - 0.2}] [expr {$strap_end($net) + 0.16}] [expr {$p_ym + 0.2}]
    drop $net $strap_start($net) $p_ym m2
}
vdd_well $well_left [expr {$mirror_right + 0.3}] $p_yb
set width [expr {$mirror_right + 1.3}]

# pins on the bottom edge
foreach net {vp chg vb1 bst vb2 vbb rep} {
    bottom_pin $net $pin($net) $port_index($net)
}

draw_tracks
crossings
rails $width $height
box values 0um 0um [snapped $width]um [snapped $rail]um
label vss c metal1
port make $port_index(vss)
box values 0um [snapped [expr {$row_p_top + 0.5}]]um [snapped $width]um [snapped $height]um
label vdd c metal1
port make $port_index(vdd)
select top cell
property FIXED_BBOX "0 0 [expr {round($width * 200)}] [expr {round($height * 200)}]"
select clear

puts "okt_leg size [format %.2f $width] x [format %.2f $height]"
writeall force
quit -noprompt
