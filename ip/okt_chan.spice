.include okt_core.spice
.include okt_sk.spice
.include okt_buf.spice

* One channel's tile: the input and gain stages with their bias receivers, the filter and the buffer.
* The bias arrives as currents on vb1, bst, vb2, vbb and rep from the channel's legs; chg and sleep are
* the reference's logic levels. fb is the filter's loop return, tied to skout by the level above.
.subckt okt_chan g s t1 t2 skout fb out range vb1 bst vb2 vbb rep vbs chg sleep vdd vss

xcore g s t1 t2 range vb1 bst vb2 vbb rep vbs vbp chg sleep vdd vss okt_core
xsk t2 skout fb vbp vbs vdd vss okt_sk
xbuf skout out vbb sleep vdd vss okt_buf

* wiring between blocks
cw_skout skout vss 30f
cw_vbs vbs vss 50f
cw_vbb vbb vss 50f
cw_vbp vbp vss 50f

.ends okt_chan
