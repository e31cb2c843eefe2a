* a C line cut short
.subckt mim_garbled a b
X0 a b sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Cw0 a b 7.9e-14
Cw1 a
.ends mim_garbled
