* stand-in: a driver of gain 0.6 behind 1 kohm, closed through a cr-rc ladder whose phase crosses zero
rsupply vdd 0 265
edrive drive 0 back 0 0.6
rdrive drive out 1k
cladder fb mid 1p
rground mid 0 1k
rseries mid back 1k
cback back 0 1p
* filter stand-in: a 1 kohm, 1 pF low-pass, 159 MHz
rskin port t2 1
rfilter t2 bout 1k
cfilter bout 0 1p
