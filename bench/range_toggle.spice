okatank range_toggle: the step at out when the range pin changes, port quiet, both edges
.include ip/okatank.spice
.include bench/board.spice

* the channel starts from its running operating point with the range pin high; the pin falls at 2 us and
* rises at 6 us with 2 ns edges, through the pin driver's 1 kohm
vsup vdd 0 {vdd}
vrange rangedrv 0 pwl(0 {vdd} 2u {vdd} 2.002u 0 6u 0 6.002u {vdd})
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
* the 1 mV band needs the output level to a few microvolts: a relative tolerance of 1e-5 on a level near
* 0.55 V; the step held to 5 ns in the tails
option reltol=1e-5
tran 1n 10u 0 5n
if time[length(time) - 1] < 10u*0.99999
  echo "error: transient stopped short; no figures"
  quit 1
end

* bias settled before the first edge
let isup = -i(vsup)
meas tran i_early avg isup from=1.0u to=1.5u
meas tran i_late avg isup from=1.5u to=2.0u
let i_core = i_late*1e3
let drift = abs(i_late - i_early)/i_late
echo "i_core_ma = $&i_core"
if drift > 0.005
  echo "error: supply current still moving before the first edge ($&drift); no figures"
  quit 1
end
if i_core < 3.4
  echo "error: core current $&i_core mA, bias not running; no figures"
  quit 1
end

* out's level before each edge and 3.5 us after it, each over 0.5 us, with the 0.5 us before it as the
* check that out has settled there
meas tran before_early avg v(out) from=1.0u to=1.5u
meas tran before avg v(out) from=1.5u to=2.0u
meas tran low_early avg v(out) from=5.0u to=5.5u
meas tran low avg v(out) from=5.5u to=6.0u
meas tran high_early avg v(out) from=9.0u to=9.5u
meas tran high avg v(out) from=9.5u to=10.0u
let moving = vector(3)
let moving[0] = abs(before - before_early)
let moving[1] = abs(low - low_early)
let moving[2] = abs(high - high_early)
let most = vecmax(moving)*1e3
echo "level_drift_mv = $&most"
if most > 0.1
  echo "error: out still moving by $&most mV where its level is read; no figures"
  quit 1
end

* each edge: the largest departure from the level before it, and the last time that out lies more than
* 1 mV from the level after it, both over the 3.5 us that follow the edge
let edges = vector(2)
let edges[0] = 2u
let edges[1] = 6u
let from_level = vector(2)
let from_level[0] = before
let from_level[1] = low
let to_level = vector(2)
let to_level[0] = low
let to_level[1] = high
let glitch = vector(2)
let settle = vector(2)
let k = 0
while k < 2
  let inside = (time ge edges[k]) * (time le edges[k] + 3.5u)
  let glitch[k] = vecmax(abs(v(out) - from_level[k])*inside)*1e3
  let outside = (abs(v(out) - to_level[k]) gt 1m)*inside
  let settle[k] = vecmax(outside*(time - edges[k]))*1e6
  let k = k + 1
end
let glitch_fall = glitch[0]
let glitch_rise = glitch[1]
let settle_fall = settle[0]
let settle_rise = settle[1]
let glitch_worst = vecmax(glitch)
let settle_worst = vecmax(settle)
let step_mv = (high - low)*1e3
if settle_worst > 3.4
  echo "error: out not within 1 mV of its level by 3.4 us after an edge; no figures"
  quit 1
end
echo "glitch_fall_mv = $&glitch_fall"
echo "glitch_rise_mv = $&glitch_rise"
echo "settle_fall_us = $&settle_fall"
echo "settle_rise_us = $&settle_rise"
echo "level_step_mv = $&step_mv"
echo "glitch_mv = $&glitch_worst"
echo "settle_us = $&settle_worst"
.endc
.end
