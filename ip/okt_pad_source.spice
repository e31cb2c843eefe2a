.subckt okt_pad_source pad core vdd vss

* the source pad: the pads' plate, esd pair and strap, with a clamp to vss for the burst
cw_pad pad vss 120f
xdn vss pad sky130_fd_pr__diode_pw2nd_05v5 area=40 perim=82 rs_int=0 $ 40 x 1 um stripe, as okt_pad
xdp pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=40 perim=82 rs_int=0 $ 40 x 1 um stripe, as okt_pad
rstrap pad core sky130_fd_pr__res_generic_m1 w=10 l=20 $ 0.25 ohm, metal 1

* gate-grounded clamp: off while the pad sits at ground, and on once a burst's turn-off drives Ls below ground;
* the pad diode alone let M1's source reach -0.91 V at ff_cold, 2.06 V across M1 with its drain at 1.2 V
xgg pad vss vss vss sky130_fd_pr__nfet_01v8_lvt w=800 nf=160 l=0.15 ad=117.17 as=117.17 pd=855.68 ps=855.68 $ low vt and 800 um: -0.66 V at ff_cold, M1 1.92 V (burst bench, extracted core)
.ends okt_pad_source
