.subckt okt_leg vp wk vb1 bst vb2 vbb rep vdd vss

* One channel's current legs, placed beside the reference: mirrors of its line vp whose drains
* are the only nets that run to the channel's tile. Each current lands on a diode or replica in the
* tile, so the voltages are made where they are used. Off with the reference.

* vb1 leg, into the vb1 reference diode beside M1
xp1 vb1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=1 nf=25 ad=29.7 as=29.7 pd=212.4 ps=212.4 $ 25 fingers of 5 uA

* vb1 boost while the wake pulse wk is high
* a scaled copy of the vb1 leg runs to the tile, where the boost sink, a copy of the vb1 diode, takes
* its share, and xsb passes only the difference onto vb1: the input dc block charges from the two legs
* together while vb1 keeps its final value. With wk low the switch is open, so the sink cannot pull on
* vb1 while chg still holds the fast-charge switch on, and the boost draws nothing when the power-up
* timer releases chg.
xpbg vpb wk vp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate pass, no dc current
xpbu vpb wk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the boost off
xpb bst vpb vdd vdd sky130_fd_pr__pfet_01v8 w=1600 l=1 nf=200 ad=233.2 as=233.2 pd=1666 ps=1666 $ 200 fingers, 8x the vb1 leg: 0.77 nC in 0.7 us at tt, and 9x the diodes' gm for the final approach
xsb bst wk vb1 vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=12.32 as=12.32 pd=89.93 ps=89.93 $ low vt and wide: 1 mA while charging, with bst clear of the boost's headroom at ss 1.62 V -40 C

* vb2 leg, into the gain stage's diode
xp2 vb2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=1 nf=7 ad=9.28 as=9.28 pd=66.3 ps=66.3 $ 7 fingers, 35 uA

* vbb leg, into the buffer's diode; the tile copies it for the filter's pfet line
xp3 vbb vp vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=1 nf=7 ad=9.28 as=9.28 pd=66.3 ps=66.3 $ 7 fingers, 35 uA

* replica leg, into the tile's replica follower that sets the filter's input level vbs
xp5 rep vp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=6 ad=8.12 as=8.12 pd=58.03 ps=58.03 $ copy of mpa, 30 uA: the constant-gm current times the replica's resistor tracks the follower's own level

.ends okt_leg
