.subckt okt_bias vb1 vb2 vbs vbb vbp chg vdd vss

* constant-gm core
xmn1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=2.61 as=2.61 pd=18.87 ps=18.87 $ L 1 for matching: 12 um2 keeps the current spread near 2.5% over mismatch
xmn2 vp vn rs vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=8 ad=7.83 as=7.83 pd=56.61 ps=56.61 $ 4x mn1, so gm of mn1 is 1/rs
xrs rs vss vss sky130_fd_pr__res_high_po w=1.41 l=9.1 $ 2.4k, sets 30 uA at tt
xmpa vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=6 ad=8.12 as=8.12 pd=58.03 ps=58.03 $ 0.6 uA/um, L 1 table, low vsg for 1.62 V
xmpb vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=6 ad=8.12 as=8.12 pd=58.03 ps=58.03 $ matches mpa

* start-up
* kick holds no state: the running core pulls it up against rk, and whenever the core
* stops rk pulls it down again, so a dip of any depth restarts the reference.
xms vn kick vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ few uA into mn1 while kick is low
xmk kick vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=3.48 as=3.48 pd=24.87 ps=24.87 $ two mirror fingers, 10 uA against 6 uA in rk
xrk kick vss vss sky130_fd_pr__res_high_po w=0.35 l=290 $ 300k
xrkr kick bad vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-on reset of kick

* supply detector
* md compares the divided supply with vn: it is a scaled copy of mn1 fed a scaled copy
* of the core current, so the threshold is vn / 0.53 (1.35 to 1.45 V) whatever the corner.
xra1 vdd nh vss sky130_fd_pr__res_high_po w=0.35 l=17 $ 18k hysteresis segment, shorted while the supply is good
xra2 nh nd vss sky130_fd_pr__res_high_po w=0.35 l=138 $ 144k
xrb nd vss vss sky130_fd_pr__res_high_po w=0.35 l=172 $ 180k, divider 0.53 while low, 0.56 once good
xmd bad nd md vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/6 of mn1
xme md vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ opens when the core stops, so bad rises at a low supply where md alone leaks
xpd bad vp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one mirror finger, 5 uA
xpw bad vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds bad high while the core is off
xph nh bad vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hysteresis switch

* vb1 line
xp1 vb1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=1 nf=25 ad=29.7 as=29.7 pd=212.4 ps=212.4 $ 25 fingers of 5 uA, into the reference in okt_lna

* vb1 boost while chg is high
* a scaled copy of the vb1 leg joins vb1 while chg is high, so the input dc block
* charges from 165 uA while vb1 keeps its final value.
xpbg vpb chg vp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate pass, no dc current
xpbu vpb chg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the boost off
xpb boost vpb vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=8 ad=10.44 as=10.44 pd=74.61 ps=74.61 $ 8 fingers, 0.32 of the vb1 leg; its standing current stays under 1% of the supply
xnb boost vb1 vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.3 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ 8/25 of the reference, same density as the pfet pair
xsb boost chg vb1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87 $ carries only the difference

* vb2 line
xp2 vb2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=1 nf=7 ad=9.28 as=9.28 pd=66.3 ps=66.3 $ 7 fingers, 35 uA
xn2 vb2 vb2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87 $ m3 over 20, gm/id 15

* vbb line
xp3 vbb vp vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=1 nf=7 ad=9.28 as=9.28 pd=66.3 ps=66.3 $ 7 fingers, 35 uA
xn3 vbb vbb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ buffer sink over 22

* vbp line
xp4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45 $ filter source over 20, 1.75 uA/um
xn4 vbp vbb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of xn3, 35 uA

* vbs replica follower
xrx vdd rep vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 21k: the filter output sits about 0.3 V under vdd at ss_cold, 40 mV more than 14k gave
xpf vbs vbs rep rep sky130_fd_pr__pfet_01v8 w=20 l=0.3 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45 $ filter follower over 20, L 0.3 table
xr5 vbs vss vss sky130_fd_pr__res_high_po w=0.35 l=11.5 $ 12k, about 35 uA; a resistor needs no headroom, where a sink ran out of it at ss, 1.62 V, low resistors
xcbs vbs vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF

* charge timer
* tmr starts from zero once the supply is good; bad clears it on any dip.
xpt tmr vp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.2 uA
xtr tmr bad vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-on reset of the timer, low vt so that it still clears at 0.65 V
xct1 tmr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ three units, chg falls about 12 us after the supply is good
xct2 tmr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xct3 tmr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xi1n t1b tmr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, few uA while tmr crosses
xi1p t1b tmr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, few uA while tmr crosses
xi2n t2b t1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: t1b moves slowly, so a short inverter would draw a current spike
xi2p t2b t1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, as xi2n
xi3n chg t2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ releases the switch gate over about 100 ns
xi3p chg t2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds the switch gate at vdd

.ends okt_bias
