okatank psrr: supply-to-output gain at 80 MHz in each range
.include ip/okatank.spice
.include bench/board.spice

* supply with an ac source in series, and range pin
vsup vdc 0 {vdd}
vripple vdd vdc dc 0 ac 1
vrange rangedrv 0 {vdd}
rrange rangedrv range 1k

* quiet port
rport port 0 50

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

* the ac source is 1 V, so v(out) is the supply-to-output gain; three points, the middle one at 80 MHz
ac lin 3 79e6 81e6
if abs(frequency[1] - 80e6) > 1
  echo "error: ac point is not at 80 MHz; no figures"
  quit 1
end
let gain = db(v(out)[1])
set supply_hi = $&gain

alter vrange dc = 0
ac lin 3 79e6 81e6
let gain = db(v(out)[1])
echo "supply_gain_hi_db = $supply_hi"
echo "supply_gain_lo_db = $&gain"
.endc
.end
