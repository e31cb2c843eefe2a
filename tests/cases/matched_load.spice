* stand-in: a plain 50 ohm load, out following the port
rin port 0 50
eout out 0 port 0 1
rsupply vdd 0 265
cadc out 0 2p
