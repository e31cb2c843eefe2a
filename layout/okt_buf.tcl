source [file join [file dirname [file normalize [info script]]] draw.tcl]
file mkdir build/layout
cd build/layout
file delete -force okt_buf.mag
load okt_buf -force
units microns
snap internal

# device sizes
set finger 5
set follower_length 0.3
set follower_fingers 20
set sink_length 0.5
set sink_fingers 22
set filter_length 12.5
set filter_segments 4
set filter_cap 30
set pulldown_w 0.42
set pulldown_l 0.15

# finger pitch of the generated devices at these lengths
set follower_pitch 0.59
set sink_pitch 0.79

# outline and rails
set width 34.2
set height 31.7
set rail 2.0

# device centres
set sink_x 10.0
set sink_y [expr {$rail + 3.0}]
set follower_x 10.0
set follower_y 26.2
set filter_x 27.0
set filter_y 17.3
set cap_x 18.03
set cap_y 16.2

# isolated p-well: an n-well ring 1.55 wide whose inside just clears the follower's generated p-well,
# the deep n-well 0.45 inside the ring's outline
set ring_left [expr {$follower_x - 8.335}]
set ring_right [expr {$follower_x + 8.335}]
set ring_bottom 21.2
set ring_top 31.2
set ring 1.55

# a generated device with its outline's lower left corner at x y
proc place {name type x y args} {
    box [format %.3f $x] [format %.3f $y] [format %.3f $x] [format %.3f $y]
    magic::gencell sky130::$type $name {*}$args
}

# follower: gates below, ring contacts on the right
place xmf sky130_fd_pr__nfet_01v8 [expr {$follower_x - $follower_fingers / 2.0 * $follower_pitch - 0.57}] [expr {$follower_y - 3.13}] \
    w $finger l $follower_length nf $follower_fingers guard 1 topc 0 botc 1 viagr 100
# sink: gates above, ring contacts below on the vss rail
place xms sky130_fd_pr__nfet_01v8 [expr {$sink_x - $sink_fingers / 2.0 * $sink_pitch - 0.57}] [expr {$sink_y - 3.13}] \
    w $finger l $sink_length nf $sink_fingers guard 1 topc 1 botc 0 viagb 100
# gate filter: resistor segments in series, the capacitor over the devices
place xrb sky130_fd_pr__res_high_po_0p35 [expr {$filter_x - 1.42}] [expr {$filter_y - 8.33}] \
    l $filter_length nx $filter_segments guard 0
place xcb sky130_fd_pr__cap_mim_m3_1 [expr {$cap_x - 15.93}] [expr {$cap_y - 15.2}] \
    w $filter_cap l $filter_cap
select clear

# deep n-well, its n-well ring tapped to vdd along the top, the p-well inside it
draw nwell $ring_left $ring_bottom $ring_right $ring_top
draw dnwell [expr {$ring_left + 0.45}] [expr {$ring_bottom + 0.45}] [expr {$ring_right - 0.45}] [expr {$ring_top - 0.45}]
draw pwell [expr {$ring_left + $ring}] [expr {$ring_bottom + $ring}] [expr {$ring_right - $ring}] [expr {$ring_top - $ring}]
set tap_bottom [expr {$ring_top - $ring + 0.25}]
draw nsd [expr {$ring_left + 0.5}] $tap_bottom [expr {$ring_right - 0.5}] [expr {$tap_bottom + 0.8}]
draw nsc [expr {$ring_left + 0.6}] [expr {$tap_bottom + 0.1}] [expr {$ring_right - 0.6}] [expr {$tap_bottom + 0.4}]
draw locali [expr {$ring_left + 0.5}] $tap_bottom [expr {$ring_right - 0.5}] [expr {$tap_bottom + 0.9}]
draw mcon [expr {$ring_left + 0.6}] [expr {$tap_bottom + 0.5}] [expr {$ring_right - 0.6}] [expr {$tap_bottom + 0.8}]

# rails
draw metal1 0 0 $width $rail
draw metal1 0 [expr {$height - $rail}] $width $height

# follower: drains up to the vdd rail, sources on a met2 bar, the last source to the ring
set first [expr {$follower_x - $follower_fingers / 2.0 * $follower_pitch}]
for {set k 0} {$k <= $follower_fingers} {incr k} {
    set x [expr {$first + $follower_pitch * $k}]
    if {$k % 2 == 1} {
        draw metal1 [expr {$x - 0.115}] [expr {$follower_y + 2.6}] [expr {$x + 0.115}] [expr {$height - $rail + 0.1}]
    } else {
        via [expr {$x - 0.13}] [expr {$follower_y - 0.5}] [expr {$x + 0.13}] [expr {$follower_y + 0.8}]
    }
}
set out_bottom [expr {$follower_y - 0.55}]
set out_top [expr {$follower_y + 0.85}]
set out_x 20.0
draw metal2 [expr {$first - 0.13}] $out_bottom $width $out_top
draw metal1 [expr {$first + $follower_fingers * $follower_pitch - 0.115}] [expr {$follower_y - 0.3}] \
    [expr {$follower_x + 6.585}] [expr {$follower_y + 0.3}]

# in: gate bar out to the left edge
set in_y [expr {$follower_y - 2.62}]
draw metal1 0.25 [expr {$in_y - 0.115}] [expr {$follower_x + 5.75}] [expr {$in_y + 0.115}]
draw metal1 0.25 [expr {$in_y - 0.45}] 1.0 [expr {$in_y + 0.45}]
draw via1 0.35 [expr {$in_y - 0.3}] 0.9 [expr {$in_y + 0.3}]
draw metal2 0 [expr {$in_y - 0.6}] 1.0 [expr {$in_y + 0.6}]

# sink: sources down to the ring and rail, drains on a met2 bar
set first [expr {$sink_x - $sink_fingers / 2.0 * $sink_pitch}]
for {set k 0} {$k <= $sink_fingers} {incr k} {
    set x [expr {$first + $sink_pitch * $k}]
    if {$k % 2 == 0} {
        draw metal1 [expr {$x - 0.115}] [expr {$sink_y - 3.1}] [expr {$x + 0.115}] [expr {$sink_y - 2.6}]
    } else {
        via [expr {$x - 0.13}] [expr {$sink_y - 0.6}] [expr {$x + 0.13}] [expr {$sink_y + 0.7}]
    }
}
draw metal2 [expr {$first + $sink_pitch - 0.13}] [expr {$sink_y - 0.65}] [expr {$out_x + 1.0}] [expr {$sink_y + 0.75}]
# out: the two bars joined on the right
draw metal2 $out_x [expr {$sink_y - 0.65}] [expr {$out_x + 1.0}] $out_top

# vbf: the sink's gate bar from the capacitor's via stack on the left to the resistor on the right
set vbf_y [expr {$sink_y + 2.62}]
set last [expr {$filter_x + ($filter_segments - 1) / 2.0 * 0.83}]
draw metal1 0.25 [expr {$vbf_y - 0.115}] [expr {$last + 0.125}] [expr {$vbf_y + 0.115}]

# resistor: jumpers alternate ends, vb at the first segment's foot, vbf at the last one's
set ends [expr {($filter_length - 0.16) / 2.0 + 1.08}]
for {set i 0} {$i < $filter_segments - 1} {incr i} {
    set xa [expr {$filter_x + ($i - ($filter_segments - 1) / 2.0) * 0.83}]
    set y [expr {$filter_y + ($i % 2 == 0 ? $ends : -$ends)}]
    draw metal1 [expr {$xa - 0.125}] [expr {$y - 0.3}] [expr {$xa + 0.955}] [expr {$y + 0.3}]
}
set foot [expr {$filter_y - $ends}]
draw metal1 [expr {$last - 0.125}] $vbf_y [expr {$last + 0.125}] $foot
set vb_x [expr {$filter_x - ($filter_segments - 1) / 2.0 * 0.83}]
draw metal1 [expr {$vb_x - 0.3}] 8.0 [expr {$vb_x + 0.3}] 9.0
draw metal1 [expr {$vb_x - 0.125}] 8.0 [expr {$vb_x + 0.125}] $foot
draw via1 [expr {$vb_x - 0.2}] 8.1 [expr {$vb_x + 0.2}] 8.9
draw metal2 [expr {$vb_x - 0.3}] 2.0 [expr {$vb_x + 0.3}] 9.0
draw metal2 [expr {$vb_x - 1.0}] 0 [expr {$vb_x + 1.0}] 2.0

# capacitor top plate: via stack on the left of the capacitor, met4 into the plate
set xi 0.55
via [expr {$xi - 0.25}] [expr {$vbf_y - 0.25}] [expr {$xi + 0.25}] [expr {$vbf_y + 0.25}]
draw metal2 [expr {$xi - 0.3}] [expr {$vbf_y - 0.3}] [expr {$xi + 0.3}] [expr {$vbf_y + 1.1}]
draw metal3 [expr {$xi - 0.3}] [expr {$vbf_y + 0.35}] [expr {$xi + 0.3}] [expr {$vbf_y + 2.1}]
draw via2 [expr {$xi - 0.2}] [expr {$vbf_y + 0.45}] [expr {$xi + 0.2}] [expr {$vbf_y + 0.85}]
draw via3 [expr {$xi - 0.2}] [expr {$vbf_y + 1.5}] [expr {$xi + 0.2}] [expr {$vbf_y + 1.9}]
draw metal4 [expr {$xi - 0.3}] [expr {$vbf_y + 1.35}] [expr {$cap_x - 15.535 + 0.6}] [expr {$vbf_y + 2.05}]

# capacitor bottom plate: a met3 tab down to the vss rail
draw metal3 6.0 0.1 8.0 [expr {$cap_y - 15.0}]
draw metal2 6.5 0.1 7.5 1.9
draw via2 6.6 0.2 7.4 0.8
draw via1 6.6 1.0 7.4 1.7

# standby pull-downs in the band between the sink and the follower's well, under the capacitor: xsi on the
# left from in, xso on the right from out, gates on one bar from the sleep pin on the left edge, sources
# on a metal 1 line to a metal 2 drop on the vss rail right of the out bar
set pd_y 13.4
set pd_e [expr {$pulldown_l / 2.0 + 0.145}]
set pd_mid [expr {$pd_y - 0.155}]
set pd_gate [expr {$pd_y + 0.33}]
set si_x 3.0
set so_x 17.5
set vss_y 10.0
set sleep_y 11.3
set sleep_x 10.0
place xsi sky130_fd_pr__nfet_01v8 [expr {$si_x - 0.365}] [expr {$pd_y - 0.495}] \
    w $pulldown_w l $pulldown_l nf 1 guard 0 topc 1 botc 0
place xso sky130_fd_pr__nfet_01v8 [expr {$so_x - 0.365}] [expr {$pd_y - 0.495}] \
    w $pulldown_w l $pulldown_l nf 1 guard 0 topc 1 botc 0
select clear
draw metal1 [expr {$si_x - 0.145}] [expr {$pd_gate - 0.115}] [expr {$so_x + 0.145}] [expr {$pd_gate + 0.115}]
# sources down to the vss line, and the line to the rail
draw metal1 [expr {$si_x + $pd_e - 0.115}] [expr {$vss_y - 0.2}] [expr {$si_x + $pd_e + 0.115}] [expr {$pd_mid}]
draw metal1 [expr {$so_x - $pd_e - 0.115}] [expr {$vss_y - 0.2}] [expr {$so_x - $pd_e + 0.115}] [expr {$pd_mid}]
draw metal1 [expr {$si_x}] [expr {$vss_y - 0.2}] 22.9 [expr {$vss_y + 0.2}]
via 22.45 [expr {$vss_y - 0.15}] 22.75 [expr {$vss_y + 0.15}]
via 22.45 0.85 22.75 1.15
draw metal2 22.3 0.8 22.9 [expr {$vss_y + 0.2}]
# xsi's drain left to a metal 2 drop up to the in pin
draw metal1 0.15 [expr {$pd_mid - 0.115}] [expr {$si_x - $pd_e}] [expr {$pd_mid + 0.115}]
draw metal1 0.15 [expr {$pd_mid - 0.3}] 0.75 [expr {$pd_mid + 0.3}]
draw via1 0.32 [expr {$pd_mid - 0.13}] 0.58 [expr {$pd_mid + 0.13}]
draw metal2 0.1 [expr {$pd_mid - 0.3}] 0.8 [expr {$in_y - 0.5}]
# xso's drain right onto the out bar
draw metal1 [expr {$so_x + $pd_e}] [expr {$pd_mid - 0.115}] 20.9 [expr {$pd_mid + 0.115}]
draw metal1 20.1 [expr {$pd_mid - 0.3}] 20.9 [expr {$pd_mid + 0.3}]
draw via1 20.37 [expr {$pd_mid - 0.13}] 20.63 [expr {$pd_mid + 0.13}]
# the gate bar to the sleep pin
draw metal1 [expr {$sleep_x - 0.3}] [expr {$pd_gate - 0.3}] [expr {$sleep_x + 0.3}] [expr {$pd_gate + 0.3}]
draw via1 [expr {$sleep_x - 0.13}] [expr {$pd_gate - 0.13}] [expr {$sleep_x + 0.13}] [expr {$pd_gate + 0.13}]
draw metal2 [expr {$sleep_x - 0.3}] [expr {$sleep_y - 0.3}] [expr {$sleep_x + 0.3}] [expr {$pd_gate + 0.3}]
draw metal2 0 [expr {$sleep_y - 0.3}] [expr {$sleep_x + 0.3}] [expr {$sleep_y + 0.3}]
draw metal2 0 [expr {$sleep_y - 0.6}] 1.0 [expr {$sleep_y + 0.6}]

# ports in schematic order
ports [list \
        in metal2 0 [expr {$in_y - 0.6}] 1.0 [expr {$in_y + 0.6}] \
        out metal2 [expr {$width - 1.0}] $out_bottom $width $out_top \
        vb metal2 [expr {$vb_x - 1.0}] 0 [expr {$vb_x + 1.0}] 2.0 \
        sleep metal2 0 [expr {$sleep_y - 0.6}] 1.0 [expr {$sleep_y + 0.6}] \
        vdd metal1 0 [expr {$height - $rail}] $width $height \
        vss metal1 0 0 $width $rail]

outline $width $height
puts "okt_buf size [format %.2f $width] x [format %.2f $height]"
box 0 0 0 0
writeall force
quit -noprompt
