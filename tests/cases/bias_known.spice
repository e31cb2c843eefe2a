* stand-in: a leg of 125 uA that follows the supply into vb1, a 4 kohm diode in its place, chg, wk and sleep low
bleg vdd vb1 i=125u*v(vdd)/1.8
rdiode vb1d 0 4k
rchg chg 0 10k
rwk wk 0 10k
rsleep sleep 0 10k
rsupply vdd 0 10k
