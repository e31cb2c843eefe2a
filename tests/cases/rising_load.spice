* stand-in: as settling_load, but the current rises to its final value from 10% below
rin port 0 50
bload vdd 0 i=6.8e-3*v(vdd)/1.8*(1-0.1*exp(-max(time-{settle_from},0)/2u))
rout out 0 1k
