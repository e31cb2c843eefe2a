okatank core: high-range gain from the 50 ohm port through the board to tank 2, loaded by Cc2 and the filter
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
* the chain after tank 2 is the core's load
xboard port g s t1 t2 vdd 0 okt_board
xdut g s t1 t2 out range vdd vdd 0 okatank
cadc out 0 2p

.save v(t2) i(vsup)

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

* m1's current leaves the chip through the source inductor
let i_m1 = @l.xboard.ls[current]*1e3
echo "i_m1_ma = $&i_m1"

ac lin 41 60e6 100e6
let gdb = db(v(t2))
meas ac gain find gdb at=80e6
echo "core_gain_db = $&gain"
.endc
.end
