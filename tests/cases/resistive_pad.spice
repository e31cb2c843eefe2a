* stand-in: 50 ohm shunt at the circuit temperature, noiseless gain of 10 behind it
rshunt port 0 50
eout out 0 port 0 10
rsupply vdd 0 265
cadc out 0 2p
