.subckt okt_lna g s t1 vb chg vdd vss

* input pair
xm1 x g s vss sky130_fd_pr__nfet_01v8 w=490 nf=98 l=0.3 ad=71.775 as=71.775 pd=523.71 ps=523.71 $ 32.7x xref, 4 mA at gm/id 13, L 0.3 table; the current sets M1's share of the noise
xref vb vb vss vss sky130_fd_pr__nfet_01v8 w=15 nf=3 l=0.3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ vb1 reference, same finger as m1, drawn at the centre of m1's row
xm2 t1 vdd x vss sky130_fd_pr__nfet_01v8 w=240 nf=48 l=0.15 ad=35.525 as=35.525 pd=259.21 ps=259.21 $ gm/id about 11 at 4 mA, L 0.15 table, low vgs for m1 headroom

* gate-source padding
xcgs1 g s sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 12 units, 21.7p: ctot about 22.5p with cgs1 and pad, loop q 0.9
xcgs2 g s sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcgs3 g s sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcgs4 g s sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcgs5 g s sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcgs6 g s sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcgs7 g s sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcgs8 g s sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcgs9 g s sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcgs10 g s sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcgs11 g s sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcgs12 g s sky130_fd_pr__cap_mim_m3_1 w=30 l=26.4 $ trimmed for the wider m1

* gate bias and fast charge
xrg vb g vss sky130_fd_pr__res_high_po w=0.35 l=9.6 $ 10k: 10 us with the 1n dc block, so a slow supply ramp leaves m1 settled; 0.05 dB of nf
xmsw vb swgate g vss sky130_fd_pr__nfet_01v8_lvt w=120 nf=24 l=0.35 ad=18.12 as=18.12 pd=132.2 ps=132.2 $ low vt so that the body can stay on vss at ss 1.62 V -40 C; 120 um, 10 to 26 ohm while the block charges, so that the vb1 diodes set the wake's final approach

* switch gate feed and chg hold
* a +4 dBm burst swings g from -0.6 to 1.9 V, and through the switch's overlap it kicked chg to -0.21 V, past
* the supply across the nand's pfets; fed through xrsw the gate follows g at 80 MHz instead, and the little
* charge that still crosses xrsw lands on xch (burst bench, extracted core: chg within 10 mV at tt and ff_cold)
xrsw chg swgate vss sky130_fd_pr__res_high_po w=0.35 l=48 $ 45k: 4 ns on the gate's overlap and depletion, 20 ns on its 0.4 pF as chg switches
xch chg vdd chg vss sky130_fd_pr__nfet_01v8 w=40 nf=4 l=4 ad=7.25 as=7.25 pd=51.45 ps=51.45 $ 1.3 pF, gate on vdd so that it is inverted while chg is low: 6 uA through xrsw under 10 mV at 80 MHz

* tank 1
xr1a t1 r1m vss sky130_fd_pr__res_high_po w=5.73 l=3 $ two 245 ohm units: stage 1 gain keeps later noise small
xr1b r1m vdd vss sky130_fd_pr__res_high_po w=5.73 l=3 $ loaded q 1.4 with l1 440n
xc1a t1 vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 3.4p with node parasitics: 121 MHz on 440n
xc1b t1 vdd sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6 $ trim


.ends okt_lna
