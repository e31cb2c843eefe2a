.subckt okt_bias vb1 vb2 vbs vbb vbp chg vdd vss

* constant-gm core
xmn1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.3 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ gm/id 13 at 30 uA, L 0.3 table, density of m1
xmn2 vp vn rs vss sky130_fd_pr__nfet_01v8 w=14 l=0.3 nf=4 ad=2.537 as=2.537 pd=18.95 ps=18.95 $ 4x mn1, so gm of mn1 is 1/rs
xrs rs vss vss sky130_fd_pr__res_high_po w=1.41 l=9.1 $ 2.4k, sets 30 uA at tt
xmpa vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=6 ad=8.12 as=8.12 pd=58.03 ps=58.03 $ 0.6 uA/um, L 1 table, low vsg for 1.62 V
xmpb vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=6 ad=8.12 as=8.12 pd=58.03 ps=58.03 $ matches mpa
cw_vp vp vss 50f
cw_vn vn vss 50f

* start-up
* kick starts low with the supply and is pulled to vdd by the running core, so the
* injection stops by itself and draws nothing once the reference runs.
xms vn kick vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ few uA into mn1 while kick is low
xmk kick vp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA, one mirror finger
xck kick vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF holds kick low through the ramp

* vb1 line
xp1 vb1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=344 l=1 nf=43 ad=51.04 as=51.04 pd=364.8 ps=364.8 $ 43 fingers of 5 uA, 214 uA
xn1 vb1 vb1 vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.3 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ m1 over 19.6, gm/id 13
cw_vb1 vb1 vss 100f

* vb1 boost while chg is high
* a scaled copy of the vb1 leg joins vb1 while chg is high, so the input dc block
* charges from 300 uA while vb1 keeps its final value.
xpbg vpb chg vp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate pass, no dc current
xpbu vpb chg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the boost off
xpb boost vpb vdd vdd sky130_fd_pr__pfet_01v8 w=136 l=1 nf=17 ad=20.88 as=20.88 pd=149.2 ps=149.2 $ 17 fingers, 0.4 of the vb1 leg
xnb boost vb1 vss vss sky130_fd_pr__nfet_01v8 w=9.88 l=0.3 nf=2 ad=2.149 as=2.149 pd=15.75 ps=15.75 $ 17/43 of xn1, same density as the pfet pair
xsb boost chg vb1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87 $ carries only the difference

* vb2 line
xp2 vb2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 nf=15 ad=18.56 as=18.56 pd=132.6 ps=132.6 $ 15 fingers, 75 uA
xn2 vb2 vb2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ m3 over 20, gm/id 10
cw_vb2 vb2 vss 50f

* vbb line
xp3 vbb vp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=10 ad=12.76 as=12.76 pd=91.19 ps=91.19 $ 10 fingers, 50 uA
xn3 vbb vbb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ buffer sink over 22
cw_vbb vbb vss 50f

* vbp line
xp4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45 $ filter source over 20, 2.5 uA/um
xn4 vbp vbb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of xn3, 50 uA
cw_vbp vbp vss 50f

* vbs replica follower
xrx vdd rep vss sky130_fd_pr__res_high_po w=0.35 l=7.6 $ 8k, 0.4 V at 50 uA
xpf vbs vbs rep rep sky130_fd_pr__pfet_01v8 w=20 l=0.3 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45 $ filter follower over 20, 2.5 uA/um, L 0.3 table
xn5 vbs vbb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of xn3, 50 uA
xcbs vbs vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF
cw_vbs vbs vss 50f

* charge timer
xpt tmr vp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.4 uA, long so chg outlasts the ramp
xct1 tmr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ five units, chg falls after the ramp
xct2 tmr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xct3 tmr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xct4 tmr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xct5 tmr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xi1n t1b tmr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, few uA while tmr crosses
xi1p t1b tmr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, few uA while tmr crosses
xi2n t2b t1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xi2p t2b t1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter
xi3n chg t2b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the input switch gate
xi3p chg t2b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the input switch gate
cw_chg chg vss 50f

.ends okt_bias
