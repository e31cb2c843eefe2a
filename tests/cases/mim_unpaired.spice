* a unit whose nets carry no C line between them
.subckt mim_unpaired a b vss
X0 a b sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Cw0 a vss 3e-15
Cw1 b vss 1.8e-14
.ends mim_unpaired
