* stand-in: one flat drawn cell, okt_core, whose nets carry the extraction's names; tank 2 swings about vdd
* by twice the port voltage, M4's source sits at half the supply, the switch gates rise over vdd by 0.12 times
* the port voltage; the supply draws 6.8 mA (265 ohm). Each swinging node has a capacitor behind 10 ohm (a
* 10 ps pole), as every node of the chain has, so that the step follows the truncation error
.subckt okatank port vdd vss
xchain port vdd vss okatank_open
.ends okatank
.subckt okatank_open port vdd vss
xcore port t2i vdd vss okt_core
.ends okatank_open
.subckt okt_core g t2 vdd vss
bt2 t2s vss v = v(vdd) + 2*v(g)
rt2 t2s t2 10
ct2 t2 vss 1p
rd3a vdd xgain_d3 10k
rd3b xgain_d3 vss 10k
brgate rgates vss v = v(vdd) + 0.12*v(g)
rrgate rgates xgain_rgate 10
crgate xgain_rgate vss 1p
rrb xgain_rb vss 1k
.ends okt_core
rin port 0 50
rsupply vdd 0 {supply_ohm}
xdut port vdd 0 okatank
