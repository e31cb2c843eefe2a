# device sizes
set mirror_w 8.0
set mirror_l 1.0
set vb1_fingers 25
set boost_fingers 8
set pair_fingers 6
set kick_fingers 2
set vbb_fingers 7
set vb2_fingers 7
set core_n_w 6.0
set core_n_l 1.0
set mn1_fingers 2
set mn2_fingers 8
set follower_w 5.0
set follower_l 0.3
set follower_fingers 4
set vbp_w 5.0
set vbp_l 0.5
set vbp_fingers 4
set rs_l 9.1
set rk_l 29.0
set rk_segments 10
set ra1_l 17.0
set ra2_l 27.6
set ra2_segments 5
set rb_l 28.67
set rb_segments 6
set rx_l 20
set r5_l 11.5
set me_w 8.0
set timer_cap 30.0
set vbs_cap 20.0

file mkdir build/layout
cd build/layout
file delete -force okt_bias.mag
load okt_bias -force

# frame
set k 1
foreach port {vb1 vb2 vbs vbb vbp chg vdd vss} {
    set port_index($port) $k
    incr k
}
set rail 5.0
set row_n_bottom 5.6
set row_p_top 38.8
set height [expr {$row_p_top + 0.5 + $rail}]
set track_y0 14.2
set track_pitch 0.7
set nets {vss rs md nd vbs vbb vbp vb2 boost vb1 t1b t2b chg vpb tmr bad kick vn nh vp rep}
set k 0
foreach net $nets {
    set track($net) [expr {$track_y0 + $k * $track_pitch}]
    set ends($net) {}
    incr k
}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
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
}

proc place {name gencell x y orient args} {
    box values 0 0 0 0
    magic::gencell sky130::$gencell $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def $orient child 0 0 parent ${x}um ${y}um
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
    set ym [expr {$yb + $w / 2.0}]
    if {$s eq "vss"} {
        drop $d [expr {$x - $e}] $ym
        rect m1 [expr {$x + $e - 0.115}] [expr {$rail - 0.2}] [expr {$x + $e + 0.115}] [expr {$yb + 0.2}]
        set xg [expr {$x + $e}]
    } else {
        drop $d [expr {$x - $e}] [expr {$ym + 0.6}]
        drop $s [expr {$x + $e}] [expr {$ym - 0.6}]
        set xg [expr {$x + $e + 0.6}]
    }
    rect m1 [expr {$x - 0.1}] [expr {$yg - 0.115}] [expr {$xg + 0.16}] [expr {$yg + 0.115}]
    drop $g $xg [expr {$yg + 0.1}]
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

# replica follower in its own well on rep
set rep_top [expr {$row_p_top - 1.6}]
set x 2.2
set pitch [expr {$follower_l + 1.3}]
for {set i 0} {$i < $follower_fingers} {incr i} {
    pfet xpf_$i $follower_w $follower_l $x $rep_top
    set e [expr {$follower_l / 2.0 + 0.145}]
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

# chg leaves through the gap beside the rep well
set chg_x [expr {$rep_right + 2.0}]

# small pfets on vdd
set well_left [expr {$chg_x + 2.0}]
set cx [expr {$well_left + 0.8}]
set small_pfets {
    xms 1 1 vn kick
    xpw 0.42 20 bad vss
    xph 2 0.15 nh bad
    xpbu 2 0.15 vpb chg
    xp4_0 5 0.5 vbp vbp
    xp4_1 5 0.5 vbp vbp
    xp4_2 5 0.5 vbp vbp
    xp4_3 5 0.5 vbp vbp
    xpt 1 3 tmr vp
    xi1p 0.42 2 t1b tmr
    xi2p 0.42 2 t2b t1b
    xi3p 0.84 1 chg t2b
}
foreach {name w l d g} $small_pfets {
    if {[string match xp4_* $name]} {set w $vbp_w; set l $vbp_l}
    set x [expr {$cx + $l / 2.0 + 0.29}]
    pfet $name $w $l $x $row_p_top
    pwire $x $row_p_top $w $l $d $g
    set cx [expr {$x + $l / 2.0 + 0.29 + 1.0}]
}

# pfet mirror row, one finger a unit
set mirror_pitch 2.0
set groups [list dummy 1 vb1 $vb1_fingers gap 1 boost $boost_fingers dummy 1 \
    pair [expr {2 * $pair_fingers}] dummy 1 kick $kick_fingers bad 1 \
    vbb $vbb_fingers vb2 $vb2_fingers dummy 1]
set p_yb [expr {$row_p_top - $mirror_w}]
set p_yg [expr {$p_yb - 0.32}]
set p_ym [expr {$row_p_top - $mirror_w / 2.0}]
set x [expr {$cx + 1.0}]
set mirror_left $x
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
    if {$group eq "gap"} {set x [expr {$x + 2.0}]; continue}
    set gate vp
    if {$group eq "boost"} {set gate vpb}
    if {$group eq "dummy" || $gate ne $run_net} close_run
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
            if {$group eq "pair" && ($i % 4 == 0 || $i % 4 == 3)} {
                # mpa finger: drain tied to the gate bar
                rect m1 [expr {$x - $e - 0.115}] [expr {$p_yg - 0.115}] [expr {$x - $e + 0.115}] [expr {$p_yb + 0.2}]
            } else {
                set net $group
                if {$group eq "pair"} {set net vn}
                via1 [expr {$x - $e}] $p_ym
                if {![info exists strap_start($net)]} {set strap_start($net) [expr {$x - $e}]}
                set strap_end($net) [expr {$x - $e}]
            }
        }
        set x [expr {$x + $mirror_pitch}]
    }
}
close_run
set mirror_right [expr {$x - $mirror_pitch + 1.2}]
foreach net [array names strap_start] {
    rect m2 [expr {$strap_start($net) - 0.16}] [expr {$p_ym - 0.2}] [expr {$strap_end($net) + 0.16}] [expr {$p_ym + 0.2}]
    drop $net $strap_start($net) $p_ym m2
}
set vb1_x [expr {($strap_start(vb1) + $strap_end(vb1)) / 2.0}]
set vb2_x [expr {($strap_start(vb2) + $strap_end(vb2)) / 2.0}]
set vb1_x [expr {$strap_start(vb1) + 2 * $mirror_pitch * int(($vb1_x - $strap_start(vb1)) / (2 * $mirror_pitch))}]
set vb2_x [expr {$strap_start(vb2) + 2 * $mirror_pitch * int(($vb2_x - $strap_start(vb2)) / (2 * $mirror_pitch))}]

# vdd well and its taps under the rail
rect nwell $well_left [expr {$p_yb - 1.0}] [expr {$mirror_right + 0.3}] [expr {$row_p_top + 2.2}]
rect nsd [expr {$well_left + 0.4}] [expr {$row_p_top + 0.9}] [expr {$mirror_right - 0.1}] [expr {$row_p_top + 1.8}]
rect nsc [expr {$well_left + 0.6}] [expr {$row_p_top + 1.0}] [expr {$mirror_right - 0.3}] [expr {$row_p_top + 1.3}]
rect li [expr {$well_left + 0.4}] [expr {$row_p_top + 0.9}] [expr {$mirror_right - 0.1}] [expr {$row_p_top + 1.9}]
rect mcon [expr {$well_left + 0.5}] [expr {$row_p_top + 1.5}] [expr {$mirror_right - 0.2}] [expr {$row_p_top + 1.8}]

# nfets beside the pair, under the mirror where few met2 drops come down
set cx [expr {$mirror_left + 2.5}]
set small_nfets {
    xi1n nfet_01v8 0.42 2 t1b tmr vss
    xi2n nfet_01v8 0.42 2 t2b t1b vss
    xi3n nfet_01v8 0.42 1 chg t2b vss
    xtr nfet_01v8_lvt 1 0.35 tmr bad vss
    xrkr nfet_01v8_lvt 1 0.35 kick bad vss
    xmd nfet_01v8 2 1 bad nd md
    xme_0 nfet_01v8 4 1 md vn vss
    xme_1 nfet_01v8 4 1 md vn vss
    xpbg nfet_01v8 2 0.15 vpb chg vp
    xsb_0 nfet_01v8 5 0.15 boost chg vb1
    xsb_1 nfet_01v8 5 0.15 boost chg vb1
    xnb nfet_01v8 4.8 0.3 boost vb1 vss
    xn2_0 nfet_01v8 5 0.3 vb2 vb2 vss
    xn2_1 nfet_01v8 5 0.3 vb2 vb2 vss
    xn3 nfet_01v8 5 0.5 vbb vbb vss
    xn4 nfet_01v8 5 0.5 vbp vbb vss
}
foreach {name kind w l d g s} $small_nfets {
    # xme is drawn as two halves to stay under the channel
    if {[string match xme_* $name]} {set w [expr {$me_w / 2.0}]}
    set x [expr {$cx + $l / 2.0 + 0.29}]
    if {[string match xtr $name] || [string match xrkr $name]} {set x [expr {$x + 0.5}]}
    nfet $name $kind $w $l $x $row_n_bottom
    nwire $x $row_n_bottom $w $l $d $g $s
    set cx [expr {$x + $l / 2.0 + 0.29 + 1.0}]
    if {$s ne "vss"} {set cx [expr {$cx + 0.6}]}
    if {[string match xtr $name] || [string match xrkr $name]} {set cx [expr {$cx + 0.5}]}
}

# bottom pins
set pin_x(vbs) [expr {$cx + 27.5}]
set pin_x(vbb) [expr {$cx + 30.1}]
set pin_x(vbp) [expr {$cx + 32.7}]
foreach net {vbs vbb vbp} {
    set px $pin_x($net)
    rect m2 [expr {$px - 1.0}] 0 [expr {$px + 1.0}] [expr {$rail + 0.5}]
    box values [expr {$px - 1.0}]um 0um [expr {$px + 1.0}]um 2um
    label $net c metal2
    port make $port_index($net)
    rect m2 [expr {$px - 0.13}] [expr {$rail + 0.5}] [expr {$px + 0.13}] $track($net)
    via1 $px $track($net)
    lappend ends($net) $px
}
set vss_x [expr {$cx + 35.0}]
drop vss $vss_x 2.5

# nfet core pair, one finger a unit: mn2 mn2 mn1 mn2 mn2 mn2 mn2 mn1 mn2 mn2
set n_pitch 2.0
set pattern {d b b a b b b b a b b d}
set n_yg [expr {$row_n_bottom + $core_n_w + 0.275}]
set n_hi [expr {$row_n_bottom + $core_n_w - 1.5}]
set n_lo [expr {$row_n_bottom + 1.5}]
set e [expr {$core_n_l / 2.0 + 0.145}]
set x [expr {$cx + 1.5}]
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
            set rs_last [expr {$x + $e}]
        }
    }
    set x [expr {$x + $n_pitch}]
}
set pair_right [expr {$x - $n_pitch}]
rect m1 [expr {$pair_left + $n_pitch - 0.48}] [expr {$n_yg - 0.115}] [expr {$pair_right - $n_pitch + 0.48}] [expr {$n_yg + 0.115}]
drop vn [expr {$pair_left + $n_pitch + $e}] [expr {$n_yg + 0.1}]
rect m2 [expr {$vp_first - 0.16}] [expr {$n_hi - 0.2}] [expr {$vp_last + 0.16}] [expr {$n_hi + 0.2}]
drop vp $vp_first $n_hi m2
set rs_x [expr {$pair_right + 1.4}]
rect m2 [expr {$pair_left + $n_pitch + $e - 0.16}] [expr {$n_lo - 0.2}] [expr {$rs_x + 0.13}] [expr {$n_lo + 0.2}]
drop rs $rs_x $n_lo m2

# resistors: series segments, jumpers alternate ends
set seg 0.83
proc res_ends {l} {return [expr {($l - 0.16) / 2.0 + 1.08}]}
set rx0 [expr {$mirror_right + 2.0}]

set xrk_c [expr {$rx0 + ($rk_segments - 1) * $seg / 2.0}]
set yrk [expr {$row_n_bottom + ($rk_l - 0.16) / 2.0 + 2.2}]
place xrk sky130_fd_pr__res_high_po_0p35 $xrk_c $yrk 0 l $rk_l nx $rk_segments guard 0
set xrb_c [expr {$xrk_c + ($rk_segments - 1) * $seg / 2.0 + 1.5 + ($rb_segments - 1) * $seg / 2.0}]
set yrb [expr {$row_n_bottom + ($rb_l - 0.16) / 2.0 + 2.2}]
place xrb sky130_fd_pr__res_high_po_0p35 $xrb_c $yrb 0 l $rb_l nx $rb_segments guard 0
set xra2_c [expr {$xrb_c + ($rb_segments - 1) * $seg / 2.0 + 1.5 + ($ra2_segments - 1) * $seg / 2.0}]
set yra2 [expr {$row_n_bottom + ($ra2_l - 0.16) / 2.0 + 2.2}]
place xra2 sky130_fd_pr__res_high_po_0p35 $xra2_c $yra2 0 l $ra2_l nx $ra2_segments guard 0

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
# first_end -1 puts the first segment's free end at the bottom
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

# horizontal resistors
set hx [expr {$ra2_right + 4.1 + [res_ends $ra1_l] + 1.1}]
place xra1 sky130_fd_pr__res_high_po_0p35 $hx $nh_y 90 l $ra1_l nx 1 guard 0
rect m1 $ra2_right [expr {$nh_y - 0.3}] [expr {$hx - [res_ends $ra1_l]}] [expr {$nh_y + 0.3}]
set vdd_x [expr {$hx + [res_ends $ra1_l]}]
rect m1 [expr {$vdd_x - 0.3}] [expr {$nh_y - 0.125}] [expr {$vdd_x + 0.3}] [expr {$row_p_top + 0.7}]
set rx_y [expr {$nh_y - 2.4}]
set rx_c [expr {$vdd_x - [res_ends $rx_l]}]
place xrx sky130_fd_pr__res_high_po_0p35 $rx_c $rx_y 90 l $rx_l nx 1 guard 0
rect m1 [expr {$vdd_x - 0.3}] [expr {$rx_y - 0.125}] [expr {$vdd_x + 0.3}] [expr {$nh_y}]
drop rep [expr {$rx_c - [res_ends $rx_l]}] $rx_y
set rs_y [expr {$row_n_bottom + 2.5}]
set rs_c [expr {$vdd_x - [res_ends $rs_l]}]
place xrs sky130_fd_pr__res_high_po_1p41 $rs_c $rs_y 90 l $rs_l nx 1 guard 0
rect m1 [expr {$vdd_x - 0.6}] [expr {$rail - 0.2}] [expr {$vdd_x + 0.6}] $rs_y
drop rs [expr {$rs_c - [res_ends $rs_l]}] $rs_y
set r5_y [expr {$rs_y + 2.6}]
set r5_c [expr {$vdd_x - [res_ends $r5_l]}]
place xr5 sky130_fd_pr__res_high_po_0p35 $r5_c $r5_y 90 l $r5_l nx 1 guard 0
rect m1 [expr {$vdd_x - 0.3}] $rs_y [expr {$vdd_x + 0.3}] [expr {$r5_y + 0.125}]
drop vbs [expr {$r5_c - [res_ends $r5_l]}] $r5_y
set width [expr {$vdd_x + 1.8}]

# mim capacitors over the devices
set cap_y 22.0
set cbs_c [expr {3.5 + $vbs_cap / 2.0 + 0.93}]
place xcbs sky130_fd_pr__cap_mim_m3_1 $cbs_c $cap_y 0 w $vbs_cap l $vbs_cap
set ct_c {}
set c [expr {$cbs_c + $vbs_cap / 2.0 + 0.93 + 3.0 + $timer_cap / 2.0 + 0.93}]
foreach name {xct1 xct2 xct3} {
    place $name sky130_fd_pr__cap_mim_m3_1 $c $cap_y 0 w $timer_cap l $timer_cap
    lappend ct_c $c
    set c [expr {$c + $timer_cap + 1.86 + 1.2}]
}

# top plate to its track through a met3 island
proc top_plate {net c size} {
    global cap_y
    set left [expr {$c - $size / 2.0 - 0.53}]
    set xi [expr {$c - $size / 2.0 - 0.93 - 1.6}]
    rect m4 [expr {$xi - 0.3}] [expr {$cap_y - 0.3}] [expr {$left + 0.6}] [expr {$cap_y + 0.8}]
    rect m3 [expr {$xi - 0.25}] [expr {$cap_y - 1.2}] [expr {$xi + 0.25}] [expr {$cap_y + 0.8}]
    rect via3 [expr {$xi - 0.2}] [expr {$cap_y + 0.1}] [expr {$xi + 0.2}] [expr {$cap_y + 0.5}]
    rect m2 [expr {$xi - 0.25}] [expr {$cap_y - 1.2}] [expr {$xi + 0.25}] [expr {$cap_y - 0.5}]
    rect via2 [expr {$xi - 0.2}] [expr {$cap_y - 1.1}] [expr {$xi + 0.2}] [expr {$cap_y - 0.7}]
    drop $net $xi [expr {$cap_y - 0.9}] m2
}
top_plate vbs $cbs_c $vbs_cap
top_plate tmr [lindex $ct_c 0] $timer_cap

# timer top plates joined above the bottom plate contacts
set ytop [expr {$cap_y + $timer_cap / 2.0 + 0.6}]
foreach c $ct_c {
    rect m4 [expr {$c - 2.0}] [expr {$cap_y + $timer_cap / 2.0 - 1.0}] [expr {$c + 2.0}] [expr {$ytop + 0.6}]
}
rect m4 [expr {[lindex $ct_c 0] - 2.0}] $ytop [expr {[lindex $ct_c end] + 2.0}] [expr {$ytop + 0.6}]

# bottom plates to the vss rail
proc bottom_plate {c size} {
    global cap_y
    set yb [expr {$cap_y - $size / 2.0 - 0.2}]
    rect m3 [expr {$c - 1.0}] 1.0 [expr {$c + 1.0}] [expr {$yb + 0.5}]
    rect m2 [expr {$c - 0.5}] 1.0 [expr {$c + 0.5}] 3.8
    rect via2 [expr {$c - 0.4}] 1.1 [expr {$c + 0.4}] 1.9
    rect via1 [expr {$c - 0.37}] 2.6 [expr {$c + 0.37}] 3.6
}
bottom_plate $cbs_c $vbs_cap
foreach c $ct_c {bottom_plate $c $timer_cap}

# chg and the top pins
rect m2 [expr {$chg_x - 0.13}] $track(chg) [expr {$chg_x + 0.13}] [expr {$row_p_top + 0.5}]
via1 $chg_x $track(chg)
lappend ends(chg) $chg_x
foreach {net px py} [list chg $chg_x $track(chg) vb1 $vb1_x $p_ym vb2 $vb2_x $p_ym] {
    rect m2 [expr {$px - 0.13}] $py [expr {$px + 0.13}] [expr {$row_p_top + 0.5}]
    rect m2 [expr {$px - 1.0}] [expr {$row_p_top + 0.5}] [expr {$px + 1.0}] $height
    box values [expr {$px - 1.0}]um [expr {$height - 2.0}]um [expr {$px + 1.0}]um ${height}um
    label $net c metal2
    port make $port_index($net)
}

# channel tracks
foreach net $nets {
    if {[llength $ends($net)] < 2} continue
    set xs [lsort -real $ends($net)]
    rect m1 [expr {[lindex $xs 0] - 0.2}] [expr {$track($net) - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$track($net) + 0.2}]
}

# rails with their taps
rect m1 0 0 $width $rail
rect psd 0.4 1.0 [expr {$width - 0.4}] 2.2
rect psc 0.5 1.2 [expr {$width - 0.5}] 1.6
rect li 0.4 1.0 [expr {$width - 0.4}] 2.4
rect mcon 0.5 1.9 [expr {$width - 0.5}] 2.3
rect m1 0 [expr {$row_p_top + 0.5}] $width $height
box values 0um 0um ${width}um ${rail}um
label vss c metal1
port make $port_index(vss)
box values 0um [expr {$row_p_top + 0.5}]um ${width}um ${height}um
label vdd c metal1
port make $port_index(vdd)

puts "okt_bias size [format %.2f $width] x [format %.2f $height]"
foreach net {vb1 chg vb2} {puts "pin $net top x [format %.2f [set ${net}_x]]"}
foreach net {vbs vbb vbp} {puts "pin $net bottom x [format %.2f $pin_x($net)]"}
writeall force
quit -noprompt
