okatank mismatch: high-range gain and phase at 80 MHz from the 50 ohm port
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

.save v(out) i(vsup)

.control
set num_threads=1

op
let i_core = -i(vsup)*1e3
echo "i_core_ma = $&i_core"
if i_core < 3.4
  echo "error: core current $&i_core mA, bias not running; no figures"
  quit 1
end

* three points, the middle one at 80 MHz
ac lin 3 79e6 81e6
if abs(frequency[1] - 80e6) > 1
  echo "error: ac point is not at 80 MHz; no figures"
  quit 1
end
let gain = db(v(out)[1])
let phase = 180/pi*ph(v(out)[1])
echo "gain_hi_db = $&gain"
echo "phase_hi_deg = $&phase"
.endc
.end
