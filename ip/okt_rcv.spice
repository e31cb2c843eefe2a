.subckt okt_rcv vb1 bst vb2 vbb vbp rep vbs sleep vdd vss

* The tile's bias receivers: the legs' currents arrive on high-impedance lines and become the tile's
* bias voltages here, on the tile's own vss and vdd. vb1's diode sits in the input stage beside M1.
* With the legs off every line falls to a rail and nothing here draws current; sleep holds vb1 at vss.

* vb1 boost sink, its switch in the leg
xnb bst vb1 vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.3 nf=24 ad=18.12 as=18.12 pd=132.2 ps=132.2 $ 8x the vb1 diode, as the boost is 8x the vb1 leg

* standby: vb1 to vss, and with chg high M1's gate and the input dc block with it, so that M1 stops at
* once instead of running on the block's charge for tens of microseconds
xsl vb1 sleep vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ empties the 1 nF block in about 2 us through the fast-charge switch

* vb2 diode
xn2 vb2 vb2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87 $ m3 over 20, gm/id 15

* vbb diode
xn3 vbb vbb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ buffer sink over 22

* vbp line, a copy of the vbb current turned over for the filter's pfet source
xp4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45 $ filter source over 20, 1.75 uA/um
xn4 vbp vbb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of xn3, 35 uA

* vbs replica follower
* the leg's current through the replica follower and xr5 puts vbs one follower's vsg under the level
* that the filter's output takes; both scale with the constant-gm current
xpf vbs vbs rep rep sky130_fd_pr__pfet_01v8 w=20 l=0.3 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45 $ filter follower over 20, L 0.3 table
xr5 vbs vss vss sky130_fd_pr__res_high_po w=0.35 l=9.6 $ 10k: vbs near 0.3 V at tt, and 0.25 V of filter headroom left at ss_cold
xcbs vbs vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF

.ends okt_rcv
