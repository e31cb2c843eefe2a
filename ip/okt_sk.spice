.subckt okt_sk in out fb vb vbs vdd vss

* coupling, the filter's input held at vbs
* cc2 is large against the filter's 0.55 pF input so that it does not divide the signal
xcc2a skin in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc2b skin in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc2c skin in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc2d skin in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrsk skin vbs vss sky130_fd_pr__res_high_po w=0.35 l=70 $ 64k, far above the filter's input impedance

* filter network
xr1 skin n1 vss sky130_fd_pr__res_high_po w=1.41 l=4.6 $ 1.33k, 130 MHz with c1, c2
xr2 n1 n2 vss sky130_fd_pr__res_high_po w=1.41 l=4.6 $ 1.33k, equal arms
xc1 n1 fb sky130_fd_pr__cap_mim_m3_1 w=25.35 l=25.35 $ 1.3p, q 0.71 at k 0.97
xc2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4p, plus follower cgd

* follower, body at source
xmf vss n2 out out sky130_fd_pr__pfet_01v8 l=0.3 w=400 nf=80 ad=58.725 as=58.725 pd=428.49 ps=428.49 $ gm/id 11.7 at 0.93 mA, L 0.3 table

* current source
xmcs out vbf vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=400 nf=80 ad=58.725 as=58.725 pd=428.49 ps=428.49 $ 20x vbp reference, gm/id 9.7 at 0.93 mA, L 0.5 table

* mirror gate filter
* the reference's own noise would reach out through the 20x mirror; 1.8 MHz keeps it out of band.
* out also reaches the gate through cgd, so the gate is held locally by the capacitor
xrb vb vbf vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 46k, with xcb a pole at 1.9 MHz
xcb vbf vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8p, gate under 1/10 of out

* follower n-well junction at out, zero-bias cj and cjsw of the kit's n-well diode
* n-well 8 x 72 um: 576 um2 x 0.09 fF/um2 + 160 um x 0.58 fF/um = 145 fF, out to the substrate
cj_nwell out vss 145f

* wiring
cw_skin skin vss 30f
cw_n1 n1 vss 20f
cw_n2 n2 vss 20f
cw_out out vss 60f

.ends okt_sk
