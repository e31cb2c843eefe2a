* stand-in: a 100 ohm load, reflection one third
rin port 0 100
eout out 0 port 0 1
rsupply vdd 0 265
cadc out 0 2p
