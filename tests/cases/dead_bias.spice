* stand-in: the rlc tank with its bias in the zero-current state (leakage only)
rin port 0 50
btank 0 tank i=2e-2*v(port)
rtank tank 0 1000
ltank tank 0 1.6579e-6
ctank tank 0 2.3873e-12
eout out 0 tank 0 1
rsupply vdd 0 1e7
cadc out 0 2p
