* stand-in: matched input, out ten times the port in the high range and 2.5 times in the low
rin port 0 50
bout out 0 v=v(port)*(2.5+7.5*v(range)/v(vdd))
rsupply vdd 0 265
bsupply vdd 0 i=1e-3*v(range)/1.8
cadc out 0 2p
