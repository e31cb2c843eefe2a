* stand-in: 6.8 mA load that follows the supply, with a 10% excess decaying in 2 us from the supply's last corner
* the band of 2% is reached 2 us x ln 5 = 3.22 us after that corner
rin port 0 50
bload vdd 0 i=6.8e-3*v(vdd)/1.8*(1+0.1*exp(-max(time-{settle_from},0)/2u))
rout out 0 1k
