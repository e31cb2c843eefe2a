.subckt okt_buf in out vb vdd vss

* follower
* body tied to source in an isolated p-well (deep n-well at vdd), which removes the body effect's gain loss and vgs rise
xmf vdd in out out sky130_fd_pr__nfet_01v8 l=0.3 w=100 nf=20 ad=15.225 as=15.225 pd=111.09 ps=111.09 $ gm/id 11.7 at 1.1 mA, L 0.3 table

* sink
xms out vbf vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=110 nf=22 ad=16.675 as=16.675 pd=121.67 ps=121.67 $ 22x vbb reference, gm/id 9.5 at 1.1 mA, L 0.5 table

* sink gate filter, keeps the reference's noise out of band
xrb vb vbf vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 46k, with xcb a pole at 1.9 MHz
xcb vbf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8p

* isolated p-well junctions, zero-bias cj and cjsw of the kit's pw2dn and ps2dn diodes
* p-well 10 x 20 um: 200 um2 x 0.38 fF/um2 + 60 um x 0.37 fF/um = 98 fF, out to the deep n-well at vdd
* deep n-well 14 x 24 um: 336 um2 x 0.077 fF/um2 + 76 um x 0.82 fF/um = 88 fF, vdd to the substrate
cj_pwell out vdd 98f
cj_dnwell vdd vss 88f

* wiring
cw_in in vss 30f
cw_out out vss 30f

.ends okt_buf
