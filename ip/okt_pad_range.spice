.subckt okt_pad_range pad core vdd vss

* bond pad plate to substrate, estimate
cw_pad pad vss 120f

* primary clamps, as okt_pad
xdn vss pad sky130_fd_pr__diode_pw2nd_05v5 area=40 perim=82 rs_int=0 $ 40 x 1 um stripe
xdp pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=40 perim=82 rs_int=0 $ 40 x 1 um stripe

* series resistor, wide so that it carries the discharge that the primary clamps let through
xrs pad core vss sky130_fd_pr__res_high_po w=1.41 l=7 $ about 1.9k, with the secondary clamps a 60 ps pole
cw_rs core vss 20f

* secondary clamps at the inverter gates
xdn2 vss core sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=10 rs_int=0 $ 2 x 2 um
xdp2 core vdd sky130_fd_pr__diode_pd2nw_05v5 area=4 perim=10 rs_int=0 $ 2 x 2 um

* weak pull-up: an open pin selects the high range and keeps the inverters' inputs at a rail
xpu core vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1 uA into a pin held low

.ends okt_pad_range
