okatank buffer: the follower's gain at 80 MHz into the 2 pF ADC load, the whole chain driving it from the filter's output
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

.save v(out) v(xdut.skout) i(vsup)

.control
set num_threads=1

* a dead bias still passes a small signal, so below 3.4 mA the run is void
op
let i_core = -i(vsup)*1e3
echo "i_core_ma = $&i_core"
if i_core < 3.4
  echo "error: core current $&i_core mA, bias not running; no figures"
  quit 1
end

ac lin 41 60e6 100e6
let gdb = db(v(out)/v(xdut.skout))
meas ac gain find gdb at=80e6
echo "buf_gain_db = $&gain"
.endc
.end
