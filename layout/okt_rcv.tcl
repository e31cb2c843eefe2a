source [file join [file dirname [file normalize [info script]]] rows.tcl]
file mkdir build/layout
cd build/layout
file delete -force okt_rcv.mag
load okt_rcv -force
snap internal

# device sizes, as ip/okt_rcv.spice gives them; the mirrors first
set nb_w 5.0
set nb_l 0.3
set nb_units 24
set n2_w 5.0
set n2_l 0.3
set n2_units 2
set n3_w 5.0
set n3_l 0.5
set n4_w 5.0
set n4_l 0.5
set p4_w 5.0
set p4_l 0.5
set p4_units 4
set follower_w 5.0
set follower_l 0.3
set follower_units 4
set sl_w 2.0
set sl_l 0.15
set r5_l 9.6
set vbs_cap 20.0

# ports in schematic order
set k 1
foreach port {vb1 bst vb2 vbb vbp rep vbs sleep vdd vss} {
    set port_index($port) $k
    incr k
}

# frame: nfet row over the vss rail, the channel's tracks, pfet row under the vdd rail
set rail 3.0
set row_n_bottom [expr {$rail + 0.6}]
set nets {vb1 bst sleep vb2 vbb vbp vbs rep}
set track_y0 [expr {$row_n_bottom + 5.0 + 1.8}]
set track_pitch 0.7
tracks $nets $track_y0 $track_pitch
set row_p_top [expr {$track_y0 + ([llength $nets] - 1) * $track_pitch + 3.0 + 5.0}]
set height [expr {$row_p_top + 0.5 + $rail}]

# nfets: standby pull-down, the boost sink's units, then the diodes and the vbp copy
set devices [list xsl nfet_01v8 $sl_w $sl_l vb1 sleep vss]
for {set i 0} {$i < $nb_units} {incr i} {lappend devices xnb_$i nfet_01v8 $nb_w $nb_l bst vb1 vss}
for {set i 0} {$i < $n2_units} {incr i} {lappend devices xn2_$i nfet_01v8 $n2_w $n2_l vb2 vb2 vss}
lappend devices xn3 nfet_01v8 $n3_w $n3_l vbb vbb vss
lappend devices xn4 nfet_01v8 $n4_w $n4_l vbp vbb vss
set n_right [nfet_row 1.0 $row_n_bottom $devices]

# replica follower in its own well on rep, its tap above it clear of the vdd rail
set rep_top [expr {$row_p_top - 1.6}]
set x 2.2
set pitch [expr {$follower_l + 1.3}]
set e [expr {$follower_l / 2.0 + 0.145}]
for {set i 0} {$i < $follower_units} {incr i} {
    pfet xpf_$i $follower_w $follower_l $x $rep_top
    set yg [expr {$rep_top - $follower_w - 0.32}]
    drop vbs [expr {$x - $e}] [expr {$rep_top - $follower_w / 2.0}]
    rect m1 [expr {$x + $e - 0.115}] [expr {$rep_top - 0.2}] [expr {$x + $e + 0.115}] [expr {$rep_top + 0.9}]
    rect m1 [expr {$x - 0.1}] [expr {$yg - 0.115}] [expr {$x + $e + 0.16}] [expr {$yg + 0.115}]
    drop vbs [expr {$x + $e}] [expr {$yg - 0.1}]
    set x [expr {$x + $pitch}]
}
set rep_right [expr {$x - $pitch + 1.2}]
rect nwell 0.5 [expr {$rep_top - $follower_w - 0.9}] [expr {$rep_right + 0.4}] [expr {$rep_top + 1.9}]
rect nsd 0.9 [expr {$rep_top + 0.7}] $rep_right [expr {$rep_top + 1.5}]
rect nsc 1.1 [expr {$rep_top + 0.8}] [expr {$rep_right - 0.2}] [expr {$rep_top + 1.1}]
rect li 0.9 [expr {$rep_top + 0.7}] $rep_right [expr {$rep_top + 1.6}]
rect mcon 1.0 [expr {$rep_top + 1.25}] [expr {$rep_right - 0.1}] [expr {$rep_top + 1.5}]
rect m1 0.9 [expr {$rep_top + 0.6}] $rep_right [expr {$rep_top + 1.6}]
drop rep 1.2 [expr {$rep_top + 1.0}]

# vbp line's pfet diode in the vdd well, 1.6 um clear of the rep well
set well_left [expr {$rep_right + 2.0}]
set devices {}
for {set i 0} {$i < $p4_units} {incr i} {lappend devices xp4_$i $p4_w $p4_l vbp vbp}
set p_right [pfet_row [expr {$well_left + 0.8}] $devices]
vdd_well $well_left [expr {$p_right + 0.5}] [expr {$row_p_top - $p4_w}]
set devices_right [expr {max($n_right, $p_right + 0.5)}]

# vbs capacitor over the pin field, its top plate's island in the column left of it
set xi [expr {$devices_right + 1.4}]
set cap_left [expr {$xi + 1.6}]
set cap_c [expr {$cap_left + 0.93 + $vbs_cap / 2.0}]
set cap_y [expr {$height / 2.0}]
place xcbs sky130_fd_pr__cap_mim_m3_1 $cap_c $cap_y 0 w $vbs_cap l $vbs_cap
top_plate vbs $cap_c $cap_y $vbs_cap
set tab_x [expr {$cap_left + 1.0}]
bottom_plate $tab_x $cap_y $vbs_cap

# pins on the bottom edge; vb1 and vb2 also run on up to the top edge, towards the stages above, vb1
# first, nearest the input stage's reference, vb2 last, nearest the gain stage
set pin_x [expr {$tab_x + 2.1}]
foreach net {vb1 sleep bst rep vbs vbb vbp vb2} {
    bottom_pin $net $pin_x $port_index($net)
    if {$net in {vb1 vb2}} {top_pin $net $pin_x $height}
    set pin($net) $pin_x
    set pin_x [expr {$pin_x + 2.6}]
}

# vbs resistor to vss, standing on the rail right of the pins
set r5_x [expr {$pin_x - 2.6 + 3.0}]
set r5_y [expr {$row_n_bottom + ($r5_l - 0.16) / 2.0 + 2.2}]
place xr5 sky130_fd_pr__res_high_po_0p35 $r5_x $r5_y 0 l $r5_l nx 1 guard 0
rect m1 [expr {$r5_x - 0.125}] [expr {$rail - 0.2}] [expr {$r5_x + 0.125}] [expr {$r5_y - [res_ends $r5_l]}]
drop vbs $r5_x [expr {$r5_y + [res_ends $r5_l]}]
set width [expr {$r5_x + 2.0}]

close_cell $width $height $port_index(vss) $port_index(vdd)

# the size and the pins' places, for the core that places this cell
set f [open okt_rcv_pins.tcl w]
puts $f "set rcv_width [snapped $width]"
puts $f "set rcv_height [snapped $height]"
puts $f "set rcv_rail $rail"
foreach net [array names pin] {puts $f "set rcv_pin($net) [snapped $pin($net)]"}
close $f
puts "okt_rcv size [format %.2f $width] x [format %.2f $height]"
writeall force
quit -noprompt
