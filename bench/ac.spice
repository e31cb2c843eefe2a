okatank ac: gain, step, flatness and s11 from the 50 ohm port
.include ip/okatank.spice
.include bench/board.spice

* supply and range pin
vsup vdd 0 {vdd}
vrange rangedrv 0 {vdd}
rrange rangedrv range 1k

* port: ac 2 behind 50 ohm, so the available port voltage is 1
vport src 0 dc 0 ac 2
rport src port 50

* device under test
xboard port g s t1 t2 vdd 0 okt_board
xdut g s t1 t2 out range vdd vdd 0 okatank
cadc out 0 2p

.save v(out) v(port) i(vsup)

.control
set num_threads=1

* the chain draws 5.6 to 12.4 mA over the corners; a dead bias still passes a small signal, so below 3.4 mA the run is void
op
let i_core = -i(vsup)*1e3
echo "i_core_ma = $&i_core"
if i_core < 3.4
  echo "error: core current $&i_core mA, bias not running; no figures"
  quit 1
end

* peak over the whole sweep, the band on a 100 kHz grid that holds 60, 70, 80, 90 and 100 MHz exactly
ac dec 400 1e6 1e9
let gdb = db(v(out))
meas ac wide max gdb from=1e6 to=1e9
set wide_hi = $&wide
ac lin 401 60e6 100e6
let gdb = db(v(out))
let s11 = db(mag(v(port)-1)+1e-9)
meas ac gain find gdb at=80e6
meas ac band max gdb from=60e6 to=100e6
meas ac least min gdb from=60e6 to=100e6
meas ac worst max s11 from=70e6 to=90e6
meas ac edge_low find gdb at=60e6
meas ac edge_high find gdb at=100e6
set gain_hi = $&gain
set gain_hi_60 = $&edge_low
set gain_hi_100 = $&edge_high
set band_hi = $&band
set least_hi = $&least
set s11_hi = $&worst

alter vrange dc = 0
ac dec 400 1e6 1e9
let gdb = db(v(out))
meas ac wide max gdb from=1e6 to=1e9
set wide_lo = $&wide
ac lin 401 60e6 100e6
let gdb = db(v(out))
let s11 = db(mag(v(port)-1)+1e-9)
meas ac gain find gdb at=80e6
meas ac band max gdb from=60e6 to=100e6
meas ac least min gdb from=60e6 to=100e6
meas ac worst max s11 from=70e6 to=90e6

set band_lo = $&band
let peak_hi = $wide_hi
if $band_hi > $wide_hi
  let peak_hi = $band_hi
end
let peak_lo = $wide_lo
if $band_lo > $wide_lo
  let peak_lo = $band_lo
end
let step = $gain_hi - gain
let ripple_hi = peak_hi - $least_hi
let ripple_lo = peak_lo - least
echo "gain_hi_db = $gain_hi"
echo "gain_hi_60_db = $gain_hi_60"
echo "gain_hi_100_db = $gain_hi_100"
echo "gain_lo_db = $&gain"
echo "step_db = $&step"
echo "ripple_hi_db = $&ripple_hi"
echo "ripple_lo_db = $&ripple_lo"
echo "s11_hi_db = $s11_hi"
echo "s11_lo_db = $&worst"
.endc
.end
