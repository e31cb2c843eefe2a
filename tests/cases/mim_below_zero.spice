* less C between a and b than one unit's overlap
.subckt mim_below_zero a b
X0 a b sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Cw0 a b 5e-14
.ends mim_below_zero
