.subckt okt_sk in out fb vb vbs vdd vss

* coupling, the filter's input held at vbs
* cc2 is large against the filter's 0.55 pF input so that it does not divide the signal
* top plates skin; bottom plates in, where their substrate capacitance loads tank 2 and not the filter
xcc2a skin in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc2b skin in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc2c skin in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc2d skin in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrsk skin vbs vss sky130_fd_pr__res_high_po w=0.35 l=70 $ 64k, far above the filter's input impedance

* filter network
xr1 skin n1 vss sky130_fd_pr__res_high_po w=1.41 l=4.1 $ 1.22k, 130 MHz with c1, c2 and the drawn wiring
xr2 n1 n2 vss sky130_fd_pr__res_high_po w=1.41 l=4.1 $ 1.22k, equal arms, a dummy at each end
* c1 and c2 from one 10 um unit so that their ratio holds
* c1 top plates n1, bottom plates fb on the follower's output; c2 top plates n2, bottom plates vss
xc1a n1 fb sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ six units, 1.25p: q near 0.7 at k 0.97 with c2
xc1b n1 fb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1c n1 fb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1d n1 fb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1e n1 fb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1f n1 fb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2a n2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ two units, 0.42p, plus follower cgd
xc2b n2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* follower, body at source
xmf vss n2 out out sky130_fd_pr__pfet_01v8 l=0.3 w=400 nf=80 ad=59.45 as=59.45 pd=433.78 ps=433.78 $ gm/id 11.7 at 0.93 mA, L 0.3 table; two rows of 40, junctions as drawn

* current source
xmcs out vbf vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=400 nf=80 ad=59.45 as=59.45 pd=433.78 ps=433.78 $ 20x vbp reference, gm/id 9.7 at 0.93 mA, L 0.5 table

* mirror gate filter
* the reference's own noise would reach out through the 20x mirror; 1.8 MHz keeps it out of band.
* out also reaches the gate through cgd, so the gate is held locally by the capacitor
* xcb top plate vbf, bottom plate vdd
xrb vb vbf vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 46k, with xcb a pole at 1.9 MHz
xcb vbf vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8p, gate under 1/10 of out

.ends okt_sk
