set root [pwd]
cd build/layout
load okt_core -force
snap internal

box -1000um -1000um 1000um 1000um
select area
delete
select clear

# floorplan: the bias receivers at the bottom left, the input stage and the gain stage above a wiring
# channel; okt_rcv's script leaves its size and its pins' places beside its cell
source okt_rcv_pins.tcl
set channel 12.0
set row [expr {$rcv_height + $channel}]
set lna_x 6.5
set gain_x 184.31
set lna_width 170.0
set lna_height 109.0
set gain_width 102.2
set gain_height 68.0
set rail 5.0
set spine_left -6.0
set spine_right 295.0

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect metal2 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect via1 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
}

proc place {cell name x y} {
    box 0 0 0 0
    getcell $cell
    identify $name
    select cell $name
    move to ${x}um ${y}um
    select clear
}

proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# blocks
# the receivers start right of chg's straight line from the bottom edge to the input stage's chg pin
set lna_chg [expr {$lna_x + 3.7}]
set rcv_x [expr {$lna_chg + 1.5}]
foreach net [array names rcv_pin] {set rcv_pin($net) [expr {$rcv_x + $rcv_pin($net)}]}
place okt_rcv xrcv $rcv_x 0
place okt_lna xlna $lna_x $row
place okt_gain xgain $gain_x $row

# vb1 and vb2 leave the receivers' top edge and jog on metal 1 inside the channel to the stages' pins:
# vb1 a short jog back to the reference at the centre of M1's row, vb2 lower, on to the gain stage
set lna_vb [expr {$lna_x + 55.8}]
set gain_vb [expr {$gain_x + 1.3}]
set low_jog [expr {$rcv_height + 3.5}]
set jog [expr {$rcv_height + 8.0}]
proc jog {x1 x2 y} {
    global rcv_height row
    rect metal2 [expr {$x1 - 1.0}] $rcv_height [expr {$x1 + 1.0}] [expr {$y + 1.0}]
    rect metal1 [expr {min($x1, $x2) - 1.0}] [expr {$y - 1.0}] [expr {max($x1, $x2) + 1.0}] [expr {$y + 1.0}]
    rect metal2 [expr {$x2 - 1.0}] [expr {$y - 1.0}] [expr {$x2 + 1.0}] $row
}
rect metal2 [expr {$lna_chg - 1.0}] 0 [expr {$lna_chg + 1.0}] $row
jog $rcv_pin(vb2) $gain_vb $low_jog
via1 $rcv_pin(vb2) $low_jog
via1 $gain_vb $low_jog
jog $rcv_pin(vb1) $lna_vb $jog
via1 $lna_vb $jog
via1 $rcv_pin(vb1) $jog

# t1 from the cascode to the coupling capacitor, across the gap between the stages
set t1_low [expr {$row + 24.0}]
set t1_high [expr {$row + 26.0}]
rect metal2 [expr {$lna_x + $lna_width}] $t1_low $gain_x $t1_high

# vss: the input stage's rail and the receivers' rail on a spine down the left side
rect metal1 $spine_left $row $lna_x [expr {$row + $rail}]
rect metal1 $spine_left 0 $rcv_x $rcv_rail
rect metal1 $spine_left 0 [expr {$spine_left + $rail}] [expr {$row + $rail}]

# stage 2's return on its own: from the gain stage's metal 3 sheet along the channel and under the input
# stage's rail on metals 3 to 5, then down the spine to the pin's middle, so that the input stage's rail
# and the reference's tap on it carry only the input stage's own current
set pin_middle [expr {($row + $rail) / 2.0}]
set return_low [expr {$rcv_height + 0.3}]
set return_high [expr {$row + 6.0}]
set return_right [expr {$gain_x + 53.08}]
foreach layer {metal3 metal4 metal5} {
    rect $layer $spine_left $return_low [expr {$gain_x + 3.2}] $return_high
    rect $layer $spine_left $return_low $return_right $row
    rect $layer $spine_left [expr {$pin_middle - 6.0}] [expr {$spine_left + $rail}] $return_high
}
rect metal2 $spine_left [expr {$pin_middle - 6.0}] [expr {$spine_left + $rail}] [expr {$pin_middle + 6.0}]
# the cuts in short pieces, since resistance extraction puts one node in the middle of each
for {set y [expr {$pin_middle - 5.8}]} {$y < $return_high - 3.0} {set y [expr {$y + 3.9}]} {
    set cuts [expr {$y < $pin_middle + 5.0 ? {via1 via2 via3 via4} : {via3 via4}}]
    foreach cut $cuts {
        rect $cut [expr {$spine_left + 0.2}] $y [expr {$spine_left + $rail - 0.2}] [expr {$y + 3.0}]
    }
}
for {set x [expr {$gain_x + 3.4}]} {$x < $return_right - 3.0} {set x [expr {$x + 6.0}]} {
    foreach cut {via3 via4} {
        rect $cut $x [expr {$return_low + 0.2}] [expr {$x + 5.0}] [expr {$row - 0.4}]
    }
}

# vdd: every block's top rail to a spine on the right side
set spine_width 5.0
set rcv_vdd [expr {$rcv_height - $rcv_rail}]
set gain_vdd [expr {$row + $gain_height - $rail}]
set lna_vdd [expr {$row + $lna_height - $rail}]
rect metal1 [expr {$rcv_x + $rcv_width}] $rcv_vdd [expr {$spine_right + $spine_width}] $rcv_height
rect metal1 [expr {$gain_x + $gain_width}] $gain_vdd [expr {$spine_right + $spine_width}] [expr {$row + $gain_height}]
rect metal1 [expr {$lna_x + $lna_width}] $lna_vdd [expr {$spine_right + $spine_width}] [expr {$row + $lna_height}]
rect metal1 $spine_right $rcv_vdd [expr {$spine_right + $spine_width}] [expr {$row + $lna_height}]

# both tanks' capacitors to the spine on metal 3: tank 2's bottom plates out at the gain stage's right
# edge, tank 1's over the gain stage, then down onto the spine along its length
set gain_top [expr {$row + $gain_height}]
set lna_top [expr {$row + $lna_height}]
set vdd_right [expr {$spine_right + $spine_width}]
rect metal3 [expr {$gain_x + $gain_width - 0.2}] [expr {$row + 10.0}] $vdd_right $gain_top
rect metal3 [expr {$gain_x + 35.8}] [expr {$gain_top - 1.0}] $vdd_right $gain_top
rect metal3 [expr {$lna_x + $lna_width - 2.1}] $gain_top $vdd_right [expr {$lna_top - $rail - 0.7}]
rect metal2 $spine_right [expr {$row + 10.0}] $vdd_right [expr {$lna_top - $rail - 0.7}]
foreach cut {via1 via2} {
    rect $cut [expr {$spine_right + 0.2}] [expr {$row + 10.2}] [expr {$vdd_right - 0.2}] [expr {$lna_top - $rail - 0.9}]
}

# ports, labelled on the blocks' own pins
pin g metal2 $lna_x [expr {$row + 7.9}] [expr {$lna_x + 2.0}] [expr {$row + 10.1}] 1
pin s metal2 $lna_x [expr {$row + 12.45}] [expr {$lna_x + 2.0}] [expr {$row + 16.4}] 2
pin t1 metal2 [expr {$lna_x + $lna_width}] $t1_low $gain_x $t1_high 3
set gain_right [expr {$gain_x + $gain_width}]
pin t2 metal2 [expr {$gain_right - 1.4}] [expr {$row + 7.0}] $gain_right [expr {$row + 9.0}] 4
pin range metal2 [expr {$gain_right - 1.4}] [expr {$row + 19.0}] $gain_right [expr {$row + 21.0}] 5
set rcv_pin(chg) $lna_chg
set k 6
foreach net {vb1 bst vb2 vbb rep vbs vbp chg sleep} {
    pin $net metal2 [expr {$rcv_pin($net) - 1.0}] 0 [expr {$rcv_pin($net) + 1.0}] 2.0 $k
    incr k
}
pin vdd metal1 $spine_right $rcv_vdd [expr {$spine_right + $spine_width}] [expr {$row + $lna_height}] 15
pin vss metal1 $spine_left 0 [expr {$spine_left + $rail}] [expr {$row + $rail}] 16

# the blocks' cells stay as their own scripts wrote them
puts "okt_core size [format %.2f [expr {$spine_right + $spine_width - $spine_left}]] x [format %.2f [expr {$row + $lna_height}]]"
save okt_core
cd $root
quit -noprompt
