.subckt okt_gain t1 t2 range vb vdd vss

* coupling and gate bias
xcc t1 g sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.9 pF, 1 kohm at 80 MHz against 37 kohm
xrg vb g vss sky130_fd_pr__res_high_po w=0.35 l=40 $ 37 kohm, corner near 2 MHz

* common source
xm3 d3 g deg vss sky130_fd_pr__nfet_01v8 w=200 l=0.3 nf=40 ad=29.73 as=29.73 pd=217.1 ps=217.1 $ 20x the vb2 diode, gm/id 15 at 0.8 mA, L 0.3 table: wide for gm at low current

xm4 t2 vdd d3 vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.98 as=7.98 pd=58.3 ps=58.3 $ cascode, gate at vdd: tank 2 swings above vdd, which m3 alone would see across its drain

* low-range degeneration
* near weak inversion m3's cubic term expands the gain once the shunt has taken the followers' swing away;
* in the low range its source carries three tank units in parallel, and the switch shorts them in the high range
xrda deg vss vss sky130_fd_pr__res_high_po w=5.73 l=2 $ unit, three in parallel: 62 ohm, gm3 x rd near 0.7
xrdb deg vss vss sky130_fd_pr__res_high_po w=5.73 l=2 $ unit
xrdc deg vss vss sky130_fd_pr__res_high_po w=5.73 l=2 $ unit
xmd deg rgate vss vss sky130_fd_pr__nfet_01v8 w=500 l=0.15 nf=100 ad=73.23 as=73.23 pd=534.8 ps=534.8 $ about 1 ohm on: 0.4 dB of high-range gain

* tank 2
xr2a t2 r2m vss sky130_fd_pr__res_high_po w=5.73 l=2 $ unit of 186 ohm, two in series
xr2b r2m vdd vss sky130_fd_pr__res_high_po w=5.73 l=2 $ unit
xc2a t2 vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ with pad and load, 80 MHz on 750 nH, q near 1
xc2b t2 vdd sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ trim to 80 MHz, larger since the shunt pfet shrank

* low-range shunt
xrsa t2 shm vss sky130_fd_pr__res_high_po w=5.73 l=2 $ unit, two in series: r_sh equal to r2, with the degeneration 12.7 dB by simulation
xrsb shm sh vss sky130_fd_pr__res_high_po w=5.73 l=2 $ unit
xmp sh rgate vdd vdd sky130_fd_pr__pfet_01v8 w=500 l=0.15 nf=100 ad=73.23 as=73.23 pd=534.8 ps=534.8 $ 6.6 ohm on at tt, under 3% of r_sh

* range buffer
* the switches step stage 2's current by about 0.36 mA at tt (the degeneration's dc drop), so their gates are
* slowed: the degeneration switch turns over between about 0.6 and 1.0 V on rgate, and each edge crosses that
* window in some 50 ns, so tank 2 sees L di/dt of a few mV instead of an 80 MHz kick. The window must still
* close early: the same current step moves tank 2's dc level through the board inductor's resistance, and the
* filter's input coupling brings that back over about 0.7 us, so out is within 1 mV only some 0.9 us after a
* step. xcs steps rgate to the window's edge at once, and the resistors take it through the window.
xn1 rb range vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter
xp1 rb range vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87 $ minimum inverter
xn2 rgn rb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls rgate down through xrd; its 0.5 kohm is small against xrd
xp2 rgp rb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls rgate up through xru; its 1 kohm is small against xru
xru rgp rgate vss sky130_fd_pr__res_high_po w=0.35 l=80 $ 73 kohm with about 1.8 pF on rgate: out within 1 mV by 0.96 us at ss_hot, and 8.3 mV of glitch at ff_cold (range_toggle, extracted)
xrd rgn rgate vss sky130_fd_pr__res_high_po w=0.35 l=73 $ 67 kohm: the fall crosses the window nearer vss, where it slows, so a little stronger than xru
xnd rgate rgate rgn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ falling edge only: takes rgate quickly towards a threshold, weak against xrd inside the window
xn3 rf rb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rf in phase with range, fast, drives xcs
xp3 rf rb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rf in phase with range, fast, drives xcs
xcs rf rgate sky130_fd_pr__cap_mim_m3_1 w=16 l=12 $ top plate rf, bottom plate rgate; 0.4 pF against 1.4 pF of gates: a step of about 0.28 vdd, under the window at 1.98 V, and above it from the top

.ends okt_gain
