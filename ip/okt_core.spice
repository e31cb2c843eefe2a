.include okt_lna.spice
.include okt_gain.spice
.include okt_rcv.spice

.subckt okt_core g s t1 t2 range vb1 bst vb2 vbb rep vbs vbp chg sleep vdd vss

* input stage, gain stage, and the bias receivers that turn the legs' currents into their lines
xlna g s t1 vb1 chg vdd vss okt_lna
xgain t1 t2 range vb2 vdd vss okt_gain
xrcv vb1 bst vb2 vbb vbp rep vbs sleep vdd vss okt_rcv

.ends okt_core
