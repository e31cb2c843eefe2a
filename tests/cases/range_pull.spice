* stand-in: out ten times the port with the range pin at vdd and 2.5 times at 0, between them in proportion;
* a pull of pull_ohm from the pin to vdd; an inverter stand-in that draws 20 uA with its input at mid-supply
* and none at a rail; the open pin otherwise rests at mid-supply through 1 Mohm to each rail
rin port 0 50
bout out 0 v=v(port)*(2.5+7.5*v(range)/v(vdd))
rsupply vdd 0 265
rpull range vdd {pull_ohm}
rup range vdd 1meg
rdown range 0 1meg
binverter vdd 0 i=80e-6*(v(range)/v(vdd))*(1-v(range)/v(vdd))
cadc out 0 2p
