* stand-in: as bias_known, but chg stays high, so the boost would still add to the meter's current
bleg vdd vb1 i=125u*v(vdd)/1.8
rdiode vb1d 0 4k
rchg vdd chg 10k
rsleep sleep 0 10k
rsupply vdd 0 10k
