* the unit written b a, its C line a b
.subckt mim_reversed a b vss
X0 b a sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Cw0 a b 7.9e-14
Cw1 b vss 1.8e-14
.ends mim_reversed
