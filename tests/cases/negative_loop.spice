* stand-in: an inverting driver through an rc low-pass, whose loop phase never crosses zero
rsupply vdd 0 265
edrive drive 0 back 0 -0.6
rdrive drive out 1k
rseries fb back 1k
cback back 0 1p
* filter stand-in: a 1 kohm, 1 pF low-pass, 159 MHz
rskin port t2 1
rfilter t2 bout 1k
cfilter bout 0 1p
