okatank open_pin: supply current, pin level and 80 MHz gain with one input pin open, against the pin held high
.include ip/okatank.spice
.include bench/board.spice

* supply and the two input pins, each held high through the driver's resistance; pin selects the one
* that the second operating point opens: 0 the range pin, 1 the en pin
.param pin=0
vsup vdd 0 {vdd}
vrange rangedrv 0 {vdd}
rrange rangedrv range 1k
ven endrv 0 {vdd}
ren endrv en 1k
vpin pinmark 0 {pin}
rpin pinmark 0 1meg

* port: ac 2 behind 50 ohm, so the available port voltage is 1
vport src 0 dc 0 ac 2
rport src port 50

* device under test
xboard port g s t1 t2 vdd 0 okt_board
xdut g s t1 t2 out range en vdd 0 okatank
cadc out 0 2p

.save v(out) v(range) v(en) v(vdd) i(vsup) v(pinmark)

.control
set num_threads=1

* both pins held high; each plot's vectors are gone once the next analysis runs, so the figures are kept as variables
op
let i_core = -i(vsup)*1e3
echo "i_core_ma = $&i_core"
if i_core < 3.4
  echo "error: core current $&i_core mA, bias not running; no figures"
  quit 1
end
let pin = v(pinmark)
if pin > 0.5
  set node = en
  set open = ren
else
  set node = range
  set open = rrange
end
set i_high = $&i_core
ac lin 3 79e6 81e6
meas ac gain_high find vdb(out) at=80e6
set gain_high = $&gain_high

* the chosen pin open
alter $open = 1e12
op
let i_open = -i(vsup)*1e3
let level = v($node)/v(vdd)
set level = $&level
set i_open = $&i_open
ac lin 3 79e6 81e6
meas ac gain_open find vdb(out) at=80e6

let level = $level
let extra = abs($i_open - $i_high)*1e3
let shift = abs(gain_open - $gain_high)
echo "open_level = $&level"
echo "open_extra_ua = $&extra"
echo "open_gain_db = $&gain_open"
echo "open_shift_db = $&shift"
.endc
.end
