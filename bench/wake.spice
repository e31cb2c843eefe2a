okatank wake: en rises with a 2 ns edge; an 80 MHz tone at the port all along
.include ip/okatank.spice
.include bench/board.spice

* en through the driver's resistance. hold = 0: en low in the operating point, so the reference is off and
* the input dc block starts empty, and en rises at 1 us. A positive hold: en high in the operating point, so
* the channel starts settled as after a long run; en falls at 0.5 us, stays low for hold and rises again.
* The run ends 14 us after the rising edge that is measured.
.param hold=0
.param edge={hold > 0 ? 0.502u + hold : 1u}
.param init={hold > 0 ? vdd : 0}
vsup vdd 0 {vdd}
ven endrv 0 pwl(0 {init} 0.5u {init} 0.502u 0 {edge} 0 {edge + 2n} {vdd})
ren endrv en 1k
vrange rangedrv 0 {vdd}
rrange rangedrv range 1k
vedge edgemark 0 {edge}
redge edgemark 0 1meg
vhold holdmark 0 {hold}
rhold holdmark 0 1meg

* port: 2 mV emf behind 50 ohm, 1 mV available
vport src 0 dc 0 sin(0 2m 80e6)
rport src port 50

* device under test
xboard port g s t1 t2 vdd 0 okt_board
xdut g s t1 t2 out range en vdd 0 okatank
cadc out 0 2p

.save i(vsup) v(vdd) v(out) v(g) v(xdut.xchain.vp) v(xdut.xchain.vb1) v(edgemark) v(holdmark)

.control
set num_threads=1

* the edge and the hold, carried in control variables across plots
op
let edge_s = v(edgemark)
let hold_s = v(holdmark)
let stop_s = edge_s + 14u
set edge = $&edge_s
set hold = $&hold_s
set stop = $&stop_s
* 50 points a cycle of the tone: at 0.5 ns the linear interpolation between the run's own points reads each
* cycle's amplitude up to 0.07 dB low, by where the points fall
tran 0.25n $stop 0 0.25n
linearize
let edge_s = $edge
let hold_s = $hold
let stop_s = $stop

* hold = 0: the operating point must be the standby one, reference off, vb1 and the input dc block empty;
* a positive hold: the running one
let i_op = -i(vsup)[0]*1e6
let vp_op = v(xdut.xchain.vp)[0] - v(vdd)[0]
let vb1_op = v(xdut.xchain.vb1)[0]*1e3
let g_op = v(g)[0]*1e3
echo "i_op_ua = $&i_op"
if hold_s = 0
  if i_op > 50 | vp_op < -0.1 | abs(vb1_op) > 20 | abs(g_op) > 20
    echo "error: operating point is not the standby one (supply $&i_op uA, vp $&vp_op V from vdd, vb1 $&vb1_op mV, gate $&g_op mV); no figures"
    quit 1
  end
else
  if i_op < 3400
    echo "error: operating point is not the running one (supply $&i_op uA); no figures"
    quit 1
  end
end

* supply current and the 80 MHz amplitude at out, each over the one cycle that ends at each point:
* running sums on a uniform step, differenced one period apart
let n = length(time)
let dt = time[1] - time[0]
let w = floor(12.5n/dt + 0.5)
let last = n - 1
let lo = n - 1 - w
let count = vector(n) + 1
let omega = 2*pi*80e6
let sum_i = avg(-i(vsup))*count*dt
let sum_c = avg(v(out)*cos(omega*time))*count*dt
let sum_s = avg(v(out)*sin(omega*time))*count*dt
let t_end = time[w,last]
let i_cycle = (sum_i[w,last] - sum_i[0,lo])/(w*dt)
let a_cycle = 2/(w*dt)*sqrt((sum_c[w,last] - sum_c[0,lo])^2 + (sum_s[w,last] - sum_s[0,lo])^2)

* final values from the last 2 us, checked against the 2 us before: the input gate's own recovery
* through its 10 kohm resistor moves 18% of what it has left between the two windows
let k_final = floor((stop_s - 2u - t_end[0])/dt)
let k_early = floor((stop_s - 4u - t_end[0])/dt)
let k_last = length(t_end) - 1
let i_final = mean(i_cycle[k_final,k_last])
let a_final = mean(a_cycle[k_final,k_last])
let i_early = mean(i_cycle[k_early,k_final - 1])
let a_early = mean(a_cycle[k_early,k_final - 1])
let i_drift = abs(i_early - i_final)/(abs(i_final) + 1e-9)
let a_drift = abs(a_early - a_final)/(a_final + 1e-9)
* a channel still moving there has not woken within the run: its wake is at least the run's 14 us from the
* edge, which is the figure printed
if i_drift > 0.001 | a_drift > 0.0023
  let wake = (stop_s - edge_s)*1e6
  echo "not settled: still moving at the run's end (current by $&i_drift, amplitude by $&a_drift of final); the wake is at least the run"
  echo "wake_us = $&wake"
  quit 0
end
let i_final_ma = i_final*1e3
let gain_final = 20*log10((a_final + 1e-9)/1m)
echo "i_final_ma = $&i_final_ma"
echo "gain_final_db = $&gain_final"
if i_final_ma < 3.4
  echo "error: final current $&i_final_ma mA, bias not running; no figures"
  quit 1
end
if gain_final < 10
  echo "error: final gain $&gain_final dB, no 80 MHz tone at out; no figures"
  quit 1
end

* a short standby: the channel must have run, settled, before en fell (the cycles that end from 0.1 to
* 0.4 us)
if hold_s > 0
  let k_run = floor((0.1u - t_end[0])/dt)
  let i_run = mean(i_cycle[k_run,k_run + floor(0.3u/dt)])
  let i_run_ma = i_run*1e3
  let run_off = abs(i_run/i_final - 1)
  echo "i_before_ma = $&i_run_ma"
  if i_run_ma < 3.4 | run_off > 0.02
    echo "error: current $&i_run_ma mA before the standby, not the settled running one; no figures"
    quit 1
  end
end

* last moment outside the bands, from the edge
let after = t_end gt edge_s
let off_current = after*(abs(i_cycle/i_final - 1) gt 0.02)
let off_gain = after*((a_cycle gt a_final*1.05925) | (a_cycle lt a_final/1.05925))
let t_current = vecmax(off_current*t_end)
let t_gain = vecmax(off_gain*t_end)
let t_wake = vecmax(after*(off_current | off_gain)*t_end)
if t_wake > stop_s - 4u
  let wake = (stop_s - edge_s)*1e6
  echo "not settled: outside the bands in the final windows; the wake is at least the run"
  echo "wake_us = $&wake"
  quit 0
end
let wake_current = (t_current - edge_s)*1e6*(t_current gt edge_s)
let wake_gain = (t_gain - edge_s)*1e6*(t_gain gt edge_s)
let wake = (t_wake - edge_s)*1e6*(t_wake gt edge_s)
echo "wake_current_us = $&wake_current"
echo "wake_gain_us = $&wake_gain"
echo "wake_us = $&wake"
.endc

.end
