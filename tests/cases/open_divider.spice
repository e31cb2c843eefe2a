* stand-in: open input, out a quarter of the port voltage
eout out 0 port 0 0.25
rsupply vdd 0 265
cadc out 0 2p
