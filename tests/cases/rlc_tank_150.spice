* stand-in: the rlc tank moved to 150 MHz, above the band
rin port 0 50
btank 0 tank i=2e-2*v(port)*(0.25+0.75*v(range)/1.8)
rtank tank 0 1000
ltank tank 0 8.8419e-7
ctank tank 0 1.2732e-12
eout out 0 tank 0 1
rsupply vdd 0 265
cadc out 0 2p
