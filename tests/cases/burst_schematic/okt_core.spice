* schematic of the burst stand-in's okt_core: M4 of the gain stage and the range buffer's last nfet
.subckt okt_core g t2 vdd vss
xgain t2 vdd vss okt_gain
.ends okt_core

.subckt okt_gain t2 vdd vss
xm4 t2 vdd d3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xn2 rgate rb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends okt_gain
