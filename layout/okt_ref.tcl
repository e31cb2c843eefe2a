source [file join [file dirname [file normalize [info script]]] rows.tcl]
file mkdir build/layout
cd build/layout
file delete -force okt_ref.mag
load okt_ref -force
snap internal

# mirror sizes, as ip/okt_ref.spice gives them: the pfet pair and its copies are fingers of one unit
set mirror_w 8.0
set mirror_l 1.0
set pair_fingers 6
set kick_fingers 2
set detector_fingers 1
set core_n_w 6.0
set core_n_l 1.0
set mn1_fingers 2
set mn2_fingers 8
set me_w 8.0
# resistors: length of a segment and segments in series
set rs_l 9.1
set rk_l 29.0
set rk_segments 10
set ra1_l 17.0
set ra2_l 27.6
set ra2_segments 5
set rb_l 28.67
set rb_segments 6
# timer capacitors: the release timer's unit, two units for the wake timer and three for the power-up
# timer, none taller than the power-up timer's
set timer_cap 30.0
set wake_cap 27.0
set release_cap 28.0
set wake_units 2
set timer_units 3

# ports in schematic order
set k 1
foreach port {en vp chg wk sleep vdd vss} {
    set port_index($port) $k
    incr k
}

# frame: small nfets and the core pair over the vss rail, the channel's tracks, small pfets and the
# mirror row under the vdd rail
set rail 3.0
set row_n_bottom [expr {$rail + 0.6}]
set nets {vss rs md nd nx kick vsu vn t1b t2b w1b w2b g1b g2b chg wk tg twk tmr vpw bad nh vp ena enb en sleep}
set track_y0 [expr {$row_n_bottom + $core_n_w + 2.6}]
set track_pitch 0.7
tracks $nets $track_y0 $track_pitch
set row_p_top [expr {$track_y0 + ([llength $nets] - 1) * $track_pitch + 3.0 + $mirror_w}]
set height [expr {$row_p_top + 0.5 + $rail}]

# pfet wired to the channel whose source is not vdd: drain left, source right, each to its track; the two
# such pfets are long, so both strips take their vias at the middle of the diffusion
proc pwire_s {x yt w l d g s} {
    set e [expr {$l / 2.0 + 0.145}]
    set yg [expr {$yt - $w - 0.32}]
    set ym [expr {$yt - $w / 2.0}]
    drop $d [expr {$x - $e}] $ym
    drop $s [expr {$x + $e}] $ym
    set xg [expr {$x + $e + 0.6}]
    rect m1 [expr {$x - 0.1}] [expr {$yg - 0.115}] [expr {$xg + 0.16}] [expr {$yg + 0.115}]
    drop $g $xg [expr {$yg - 0.1}]
}

# small pfets on vdd: enable, off switches, start-up, detector, timers, the boost enable and the charge gate
set well_left 1.0
set cx [expr {$well_left + 0.8}]
set small_pfets {
    xie1p 0.84 0.15 enb en vdd
    xie2p 0.84 0.15 ena enb vdd
    xie3p 2 0.15 sleep ena vdd
    xoffp 1 0.15 vp ena vdd
    xsen 2 0.15 vsu enb vdd
    xms 1 1 vn kick vsu
    xpws 1 0.15 vpw enb vdd
    xpw 0.42 20 bad vss vpw
    xph 2 0.15 nh bad vdd
    xpt 1 3 tmr vp vdd
    xtp 0.42 1 tmr ena vdd
    xi1p 0.42 2 t1b tmr vdd
    xi2p 0.42 2 t2b t1b vdd
    xpk 1 1 twk vp vdd
    xw1p 0.42 2 w1b twk vdd
    xw2p 0.42 2 w2b w1b vdd
    xw3p 0.84 0.5 wk w2b vdd
    xpg 1 1 tg vp vdd
    xg1p 0.42 2 g1b tg vdd
    xg2p 0.42 2 g2b g1b vdd
    xi3pa 0.84 1 chg t2b vdd
    xi3pb 0.84 1 chg g2b vdd
}
foreach {name w l d g s} $small_pfets {
    set x [expr {$cx + $l / 2.0 + 0.29}]
    pfet $name $w $l $x $row_p_top
    if {$s eq "vdd"} {
        pwire $x $row_p_top $w $l $d $g
        set cx [expr {$x + $l / 2.0 + 0.29 + 1.0}]
    } else {
        pwire_s $x $row_p_top $w $l $d $g $s
        set cx [expr {$x + $l / 2.0 + 0.29 + 1.6}]
    }
}

# pfet mirror row, one finger a unit: the pair interleaved, mpa's fingers (drain on the gate bar) first and
# last of every four, then the start-up's kick and the detector's copy, dummies at both ends and between
set mirror_pitch 2.0
set fingers dummy
for {set i 0} {$i < 2 * $pair_fingers} {incr i} {
    lappend fingers [expr {$i % 4 == 0 || $i % 4 == 3 ? "gate" : "vn"}]
}
lappend fingers dummy {*}[lrepeat $kick_fingers kick] {*}[lrepeat $detector_fingers bad] dummy
set mirror_right [mirror_row [expr {$cx + 1.0}] $mirror_w $mirror_l $mirror_pitch vp $fingers $well_left]

# small nfets: enable, off switch, standby holds, timers' inverters and the charge nand, resets, detector
set small_nfets {
    xie1n nfet_01v8 0.42 0.15 enb en vss
    xie2n nfet_01v8 0.42 0.15 ena enb vss
    xie3n nfet_01v8 1 0.15 sleep ena vss
    xoffn nfet_01v8 1 0.15 vn enb vss
    xbl nfet_01v8 1 0.15 bad enb vss
    xkc nfet_01v8 1 0.15 twk enb vss
    xi1n nfet_01v8 0.42 2 t1b tmr vss
    xi2n nfet_01v8 0.42 2 t2b t1b vss
    xw1n nfet_01v8 0.42 2 w1b twk vss
    xw2n nfet_01v8 0.42 2 w2b w1b vss
    xw3n nfet_01v8 0.42 0.5 wk w2b vss
    xgc nfet_01v8 1 0.15 tg wk vss
    xg1n nfet_01v8 0.42 2 g1b tg vss
    xg2n nfet_01v8 0.42 2 g2b g1b vss
    xi3nb nfet_01v8 0.84 1 nx g2b vss
    xi3na nfet_01v8 0.84 1 chg t2b nx
    xtr nfet_01v8_lvt 1 0.35 tmr bad vss
    xrkr nfet_01v8_lvt 1 0.35 kick bad vss
    xmd nfet_01v8 2 1 bad nd md
    xme_0 nfet_01v8 4 1 md vn vss
    xme_1 nfet_01v8 4 1 md vn vss
}
set cx [nfet_row 1.0 $row_n_bottom $small_nfets]

# nfet core pair, one finger a unit: mn2 mn2 mn1 mn2 mn2 mn2 mn2 mn1 mn2 mn2 between dummies
set n_pitch 2.0
set pattern {d b b a b b b b a b b d}
set n_yg [expr {$row_n_bottom + $core_n_w + 0.275}]
set n_hi [expr {$row_n_bottom + $core_n_w - 1.5}]
set n_lo [expr {$row_n_bottom + 1.5}]
set e [expr {$core_n_l / 2.0 + 0.145}]
set x [expr {$cx + 1.5}]
while {1} {
    set e [expr {$core_n_l / 2.0 + 0.145}]
    set right [expr {$x + ([llength $pattern] - 1) * $n_pitch}]
    set boxes [concat [drop_boxes vn [expr {$x + $n_pitch + $e}] [expr {$n_yg + 0.1}]] \
        [drop_boxes vp [expr {$x + $n_pitch - $e}] $n_hi m2] [drop_boxes rs [expr {$right + 1.4}] $n_lo m2]]
    if {[clear $boxes]} break
    set x [expr {$x + 0.05}]
}
set pair_left $x
set unit 0
foreach kind $pattern {
    nfet xnc_$unit nfet_01v8 $core_n_w $core_n_l $x $row_n_bottom
    incr unit
    switch $kind {
        d {
            rect m1 [expr {$x - $e - 0.115}] [expr {$rail - 0.2}] [expr {$x - $e + 0.115}] [expr {$row_n_bottom + 0.2}]
            rect m1 [expr {$x + $e - 0.115}] [expr {$rail - 0.2}] [expr {$x + $e + 0.115}] [expr {$n_yg + 0.115}]
            rect m1 [expr {$x - 0.48}] [expr {$n_yg - 0.115}] [expr {$x + $e + 0.115}] [expr {$n_yg + 0.115}]
        }
        a {
            rect m1 [expr {$x + $e - 0.115}] [expr {$rail - 0.2}] [expr {$x + $e + 0.115}] [expr {$row_n_bottom + 0.2}]
            rect m1 [expr {$x - $e - 0.115}] [expr {$row_n_bottom + $core_n_w - 0.2}] [expr {$x - $e + 0.115}] [expr {$n_yg + 0.115}]
        }
        b {
            via1 [expr {$x - $e}] $n_hi
            via1 [expr {$x + $e}] $n_lo
            if {![info exists vp_first]} {set vp_first [expr {$x - $e}]}
            set vp_last [expr {$x - $e}]
        }
    }
    set x [expr {$x + $n_pitch}]
}
set pair_right [expr {$x - $n_pitch}]
rect m1 [expr {$pair_left + $n_pitch - 0.48}] [expr {$n_yg - 0.115}] [expr {$pair_right - $n_pitch + 0.48}] [expr {$n_yg + 0.115}]
drop vn [expr {$pair_left + $n_pitch + $e}] [expr {$n_yg + 0.1}]
rect m2 [expr {$vp_first - 0.16}] [expr {$n_hi - 0.2}] [expr {$vp_last + 0.16}] [expr {$n_hi + 0.2}]
m2box vp [expr {$vp_first - 0.16}] [expr {$n_hi - 0.2}] [expr {$vp_last + 0.16}] [expr {$n_hi + 0.2}]
drop vp $vp_first $n_hi m2
set rs_x [expr {$pair_right + 1.4}]
rect m2 [expr {$pair_left + $n_pitch + $e - 0.16}] [expr {$n_lo - 0.2}] [expr {$rs_x + 0.13}] [expr {$n_lo + 0.2}]
m2box rs [expr {$pair_left + $n_pitch + $e - 0.16}] [expr {$n_lo - 0.2}] [expr {$rs_x + 0.13}] [expr {$n_lo + 0.2}]
drop rs $rs_x $n_lo m2

# resistors right of both rows: series segments standing on the rail, jumpers alternate ends
set rx0 [expr {max($mirror_right, $rs_x) + 2.0}]
set xrk_c [expr {$rx0 + ($rk_segments - 1) * $seg / 2.0}]
set yrk [expr {$row_n_bottom + ($rk_l - 0.16) / 2.0 + 2.2}]
place xrk sky130_fd_pr__res_high_po_0p35 $xrk_c $yrk 0 l $rk_l nx $rk_segments guard 0
set xrb_c [expr {$xrk_c + ($rk_segments - 1) * $seg / 2.0 + 1.5 + ($rb_segments - 1) * $seg / 2.0}]
set yrb [expr {$row_n_bottom + ($rb_l - 0.16) / 2.0 + 2.2}]
place xrb sky130_fd_pr__res_high_po_0p35 $xrb_c $yrb 0 l $rb_l nx $rb_segments guard 0
set xra2_c [expr {$xrb_c + ($rb_segments - 1) * $seg / 2.0 + 1.5 + ($ra2_segments - 1) * $seg / 2.0}]
set yra2 [expr {$row_n_bottom + ($ra2_l - 0.16) / 2.0 + 2.2}]
place xra2 sky130_fd_pr__res_high_po_0p35 $xra2_c $yra2 0 l $ra2_l nx $ra2_segments guard 0
chain $xrk_c $yrk $rk_l $rk_segments -1
chain $xrb_c $yrb $rb_l $rb_segments -1
chain $xra2_c $yra2 $ra2_l $ra2_segments -1

set rk_left [expr {$xrk_c - ($rk_segments - 1) * $seg / 2.0}]
set rk_right [expr {$xrk_c + ($rk_segments - 1) * $seg / 2.0}]
drop kick $rk_left [expr {$yrk - [res_ends $rk_l]}]
rect m1 [expr {$rk_right - 0.125}] [expr {$rail - 0.2}] [expr {$rk_right + 0.125}] [expr {$yrk - [res_ends $rk_l]}]
set rb_left [expr {$xrb_c - ($rb_segments - 1) * $seg / 2.0}]
set rb_right [expr {$xrb_c + ($rb_segments - 1) * $seg / 2.0}]
rect m1 [expr {$rb_left - 0.125}] [expr {$rail - 0.2}] [expr {$rb_left + 0.125}] [expr {$yrb - [res_ends $rb_l]}]
set ra2_left [expr {$xra2_c - ($ra2_segments - 1) * $seg / 2.0}]
set ra2_right [expr {$xra2_c + ($ra2_segments - 1) * $seg / 2.0}]
set nd_y [expr {$yrb - [res_ends $rb_l]}]
rect m1 [expr {$rb_right - 0.125}] [expr {$nd_y - 0.3}] [expr {$ra2_left + 0.125}] [expr {$nd_y + 0.3}]
drop nd [expr {($rb_right + $ra2_left) / 2.0}] $nd_y
set nh_y [expr {$yra2 + [res_ends $ra2_l]}]
drop nh $ra2_right $nh_y

# the divider's top segment across the top, and the core's resistor along the rail
set hx [expr {$ra2_right + 4.1 + [res_ends $ra1_l] + 1.1}]
place xra1 sky130_fd_pr__res_high_po_0p35 $hx $nh_y 90 l $ra1_l nx 1 guard 0
rect m1 $ra2_right [expr {$nh_y - 0.3}] [expr {$hx - [res_ends $ra1_l]}] [expr {$nh_y + 0.3}]
set vdd_x [expr {$hx + [res_ends $ra1_l]}]
rect m1 [expr {$vdd_x - 0.3}] [expr {$nh_y - 0.125}] [expr {$vdd_x + 0.3}] [expr {$row_p_top + 0.7}]
set rs_y [expr {$row_n_bottom + 2.5}]
set rs_c [expr {$vdd_x - [res_ends $rs_l]}]
place xrs sky130_fd_pr__res_high_po_1p41 $rs_c $rs_y 90 l $rs_l nx 1 guard 0
rect m1 [expr {$vdd_x - 0.6}] [expr {$rail - 0.2}] [expr {$vdd_x + 0.6}] $rs_y
drop rs [expr {$rs_c - [res_ends $rs_l]}] $rs_y

# timer capacitors over the devices, the release timer's unit, the wake timer's, then the power-up
# timer's; each timer's top plates on a metal 4 bar above them, the leftmost timer's bar highest, out to
# an island right of the last capacitor
set cap_y [expr {$height / 2.0 - 0.6}]
set c [expr {3.5 + $release_cap / 2.0 + 0.93}]
set cg_c $c
place xcg sky130_fd_pr__cap_mim_m3_1 $c $cap_y 0 w $release_cap l $release_cap
set c [expr {$c + $release_cap / 2.0 + $wake_cap / 2.0 + 1.86 + 1.2}]
set ck_c {}
for {set i 1} {$i <= $wake_units} {incr i} {
    place xck$i sky130_fd_pr__cap_mim_m3_1 $c $cap_y 0 w $wake_cap l $wake_cap
    lappend ck_c $c
    set c [expr {$c + $wake_cap + 1.86 + 1.2}]
}
set c [expr {$c - $wake_cap / 2.0 + $timer_cap / 2.0}]
set ct_c {}
for {set i 1} {$i <= $timer_units} {incr i} {
    place xct$i sky130_fd_pr__cap_mim_m3_1 $c $cap_y 0 w $timer_cap l $timer_cap
    lappend ct_c $c
    set c [expr {$c + $timer_cap + 1.86 + 1.2}]
}

# bottom plates down to the vss rail, before the pins so that the pins keep clear of them
bottom_plate $cg_c $cap_y $release_cap
foreach c $ck_c {bottom_plate $c $cap_y $wake_cap}
foreach c $ct_c {bottom_plate $c $cap_y $timer_cap}

# pins on the bottom edge right of the standing resistors, under the lying ones and clear of their drops,
# and the vss track's tap on the rail
set pin_x [expr {$ra2_right + 3.0}]
foreach net {en vp chg wk sleep} {
    set pin_x [free_pin $net $pin_x]
    bottom_pin $net $pin_x $port_index($net)
    set pin_x [expr {$pin_x + 2.6}]
}
drop vss [expr {$pin_x - 1.0}] [expr {$rail / 2.0}]

set caps_right [expr {[lindex $ct_c end] + $timer_cap / 2.0 + 0.93}]
set tmr_bar [expr {$cap_y + $timer_cap / 2.0 + 0.6}]
set twk_bar [expr {$tmr_bar + 1.2}]
set tg_bar [expr {$twk_bar + 1.2}]
set xi_tmr [expr {max($caps_right, $pin_x) + 1.0}]
set xi_twk [expr {$xi_tmr + 1.3}]
set xi_tg [expr {$xi_twk + 1.3}]
foreach c $ct_c {
    rect m4 [expr {$c - 2.0}] [expr {$cap_y + $timer_cap / 2.0 - 1.0}] [expr {$c + 2.0}] [expr {$tmr_bar + 0.6}]
}
rect m4 [expr {[lindex $ct_c 0] - 2.0}] $tmr_bar $xi_tmr [expr {$tmr_bar + 0.6}]
island tmr $xi_tmr $tmr_bar
foreach c $ck_c {
    rect m4 [expr {$c - 2.0}] [expr {$cap_y + $wake_cap / 2.0 - 1.0}] [expr {$c + 2.0}] [expr {$twk_bar + 0.6}]
}
rect m4 [expr {[lindex $ck_c 0] - 2.0}] $twk_bar $xi_twk [expr {$twk_bar + 0.6}]
island twk $xi_twk $twk_bar
rect m4 [expr {$cg_c - 2.0}] [expr {$cap_y + $release_cap / 2.0 - 1.0}] [expr {$cg_c + 2.0}] [expr {$tg_bar + 0.6}]
rect m4 [expr {$cg_c - 2.0}] $tg_bar $xi_tg [expr {$tg_bar + 0.6}]
island tg $xi_tg $tg_bar
set width [expr {max($xi_tg + 1.0, $vdd_x + 1.8)}]

close_cell $width $height $port_index(vss) $port_index(vdd)

puts "okt_ref size [format %.2f $width] x [format %.2f $height]"
writeall force
quit -noprompt
