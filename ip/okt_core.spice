.include okt_lna.spice
.include okt_gain.spice
.include okt_bias.spice

.subckt okt_core g s t1 t2 range vbs vbb vbp vdd vss

* input stage, gain stage, bias
xlna g s t1 vb1 chg vdd vss okt_lna
xgain t1 t2 range vb2 vdd vss okt_gain
xbias vb1 vb2 vbs vbb vbp chg vdd vss okt_bias

.ends okt_core
