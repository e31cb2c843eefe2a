* stand-in: each device that the op bench reads, at the path the bench names, as a kit transistor on its own
* bias; vd_NAME sets its |Vds| (1.2 V saturates every device, a few tens of mV puts it in triode).
* M4's drain follows the range pin, so a small m4_lo puts M4 in triode in the low range only.
.param vd_m1=1.2 vd_m2=1.2 vd_ref=1.2 vd_m3=1.2 vd_mn1=1.2 vd_mn2=1.2 vd_n2=1.2 vd_n3=1.2 vd_n4=1.2
.param vd_bufmf=1.2 vd_bufms=1.2 vd_mpa=1.2 vd_mpb=1.2 vd_p1=1.2 vd_p2=1.2 vd_p3=1.2 vd_p5=1.2 vd_p4=1.2
.param vd_pf=1.2 vd_skmf=1.2 vd_skmcs=1.2 m4_lo=1.25

.subckt stand_lna
xm1 drain1 gate1 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1
vdrain1 drain1 0 {vd_m1}
vg1 gate1 0 1.2
xm2 drain2 gate2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1
vdrain2 drain2 0 {vd_m2}
vg2 gate2 0 1.2
xref drain3 gate3 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1
vdrain3 drain3 0 {vd_ref}
vg3 gate3 0 1.2
.ends stand_lna

.subckt stand_gain range
xm3 drain gn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1
vdrain drain 0 {vd_m3}
xm4 d4 gn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1
* 1.25 V with the pin high, just clear of the others' 1.2 V so that it never ties with them; m4_lo with the pin low
bm4 d4 0 v = m4_lo + (1.25 - m4_lo)*v(range)/1.8
vgn gn 0 1.2
.ends stand_gain

.subckt stand_rcv
xn2 dn2 gn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1
vdn2 dn2 0 {vd_n2}
xn3 dn3 gn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1
vdn3 dn3 0 {vd_n3}
xn4 dn4 gn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1
vdn4 dn4 0 {vd_n4}
vgn gn 0 1.2
xp4 dp4 gp sp sp sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1
vdp4 dp4 0 {1.8-vd_p4}
xpf dpf gp sp sp sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1
vdpf dpf 0 {1.8-vd_pf}
vsp sp 0 1.8
vgp gp 0 0.6
.ends stand_rcv

.subckt stand_core range
xlna stand_lna
xgain range stand_gain
xrcv stand_rcv
.ends stand_core

.subckt stand_sk
xmf dp1 gp sp sp sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1
vdp1 dp1 0 {1.8-vd_skmf}
xmcs dp2 gp sp sp sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1
vdp2 dp2 0 {1.8-vd_skmcs}
vsp sp 0 1.8
vgp gp 0 0.6
.ends stand_sk

.subckt stand_buf
xmf dn1 gn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1
vdn1 dn1 0 {vd_bufmf}
xms dn2 gn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1
vdn2 dn2 0 {vd_bufms}
vgn gn 0 1.2
.ends stand_buf

.subckt stand_chan range
xcore range stand_core
xsk stand_sk
xbuf stand_buf
.ends stand_chan

.subckt stand_ref
xmn1 dn1 gn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1
vdn1 dn1 0 {vd_mn1}
xmn2 dn2 gn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1
vdn2 dn2 0 {vd_mn2}
vgn gn 0 1.2
xmpa dp1 gp sp sp sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1
vdp1 dp1 0 {1.8-vd_mpa}
xmpb dp2 gp sp sp sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1
vdp2 dp2 0 {1.8-vd_mpb}
vsp sp 0 1.8
vgp gp 0 0.6
.ends stand_ref

.subckt stand_leg
xp1 dp1 gp sp sp sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1
vdp1 dp1 0 {1.8-vd_p1}
xp2 dp2 gp sp sp sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1
vdp2 dp2 0 {1.8-vd_p2}
xp3 dp3 gp sp sp sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1
vdp3 dp3 0 {1.8-vd_p3}
xp5 dp5 gp sp sp sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1
vdp5 dp5 0 {1.8-vd_p5}
vsp sp 0 1.8
vgp gp 0 0.6
.ends stand_leg

.subckt stand_chain range
xchan range stand_chan
xref stand_ref
xleg stand_leg
.ends stand_chain

.subckt stand_chip range
xchain range stand_chain
.ends stand_chip

xdut range stand_chip
rsupply vdd 0 265
