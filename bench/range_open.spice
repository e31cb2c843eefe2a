okatank range_open: supply current, pin level and 80 MHz gain with the range pin open, against the pin held high
.include ip/okatank.spice
.include bench/board.spice

* supply and range pin; the driver is opened by the second operating point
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

.save v(out) v(range) v(vdd) i(vsup)

.control
set num_threads=1

* pin held high; each plot's vectors are gone once the next analysis runs, so the figures are kept as variables
op
let i_core = -i(vsup)*1e3
echo "i_core_ma = $&i_core"
if i_core < 3.4
  echo "error: core current $&i_core mA, bias not running; no figures"
  quit 1
end
set i_high = $&i_core
ac lin 3 79e6 81e6
meas ac gain_high find vdb(out) at=80e6
set gain_high = $&gain_high

* pin open
alter rrange = 1e12
op
let i_open = -i(vsup)*1e3
let level = v(range)/v(vdd)
set level = $&level
set i_open = $&i_open
ac lin 3 79e6 81e6
meas ac gain_open find vdb(out) at=80e6

let level = $level
let extra = abs($i_open - $i_high)*1e3
let shift = abs(gain_open - $gain_high)
echo "range_open_level = $&level"
echo "range_open_extra_ua = $&extra"
echo "range_open_gain_db = $&gain_open"
echo "range_open_shift_db = $&shift"
.endc
.end
