* stand-in: the reference in its zero-current state, a leg of leakage only
bleg vdd vb1 i=1n*v(vdd)/1.8
rdiode vb1d 0 4k
rchg chg 0 10k
rwk wk 0 10k
rsleep sleep 0 10k
rsupply vdd 0 10k
