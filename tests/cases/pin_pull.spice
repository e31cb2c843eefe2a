* stand-in: out ten times the port with the range pin at vdd and 2.5 times at 0, between them in proportion,
* and in proportion to the en pin's level; on each pin a pull of pull_ohm to vdd and an inverter stand-in
* that draws 20 uA with its input at mid-supply and none at a rail; an open pin otherwise rests at
* mid-supply through 1 Mohm to each rail
rin port 0 50
bout out 0 v=v(port)*(2.5+7.5*v(range)/v(vdd))*v(en)/v(vdd)
rsupply vdd 0 265
rpull range vdd {pull_ohm}
rup range vdd 1meg
rdown range 0 1meg
binverter vdd 0 i=80e-6*(v(range)/v(vdd))*(1-v(range)/v(vdd))
rpull_en en vdd {pull_ohm}
rup_en en vdd 1meg
rdown_en en 0 1meg
binverter_en vdd 0 i=80e-6*(v(en)/v(vdd))*(1-v(en)/v(vdd))
cadc out 0 2p
