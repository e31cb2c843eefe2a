.include okt_core.spice
.include okt_pad.spice
.include okt_pad_range.spice
.include okt_sk.spice
.include okt_buf.spice

.subckt okatank in s t1 t2 out range vdd vss
xchain in s t1 t2 skin skout skout out range vdd vss okatank_open
.ends okatank

* the same chain with the filter's loop return fb brought out, so that a bench can break the loop
.subckt okatank_open in s t1 t2 skin skout fb out range vdd vss

* pads
xpin in gi vdd vss okt_pad
xps s si vdd vss okt_pad
xpt1 t1 t1i vdd vss okt_pad
xpt2 t2 t2i vdd vss okt_pad
xprange range rangei vdd vss okt_pad_range

xcore gi si t1i t2i rangei vbs vbb vbp vdd vss okt_core

* coupling into the filter, its input held at vbs
* cc2 is large against the filter's 0.55 pF input so that it does not divide the signal
xcc2a skin t2i sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc2b skin t2i sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc2c skin t2i sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc2d skin t2i sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrsk skin vbs vss sky130_fd_pr__res_high_po w=0.35 l=70 $ 64k, far above the filter's input impedance

xsk skin skout fb vbp vdd vss okt_sk
xbuf skout out vbb vdd vss okt_buf

* wiring between blocks
cw_skin skin vss 30f
cw_skout skout vss 30f
cw_vbs vbs vss 50f
cw_vbb vbb vss 50f
cw_vbp vbp vss 50f

.ends okatank_open
