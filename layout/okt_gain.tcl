source [file join [file dirname [file normalize [info script]]] draw.tcl]
file mkdir build/layout
cd build/layout
file delete -force okt_gain.mag
load okt_gain -force
units microns
snap internal

# device sizes
set coupling_side 30
set tank_side 30
set trim_side 36
set bias_length 10
set bias_segments 4
set input_finger 5
set input_length 0.3
set input_fingers 40
set switch_finger 5
set switch_length 0.15
set switch_fingers 50
set cascode_finger 5
set cascode_length 0.15
set cascode_fingers 10
set unit_length 2
set buffer_length 0.15

# finger pitch of the generated devices at these lengths, and the resistor unit pitch
set input_pitch 0.59
set switch_pitch 0.48
set unit_pitch 6.21

# outline and rails; the trim cap may grow to trim_room without moving anything else
set width 102.2
set trim_room 36
set height 68.0
set rail 5.0

# via1 to via3 stacked on one area, metals 0.1 around the cuts
proc stack {from to left bottom right top} {
    set layers {metal1 metal2 metal3 metal4}
    set cuts {via1 via2 via3}
    for {set i $from} {$i <= $to} {incr i} {
        draw [lindex $layers $i] [expr {$left - 0.1}] [expr {$bottom - 0.1}] [expr {$right + 0.1}] [expr {$top + 0.1}]
    }
    for {set i $from} {$i < $to} {incr i} {
        draw [lindex $cuts $i] $left $bottom $right $top
    }
}

proc place {name type x y args} {
    box $x $y $x $y
    magic::gencell sky130::$type $name {*}$args
}

# source/drain strip k of a generated device whose ring starts at left
proc strip {left pitch k} {
    return [expr {$left + 0.57 + $pitch * $k}]
}

# vias on every other strip, odd or even, over one band of the fingers
proc strip_vias {left pitch count parity bottom top} {
    for {set k $parity} {$k <= $count} {incr k 2} {
        set x [strip $left $pitch $k]
        via [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] $top
    }
}

# floorplan: the switch pair on the vss rail and m3 over its middle, so deg runs straight up from the
# switch drains to m3's sources; three caps side by side exceed the width, so tank 2's are stacked
set switch_left 3.0
set switch_bottom 4.9
set switch_span [expr {$switch_fingers * $switch_pitch + 1.14}]
set switch_right [expr {$switch_left + 2 * $switch_span}]
set input_span [expr {$input_fingers * $input_pitch + 1.14}]
set input_left [expr {$switch_left + $switch_span - $input_span / 2.0}]
set input_right [expr {$input_left + $input_span}]
set cascode_span [expr {$cascode_fingers * $switch_pitch + 1.14}]
set cascode_left [expr {$input_left - $cascode_span}]
set input_bottom [expr {$switch_bottom + 6.57}]
set array_left 41.9
set array_bottom 13.5
set shunt_left 35.2
set shunt_bottom 21.7
set shunt_span [expr {$switch_fingers * $switch_pitch + 1.14}]
set shunt_right [expr {$shunt_left + 2 * $shunt_span}]
set coupling_x 2.55
set coupling_y 17.7
set bias_x 3.5
set bias_y 18.6
set tank_x [expr {$width - 0.1 - $tank_side - 1.86}]
set tank_y 0.3
set tank_top [expr {$tank_y + $tank_side + 0.4}]
set trim_x [expr {$width - 0.1 - $trim_side - 1.86}]
# mim layers of stacked caps keep 0.84 um apart
set trim_y [expr {$tank_top + 0.44}]
set trim_top [expr {$trim_y + $trim_side + 0.4}]

# switch pair, m3, gate resistor, coupling cap
foreach {name x} [list xmda $switch_left xmdb [expr {$switch_left + $switch_span}]] {
    place $name sky130_fd_pr__nfet_01v8 $x $switch_bottom w $switch_finger l $switch_length nf $switch_fingers viagb 90
}
# no contacts on m3's lower ring, which it shares with the switch pair
place xm3 sky130_fd_pr__nfet_01v8 $input_left $input_bottom w $input_finger l $input_length nf $input_fingers topc 1 botc 0 gbc 0
# cascode abutted on m3's left, its ring contacts only on its own sides
place xm4 sky130_fd_pr__nfet_01v8 $cascode_left $input_bottom w $cascode_finger l $cascode_length nf $cascode_fingers topc 1 botc 0 gbc 0 grc 0
place xrg sky130_fd_pr__res_high_po_0p35 $bias_x $bias_y l $bias_length nx $bias_segments
place xcc sky130_fd_pr__cap_mim_m3_1 $coupling_x $coupling_y w $coupling_side l $coupling_side

# tank capacitors stacked on the right
place xc2a sky130_fd_pr__cap_mim_m3_1 $tank_x $tank_y w $tank_side l $tank_side
# the generator stops at 30 um unless told otherwise; the kit's rules allow more
place xc2b sky130_fd_pr__cap_mim_m3_1 $trim_x $trim_y w $trim_side l $trim_side wmax $trim_room lmax $trim_room

# resistor row: dummy, r2a, rsa, three degeneration units, rsb, r2b, dummy; each resistor centred on the row
place xrs sky130_fd_pr__res_high_po_5p73 $array_left $array_bottom l $unit_length nx 9

# shunt pair, wells abutted, the well tied on the left ring
place xmpa sky130_fd_pr__pfet_01v8 $shunt_left $shunt_bottom w $switch_finger l $switch_length nf $switch_fingers viagl 100
place xmpb sky130_fd_pr__pfet_01v8 [expr {$shunt_left + $shunt_span}] $shunt_bottom w $switch_finger l $switch_length nf $switch_fingers

# range buffer: the first inverter on the vss rail below the row and beside the shunt pair in its well; the
# slow final stage under the vdd strap, drawn with its own wiring further down
place xn1 sky130_fd_pr__nfet_01v8 95.3 5.0 w 2 l $buffer_length nf 1 topc 1 botc 0 viagb 100
place xp1 sky130_fd_pr__pfet_01v8 91.5 23.2 w 2 l $buffer_length nf 2
select clear

# rails
draw metal1 0 0 $width $rail
draw metal1 0 [expr {$height - $rail}] $width $height

# unit x of the resistor row
set units {}
for {set i 0} {$i < 9} {incr i} {
    lappend units [expr {$array_left + 0.585 + $unit_pitch * $i}]
}
proc unit_left {i} { global units; return [lindex $units $i] }
proc unit_right {i} { global units; return [expr {[lindex $units $i] + 5.69}] }
set head_low [expr {$array_bottom + 0.625}]
set head_low_top [expr {$array_bottom + 2.67}]
set head_high [expr {$array_bottom + 4.62}]
set head_high_top [expr {$array_bottom + 6.665}]

# switch pair: sources to the rail below, drains to deg above
set switch_centre [expr {$switch_bottom + 3.285}]
foreach left [list $switch_left [expr {$switch_left + $switch_span}]] {
    strip_vias $left $switch_pitch $switch_fingers 0 [expr {$switch_centre - 2.1}] [expr {$switch_centre - 0.4}]
    strip_vias $left $switch_pitch $switch_fingers 1 [expr {$switch_centre + 0.4}] [expr {$switch_centre + 2.1}]
}
draw metal2 [expr {$switch_left + 0.3}] 0.5 [expr {$switch_right - 0.3}] [expr {$switch_centre - 0.3}]
draw via1 [expr {$switch_left + 0.4}] 0.6 [expr {$switch_right - 0.4}] 4.6
# and up to a metal 3 sheet on the lower edge: stage 2's own return, which the core takes to its vss pin
draw metal3 [expr {$switch_left + 0.2}] 0 [expr {$switch_right - 0.2}] [expr {$switch_centre - 0.2}]
draw via2 [expr {$switch_left + 0.4}] 0.6 [expr {$switch_right - 0.4}] [expr {$switch_centre - 0.4}]

# m3: sources in the lower half to deg, drains in the upper half to d3
set input_centre [expr {$input_bottom + 2.975}]
strip_vias $input_left $input_pitch $input_fingers 0 [expr {$input_centre - 2.1}] [expr {$input_centre - 0.4}]
strip_vias $input_left $input_pitch $input_fingers 1 [expr {$input_centre + 0.4}] [expr {$input_centre + 2.1}]
# m4: drains in the lower half to t2, sources in the upper half to d3, the fewer strips on d3
strip_vias $cascode_left $switch_pitch $cascode_fingers 0 [expr {$input_centre - 2.1}] [expr {$input_centre - 0.4}]
strip_vias $cascode_left $switch_pitch $cascode_fingers 1 [expr {$input_centre + 0.4}] [expr {$input_centre + 2.1}]

# deg: one metal 2 sheet from the switch drains through the gap to m3's sources, then a bus
# under the row to the degeneration units
set deg_top [expr {$input_centre - 0.3}]
draw metal2 [expr {$switch_left + 0.3}] [expr {$switch_centre + 0.3}] [expr {$switch_right - 0.3}] [expr {$switch_centre + 2.2}]
draw metal2 [expr {$input_left + 0.3}] [expr {$switch_centre + 0.3}] [expr {$input_right - 0.3}] $deg_top
draw metal2 [expr {$switch_right - 0.5}] [expr {$switch_centre + 0.3}] [unit_right 5] 11.3
# lower ends of the degeneration units joined and dropped onto the bus
draw metal1 [unit_left 3] 8.6 [unit_right 5] $head_low_top
draw via1 [expr {[unit_left 3] + 0.2}] 8.7 [expr {[unit_right 5] - 0.2}] 11.15

# vss: upper ends of the degeneration units joined, up to metal 3 and down to the rail
draw metal1 [unit_left 3] $head_high [unit_right 5] $head_high_top
set vss_left [expr {[unit_left 3] + 0.2}]
set vss_right [expr {[unit_right 3] - 0.2}]
draw via1 $vss_left [expr {$head_high + 0.15}] $vss_right [expr {$head_high_top - 0.15}]
draw metal2 [expr {$vss_left - 0.1}] [expr {$head_high + 0.05}] [expr {$vss_right + 0.1}] [expr {$head_high_top - 0.05}]
draw via2 $vss_left [expr {$head_high + 0.15}] $vss_right [expr {$head_high_top - 0.15}]
draw metal3 [expr {$vss_left - 0.1}] 2.9 [expr {$vss_right + 0.1}] [expr {$head_high_top - 0.05}]
draw via2 $vss_left 3.1 $vss_right 4.7
draw metal2 [expr {$vss_left - 0.1}] 3.0 [expr {$vss_right + 0.1}] 4.8
draw via1 $vss_left 3.1 $vss_right 4.7
# the row's ring to the same metal above the joined ends
set ring_high [expr {$array_bottom + 7.29}]
draw metal1 [unit_left 3] $head_high_top [unit_right 3] [expr {$ring_high + 0.2}]
draw mcon [expr {[unit_left 3] + 0.3}] [expr {$ring_high - 0.085}] [expr {[unit_right 3] - 0.3}] [expr {$ring_high + 0.085}]
# dummies tied to the ring in li
foreach {left right} [list [expr {$array_left}] [expr {$array_left + 0.9}] [expr {$array_left + 55.64}] [expr {$array_left + 56.54}]] {
    draw locali $left [expr {$head_low + 0.3}] $right [expr {$head_low_top - 0.3}]
    draw locali $left [expr {$head_high + 0.3}] $right [expr {$head_high_top - 0.3}]
}

# r2m under the row: lower ends of r2a and r2b, metal 2 with metal 1 beside the deg drop
foreach i {1 7} {
    draw metal1 [unit_left $i] 11.6 [unit_right $i] $head_low
}
draw metal2 [unit_left 1] 11.6 [unit_right 7] 13.2
draw metal1 [unit_left 1] 11.6 [expr {[unit_left 3] - 0.3}] 13.2
draw metal1 [expr {[unit_right 5] + 0.3}] 11.6 [unit_right 7] 13.2
draw via1 [expr {[unit_left 1] + 0.2}] 11.7 [expr {[unit_left 3] - 0.5}] 13.1
draw via1 [expr {[unit_right 5] + 0.5}] 11.7 [expr {[unit_right 7] - 0.2}] 13.1

# shm over the lower ends of rsa and rsb
draw metal2 [unit_left 2] [expr {$head_low + 0.05}] [unit_right 6] [expr {$head_low_top - 0.05}]
foreach i {2 6} {
    draw via1 [expr {[unit_left $i] + 0.2}] [expr {$head_low + 0.15}] [expr {[unit_right $i] - 0.2}] [expr {$head_low_top - 0.15}]
}

# d3: one metal 2 sheet over m3's drains and m4's sources
set d3_low [expr {$input_centre + 0.3}]
set d3_high [expr {$input_centre + 2.2}]
draw metal2 [expr {$cascode_left + 0.3}] $d3_low [expr {$input_right - 0.3}] $d3_high

# t2: m4's drains up to a metal 4 strap under the coupling cap, across m3 and the row into tank 2's top plates
set strap_bottom 14.5
set strap_top 17.1
set t2_low [expr {$input_centre - 2.2}]
set t2_high [expr {$input_centre - 0.3}]
set cascode_right [expr {$input_left - 0.3}]
draw metal2 [expr {$cascode_left + 0.3}] $t2_low $cascode_right $t2_high
draw via2 [expr {$cascode_left + 0.5}] [expr {$t2_low + 0.1}] [expr {$cascode_right - 0.2}] [expr {$t2_high - 0.1}]
draw metal3 [expr {$cascode_left + 0.4}] $t2_low [expr {$cascode_right - 0.1}] $t2_high
draw via3 [expr {$cascode_left + 0.5}] [expr {$t2_low + 0.1}] [expr {$cascode_right - 0.2}] [expr {$t2_high - 0.1}]
draw metal4 [expr {$cascode_left + 0.3}] $t2_low $cascode_right $strap_bottom
draw metal4 [expr {$cascode_left + 0.3}] $strap_bottom [expr {$tank_x + 1.8}] $strap_top
# r2a and rsa: upper ends bridged, r2a's end stacked up to the strap
draw metal1 [unit_right 1] [expr {$head_high + 0.1}] [unit_left 2] [expr {$head_high_top - 0.1}]
stack 0 3 [expr {[unit_left 1] + 0.2}] [expr {$head_high + 0.15}] [expr {[unit_right 1] - 0.2}] [expr {$head_high_top - 0.15}]
draw metal4 [expr {[unit_left 1] + 0.1}] $strap_bottom [expr {[unit_right 1] - 0.1}] [expr {$head_high_top - 0.05}]
# down to a metal 2 line over the rail and out at the right edge
draw metal4 54.2 1.0 57.0 $strap_bottom
stack 1 3 54.3 1.1 56.9 2.4
draw metal2 54.2 1.0 $width 2.5
draw metal2 [expr {$width - 1.4}] 1.0 $width 9.0
# tank caps' top plates joined across the boundary
draw metal4 76.0 [expr {$tank_top - 0.9}] 96.0 [expr {$trim_y + 0.8}]
# their bottom plates joined in one metal 3 region, and their contact columns
draw metal3 $trim_x [expr {$tank_top - 0.1}] [expr {$width - 0.1}] [expr {$trim_y + 0.1}]
draw metal4 [expr {$width - 0.58}] [expr {$tank_top - 0.1}] [expr {$width - 0.12}] [expr {$trim_y + 0.1}]

# g: m3's gate bar up to the coupling cap's bottom plate, and on metal 2 over m4 to the gate resistor
set gate_bottom [expr {$input_bottom + 5.635}]
set gate_top [expr {$input_bottom + 6.48}]
draw metal1 [expr {$input_left + 0.3}] $gate_bottom [expr {$input_right - 0.72}] $gate_top
set g_right [expr {$input_left + $input_span / 2.0}]
draw via1 [expr {$input_left + 1.0}] [expr {$gate_bottom + 0.1}] $g_right [expr {$gate_top - 0.1}]
draw metal1 6.55 $gate_bottom 7.45 $gate_top
draw via1 6.65 [expr {$gate_bottom + 0.1}] 7.35 [expr {$gate_top - 0.1}]
draw metal2 6.55 [expr {$gate_bottom + 0.05}] [expr {$g_right + 0.1}] [expr {$gate_top - 0.05}]
draw via2 [expr {$input_left + 1.2}] [expr {$gate_bottom + 0.15}] [expr {$g_right - 0.2}] [expr {$coupling_y - 0.15}]
draw metal3 [expr {$input_left + 1.1}] [expr {$gate_bottom + 0.05}] [expr {$g_right - 0.1}] [expr {$coupling_y + 0.1}]

# gate resistor: segments in series, vb at the first, g at the last
set bias_low [expr {$bias_y + 0.595}]
set bias_high [expr {$bias_y + $bias_length + 4.695}]
set segments {}
for {set i 0} {$i < $bias_segments} {incr i} {
    lappend segments [expr {$bias_x + 0.74 + 0.83 * $i}]
}
for {set i 0} {$i < $bias_segments - 1} {incr i} {
    set left [expr {[lindex $segments $i] - 0.125}]
    set right [expr {[lindex $segments [expr {$i + 1}]] + 0.125}]
    if {$i % 2 == 0} {
        draw metal1 $left [expr {$bias_high - 0.495}] $right $bias_high
    } else {
        draw metal1 $left $bias_low $right [expr {$bias_low + 0.505}]
    }
}
set last [lindex $segments end]
draw metal1 [expr {$last - 0.125}] [expr {$gate_top - 0.1}] [expr {$last + 0.125}] [expr {$bias_low + 0.1}]
draw metal1 0.3 $bias_low [expr {[lindex $segments 0] + 0.125}] [expr {$bias_low + 0.805}]
draw via1 0.4 [expr {$bias_low + 0.055}] 1.7 [expr {$bias_low + 0.755}]
draw metal2 0.3 0 1.8 [expr {$bias_low + 0.805}]
draw metal2 0.3 0 2.3 2.0

# t1: left edge pin up to the coupling cap top plate
draw metal2 0 24.0 1.4 26.0
draw metal3 0.1 24.0 1.4 27.0
draw via2 0.2 24.1 1.3 24.9
draw via3 0.2 25.9 1.3 26.9
draw metal4 0.1 25.8 3.5 27.0

# rgate: the switch pair's gate bars, tied at the right and run along the rail to the buffer
draw metal1 [expr {$switch_left + 0.6}] [expr {$switch_bottom + 0.395}] [expr {$switch_right - 0.1}] [expr {$switch_bottom + 0.625}]
draw metal1 [expr {$switch_left + 1.1}] [expr {$switch_bottom + 5.945}] [expr {$switch_right + 0.6}] [expr {$switch_bottom + 6.4}]
draw metal1 [expr {$switch_right + 0.2}] [expr {$switch_bottom + 0.395}] [expr {$switch_right + 0.6}] [expr {$switch_bottom + 6.4}]
draw metal1 [expr {$switch_right - 0.1}] [expr {$switch_bottom + 0.395}] 59.4 6.0
# up through the row to the shunt pair's lower gate bar
set riser_left 56.0
set riser_right 59.4
draw metal1 [expr {$riser_left + 0.1}] 5.3 $riser_right 8.2
draw via1 [expr {$riser_left + 0.2}] 5.45 [expr {$riser_right - 0.1}] 8.05
draw metal2 [expr {$riser_left + 0.1}] 5.35 $riser_right 8.15
draw via2 [expr {$riser_left + 0.2}] 5.45 [expr {$riser_right - 0.1}] 8.05
set landing [expr {$shunt_bottom - 1.35}]
draw metal3 $riser_left 5.3 $riser_right [expr {$landing + 1.1}]
draw via2 [expr {$riser_left + 0.2}] [expr {$landing + 0.1}] [expr {$riser_right - 0.1}] [expr {$landing + 1.0}]
draw metal2 [expr {$riser_left + 0.1}] $landing $riser_right [expr {$landing + 1.1}]
draw via1 [expr {$riser_left + 0.2}] [expr {$landing + 0.1}] [expr {$riser_right - 0.1}] [expr {$landing + 1.0}]
draw metal1 [expr {$riser_left + 0.1}] $landing $riser_right [expr {$shunt_bottom + 0.625}]

# shunt pair: drains in the lower half to sh, sources in the upper half to vdd
set shunt_centre [expr {$shunt_bottom + 3.33}]
foreach left [list $shunt_left [expr {$shunt_left + $shunt_span}]] {
    strip_vias $left $switch_pitch $switch_fingers 1 [expr {$shunt_centre - 2.1}] [expr {$shunt_centre - 0.4}]
    strip_vias $left $switch_pitch $switch_fingers 0 [expr {$shunt_centre + 0.4}] [expr {$shunt_centre + 2.1}]
}
draw metal2 [expr {$shunt_left + 0.3}] [expr {$shunt_centre - 2.2}] [expr {$shunt_right - 0.3}] [expr {$shunt_centre - 0.3}]
draw metal2 [expr {$shunt_left - 0.2}] [expr {$shunt_centre + 0.3}] 93.3 [expr {$shunt_centre + 2.2}]
# well ring to the vdd bar
via [expr {$shunt_left - 0.13}] [expr {$shunt_centre + 0.4}] [expr {$shunt_left + 0.13}] [expr {$shunt_centre + 2.1}]
# m4's gates: at this length the contacts alternate top and bottom; both bars joined over its left
# ring, then up under the coupling cap and right onto the well ring's via
set cascode_centre [expr {$input_bottom + 3.285}]
draw metal1 [expr {$cascode_left - 0.45}] [expr {$cascode_centre + 2.66}] $cascode_right $gate_top
draw metal1 [expr {$cascode_left - 0.45}] [expr {$cascode_centre - 2.89}] $cascode_right [expr {$cascode_centre - 2.66}]
draw metal1 [expr {$cascode_left - 0.45}] [expr {$cascode_centre - 2.89}] [expr {$cascode_left + 0.2}] $gate_top
draw metal1 [expr {$cascode_left + 1.8}] $gate_top [expr {$cascode_right - 1.2}] [expr {$shunt_centre + 2.15}]
draw metal1 [expr {$cascode_left + 1.8}] [expr {$shunt_centre + 0.35}] [expr {$shunt_left + 0.13}] [expr {$shunt_centre + 2.15}]
# gate bars at both edges, tied at the right
draw metal1 [expr {$shunt_left + 0.4}] [expr {$shunt_bottom + 0.195}] [expr {$shunt_right + 0.7}] [expr {$shunt_bottom + 0.625}]
draw metal1 [expr {$shunt_left + 0.9}] [expr {$shunt_bottom + 6.035}] [expr {$shunt_right + 0.7}] [expr {$shunt_bottom + 6.465}]
draw metal1 [expr {$shunt_right + 0.3}] [expr {$shunt_bottom + 0.195}] [expr {$shunt_right + 0.7}] [expr {$shunt_bottom + 6.465}]
# sh: rsb's upper end up to the drains
draw via1 [expr {[unit_left 6] + 0.2}] [expr {$head_high + 0.15}] [expr {[unit_right 6] - 0.2}] [expr {$head_high_top - 0.15}]
draw metal2 [expr {[unit_left 6] + 0.1}] [expr {$head_high + 0.05}] [expr {[unit_right 6] - 0.1}] [expr {$shunt_centre - 2.1}]

# vdd: a metal 3 strap down the gap between the coupling cap and tank 2, on the shunt pair's
# vdd bar below and the rail above, joined to the trim cap's bottom plate
set strap_left 35.75
set channel_right 62.9
draw metal3 $strap_left [expr {$shunt_centre + 0.2}] $channel_right $height
draw metal3 $channel_right [expr {$trim_y + 0.3}] [expr {$trim_x + 0.6}] [expr {$trim_top - 0.3}]
draw via2 [expr {$strap_left + 0.3}] [expr {$shunt_centre + 0.45}] 54.0 [expr {$shunt_centre + 2.05}]
draw metal2 [expr {$strap_left + 0.2}] [expr {$height - 4.9}] [expr {$channel_right - 0.2}] [expr {$height - 0.1}]
draw via2 [expr {$strap_left + 0.3}] [expr {$height - 4.8}] [expr {$channel_right - 0.3}] [expr {$height - 0.2}]
draw via1 [expr {$strap_left + 0.3}] [expr {$height - 4.8}] [expr {$channel_right - 0.3}] [expr {$height - 0.2}]
# r2b's upper end down over itself and right to tank 2's bottom plate margin
set r2b_left [expr {[unit_left 7] + 0.1}]
draw via1 [expr {$r2b_left + 0.1}] [expr {$head_high + 0.15}] [expr {[unit_right 7] - 0.2}] [expr {$head_high_top - 0.15}]
draw metal2 $r2b_left 13.8 [expr {[unit_right 7] - 0.1}] [expr {$head_high_top - 0.05}]
draw metal2 $r2b_left 13.8 [expr {$width - 0.25}] 18.6
draw via2 [expr {$width - 1.5}] 13.9 [expr {$width - 0.35}] 18.5

# range buffer
# xn1: source to the rail, drain to rb, gate to range
set n1 95.3
draw metal1 [expr {$n1 + 0.455}] 4.9 [expr {$n1 + 0.685}] 5.6
via [expr {$n1 + 0.88}] 6.4 [expr {$n1 + 1.14}] 7.3
draw metal2 [expr {$n1 + 0.88}] 6.35 99.2 7.35
draw metal1 [expr {$n1 + 0.645}] 7.635 [expr {$n1 + 0.935}] 9.55
draw via1 [expr {$n1 + 0.645}] 8.95 [expr {$n1 + 0.935}] 9.5
draw metal2 [expr {$n1 + 0.6}] 8.9 100.1 9.55
# xp1: sources to vdd, drain to rb, gates to range
set p1 91.5
foreach k {0 2} {
    set x [strip $p1 $switch_pitch $k]
    via [expr {$x - 0.13}] [expr {$shunt_centre + 0.45}] [expr {$x + 0.13}] [expr {$shunt_centre + 0.9}]
}
set x [strip $p1 $switch_pitch 1]
via [expr {$x - 0.13}] 24.13 [expr {$x + 0.13}] 24.73
draw metal2 [expr {$x - 0.13}] 24.08 99.2 24.78
draw metal1 [expr {$p1 + 0.665}] 23.595 94.1 23.825
draw metal1 [expr {$p1 + 1.145}] 26.235 94.1 26.465
draw metal1 93.8 23.595 94.1 26.465
draw via1 93.82 25.0 94.08 25.5
draw metal2 93.77 24.95 100.1 25.55
# rb and range up the right column, range in from its pin
draw metal1 98.7 6.3 99.2 29.45
foreach y {6.4 24.13} {
    draw via1 98.8 $y 99.1 [expr {$y + 0.6}]
}
draw metal1 99.6 8.85 100.1 25.6
foreach y {8.95 25.0} {
    draw via1 99.7 $y 100.0 [expr {$y + 0.5}]
}
draw metal1 99.6 19.2 101.9 20.8
draw metal2 [expr {$width - 1.4}] 19.0 $width 21.0
draw via1 100.9 19.3 101.8 20.7
# well of the first inverter's pfet joined to the shunt pair's
draw nwell [expr {$shunt_right}] [expr {$shunt_bottom - 0.265}] [expr {$p1 + 0.1}] [expr {$shunt_bottom + 6.925}]

# slow final stage, under the vdd strap above the shunt pair: xru pulls rgate up from xp2 and xrd pulls it
# down to xn2, beside xnd; xn3 and xp3 drive xcs, which sits above the coupling capacitor. rgate drops onto
# the shunt pair's upper gate bar, rb comes along a metal 2 line above the shunt pair from the right column,
# and vss comes up the left edge on metal 2
set gate_bar [expr {$shunt_bottom + 6.035}]
set stage_y 31.0
set ru_x 37.5
set ru_length 16
set ru_segments 5
set rd_x 44.0
set rd_length 18.25
set rd_segments 4
set nd_x 51.0
set ng_x 55.0
set nf_x 58.5
set pg_x 56.0
set pf_x 58.5
set pg_y 57.0
set cs_x 16.3
set cs_y 49.8
place xru sky130_fd_pr__res_high_po_0p35 $ru_x $stage_y l $ru_length nx $ru_segments
place xrd sky130_fd_pr__res_high_po_0p35 $rd_x $stage_y l $rd_length nx $rd_segments
place xnd sky130_fd_pr__nfet_01v8 $nd_x $stage_y w 0.42 l 1.5 nf 1 viagt 100
place xn2 sky130_fd_pr__nfet_01v8 $ng_x $stage_y w 1 l $buffer_length nf 1 topc 0 botc 1 viagt 100
place xn3 sky130_fd_pr__nfet_01v8 $nf_x $stage_y w 1 l $buffer_length nf 1 topc 0 botc 1 viagt 100
place xp2 sky130_fd_pr__pfet_01v8 $pg_x $pg_y w 2 l $buffer_length nf 1 topc 0 botc 1 viagt 100
place xp3 sky130_fd_pr__pfet_01v8 $pf_x $pg_y w 2 l $buffer_length nf 1 topc 0 botc 1 viagt 100
# the step capacitor: bottom plate rgate at its right-hand contact column, top plate rf
place xcs sky130_fd_pr__cap_mim_m3_1 $cs_x $cs_y w 16 l 12
select clear
# xp2's and xp3's wells as one
draw nwell [expr {$pg_x - 0.265}] [expr {$pg_y - 0.265}] [expr {$pf_x + 1.845}] [expr {$pg_y + 3.575}]

# each resistor's segments in series, heads joined alternately at the top and the bottom; the free heads are
# the first's bottom and the last's bottom (even count) or top (odd count)
proc series {left bottom length segments} {
    set low [expr {$bottom + 0.595}]
    set high [expr {$bottom + $length + 4.695}]
    for {set i 0} {$i < $segments - 1} {incr i} {
        set a [expr {$left + 0.74 + 0.83 * $i - 0.125}]
        set b [expr {$left + 0.74 + 0.83 * ($i + 1) + 0.125}]
        if {$i % 2 == 0} {
            draw metal1 $a [expr {$high - 0.495}] $b $high
        } else {
            draw metal1 $a $low $b [expr {$low + 0.505}]
        }
    }
}
series $ru_x $stage_y $ru_length $ru_segments
series $rd_x $stage_y $rd_length $rd_segments
proc segment {left i} { return [expr {$left + 0.74 + 0.83 * $i}] }

# rgate: both resistors' first bottom heads and xnd's drain and gate down onto the gate bar, and a metal 1
# line up the left of xru to the capacitor's contact column
foreach x [list [segment $ru_x 0] [segment $rd_x 0]] {
    draw metal1 [expr {$x - 0.125}] [expr {$gate_bar + 0.1}] [expr {$x + 0.125}] [expr {$stage_y + 0.9}]
}
draw metal1 [expr {$nd_x + 0.455}] [expr {$stage_y + 0.395}] [expr {$nd_x + 0.9}] [expr {$stage_y + 0.9}]
draw metal1 [expr {$nd_x + 0.455}] [expr {$gate_bar + 0.1}] [expr {$nd_x + 0.9}] [expr {$stage_y + 0.5}]
draw metal1 36.2 [expr {$gate_bar + 0.1}] 36.6 55.8
draw via1 36.25 55.25 36.55 55.75
draw metal2 34.7 55.15 36.6 55.85
stack 1 3 34.85 55.25 35.2 55.75
draw metal4 [expr {$cs_x + 17.3}] 55.15 35.3 55.85

# rgn: xrd's last bottom head, xnd's source and xn2's drain on one metal 2 bar
set x [segment $rd_x [expr {$rd_segments - 1}]]
via [expr {$x - 0.13}] [expr {$stage_y + 1.4}] [expr {$x + 0.13}] [expr {$stage_y + 1.8}]
via [expr {$nd_x + 2.23}] [expr {$stage_y + 0.85}] [expr {$nd_x + 2.49}] [expr {$stage_y + 1.14}]
via [expr {$ng_x + 0.44}] [expr {$stage_y + 1.1}] [expr {$ng_x + 0.70}] [expr {$stage_y + 1.5}]
draw metal2 [expr {$x - 0.18}] [expr {$stage_y + 0.75}] [expr {$ng_x + 0.75}] [expr {$stage_y + 1.85}]

# vss: xn2's and xn3's sources up to their rings, the rings joined, then to a metal 2 line from the rail up
# the left edge
foreach x [list $ng_x $nf_x] {
    draw metal1 [expr {$x + 0.895}] [expr {$stage_y + 1.7}] [expr {$x + 1.125}] [expr {$stage_y + 2.2}]
}
draw metal1 [expr {$nd_x + 2.8}] [expr {$stage_y + 1.9}] [expr {$ng_x + 0.1}] [expr {$stage_y + 2.35}]
set vss_x 57.5
draw metal1 [expr {$ng_x + 0.025}] [expr {$stage_y + 2.145}] [expr {$nf_x + 0.1}] [expr {$stage_y + 2.6}]
draw via1 [expr {$vss_x + 0.05}] [expr {$stage_y + 2.2}] [expr {$vss_x + 0.35}] [expr {$stage_y + 2.5}]
set vss_y 47.5
draw metal2 $vss_x [expr {$stage_y + 2.0}] [expr {$vss_x + 0.4}] [expr {$vss_y + 0.5}]
draw metal2 2.0 $vss_y [expr {$vss_x + 0.4}] [expr {$vss_y + 0.5}]
draw metal2 2.0 2.2 2.45 [expr {$vss_y + 0.5}]
draw via1 2.05 2.3 2.4 4.7

# rb: from the right column along a metal 2 line above the shunt pair to xn2's and xn3's gates, and up to a
# metal 1 bar under xp2's and xp3's gates
set rb_y 28.85
set rb_x 60.3
draw via1 98.8 [expr {$rb_y + 0.1}] 99.1 [expr {$rb_y + 0.4}]
draw metal2 [expr {$ng_x + 0.6}] $rb_y 99.2 [expr {$rb_y + 0.5}]
foreach x [list $ng_x $nf_x] {
    draw metal1 [expr {$x + 0.645}] [expr {$rb_y + 0.05}] [expr {$x + 0.935}] [expr {$stage_y + 0.5}]
    draw via1 [expr {$x + 0.66}] [expr {$rb_y + 0.1}] [expr {$x + 0.92}] [expr {$rb_y + 0.4}]
}
draw metal2 $rb_x $rb_y [expr {$rb_x + 0.4}] [expr {$pg_y + 0.3}]
foreach x [list $pg_x $pf_x] {
    draw metal1 [expr {$x + 0.645}] [expr {$pg_y - 0.05}] [expr {$x + 0.935}] [expr {$pg_y + 0.5}]
}
draw metal1 [expr {$pg_x + 0.645}] [expr {$pg_y - 0.05}] [expr {$rb_x + 0.4}] [expr {$pg_y + 0.3}]
draw via1 [expr {$rb_x + 0.05}] [expr {$pg_y - 0.02}] [expr {$rb_x + 0.35}] [expr {$pg_y + 0.28}]

# rgp: xru's last top head to xp2's drain
set x [segment $ru_x [expr {$ru_segments - 1}]]
set top [expr {$stage_y + $ru_length + 4.695}]
via [expr {$x - 0.13}] [expr {$top - 0.9}] [expr {$x + 0.13}] [expr {$top - 0.5}]
via [expr {$pg_x + 0.44}] [expr {$pg_y + 1.6}] [expr {$pg_x + 0.70}] [expr {$pg_y + 2.0}]
draw metal2 [expr {$x - 0.18}] [expr {$top - 0.95}] [expr {$x + 0.18}] [expr {$pg_y + 2.05}]
draw metal2 [expr {$x - 0.18}] [expr {$pg_y + 1.55}] [expr {$pg_x + 0.75}] [expr {$pg_y + 2.05}]

# rf: xn3's and xp3's drains on a metal 2 line, left above the resistors and up onto xcs's top plate
set rf_x 59.0
via [expr {$nf_x + 0.44}] [expr {$stage_y + 1.1}] [expr {$nf_x + 0.70}] [expr {$stage_y + 1.5}]
via [expr {$pf_x + 0.44}] [expr {$pg_y + 1.2}] [expr {$pf_x + 0.70}] [expr {$pg_y + 1.6}]
draw metal2 $rf_x [expr {$stage_y + 1.05}] [expr {$rf_x + 0.4}] [expr {$pg_y + 1.65}]
draw metal2 34.7 48.7 [expr {$rf_x + 0.4}] 49.4
stack 1 3 34.85 48.8 35.2 49.3
draw metal4 19.5 48.7 35.3 49.4
draw metal4 19.5 48.7 20.5 [expr {$cs_y + 0.8}]

# vdd: xp2's and xp3's sources up to their rings, the rings up to the rail
foreach x [list $pg_x $pf_x] {
    draw metal1 [expr {$x + 0.895}] [expr {$pg_y + 2.8}] [expr {$x + 1.125}] [expr {$pg_y + 3.25}]
    draw metal1 [expr {$x + 0.025}] [expr {$pg_y + 3.195}] [expr {$x + 1.555}] [expr {$height - $rail + 0.1}]
}

# ports in schematic order
ports [list \
        t1 metal2 0 24.0 1.4 26.0 \
        t2 metal2 [expr {$width - 1.4}] 7.0 $width 9.0 \
        range metal2 [expr {$width - 1.4}] 19.0 $width 21.0 \
        vb metal2 0.3 0 2.3 2.0 \
        vdd metal1 0 [expr {$height - $rail}] $width $height \
        vss metal1 0 0 $width $rail]

outline $width $height
box 0 0 0 0
writeall force
quit -noprompt
