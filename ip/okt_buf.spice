.subckt okt_buf in out vb sleep vdd vss

* follower
* body tied to source in an isolated p-well (deep n-well at vdd), which removes the body effect's gain loss and vgs rise
xmf vdd in out out sky130_fd_pr__nfet_01v8 l=0.3 w=100 nf=20 ad=15.225 as=15.225 pd=111.09 ps=111.09 $ gm/id 11.7 at 1.1 mA, L 0.3 table

* sink
xms out vbf vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=110 nf=22 ad=16.675 as=16.675 pd=121.67 ps=121.67 $ 22x vbb reference, gm/id 9.5 at 1.1 mA, L 0.5 table

* sink gate filter, keeps the reference's noise out of band
xrb vb vbf vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 46k, with xcb a pole at 1.9 MHz
xcb vbf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8p

* standby: the filter's output and out held at vss, so that the follower is off and out sits at a stated level
xsi in sleep vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: only leakage to hold, and under 1 fF on the filter's output
xso out sleep vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: under 1 fF on out against the 2 pF load

.ends okt_buf
