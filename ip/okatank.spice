.include okt_ref.spice
.include okt_leg.spice
.include okt_chan.spice
.include okt_pad.spice
.include okt_pad_tank.spice
.include okt_pad_source.spice
.include okt_pad_range.spice

* One channel: the reference, one channel's legs and the channel's tile, with the pads.
* en high (or open) runs the channel; en low puts it in standby.
.subckt okatank in s t1 t2 out range en vdd vss
xchain in s t1 t2 vbs skout skout out range en vdd vss okatank_open
.ends okatank

* the same chain with the filter's loop return fb brought out, so that a bench can break the loop,
* and the filter's bias line vbs, so that a bench can move the filter's input level
.subckt okatank_open in s t1 t2 vbs skout fb out range en vdd vss

* pads; the tank pads carry a clamp to a diode under vdd, the source pad a clamp that holds Ls's kick near a threshold under ground; en takes the range pin's protected input cell, whose weak pull-up makes an open pin active
xpin in gi vdd vss okt_pad
xps s si vdd vss okt_pad_source
xpt1 t1 t1i vdd vss okt_pad_tank
xpt2 t2 t2i vdd vss okt_pad_tank
xprange range rangei vdd vss okt_pad_range
xpen en eni vdd vss okt_pad_range

* shared reference and this channel's legs
xref eni vp chg wk sleep vdd vss okt_ref
xleg vp wk vb1 bst vb2 vbb rep vdd vss okt_leg

* the channel's tile
xchan gi si t1i t2i skout fb out rangei vb1 bst vb2 vbb rep vbs chg sleep vdd vss okt_chan

* wiring between the reference, the legs and the tile
cw_vp vp vss 50f
cw_chg chg vss 50f
cw_wk wk vss 30f
cw_sleep sleep vss 30f
cw_vb1 vb1 vss 50f
cw_bst bst vss 30f
cw_vb2 vb2 vss 50f
cw_rep rep vss 30f
cw_vbbl vbb vss 30f

.ends okatank_open
