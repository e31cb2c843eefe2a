.subckt okt_pad_source pad core vdd vss

* the pad with its esd pair and strap (okt_pad.spice, which okatank.spice includes)
xpad pad core vdd vss okt_pad

* gate-grounded clamp: off while the pad sits at ground, and on once a burst's turn-off drives Ls below ground;
* the pad diode alone let M1's source reach -0.91 V at ff_cold, 2.06 V across M1 with its drain at 1.2 V
xgg pad vss vss vss sky130_fd_pr__nfet_01v8_lvt w=800 nf=160 l=0.15 ad=117.17 as=117.17 pd=855.68 ps=855.68 $ low vt and 800 um: -0.66 V at ff_cold, M1 1.92 V (burst bench, extracted core)
.ends okt_pad_source
