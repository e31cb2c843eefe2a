* stand-in: as bias_known, but the boost's enable wk stays high, so the boost would still add to the meter's current
bleg vdd vb1 i=125u*v(vdd)/1.8
rdiode vb1d 0 4k
rchg chg 0 10k
rwk vdd wk 10k
rsleep sleep 0 10k
rsupply vdd 0 10k
