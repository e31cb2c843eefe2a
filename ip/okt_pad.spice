.subckt okt_pad pad core vdd vss

* bond pad plate to substrate, estimate
cw_pad pad vss 120f

* esd clamps, rs_int=0 as in the kit's own esd cells: the default series
* term is near zero ohm and swamps the operating point
xdn vss pad sky130_fd_pr__diode_pw2nd_05v5 area=40 perim=82 rs_int=0 $ 40 x 1 um stripe, 55f at 0 V
xdp pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=40 perim=82 rs_int=0 $ 40 x 1 um stripe, 40f at 0 V

* strap to the core
rstrap pad core sky130_fd_pr__res_generic_m1 w=10 l=20 $ 0.25 ohm, metal 1
.ends okt_pad
