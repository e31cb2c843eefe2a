file mkdir build/layout
cd build/layout
file delete -force okt_gain.mag
load okt_gain -force
units microns
snap internal

# device sizes
set coupling_side 30
set tank_side 30
set trim_side 27.8
set bias_length 10
set bias_segments 4
set input_finger 5
set input_length 0.3
set input_fingers 40
set switch_finger 5
set switch_length 0.15
set switch_fingers 50
set unit_length 2
set buffer_length 0.15
set first_n_finger 2
set first_p_finger 2
set second_n_finger 6
set second_p_finger 5

# finger pitch of the generated devices at these lengths
set input_pitch 0.59
set switch_pitch 0.48

# outline and rails
set width 102.2
set height 41.0
set rail 5.0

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

proc place {name type x y args} {
    box $x $y $x $y
    magic::gencell sky130::$type $name {*}$args
}

# input device, gate resistor, coupling cap
set input_left 3.0
place xm3 sky130_fd_pr__nfet_01v8 $input_left 4.9 w $input_finger l $input_length nf $input_fingers topc 1 botc 0 viagb 100
place xrg sky130_fd_pr__res_high_po_0p35 2.6 11.8 l $bias_length nx $bias_segments
place xcc sky130_fd_pr__cap_mim_m3_1 2.55 10.3 w $coupling_side l $coupling_side

# tank capacitors, bottom plates abutted
place xc2a sky130_fd_pr__cap_mim_m3_1 35.6 9.3 w $tank_side l $tank_side
place xc2b sky130_fd_pr__cap_mim_m3_1 67.46 10.4 w $trim_side l $trim_side

# resistor array: dummy, r2a, rsa, rsb, r2b, dummy
place xrs sky130_fd_pr__res_high_po_5p73 42.145 5.6 l $unit_length nx 6 viagl 100

# switch: three rows of two, wells abutted
set bank_left 35.96
set bank_middle 61.1
set bank_bottom 16.0
set bank_row 6.66
foreach row {0 1 2} {
    set y [expr {$bank_bottom + $row * $bank_row}]
    # ring contacts on the left device of the bottom and top rows only
    set side [lindex {{viagl 100} {} {viagt 100}} $row]
    place xmp${row}l sky130_fd_pr__pfet_01v8 $bank_left $y w $switch_finger l $switch_length nf $switch_fingers {*}$side
    place xmp${row}r sky130_fd_pr__pfet_01v8 $bank_middle $y w $switch_finger l $switch_length nf $switch_fingers
}

# range buffer, one finger a device
place xn2a sky130_fd_pr__nfet_01v8 88.6 4.9 w $second_n_finger l $buffer_length nf 1 topc 1 botc 0 viagb 100
place xn2b sky130_fd_pr__nfet_01v8 90.18 4.9 w $second_n_finger l $buffer_length nf 1 topc 1 botc 0
place xn1 sky130_fd_pr__nfet_01v8 95.0 4.9 w $first_n_finger l $buffer_length nf 1 topc 1 botc 0 viagb 100
# ring contacts on every other device, abutted rings share them
foreach i {0 1 2 3 4 5} {
    set tie [expr {$i % 2 == 0 ? 100 : 0}]
    place xp2_$i sky130_fd_pr__pfet_01v8 [expr {88.6 + 1.58 * $i}] 29.79 w $second_p_finger l $buffer_length nf 1 topc 0 botc 1 viagt $tie
}
foreach i {0 1} {
    set tie [expr {$i % 2 == 0 ? 100 : 0}]
    place xp1_$i sky130_fd_pr__pfet_01v8 [expr {98.58 + 1.58 * $i}] 32.79 w $first_p_finger l $buffer_length nf 1 topc 0 botc 1 viagt $tie
}
select clear

# rails
draw metal1 0 0 $width $rail
draw metal1 88.6 $rail 96.6 [expr {$rail + 0.05}]
draw metal1 0 [expr {$height - $rail}] $width $height

# input device: sources to the vss rail, drains on a met2 bar, gates on a met1 bar
set first [expr {$input_left + 0.57}]
for {set k 0} {$k <= $input_fingers} {incr k} {
    set x [expr {$first + $input_pitch * $k}]
    if {$k % 2 == 0} {
        draw metal1 [expr {$x - 0.115}] 4.9 [expr {$x + 0.115}] 5.45
    } else {
        via [expr {$x - 0.13}] 7.4 [expr {$x + 0.13}] 8.7
    }
}
draw metal2 3.9 7.3 50.5 8.8
draw metal1 [expr {$first + 0.15}] 10.535 [expr {$first + $input_fingers * $input_pitch - 0.15}] 11.6

# gate node: gate bar up to the coupling cap bottom plate
draw via1 10.0 10.6 16.0 11.5
draw metal2 9.9 9.65 24.0 11.6
draw metal3 16.5 9.6 23.5 10.4
draw via2 17.0 9.7 23.0 10.3

# gate resistor: segments in series, vb at the first, g at the last
set bias_x 4.585
set bias_y [expr {11.8 + $bias_length / 2.0 + 2.645}]
set outer [expr {$bias_length / 2.0 + 2.05}]
set segments {}
for {set i 0} {$i < $bias_segments} {incr i} {
    lappend segments [expr {$bias_x + (2 * $i + 1 - $bias_segments) * 0.415}]
}
set low [expr {$bias_y - $outer}]
set high [expr {$bias_y + $outer}]
for {set i 0} {$i < $bias_segments - 1} {incr i} {
    set left [expr {[lindex $segments $i] - 0.125}]
    set right [expr {[lindex $segments [expr {$i + 1}]] + 0.125}]
    if {$i % 2 == 0} {
        draw metal1 $left [expr {$high - 0.495}] $right $high
    } else {
        draw metal1 $left $low $right [expr {$low + 0.505}]
    }
}
set last [lindex $segments end]
draw metal1 [expr {$last - 0.125}] 11.0 [expr {$last + 0.125}] [expr {$low + 0.1}]
draw metal1 0.3 $low [expr {[lindex $segments 0] + 0.125}] [expr {$low + 0.805}]
draw via1 0.4 [expr {$low + 0.055}] 2.2 [expr {$low + 0.755}]
draw metal2 0.3 0 2.3 [expr {$low + 0.805}]

# t1: left edge pin up to the coupling cap top plate
draw metal2 0 24.0 1.4 26.0
draw metal3 0.1 24.0 1.4 27.0
draw via2 0.2 24.1 1.3 24.9
draw via3 0.2 25.9 1.3 26.9
draw metal4 0.1 25.8 3.5 27.0

# resistor array
set array_x 61.1
set units {}
foreach i {0 1 2 3 4 5} {
    lappend units [expr {$array_x - 15.525 + 6.21 * $i}]
}
# ring to the vss rail
draw metal1 41.9 4.0 42.4 7.0
# dummies tied to the ring in li
foreach {left right} {42.1 42.8 79.4 80.1} {
    draw locali $left 6.5 $right 8.0
    draw locali $left 10.5 $right 12.0
}
# r2m under the bottom ends
draw metal1 [expr {[lindex $units 1] - 2.845}] 5.45 [expr {[lindex $units 4] + 2.845}] 5.95
draw metal1 [expr {[lindex $units 1] - 2.3}] 5.45 [expr {[lindex $units 1] + 2.2}] 6.4
draw metal1 [expr {[lindex $units 4] - 2.4}] 5.45 [expr {[lindex $units 4] + 2.1}] 6.4
# sh at the bottom ends of the shunt units
draw metal1 [expr {$array_x - 0.6}] 6.5 [expr {$array_x + 0.6}] 8.0
draw via1 [expr {$array_x - 1.3}] 6.5 [expr {$array_x + 1.3}] 8.0
draw metal2 [expr {$array_x - 1.5}] 6.3 [expr {$array_x + 1.5}] 15.7
# t2 at the top ends of r2a and the shunt units
foreach i {1 2} {
    set x [expr {([lindex $units $i] + [lindex $units [expr {$i + 1}]]) / 2.0}]
    draw metal1 [expr {$x - 0.5}] 10.5 [expr {$x + 0.5}] 12.0
}
set x [lindex $units 1]
draw via1 [expr {$x - 2.585}] 10.5 [expr {$x - 1.385}] 12.0
draw metal2 [expr {$x - 2.785}] 7.3 [expr {$x - 1.285}] 12.1
# vdd at the top end of r2b, over to the right trunk
set x [lindex $units 4]
draw via1 [expr {$x - 2.415}] 10.5 [expr {$x + 2.385}] 12.0
draw metal2 [expr {$x - 2.415}] 10.4 87.17 12.1

# switch: sources up, drains down, one via a strip
set half [expr {$switch_fingers / 2.0 * $switch_pitch}]
set left_centre [expr {$bank_left + $half + 0.57}]
set right_centre [expr {$bank_middle + $half + 0.57}]
foreach row {0 1 2} {
    set y [expr {$bank_bottom + 3.33 + $row * $bank_row}]
    foreach centre [list $left_centre $right_centre] {
        for {set k 0} {$k <= $switch_fingers} {incr k} {
            set x [expr {$centre - $half + $switch_pitch * $k}]
            if {$k % 2 == 1} {
                via [expr {$x - 0.13}] [expr {$y + 0.4}] [expr {$x + 0.13}] [expr {$y + 2.1}]
            } else {
                via [expr {$x - 0.13}] [expr {$y - 2.1}] [expr {$x + 0.13}] [expr {$y - 0.4}]
            }
        }
    }
    # vdd bars out to the side trunks, sh bars into the middle trunk
    draw metal2 34.8 [expr {$y + 0.3}] [expr {$bank_middle - 0.85}] [expr {$y + 2.2}]
    draw metal2 [expr {$bank_middle + 0.85}] [expr {$y + 0.3}] 87.17 [expr {$y + 2.2}]
    draw metal2 [expr {$left_centre - $half - 0.2}] [expr {$y - 2.2}] [expr {$right_centre + $half + 0.2}] [expr {$y - 0.3}]
    # well ring to the left trunk
    if {$row == 0} {
        via 35.83 [expr {$y - 2.4}] 36.09 [expr {$y + 2.4}]
    }
}
# gate bars at the row edges, tied at the right
set gate_start [expr {$left_centre - $half + 0.05}]
draw metal1 $gate_start [expr {$bank_bottom + 0.2}] 88.1 [expr {$bank_bottom + 0.625}]
foreach row {0 1} {
    set y [expr {$bank_bottom + 3.33 + $row * $bank_row}]
    draw metal1 $gate_start [expr {$y + 2.705}] 88.1 [expr {$y + 3.955}]
}
set y [expr {$bank_bottom + 3.33 + 2 * $bank_row}]
draw metal1 $gate_start [expr {$y + 2.705}] 88.1 [expr {$y + 2.935}]
draw metal1 87.4 8.0 88.1 [expr {$y + 2.935}]
# trunks
draw metal2 [expr {$bank_middle - 0.65}] 15.0 [expr {$bank_middle + 0.65}] [expr {$y - 0.3}]
draw metal2 34.8 16.5 36.13 $height
draw metal2 86.07 10.4 87.17 $height
foreach x {34.9 86.17} {
    draw via1 $x 36.3 [expr {$x + 0.9}] 40.7
}
# tank cap bottom plates to the left trunk; via2 may not touch the mim layer
draw metal3 34.85 18.0 35.65 35.0
draw via2 34.95 18.2 35.45 34.8

# t2: drain bar to a met4 strap under the tank caps, out at the right edge
draw metal3 28.4 7.3 31.6 8.8
draw via2 28.5 7.4 29.7 8.7
draw via3 30.3 7.4 31.5 8.7
draw metal4 28.4 7.3 99.3 8.8
draw metal4 40.0 8.5 62.0 10.2
draw metal4 72.0 8.5 92.0 11.2
draw metal3 97.3 7.0 99.3 9.0
draw via2 97.4 7.1 98.1 8.9
draw via3 98.5 7.4 99.2 8.7
draw metal2 97.3 7.0 $width 9.0

# range buffer sources
foreach x {89.39 90.97 95.79} {
    draw metal1 [expr {$x - 0.335}] 4.9 [expr {$x - 0.105}] 5.45
}
foreach x {89.39 90.97 92.55 94.13 95.71 97.29 99.37 100.95} {
    draw metal1 [expr {$x - 0.335}] 35.55 [expr {$x - 0.105}] 36.1
}
draw metal1 88.6 35.95 101.75 $height
# rgate: second inverter drains to the switch gate trunk
foreach x {89.39 90.97} {
    via [expr {$x + 0.09}] 8.1 [expr {$x + 0.35}] 9.4
}
draw metal2 87.4 8.0 91.4 9.5
draw via1 87.5 8.1 88.0 9.4
foreach x {89.39 90.97 92.55 94.13 95.71 97.29} {
    via [expr {$x + 0.09}] 31.1 [expr {$x + 0.35}] 32.9
}
draw metal2 87.4 31.0 97.64 33.0
draw via1 87.5 31.1 88.0 32.9
# rb: first inverter drains to the second inverter gates
draw metal1 89.245 11.535 94.3 11.9
draw metal1 89.245 30.19 97.435 30.42
draw metal1 93.9 5.6 94.3 30.42
via 95.88 5.6 96.14 7.2
draw metal2 93.9 5.6 96.14 7.2
via 93.97 5.7 94.23 7.1
foreach x {99.37 100.95} {
    via [expr {$x + 0.09}] 33.9 [expr {$x + 0.35}] 35.3
}
draw metal2 99.46 33.85 101.3 35.35
draw metal2 99.5 28.5 100.0 35.3
draw metal2 93.9 28.5 100.0 29.2
via 93.97 28.55 94.23 29.15
# range: pin to the first inverter gates
draw metal1 95.645 7.535 101.1 7.9
draw metal1 99.225 33.19 101.1 33.42
draw metal1 100.7 7.535 101.1 33.42
draw metal2 100.7 19.0 $width 21.0
via 100.77 19.1 101.03 20.9

# ports in schematic order
foreach {name layer left bottom right top} [list \
        t1 metal2 0 24.0 1.4 26.0 \
        t2 metal2 97.3 7.0 $width 9.0 \
        range metal2 100.7 19.0 $width 21.0 \
        vb metal2 0.3 0 2.3 2.0 \
        vdd metal1 0 [expr {$height - $rail}] $width $height \
        vss metal1 0 0 $width $rail] {
    box $left $bottom $right $top
    label $name center $layer
    port make
}

# outline for placement
select top cell
property FIXED_BBOX "0 0 $width $height"
select clear
box 0 0 0 0
writeall force
quit -noprompt
