.include okt_core.spice
.include okt_pad.spice
.include okt_pad_range.spice
.include okt_sk.spice
.include okt_buf.spice

.subckt okatank in s t1 t2 out range vdd vss
xchain in s t1 t2 vbs skout skout out range vdd vss okatank_open
.ends okatank

* the same chain with the filter's loop return fb brought out, so that a bench can break the loop,
* and the filter's bias line vbs, so that a bench can move the filter's input level
.subckt okatank_open in s t1 t2 vbs skout fb out range vdd vss

* pads
xpin in gi vdd vss okt_pad
xps s si vdd vss okt_pad
xpt1 t1 t1i vdd vss okt_pad
xpt2 t2 t2i vdd vss okt_pad
xprange range rangei vdd vss okt_pad_range

xcore gi si t1i t2i rangei vbs vbb vbp vdd vss okt_core

xsk t2i skout fb vbp vbs vdd vss okt_sk
xbuf skout out vbb vdd vss okt_buf

* wiring between blocks
cw_skout skout vss 30f
cw_vbs vbs vss 50f
cw_vbb vbb vss 50f
cw_vbp vbp vss 50f

.ends okatank_open
