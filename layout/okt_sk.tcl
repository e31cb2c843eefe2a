source [file join [file dirname [file normalize [info script]]] draw.tcl]
set root [pwd]
file mkdir build/layout
cd build/layout
file delete -force okt_sk.mag
load okt_sk -force
snap internal

box -1000um -1000um 1000um 1000um
select area
delete
select clear

# device sizes
set cc_side 30.0
set c_unit 10.0
set c1_units 6
set c2_units 2
set cb_side 30.0
set arm_length 4.1
set rsk_segments 5
set rsk_length 14.0
set rb_segments 5
set rb_length 10.0
set mf_length 0.3
set mcs_length 0.5
set row_fingers 40

# floorplan
set width 150.0
set height 75.0
set rail 5.0
set cc_x 3.0
set cc_y 6.3
set mim_gap 1.2
set row_gap 1.6
set c_x 81.5
set c_y 6.3
set row_pitch 6.31

# generated device with the lower left of its bounding box at x y
proc place {name type x y args} {
    box 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    return [move_cell $name $x $y]
}

# mim unit: lower left of its metal 3 plate at x y
proc mim {name side x y} {
    place $name sky130_fd_pr__cap_mim_m3_1 $x $y w $side l $side
}

# m4 to m2 through a metal 3 island, kept clear of the capacitors
proc island {x1 y1 x2 y2 m4y1 m4y2 m2y1 m2y2} {
    rect m3 $x1 $y1 $x2 $y2
    cut via3 m3 m4 [expr {$x1 + 0.2}] [expr {$m4y1 + 0.1}] [expr {$x2 - 0.2}] [expr {$m4y2 - 0.1}] 0.1
    cut via2 m2 m3 [expr {$x1 + 0.2}] [expr {$m2y1 + 0.1}] [expr {$x2 - 0.2}] [expr {$m2y2 - 0.1}] 0.1
}

# via1 onto a 0.25 um resistor pad, the pad widened in metal 1
proc pad_via {x y} {
    rect m1 [expr {$x - 0.3}] [expr {$y - 0.4}] [expr {$x + 0.3}] [expr {$y + 0.4}]
    cut via1 m1 m2 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}] 0.1
}

# resistor pad centres: segment x and the y of its two ends
proc res_x {b pitch width k} { return [expr {[lindex $b 0] + $width / 2.0 + $k * $pitch}] }
proc res_ends {b} {
    set yc [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]
    set d [expr {([lindex $b 3] - [lindex $b 1]) / 2.0 - 1.08}]
    return [list [expr {$yc - $d}] [expr {$yc + $d}]]
}

# series chain: jumpers alternate ends, the first at the given end
proc chain {b pitch width n first} {
    lassign [res_ends $b] low high
    for {set k 0} {$k < $n - 1} {incr k} {
        set xa [res_x $b $pitch $width $k]
        set y [expr {($k % 2 == 0) == ($first eq "top") ? $high : $low}]
        rect m1 [expr {$xa - 0.125}] [expr {$y - 0.3}] [expr {$xa + $pitch + 0.125}] [expr {$y + 0.3}]
    }
}

# pfet finger rows: strip centres, even strips and odd strips on their own met2 bars
proc pitch_of {l} { return [expr {$l + 0.29}] }
proc strip_x {b l n k} {
    set cx [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]
    return [expr {$cx + ($k - $n / 2.0) * [pitch_of $l]}]
}
proc centre_y {b} { return [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}] }

# even strips on the upper bar, odd strips on the lower bar; bars run from left to right
proc strips {b l n upper_left upper_right lower_left lower_right} {
    set cy [centre_y $b]
    for {set k 0} {$k <= $n} {incr k} {
        set x [strip_x $b $l $n $k]
        if {$k % 2 == 0} {
            cut via1 m1 m2 [expr {$x - 0.13}] [expr {$cy + 0.4}] [expr {$x + 0.13}] [expr {$cy + 2.1}] 0.0
            rect m1 [expr {$x - 0.13}] [expr {$cy + 0.35}] [expr {$x + 0.13}] [expr {$cy + 2.15}]
        } else {
            cut via1 m1 m2 [expr {$x - 0.13}] [expr {$cy - 2.1}] [expr {$x + 0.13}] [expr {$cy - 0.4}] 0.0
            rect m1 [expr {$x - 0.13}] [expr {$cy - 2.15}] [expr {$x + 0.13}] [expr {$cy - 0.35}]
        }
    }
    rect m2 $upper_left [expr {$cy + 0.3}] $upper_right [expr {$cy + 2.2}]
    rect m2 $lower_left [expr {$cy - 2.2}] $lower_right [expr {$cy - 0.3}]
}

# gate bar over the top contacts, out to x
proc gate_bar {b l n x} {
    set cy [centre_y $b]
    set left [expr {[strip_x $b $l $n 0] + 0.2}]
    set right [expr {[strip_x $b $l $n $n] - 0.2}]
    rect m1 [expr {min($left, $x)}] [expr {$cy + 2.5}] [expr {max($right, $x)}] [expr {$cy + 2.78}]
}

# rails with the substrate taps under vss
rect m1 0 0 $width $rail
rect m1 0 [expr {$height - $rail}] $width $height
rect psd 0.4 1.0 106.0 2.2
rect psc 0.5 1.2 105.9 1.6
rect li 0.4 1.0 106.0 2.4
rect mcon 0.5 1.9 105.9 2.3

# coupling capacitor: four units, top plates skin, bottom plates in
set cc_pitch_x [expr {$cc_side + 1.86 + $mim_gap}]
set cc_pitch_y [expr {$cc_side + 0.4 + $row_gap}]
set k 0
foreach name {xcc2a xcc2b xcc2c xcc2d} {
    set cx [expr {$cc_x + ($k % 2) * $cc_pitch_x}]
    set cy [expr {$cc_y + ($k / 2) * $cc_pitch_y}]
    mim $name $cc_side $cx $cy
    set cc($k) [list $cx $cy]
    incr k
}
set cc_right [expr {$cc_x + $cc_pitch_x + $cc_side + 1.86}]
set cc_top [expr {$cc_y + $cc_pitch_y + $cc_side + 0.4}]
# bottom plates on one met3 sheet, out to the in pin at the left edge
rect m3 $cc_x $cc_y $cc_right $cc_top
set in_low 63.3
set in_high 65.3
rect m3 0.3 [expr {$in_low - 0.4}] $cc_x [expr {$in_high + 0.4}]
cut via2 m2 m3 0.5 [expr {$in_low + 0.2}] 1.7 [expr {$in_high - 0.2}] 0.1
rect m2 0 $in_low 2.0 $in_high
# top plates: a met4 bar between the rows, round the ends of the bottom plate contacts
set skin_low [expr {$cc_y + $cc_side + 0.8}]
set skin_high [expr {$skin_low + 0.8}]
rect m4 [expr {$cc_x + 0.4}] $skin_low 70.4 $skin_high
foreach k {0 1 2 3} {
    lassign $cc($k) cx cy
    set mid [expr {$cx + 0.2 + $cc_side / 2.0}]
    if {$k < 2} {
        rect m4 [expr {$mid - 1.0}] [expr {$cy + $cc_side - 1.0}] [expr {$mid + 1.0}] $skin_high
    } else {
        rect m4 [expr {$mid - 1.0}] $skin_low [expr {$mid + 1.0}] [expr {$cy + 1.0}]
    }
}

# filter arms: dummy, r1, r2, dummy
set arm_pitch 1.89
set arm_width 1.41
set arm_box [place xr12 sky130_fd_pr__res_high_po_1p41 71.0 30.6 l $arm_length nx 4 guard 0]
lassign [res_ends $arm_box] arm_low arm_high
# r1 and r2 joined at the top: n1
set x1 [res_x $arm_box $arm_pitch $arm_width 1]
set x2 [res_x $arm_box $arm_pitch $arm_width 2]
rect m1 [expr {$x1 - 0.655}] [expr {$arm_high - 1.05}] [expr {$x2 + 0.655}] [expr {$arm_high + 1.05}]
# dummies: both ends to vss
foreach k {0 3} side {-1 1} {
    set x [res_x $arm_box $arm_pitch $arm_width $k]
    set edge [expr {$x + $side * 0.655}]
    rect m1 [expr {min($edge, $edge + $side * 0.5)}] [expr {$arm_low - 1.05}] [expr {max($edge, $edge + $side * 0.5)}] [expr {$arm_high + 1.05}]
}
set d0 [expr {[res_x $arm_box $arm_pitch $arm_width 0] - 0.655}]
set d3 [expr {[res_x $arm_box $arm_pitch $arm_width 3] + 0.655}]
rect m1 [expr {$d0 - 0.5}] $rail [expr {$d0 - 0.1}] $arm_low
rect m1 [expr {$d3 + 0.1}] $rail [expr {$d3 + 0.5}] $arm_low

# skin: met4 bar to an island left of the arms, met2 to r1 and to the coupling resistor
island 68.6 [expr {$arm_low - 0.8}] 70.4 [expr {$skin_high + 0.3}] $skin_low $skin_high [expr {$arm_low - 0.6}] [expr {$arm_low + 0.6}]
rect m2 68.6 [expr {$arm_low - 0.6}] [expr {$x1 + 0.4}] [expr {$arm_low + 0.6}]
pad_via $x1 $arm_low

# coupling resistor, skin at the top of the first segment, vbs at the bottom of the last
# segment pitch of the 0.35 um resistors
set seg 0.83
set rsk_box [place xrsk sky130_fd_pr__res_high_po_0p35 71.5 10.0 l $rsk_length nx $rsk_segments guard 0]
chain $rsk_box $seg 0.35 $rsk_segments bottom
lassign [res_ends $rsk_box] rsk_low rsk_high
set xs [res_x $rsk_box $seg 0.35 0]
pad_via $xs $rsk_high
rect m2 68.6 [expr {$rsk_high - 0.5}] [expr {$xs + 0.4}] [expr {$rsk_high + 0.5}]
rect m2 68.6 [expr {$rsk_high - 0.5}] 69.8 [expr {$arm_low + 0.6}]
set xv [res_x $rsk_box $seg 0.35 [expr {$rsk_segments - 1}]]
pad_via $xv $rsk_low
set vbs_x $xv
rect m2 [expr {$vbs_x - 1.0}] 0 [expr {$vbs_x + 1.0}] [expr {$rsk_low + 0.5}]

# filter capacitors: one 10 um unit two to a row, c2's rows over vss at the bottom, c1's above
set c_pitch_x [expr {$c_unit + 1.86 + $mim_gap}]
set c_pitch_y [expr {$c_unit + 0.4 + $row_gap}]
set c_right [expr {$c_x + $c_pitch_x + $c_unit + 1.86}]
set c2_rows [expr {($c2_units + 1) / 2}]
set c1_rows [expr {($c1_units + 1) / 2}]
set c_rows [expr {$c2_rows + $c1_rows}]
proc c_row_y {row} {
    global c_y c_pitch_y
    return [expr {$c_y + $row * $c_pitch_y}]
}
# met4 bar in the gap above a row, clear of the bottom plate contacts
proc c_gap_y {row} {
    global c_unit
    return [expr {[c_row_y $row] + $c_unit + 0.8}]
}
set units {}
for {set k 0} {$k < $c2_units} {incr k} {lappend units [list xc2_$k [expr {$k / 2}] [expr {$k % 2}]]}
for {set k 0} {$k < $c1_units} {incr k} {lappend units [list xc1_$k [expr {$c2_rows + $k / 2}] [expr {$k % 2}]]}
foreach unit $units {
    lassign $unit name row column
    set x [expr {$c_x + $column * $c_pitch_x}]
    set y [c_row_y $row]
    mim $name $c_unit $x $y
    # top plate up to the bar above its row, and down to the bar below within the same capacitor
    set mid [expr {$x + 0.2 + $c_unit / 2.0}]
    rect m4 [expr {$mid - 0.6}] [expr {$y + $c_unit - 1.0}] [expr {$mid + 0.6}] [expr {[c_gap_y $row] + 0.8}]
    if {$row > 0 && $row != $c2_rows} {
        rect m4 [expr {$mid - 0.6}] [c_gap_y [expr {$row - 1}]] [expr {$mid + 0.6}] [expr {$y + 1.0}]
    }
}
for {set row 0} {$row < $c_rows} {incr row} {
    rect m4 $c_x [c_gap_y $row] $c_right [expr {[c_gap_y $row] + 0.8}]
}

# bottom plates: c2's sheet to the vss rail, c1's sheet up and out to the fb pin
set c1_bottom [c_row_y $c2_rows]
set c_top [expr {[c_row_y [expr {$c_rows - 1}]] + $c_unit + 0.4}]
rect m3 $c_x $c_y $c_right [expr {$c1_bottom - $row_gap}]
rect m3 [expr {$c_x + 10.0}] 1.0 [expr {$c_x + 14.0}] $c_y
cut via2 m2 m3 [expr {$c_x + 10.3}] 1.3 [expr {$c_x + 13.7}] 2.1 0.1
cut via1 m1 m2 [expr {$c_x + 10.3}] 2.7 [expr {$c_x + 13.7}] 3.5 0.1
rect m2 [expr {$c_x + 10.2}] 1.2 [expr {$c_x + 13.8}] 3.6
rect m3 $c_x $c1_bottom $c_right $c_top
set fb_low [expr {$c_top + 0.6}]
set fb_high [expr {$fb_low + 1.2}]
rect m3 [expr {$c_right - 6.0}] $c_top $c_right [expr {$fb_high + 0.1}]
cut via2 m2 m3 [expr {$c_right - 5.7}] [expr {$fb_low + 0.1}] [expr {$c_right - 0.3}] [expr {$fb_high - 0.1}] 0.1
# fb crosses under the mirror capacitor on met2, over the out trunk on met3
set fb_turn 143.4
rect m2 [expr {$c_right - 5.8}] $fb_low [expr {$fb_turn + 0.6}] $fb_high
cut via2 m2 m3 [expr {$fb_turn + 0.1}] [expr {$fb_low + 0.1}] [expr {$fb_turn + 0.5}] [expr {$fb_high - 0.1}] 0.1
rect m3 $fb_turn $fb_low $width $fb_high

# n2: the bar above c2's rows, out to the arms and the follower gate
set n2_low [c_gap_y [expr {$c2_rows - 1}]]
set n2_high [expr {$n2_low + 0.8}]
rect m4 78.6 $n2_low 109.8 $n2_high
island 78.6 [expr {$n2_low - 1.6}] 80.2 [expr {$n2_high + 0.1}] $n2_low $n2_high [expr {$n2_low - 1.5}] [expr {$n2_low - 0.4}]
rect m2 78.6 [expr {min($n2_low - 1.5, $arm_low - 0.6)}] 80.2 [expr {max($n2_low - 0.4, $arm_low + 0.6)}]
rect m2 [expr {$x2 - 0.4}] [expr {$arm_low - 0.6}] 80.2 [expr {$arm_low + 0.6}]
pad_via $x2 $arm_low

# n1: the bar above c1's rows, over the arms to their top jumper
set n1_low [c_gap_y [expr {$c_rows - 1}]]
set n1_high [expr {$n1_low + 0.8}]
rect m4 76.4 $n1_low $c_x $n1_high
island 76.4 [expr {$arm_high - 0.6}] 78.0 [expr {$n1_high + 0.1}] $n1_low $n1_high [expr {$arm_high - 0.4}] [expr {$arm_high + 0.6}]
set xj [expr {($x1 + $x2) / 2.0}]
cut via1 m1 m2 [expr {$xj - 0.3}] [expr {$arm_high - 0.3}] [expr {$xj + 0.3}] [expr {$arm_high + 0.3}] 0.1
rect m2 [expr {$xj - 0.4}] [expr {$arm_high - 0.4}] 78.0 [expr {$arm_high + 0.6}]

# mirror gate resistor, vb at the bottom of the first segment, vbf at the top of the last
set rb_box [place xrb sky130_fd_pr__res_high_po_0p35 111.0 6.0 l $rb_length nx $rb_segments guard 0]
chain $rb_box $seg 0.35 $rb_segments top
lassign [res_ends $rb_box] rb_low rb_high
set vb_x [res_x $rb_box $seg 0.35 0]
pad_via $vb_x $rb_low
rect m2 [expr {$vb_x - 1.0}] 0 [expr {$vb_x + 1.0}] [expr {$rb_low + 0.5}]
set vbf_x [res_x $rb_box $seg 0.35 [expr {$rb_segments - 1}]]
set vbf_y [expr {$rb_high + 1.6}]
rect m1 [expr {$vbf_x - 0.125}] $rb_high [expr {$vbf_x + 0.125}] [expr {$vbf_y + 0.3}]
set vbf_trunk 147.5
rect m1 [expr {$vbf_x - 0.125}] [expr {$vbf_y - 0.3}] [expr {$vbf_trunk + 0.6}] [expr {$vbf_y + 0.3}]

# follower: two rows of 40 fingers in their own well at out, gates to the left
set mf_x 110.5
set mf_y 24.18
set mf_box(0) [place xmf_0 sky130_fd_pr__pfet_01v8 $mf_x $mf_y w 5 l $mf_length nf $row_fingers topc 1 botc 0 viagr 100]
set mf_box(1) [place xmf_1 sky130_fd_pr__pfet_01v8 $mf_x [expr {$mf_y + $row_pitch}] w 5 l $mf_length nf $row_fingers topc 1 botc 0]
set out_trunk_left 144.5
set out_trunk_right 146.0
set vss_trunk_left 107.0
set vss_trunk_right 107.8
set n2_trunk_left 108.9
set n2_trunk_right 109.4
foreach row {0 1} {
    set b $mf_box($row)
    strips $b $mf_length $row_fingers [expr {[lindex $b 0] + 0.4}] $out_trunk_right $vss_trunk_left [expr {[lindex $b 2] - 0.6}]
    gate_bar $b $mf_length $row_fingers $n2_trunk_left
}
rect m2 $vss_trunk_left 2.0 $vss_trunk_right [expr {[centre_y $mf_box(1)] - 0.3}]
cut via1 m1 m2 [expr {$vss_trunk_left + 0.1}] 2.5 [expr {$vss_trunk_right - 0.1}] 4.5 0.0
set ring_x [expr {[lindex $mf_box(0) 2] - 0.265}]
set cy [centre_y $mf_box(0)]
cut via1 m1 m2 [expr {$ring_x - 0.13}] [expr {$cy + 0.45}] [expr {$ring_x + 0.13}] [expr {$cy + 2.05}] 0.0
rect m1 [expr {$ring_x - 0.13}] [expr {$cy + 0.4}] [expr {$ring_x + 0.13}] [expr {$cy + 2.1}]
rect m1 $n2_trunk_left [expr {min($n2_low - 1.4, [centre_y $mf_box(0)] + 2.5)}] $n2_trunk_right [expr {max($n2_low - 0.5, [centre_y $mf_box(1)] + 2.78)}]
island 108.2 [expr {$n2_low - 1.6}] 109.8 [expr {$n2_high + 0.1}] $n2_low $n2_high [expr {$n2_low - 1.5}] [expr {$n2_low - 0.4}]
cut via1 m1 m2 [expr {$n2_trunk_left + 0.05}] [expr {$n2_low - 1.3}] [expr {$n2_trunk_right - 0.05}] [expr {$n2_low - 0.6}] 0.0

# current source: two rows of 40 fingers under the vdd rail, gates to the right
set mcs_x 110.5
set mcs_y [expr {$height - $rail - 0.5 - 6.84 - $row_pitch}]
set mcs_box(0) [place xmcs_0 sky130_fd_pr__pfet_01v8 $mcs_x $mcs_y w 5 l $mcs_length nf $row_fingers topc 1 botc 0 viagl 100]
set mcs_box(1) [place xmcs_1 sky130_fd_pr__pfet_01v8 $mcs_x [expr {$mcs_y + $row_pitch}] w 5 l $mcs_length nf $row_fingers topc 1 botc 0]
set vdd_trunk_left 108.6
set vdd_trunk_right 109.4
foreach row {0 1} {
    set b $mcs_box($row)
    strips $b $mcs_length $row_fingers $vdd_trunk_left [expr {[lindex $b 2] - 0.6}] [expr {[lindex $b 0] + 0.4}] $out_trunk_right
    gate_bar $b $mcs_length $row_fingers [expr {$vbf_trunk + 0.6}]
}
rect m2 $vdd_trunk_left [expr {[centre_y $mcs_box(0)] + 0.3}] $vdd_trunk_right $height
cut via1 m1 m2 [expr {$vdd_trunk_left + 0.1}] [expr {$height - $rail + 0.5}] [expr {$vdd_trunk_right - 0.1}] [expr {$height - 0.5}] 0.0
set ring_x [expr {[lindex $mcs_box(0) 0] + 0.265}]
set cy [centre_y $mcs_box(0)]
cut via1 m1 m2 [expr {$ring_x - 0.13}] [expr {$cy + 0.45}] [expr {$ring_x + 0.13}] [expr {$cy + 2.05}] 0.0
rect m1 [expr {$ring_x - 0.13}] [expr {$cy + 0.4}] [expr {$ring_x + 0.13}] [expr {$cy + 2.1}]
rect m2 $out_trunk_left [expr {[centre_y $mf_box(0)] + 0.3}] $out_trunk_right [expr {[centre_y $mcs_box(1)] + 2.2}]
rect m1 $vbf_trunk $vbf_y [expr {$vbf_trunk + 0.6}] [expr {[centre_y $mcs_box(1)] + 2.78}]

# mirror gate capacitor over the current source: top plate vbf, bottom plate vdd
set cb_x 111.0
set cb_y 38.6
mim xcb $cb_side $cb_x $cb_y
set cb_mid [expr {$cb_x + 0.2 + $cb_side - 3.0}]
rect m4 [expr {$cb_mid - 1.0}] [expr {$cb_y - 1.0}] [expr {$cb_mid + 1.0}] [expr {$cb_y + 1.0}]
rect m4 [expr {$cb_mid - 1.0}] [expr {$cb_y - 1.0}] 149.1 [expr {$cb_y - 0.3}]
island 147.3 [expr {$cb_y - 3.2}] 149.1 [expr {$cb_y - 0.1}] [expr {$cb_y - 1.0}] [expr {$cb_y - 0.3}] [expr {$cb_y - 3.0}] [expr {$cb_y - 2.0}]
cut via1 m1 m2 [expr {$vbf_trunk + 0.05}] [expr {$cb_y - 2.9}] [expr {$vbf_trunk + 0.55}] [expr {$cb_y - 2.1}] 0.0
# bottom plate up to the vdd rail
set cb_tab [expr {$cb_x + 8.0}]
rect m3 $cb_tab [expr {$cb_y + $cb_side}] [expr {$cb_tab + 4.0}] [expr {$height - 0.5}]
cut via2 m2 m3 [expr {$cb_tab + 0.3}] [expr {$height - $rail + 0.6}] [expr {$cb_tab + 3.7}] [expr {$height - 1.8}] 0.1
cut via1 m1 m2 [expr {$cb_tab + 0.3}] [expr {$height - 1.4}] [expr {$cb_tab + 3.7}] [expr {$height - 0.7}] 0.1
rect m2 [expr {$cb_tab + 0.2}] [expr {$height - $rail + 0.5}] [expr {$cb_tab + 3.8}] [expr {$height - 0.6}]

# out to the right edge
set out_low 45.0
set out_high 47.0
rect m2 $out_trunk_left $out_low $width $out_high

# ports in schematic order
proc pin {name layer x1 y1 x2 y2 number} {
    box [snapped $x1]um [snapped $y1]um [snapped $x2]um [snapped $y2]um
    label $name center $layer
    port make $number
}
pin in m2 0 $in_low 2.0 $in_high 1
pin out m2 [expr {$width - 2.0}] $out_low $width $out_high 2
pin fb m3 [expr {$width - 2.0}] $fb_low $width $fb_high 3
pin vb m2 [expr {$vb_x - 1.0}] 0 [expr {$vb_x + 1.0}] 2.0 4
pin vbs m2 [expr {$vbs_x - 1.0}] 0 [expr {$vbs_x + 1.0}] 2.0 5
pin vdd m1 0 [expr {$height - $rail}] $width $height 6
pin vss m1 0 0 $width $rail 7

# inner nets that benches probe, labelled so that the extracted netlist keeps their names
foreach {name x1 y1 x2 y2} [list \
        skin 68.6 $rsk_high 69.8 [expr {$rsk_high + 1.0}] \
        n1 [expr {$xj - 0.4}] [expr {$arm_high - 0.4}] 78.0 [expr {$arm_high + 0.6}] \
        n2 78.6 [expr {$arm_low - 0.6}] 80.2 [expr {$arm_low + 0.6}]] {
    box [snapped $x1]um [snapped $y1]um [snapped $x2]um [snapped $y2]um
    label $name center m2
}

select top cell
box 0 0 [snapped $width]um [snapped $height]um
property FIXED_BBOX "0 0 [expr {round($width * 200)}] [expr {round($height * 200)}]"
puts "okt_sk size [format %.2f $width] x [format %.2f $height]"
writeall force
cd $root
quit -noprompt
