.subckt okt_pad_tank pad core vdd vss

* the pad with its esd pair (okt_pad.spice, which okatank.spice includes)
xpad pad core vdd vss okt_pad

* tank clamp: the partner of the pad's diode to vdd, from vdd into the pad, so that a burst swings the tank
* no further than a diode under vdd, as that diode holds it a diode over vdd; in normal use the tank stays
* within a few hundred mV of vdd and the clamp is off
* p+ at vdd in an n-well of its own that is the pad: a pw2nd diode in an isolated p-well would keep its
* current off the substrate, but ngspice stops the transient where its 0.2 V sidewall reaches 0.1 V forward,
* which a clamp does at every burst; this one's vertical pnp (p+, the pad's n-well, the substrate) is not in
* the kit's diode model, so part of its current would return to vss through the substrate
xdc vdd pad sky130_fd_pr__diode_pd2nw_05v5 area=40 perim=82 rs_int=0 $ 40 x 1 um stripe, as the pad's own pair
* its n-well (42 x 2.5 um round the stripe and its n+ tap) to the substrate, from the kit's zero-bias cj and cjsw
cw_nw pad vss 60f $ 105 um2 at 0.09 fF/um2 and 87 um at 0.58 fF/um
.ends okt_pad_tank
