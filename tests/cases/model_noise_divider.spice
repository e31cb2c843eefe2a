two 1 kohm resistors in parallel at 290 K, so the node's noise is 4 k T 500 ohm
vin a 0 dc 0 ac 1
r1 a t 1k
r2 t 0 1k
.temp 16.85

.control
set num_threads=1
set filetype=binary
noise v(t) vin lin 41 60e6 100e6
setplot noise1
write divider.raw onoise_spectrum
.endc
.end
