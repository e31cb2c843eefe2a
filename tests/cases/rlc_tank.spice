* stand-in: matched 50 ohm input, gm into a parallel rlc tank, gm quartered with range low
rin port 0 50
btank 0 tank i=2e-2*v(port)*(0.25+0.75*v(range)/1.8)
rtank tank 0 1000
ltank tank 0 1.6579e-6
ctank tank 0 2.3873e-12
eout out 0 tank 0 1
rsupply vdd 0 265
cadc out 0 2p
