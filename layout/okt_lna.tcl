source [file join [file dirname [file normalize [info script]]] draw.tcl]
set root [pwd]
file mkdir build/layout
cd build/layout
load okt_lna -force
snap internal

# start from an empty cell
box -1000um -1000um 1000um 1000um
select area
delete
select clear

# device sizes
set finger 5.0
set input_length 0.3
set input_fingers 49
set reference_fingers 3
set dummy_fingers 2
set cascode_length 0.15
set cascode_fingers 24
set switch_length 0.35
set switch_fingers 24
set gate_resistor_length 9.6
set load_resistor_length 3.0
set cgs_unit 30.0
set cgs_trim 26.4
set c1a_side 30.0
set c1b_side 27.6

# floorplan
set width 170.0
set height 109.0
set rail 5.0
set row1 11.5
set mim_bottom 7.5
set mim_pitch 31.6
set column_pitch 33.0
set first_column 19.7

proc place {name x y} {
    return [move_cell $name $x $y]
}

# a second device of the same size reuses the generated cell
proc nfet {name type length fingers contacts} {
    global finger generated
    box 0 0 0 0
    set key "$type $length $fingers $contacts"
    if {[info exists generated($key)]} {
        # magic refuses an identical instance on top of the first
        box 500um 500um 500um 500um
        getcell $generated($key)
        identify $name
        select clear
        return
    }
    if {$contacts eq "bottom"} {
        magic::gencell sky130::$type $name w $finger l $length nf $fingers guard 0 topc 0 botc 1
    } else {
        magic::gencell sky130::$type $name w $finger l $length nf $fingers guard 0 topc 1 botc 0
    }
    set generated($key) [instance list celldef $name]
}

# strip centres, left to right, and which carry the drain
proc strips {b fingers flipped} {
    set llx [lindex $b 0]
    set pitch [expr {([lindex $b 2] - $llx - 0.29) / $fingers}]
    set out {}
    for {set j 0} {$j <= $fingers} {incr j} {
        set k [expr {$flipped ? $fingers - $j : $j}]
        lappend out [list [expr {$llx + 0.145 + $j * $pitch}] [expr {$k % 2 == 0 ? "d" : "s"}]]
    }
    return $out
}

proc gates {b fingers} {
    set llx [lindex $b 0]
    set pitch [expr {([lindex $b 2] - $llx - 0.29) / $fingers}]
    return [list [expr {$llx + 0.145 + 0.5 * $pitch - 0.145}] \
                 [expr {$llx + 0.145 + ($fingers - 0.5) * $pitch + 0.145}]]
}

# via1 on every strip of one kind
proc strap {list kind y1 y2} {
    foreach strip $list {
        if {[lindex $strip 1] eq $kind} {
            set x [lindex $strip 0]
            cut via1 m1 m2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
        }
    }
}

proc extend {list kind y1 y2} {
    foreach strip $list {
        if {[lindex $strip 1] eq $kind} {
            set x [lindex $strip 0]
            rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
        }
    }
}

proc ends {list kind} {
    set xs {}
    foreach strip $list {
        if {[lindex $strip 1] eq $kind} { lappend xs [lindex $strip 0] }
    }
    return [list [expr {[lindex $xs 0] - 0.115}] [expr {[lindex $xs end] + 0.115}]]
}

# input row: dummy, m1 half, reference, m1 half, dummy
nfet dummy_left sky130_fd_pr__nfet_01v8 $input_length $dummy_fingers bottom
nfet input_left sky130_fd_pr__nfet_01v8 $input_length $input_fingers bottom
nfet reference sky130_fd_pr__nfet_01v8 $input_length $reference_fingers bottom
nfet input_right sky130_fd_pr__nfet_01v8 $input_length $input_fingers bottom
nfet dummy_right sky130_fd_pr__nfet_01v8 $input_length $dummy_fingers bottom
select cell input_right
sideways
select clear

set tap_column 21.5
set gap 0.5
set bottom [expr {$row1 - 0.44}]
set x [expr {$tap_column + 0.6 + 1.0}]
foreach name {dummy_left input_left reference input_right dummy_right} {
    set box($name) [place $name $x $bottom]
    set x [expr {[lindex $box($name) 2] + $gap}]
}
set top1 [expr {$row1 + $finger}]
set in_left [strips $box(input_left) $input_fingers 0]
set in_right [strips $box(input_right) $input_fingers 1]
set ref [strips $box(reference) $reference_fingers 0]
set ref_llx [lindex $box(reference) 0]
set ref_urx [lindex $box(reference) 2]
set ref_centre [expr {($ref_llx + $ref_urx) / 2.0}]

# cascode halves above, clear of the reference column
set x2 [expr {$row1 + $finger + 0.5 + 4.0 + 0.3 + 0.9}]
nfet cascode_left sky130_fd_pr__nfet_01v8 $cascode_length $cascode_fingers top
nfet cascode_right sky130_fd_pr__nfet_01v8 $cascode_length $cascode_fingers top
select cell cascode_left
set b [box values]
set cascode_width [expr {([lindex $b 2] - [lindex $b 0]) / 200.0}]
select clear
set box(cascode_left) [place cascode_left [expr {$ref_llx - 0.68 - $cascode_width}] [expr {$x2 - 0.44}]]
set box(cascode_right) [place cascode_right [expr {$ref_urx + 1.27}] [expr {$x2 - 0.44}]]
set top2 [expr {$x2 + $finger}]
set cas_left [strips $box(cascode_left) $cascode_fingers 0]
set cas_right [strips $box(cascode_right) $cascode_fingers 0]

# guard ring round the input stage and the gate network
set ring_left 0.8
set ring_right [expr {[lindex $box(dummy_right) 2] + 1.0}]
set ring_bottom 5.5
set ring_top [expr {$top2 + 1.8}]
proc tap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    set horizontal [expr {($x2 - $x1) > ($y2 - $y1)}]
    if {$horizontal} {
        set c [expr {($y1 + $y2) / 2.0}]
        rect li [expr {$x1 + 0.1}] [expr {$c - 0.215}] [expr {$x2 - 0.1}] [expr {$c + 0.215}]
        rect psc [expr {$x1 + 0.2}] [expr {$c - 0.085}] [expr {$x2 - 0.2}] [expr {$c + 0.085}]
        rect m1 [expr {$x1 + 0.1}] [expr {$c - 0.215}] [expr {$x2 - 0.1}] [expr {$c + 0.215}]
        rect mcon [expr {$x1 + 0.2}] [expr {$c - 0.085}] [expr {$x2 - 0.2}] [expr {$c + 0.085}]
    } else {
        set c [expr {($x1 + $x2) / 2.0}]
        rect li [expr {$c - 0.215}] [expr {$y1 + 0.1}] [expr {$c + 0.215}] [expr {$y2 - 0.1}]
        rect psc [expr {$c - 0.085}] [expr {$y1 + 0.2}] [expr {$c + 0.085}] [expr {$y2 - 0.2}]
        rect m1 [expr {$c - 0.215}] [expr {$y1 + 0.1}] [expr {$c + 0.215}] [expr {$y2 - 0.1}]
        rect mcon [expr {$c - 0.085}] [expr {$y1 + 0.2}] [expr {$c + 0.085}] [expr {$y2 - 0.2}]
    }
}
tap $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.6}]
tap $ring_left [expr {$ring_top - 0.6}] $ring_right $ring_top
tap $ring_left $ring_bottom [expr {$ring_left + 0.6}] $ring_top
tap [expr {$ring_right - 0.6}] $ring_bottom $ring_right $ring_top
tap $tap_column $ring_bottom [expr {$tap_column + 0.6}] $ring_top
rect m1 $ring_left $rail $ring_right [expr {$ring_bottom + 0.3}]

# dummies tied to the ring
foreach {name side} [list dummy_left [expr {$tap_column + 0.3}] dummy_right [expr {$ring_right - 0.3}]] {
    set b $box($name)
    rect m1 [lindex $b 0] [expr {$row1 - 0.45}] [lindex $b 2] $top1
    rect m1 [expr {min($side, [lindex $b 0])}] [expr {$row1 - 0.45}] [expr {max($side, [lindex $b 2])}] [expr {$row1 + 0.5}]
}

# input gate straps and gate bus
set gate_low 7.9
set gate_high 10.1
foreach name {input_left input_right} {
    set g [gates $box($name) $input_fingers]
    # under 3 um tall, clear of the wide-metal spacing to the strips
    rect m1 [lindex $g 0] [expr {$gate_low + 0.7}] [lindex $g 1] [expr {$row1 - 0.16}]
    cut via1 m1 m2 [expr {[lindex $g 0] + 0.2}] [expr {$gate_low + 0.9}] [expr {[lindex $g 1] - 0.2}] [expr {$gate_high - 0.2}]
}
rect m2 0 $gate_low [lindex [gates $box(input_right) $input_fingers] 1] $gate_high

# reference: gate and drain on vb, source up to the ring
set g [gates $box(reference) $reference_fingers]
rect m1 [lindex $g 0] 6.3 [lindex $g 1] [expr {$row1 - 0.16}]
rect m2 $ref_llx 10.45 $ref_urx [expr {$row1 + 0.66}]
cut via1 m1 m2 [expr {[lindex $g 0] + 0.1}] 10.65 [expr {[lindex $g 1] - 0.1}] 11.15
strap $ref d [expr {$row1 + 0.2}] [expr {$row1 + 0.6}]
extend $ref s $top1 [expr {$top1 + 0.8}]
set channel [ends $ref s]
rect m1 [lindex $channel 0] [expr {$top1 + 0.5}] [lindex $channel 1] [expr {$ring_top - 0.3}]

# vb down through the ring to its pin
cut via1 m1 m2 [expr {[lindex $g 0] + 0.1}] 6.45 [expr {[lindex $g 1] - 0.1}] 7.45
rect m2 [expr {$ref_centre - 1.1}] 0 [expr {$ref_centre + 1.1}] 7.6

# source track over the input row, out to the left edge and on to the third gap in the cgs array
set source_low [expr {$row1 + 0.95}]
set source_high [expr {$row1 + 4.9}]
rect m2 0 $source_low [expr {$first_column + 2 * $column_pitch + 17.4}] $source_high
# and down to the gate bus, round the reference's drain
rect m2 0 [expr {$gate_high + 0.3}] [expr {$ref_llx - 0.4}] $source_low
rect m2 [expr {$ref_urx + 0.4}] [expr {$gate_high + 0.3}] [expr {$first_column + 2 * $column_pitch + 17.4}] $source_low
strap $in_left s [expr {$source_low + 0.15}] [expr {$source_high - 0.15}]
strap $in_right s [expr {$source_low + 0.15}] [expr {$source_high - 0.15}]

# drain bus x, met1 and met2 stacked
set bus_low [expr {$top1 + 0.5}]
set bus_high [expr {$top1 + 4.5}]
foreach strips [list $in_left $in_right] {
    extend $strips d $top1 [expr {$bus_low + 0.2}]
    set e [ends $strips d]
    rect m1 [lindex $e 0] $bus_low [lindex $e 1] $bus_high
    cut via1 m1 m2 [expr {[lindex $e 0] + 0.2}] [expr {$bus_low + 0.3}] [expr {[lindex $e 1] - 0.2}] [expr {$bus_high - 0.3}]
}
rect m2 [lindex [ends $in_left d] 0] $bus_low [lindex [ends $in_right d] 1] $bus_high

# cascode: gate straps on vdd, sources on x, drains on t1
set t1_low [expr {$x2 + 2.7}]
set t1_high [expr {$x2 + 4.85}]
foreach name {cascode_left cascode_right} strips [list $cas_left $cas_right] {
    set b $box($name)
    set llx [lindex $b 0]
    set urx [lindex $b 2]
    rect m1 [expr {$llx - 0.8}] [expr {$x2 - 0.9}] [expr {$urx + 0.8}] [expr {$x2 - 0.16}]
    rect m1 [expr {$llx - 0.8}] [expr {$top2 + 0.16}] [expr {$urx + 0.8}] [expr {$top2 + 1.0}]
    rect m1 [expr {$llx - 0.8}] [expr {$x2 - 0.9}] [expr {$llx - 0.3}] [expr {$top2 + 1.0}]
    rect m1 [expr {$urx + 0.3}] [expr {$x2 - 0.9}] [expr {$urx + 0.8}] [expr {$top2 + 1.0}]
    rect m2 [expr {$llx - 0.1}] $bus_low [expr {$urx + 0.1}] [expr {$x2 + 2.3}]
    strap $strips s [expr {$x2 + 0.15}] [expr {$x2 + 2.15}]
    strap $strips d [expr {$t1_low + 0.15}] [expr {$t1_high - 0.15}]
    set centre [expr {($llx + $urx) / 2.0}]
    cut via1 m1 m2 [expr {$centre - 0.4}] [expr {$top2 + 0.3}] [expr {$centre + 0.4}] [expr {$top2 + 0.85}]
    rect m2 [expr {$centre - 0.5}] [expr {$top2 + 0.2}] [expr {$centre + 0.5}] [expr {$height - 0.3}]
    cut via1 m1 m2 [expr {$centre - 0.35}] [expr {$height - $rail + 0.3}] [expr {$centre + 0.35}] [expr {$height - 0.6}]
}
set left_urx [lindex $box(cascode_left) 2]
set right_llx [lindex $box(cascode_right) 0]
rect m2 [expr {[lindex $box(cascode_left) 0] - 0.1}] $t1_low [expr {[lindex $box(cascode_right) 2] + 0.1}] $t1_high
rect m2 [expr {$left_urx + 0.1}] $t1_low [expr {$right_llx - 0.1}] [expr {$top2 + 1.5}]
set t1_exit [expr {[lindex $box(cascode_right) 2] + 0.5}]
rect m2 $t1_exit [expr {$x2 + 0.5}] $width [expr {$top2 + 1.5}]
rect m2 [expr {[lindex $box(cascode_right) 2] - 0.1}] $t1_low [expr {$t1_exit + 0.1}] $t1_high

# gate network: resistor along the source track, switch above it; the switch's fingers span the
# compartment from the chg riser on its left to g's riser at the resistor's right end
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 gate_resistor l $gate_resistor_length guard 0
select cell gate_resistor
rotate 90
select clear
set b [place gate_resistor 0 17.825]
set rg_right 19.8
set box(gate_resistor) [place gate_resistor [expr {$rg_right - ([lindex $b 2] - [lindex $b 0])}] 17.825]
set rg_llx [lindex $box(gate_resistor) 0]
set rg_urx [lindex $box(gate_resistor) 2]
set rg_y [expr {([lindex $box(gate_resistor) 1] + [lindex $box(gate_resistor) 3]) / 2.0}]
nfet switch sky130_fd_pr__nfet_01v8_lvt $switch_length $switch_fingers top
set box(switch) [place switch 2.5 20.5]
set sw [strips $box(switch) $switch_fingers 0]
set sw_lly [lindex $box(switch) 1]

# switch drains to vb, down through the resistor's left end to the pin's route
extend $sw d [expr {$sw_lly - 0.6}] [expr {$sw_lly + 0.2}]
rect m1 [lindex [ends $sw d] 0] [expr {$sw_lly - 0.9}] [lindex [ends $sw d] 1] [expr {$sw_lly - 0.4}]
rect m1 [expr {$rg_llx + 0.3}] 6.3 [expr {$rg_llx + 1.4}] [expr {$sw_lly - 0.4}]
cut via1 m1 m2 [expr {$rg_llx + 0.4}] 6.45 [expr {$rg_llx + 1.3}] 7.45
rect m2 [expr {$rg_llx + 0.25}] 2.0 [expr {$ref_centre}] 3.6
rect m2 [expr {$rg_llx + 0.25}] 2.0 [expr {$rg_llx + 1.45}] 7.6

# switch sources and resistor to g, up through the resistor's right end
set g_track_low [expr {$sw_lly + 2.5}]
set g_track_high [expr {$sw_lly + 4.9}]
rect m2 [lindex [ends $sw s] 0] $g_track_low [expr {$rg_urx - 0.3}] $g_track_high
strap $sw s [expr {$g_track_low + 0.2}] [expr {$g_track_high - 0.2}]
rect m1 [expr {$rg_urx - 1.1}] [expr {$gate_low}] [expr {$rg_urx - 0.3}] [expr {$g_track_high - 0.1}]
cut via1 m1 m2 [expr {$rg_urx - 1.0}] [expr {$g_track_low + 0.2}] [expr {$rg_urx - 0.4}] [expr {$g_track_high - 0.3}]
cut via1 m1 m2 [expr {$rg_urx - 1.0}] [expr {$gate_low + 0.2}] [expr {$rg_urx - 0.4}] [expr {$gate_high - 0.2}]

# the source track taller from the pin to the row, under the g track
rect m2 0 $source_low [expr {$tap_column + 3.1}] [expr {$g_track_low - 0.5}]

# chg's riser up beside the ring's left tap, on over the ring to the hold capacitor and the gate resistor
set g [gates $box(switch) $switch_fingers]
set strap_low [expr {$sw_lly + 5.29}]
rect m1 1.6 6.3 2.1 [expr {$strap_low + 1.6}]
rect m1 1.6 6.3 4.7 7.6
cut via1 m1 m2 2.9 6.45 4.5 7.45
rect m2 2.6 0 4.8 7.6
cut via1 m1 m2 1.72 [expr {$strap_low + 0.9}] 1.98 [expr {$strap_low + 1.5}]

# switch gate strap, out over the ring to the resistor's lower end
rect m1 [lindex $g 0] $strap_low [lindex $g 1] [expr {$strap_low + 0.7}]
set gate_riser [expr {[lindex $g 1] - 1.2}]
cut via1 m1 m2 [expr {$gate_riser + 0.2}] [expr {$strap_low + 0.2}] [expr {$gate_riser + 0.8}] [expr {$strap_low + 0.5}]

# hold capacitor above the ring: the channel on chg, the gate strap on vdd
set hold_finger 10.0
set hold_fingers 4
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8 hold w $hold_finger l 4 nf $hold_fingers guard 0 topc 1 botc 0
set box(hold) [place hold 3.4 [expr {$ring_top + 1.5}]]
set hold_strips [strips $box(hold) $hold_fingers 0]
set hold_lly [lindex $box(hold) 1]
set hold_mid [expr {$hold_lly + 0.44 + $hold_finger / 2.0}]
strap $hold_strips d [expr {$hold_mid - 1.0}] [expr {$hold_mid + 1.0}]
strap $hold_strips s [expr {$hold_mid - 1.0}] [expr {$hold_mid + 1.0}]
rect m2 1.6 [expr {$hold_mid - 1.1}] [expr {[lindex $box(hold) 2] - 0.1}] [expr {$hold_mid + 1.1}]
set hold_gates [gates $box(hold) $hold_fingers]
set hold_strap [expr {$hold_lly + $hold_finger + 0.29}]
rect m1 [lindex $hold_gates 0] $hold_strap [lindex $hold_gates 1] [expr {$hold_strap + 0.7}]
set vdd_riser [expr {[lindex $hold_gates 1] - 1.0}]
cut via1 m1 m2 [expr {$vdd_riser + 0.2}] [expr {$hold_strap + 0.2}] [expr {$vdd_riser + 0.8}] [expr {$hold_strap + 0.5}]
rect m2 $vdd_riser [expr {$hold_strap + 0.1}] [expr {$vdd_riser + 1.0}] [expr {$height - 0.3}]
cut via1 m1 m2 [expr {$vdd_riser + 0.15}] [expr {$height - $rail + 0.3}] [expr {$vdd_riser + 0.85}] [expr {$height - 0.6}]

# gate resistor standing right of the hold capacitor: lower end to the switch gate, upper end to chg
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 gate_feed l 48 guard 0
set box(gate_feed) [place gate_feed 24.0 [expr {$ring_top + 1.5}]]
set feed_x [expr {([lindex $box(gate_feed) 0] + [lindex $box(gate_feed) 2]) / 2.0}]
set feed_low [lindex $box(gate_feed) 1]
set feed_high [lindex $box(gate_feed) 3]
rect m2 $gate_riser [expr {$strap_low + 0.1}] [expr {$gate_riser + 1.0}] [expr {$ring_top - 0.6}]
rect m2 $gate_riser [expr {$ring_top - 1.5}] [expr {$feed_x + 0.5}] [expr {$ring_top - 0.6}]
rect m2 [expr {$feed_x - 0.5}] [expr {$ring_top - 1.5}] [expr {$feed_x + 0.5}] [expr {$feed_low + 2.0}]
rect m1 [expr {$feed_x - 0.4}] [expr {$feed_low + 0.1}] [expr {$feed_x + 0.4}] [expr {$feed_low + 2.0}]
cut via1 m1 m2 [expr {$feed_x - 0.25}] [expr {$feed_low + 0.4}] [expr {$feed_x + 0.25}] [expr {$feed_low + 1.7}]
rect m1 1.6 [expr {$feed_high - 2.0}] [expr {$feed_x + 0.4}] [expr {$feed_high - 0.1}]
cut via1 m1 m2 1.75 [expr {$feed_high - 1.7}] 2.45 [expr {$feed_high - 0.4}]
rect m2 1.6 [expr {$strap_low + 0.8}] 2.6 [expr {$feed_high - 0.1}]

# rails
rect m1 0 0 $width $rail
rect m1 0 [expr {$height - $rail}] $width $height

# gate-source capacitor array
set unit_h [expr {$cgs_unit + 1.6}]
set row_centre [expr {$mim_bottom + $cgs_unit / 2.0 + $mim_pitch}]
for {set c 0} {$c < 4} {incr c} {
    set cx [expr {$first_column + $c * $column_pitch}]
    set rows [expr {$c < 3 ? 3 : 2}]
    box 0 0 0 0
    if {$c == 1 || $c == 2} {
        box [expr {500 + $c}]um 500um [expr {500 + $c}]um 500um
        getcell [instance list celldef cgs_column0]
        identify cgs_column$c
    } else {
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cgs_column$c w $cgs_unit l $cgs_unit nx 1 ny $rows bconnect 0
    }
    select cell cgs_column$c
    set b [box values]
    select clear
    set bw [expr {([lindex $b 2] - [lindex $b 0]) / 200.0}]
    set bh [expr {([lindex $b 3] - [lindex $b 1]) / 200.0}]
    set cy [expr {$mim_bottom + $cgs_unit / 2.0 + ($rows - 1) * $mim_pitch / 2.0}]
    place cgs_column$c [expr {$cx - $bw / 2.0}] [expr {$cy - $bh / 2.0}]
}
set c3 [expr {$first_column + 3 * $column_pitch}]
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cgs_trim w $cgs_unit l $cgs_trim
select cell cgs_trim
set b [box values]
select clear
set bw [expr {([lindex $b 2] - [lindex $b 0]) / 200.0}]
set bh [expr {([lindex $b 3] - [lindex $b 1]) / 200.0}]
place cgs_trim [expr {$c3 - $bw / 2.0}] [expr {$mim_bottom + 2 * $mim_pitch + $cgs_trim / 2.0 - $bh / 2.0}]

# cgs bottom plates on one met3 sheet, tied to s at the left edge
set c0 $first_column
set mim_top [expr {$mim_bottom + 2 * $mim_pitch + $cgs_unit}]
rect m3 [expr {$c0 - 15.93}] [expr {$mim_bottom - 0.2}] [expr {$c3 + 15.93}] [expr {$mim_top + 0.2}]
rect m3 0.4 12.3 [expr {$c0 - 15.9}] [expr {$mim_top + 0.2}]
cut via2 m2 m3 0.7 [expr {$source_low + 0.3}] [expr {$c0 - 15.85}] [expr {$g_track_low - 0.8}]
# the source track strapped to the sheet in the gaps between columns, so that m1's 4 mA
# reaches the pin through the sheet as well; a column's mim layer spans 15.73 um left and
# 14.27 um right of its origin, and via2 keeps 0.1 um from it
for {set c 0} {$c < 3} {incr c} {
    set gap [expr {$first_column + $c * $column_pitch + 14.37}]
    cut via2 m2 m3 $gap [expr {$source_low + 0.3}] [expr {$gap + 2.8}] [expr {$source_high - 0.3}]
}

# cgs top plates to g along the left edge, the bar over the top rail
set bar_low [expr {$mim_top + 0.6}]
set bar_high [expr {$height - 0.3}]
for {set c 0} {$c < 4} {incr c} {
    set cx [expr {$first_column + $c * $column_pitch}]
    rect m4 [expr {$cx - 1.0}] [expr {$mim_top - 6.0}] $cx $bar_high
}
rect m4 [expr {$c3 - 1.0}] [expr {$mim_bottom + $mim_pitch + $cgs_unit - 3.0}] $c3 [expr {$mim_bottom + 2 * $mim_pitch + 3.0}]
rect m4 0.4 $bar_low [expr {$c3 + 1.0}] $bar_high
rect m4 0.4 7.9 3.7 $bar_high
rect m3 0.4 7.9 2.4 11.8
cut via2 m2 m3 0.6 8.1 2.2 9.9
cut via3 m3 m4 0.6 8.1 2.2 11.6

# and from a metal 5 sheet over the array: the input loop's current reaches every plate through via4
# in the strip, the bar and the gaps between rows, where metal 4 now joins the plates across their
# width; via4 may not land on a plate's own contact, and it is drawn in short pieces, since resistance
# extraction puts one node in the middle of each piece
proc via4_row {x1 y1 x2 y2} {
    set n [expr {max(1, round(($x2 - $x1) / 6.0))}]
    set step [expr {($x2 - $x1) / $n}]
    for {set i 0} {$i < $n} {incr i} {
        rect via4 [expr {$x1 + $i * $step}] $y1 [expr {$x1 + ($i + 1) * $step - 0.8}] $y2
    }
}
set plate_left 15.5
set plate_right 14.05
set plate_end 14.8
for {set c 0} {$c < 4} {incr c} {
    set cx [expr {$first_column + $c * $column_pitch}]
    for {set r 0} {$r < 2} {incr r} {
        set gap_low [expr {$mim_bottom + $r * $mim_pitch + $cgs_unit / 2.0 + $plate_end}]
        set gap_high [expr {$mim_bottom + ($r + 1) * $mim_pitch + $cgs_unit / 2.0 - $plate_end}]
        rect m4 [expr {$cx - $plate_left}] [expr {$gap_low - 0.1}] [expr {$cx + $plate_right}] [expr {$gap_high + 0.1}]
        via4_row [expr {$cx - $plate_left + 0.2}] [expr {$gap_low + 0.1}] [expr {$cx + $plate_right + 0.6}] [expr {$gap_high - 0.1}]
    }
}
for {set y 8.1} {$y < $bar_low - 3.0} {set y [expr {$y + 6.0}]} {
    rect via4 0.6 $y 3.5 [expr {$y + 2.9}]
}
via4_row 0.6 [expr {$bar_low + 0.2}] [expr {$c3 + 1.6}] [expr {$bar_high - 0.2}]
rect m5 0.4 7.9 [expr {$c3 + 15.93}] $bar_high

# tank capacitor
set c4 [expr {$c3 + $column_pitch + 0.5}]
foreach name {c1a c1b} side [list $c1a_side $c1b_side] row {1 2} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $side l $side
    select cell $name
    set b [box values]
    select clear
    set bw [expr {([lindex $b 2] - [lindex $b 0]) / 200.0}]
    set bh [expr {([lindex $b 3] - [lindex $b 1]) / 200.0}]
    place $name [expr {$c4 - $bw / 2.0}] [expr {$mim_bottom + $row * $mim_pitch + $side / 2.0 - $bh / 2.0}]
}
set c1_bottom [expr {$mim_bottom + $mim_pitch}]
rect m3 [expr {$c4 - 15.93}] [expr {$c1_bottom - 0.2}] [expr {$c4 + 15.93}] [expr {$height - $rail - 0.5}]
rect m4 [expr {$c4 - 1.0}] [expr {$c1_bottom + $c1a_side - 3.0}] $c4 [expr {$c1_bottom + $mim_pitch + 3.0}]
cut via2 m2 m3 [expr {$c4 - 14.5}] [expr {$mim_top + 1.0}] [expr {$c4 + 14.5}] [expr {$height - $rail - 0.9}]
rect m2 [expr {$c4 - 14.7}] [expr {$mim_top + 0.8}] [expr {$c4 + 14.7}] [expr {$height - 0.3}]
cut via1 m1 m2 [expr {$c4 - 14.5}] [expr {$height - $rail + 0.3}] [expr {$c4 + 14.5}] [expr {$height - 0.6}]

# t1 up to the tank capacitor top plate
set island_x [expr {$c4 + 8.0}]
rect m3 $island_x [expr {$x2 + 1.8}] [expr {$island_x + 5.9}] [expr {$x2 + 11.0}]
cut via2 m2 m3 [expr {$island_x + 0.4}] [expr {$x2 + 2.1}] [expr {$island_x + 5.5}] [expr {$top2 + 1.1}]
cut via3 m3 m4 [expr {$island_x + 0.4}] [expr {$x2 + 7.3}] [expr {$island_x + 5.5}] [expr {$x2 + 10.3}]
rect m4 [expr {$island_x + 0.2}] [expr {$x2 + 7.1}] [expr {$island_x + 5.7}] [expr {$c1_bottom + 6.0}]

# tank resistor, t1 to vdd
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_5p73 load_low l $load_resistor_length
box 500um 500um 500um 500um
getcell [instance list celldef load_low]
identify load_high
select clear
select cell load_low
set b [box values]
select clear
set rw [expr {([lindex $b 2] - [lindex $b 0]) / 200.0}]
set rh [expr {([lindex $b 3] - [lindex $b 1]) / 200.0}]
set rx [expr {$c4 - 2.0}]
set ry [expr {$top2 + 7.3}]
set box(load_low) [place load_low [expr {$rx - $rw / 2.0}] [expr {$ry - $rh / 2.0}]]
set box(load_high) [place load_high [expr {$rx - $rw / 2.0}] [expr {$ry + $rh + 0.8 - $rh / 2.0}]]
set pad_end [expr {$load_resistor_length / 2.0 + 2.05}]
set pad_in [expr {$load_resistor_length / 2.0}]
set ry2 [expr {$ry + $rh + 0.8}]
rect m2 [expr {$rx - 2.5}] [expr {$x2 + 0.5}] [expr {$rx + 2.5}] [expr {$ry - $pad_in - 0.2}]
cut via1 m1 m2 [expr {$rx - 2.3}] [expr {$ry - $pad_end + 0.3}] [expr {$rx + 2.3}] [expr {$ry - $pad_in - 0.4}]
rect m1 [expr {$rx - 2.5}] [expr {$ry + $pad_in + 0.2}] [expr {$rx + 2.5}] [expr {$ry2 - $pad_in - 0.2}]
rect m1 [expr {$rx - 2.5}] [expr {$ry2 + $pad_in + 0.3}] [expr {$width - 1.0}] [expr {$ry2 + $pad_end - 0.3}]
cut via1 m1 m2 [expr {$width - 4.6}] [expr {$ry2 + $pad_in + 0.4}] [expr {$width - 1.4}] [expr {$ry2 + $pad_end - 0.4}]
rect m2 [expr {$width - 4.8}] [expr {$ry2 + $pad_in + 0.2}] [expr {$width - 1.2}] [expr {$height - 0.3}]
cut via1 m1 m2 [expr {$width - 4.6}] [expr {$height - $rail + 0.3}] [expr {$width - 1.4}] [expr {$height - 0.6}]

# tank resistor guard rings to vss
set ring_y [expr {$ry - $rh / 2.0 + 0.18}]
rect li [expr {$rx - 1.0}] [expr {$ring_y - 0.05}] [expr {$rx + 1.0}] [expr {$ring_y + 0.22}]
cut mcon li m1 [expr {$rx - 0.9}] $ring_y [expr {$rx + 0.9}] [expr {$ring_y + 0.17}] 0.0
rect m1 [expr {$rx - 1.0}] $rail [expr {$rx + 1.0}] [expr {$ring_y + 0.23}]
foreach side {-1 1} {
    set sx [expr {$rx + $side * ($rw / 2.0 - 0.26)}]
    rect li [expr {$sx - 0.085}] [expr {$ry + $rh / 2.0 - 0.5}] [expr {$sx + 0.085}] [expr {$ry2 - $rh / 2.0 + 0.5}]
}

# ports
proc pin {name layer x1 y1 x2 y2 number} {
    box [snapped $x1]um [snapped $y1]um [snapped $x2]um [snapped $y2]um
    label $name center $layer
    port make $number
}
pin g m2 0 $gate_low 2.0 $gate_high 1
pin s m2 0 $source_low 2.0 $source_high 2
pin t1 m2 [expr {$width - 2.0}] [expr {$x2 + 0.5}] $width [expr {$top2 + 1.5}] 3
pin vb m2 [expr {$ref_centre - 1.1}] 0 [expr {$ref_centre + 1.1}] 2.0 4
pin chg m2 2.6 0 4.8 2.0 5
pin vdd m1 0 [expr {$height - $rail}] $width $height 6
pin vss m1 0 0 $width $rail 7

select top cell
box 0 0 [snapped $width]um [snapped $height]um
property FIXED_BBOX "0 0 [expr {round($width * 200)}] [expr {round($height * 200)}]"
writeall force
cd $root
quit -noprompt
