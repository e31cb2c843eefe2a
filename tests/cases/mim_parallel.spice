* two units in parallel between a and b, one between a and c
.subckt mim_parallel a b c vss
X0 a b sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X1 a b sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X2 a c sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Cw0 a b 1.2e-13
Cw1 a c 7.9e-14
Cw2 a vss 2e-15
Cw3 b vss 1.8e-14
.ends mim_parallel
