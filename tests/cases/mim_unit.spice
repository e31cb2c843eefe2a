.subckt mim_unit top bot
xc top bot sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ the largest unit the generator draws
.ends mim_unit
