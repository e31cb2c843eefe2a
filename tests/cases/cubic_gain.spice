* stand-in: matched input, out 2.5 times the port in the low range and 10 times in the high, with a cubic term
* a3 (per V^2) read from a .param that the test gives; the cube is a product, since ngspice takes x^3 of a
* negative x as |x|^3
rin port 0 50
bout out 0 v=(2.5+7.5*v(range)/v(vdd))*(v(port)+a3*v(port)*v(port)*v(port))
rsupply vdd 0 265
cadc out 0 2p
