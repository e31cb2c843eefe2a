okatank power: supply power in each range after a supply ramp
.include ip/okatank.spice
.include bench/board.spice

* supply ramp, then the range pin falls at 34 us through the pad driver's resistance
vsup vdd 0 pwl(0 0 10u {vdd})
vrange rangedrv 0 pwl(0 0 10u {vdd} 34u {vdd} 34.002u 0)
rrange rangedrv range 1k

* quiet port
rport port 0 50

* device under test
xboard port g s t1 t2 vdd 0 okt_board
xdut g s t1 t2 out range vdd vdd 0 okatank
cadc out 0 2p

.save i(vsup) v(vdd)

.control
set num_threads=1
tran 5n 40u 0 20n

* average current in the last 0.5 us of each range, with the 0.5 us before it as the settling check
let isup = -i(vsup)
meas tran i_hi_early avg isup from=33.0u to=33.5u
meas tran i_hi avg isup from=33.5u to=34.0u
meas tran i_lo_early avg isup from=39.0u to=39.5u
meas tran i_lo avg isup from=39.5u to=40.0u
meas tran v_sup avg v(vdd) from=39.5u to=40.0u

let drift_hi = abs(i_hi - i_hi_early)/i_hi
let drift_lo = abs(i_lo - i_lo_early)/i_lo
let i_core_hi = i_hi*1e3
let i_core_lo = i_lo*1e3
echo "i_core_hi_ma = $&i_core_hi"
echo "i_core_lo_ma = $&i_core_lo"
if drift_hi > 0.005 | drift_lo > 0.005
  echo "error: supply current still moving in the window (hi $&drift_hi, lo $&drift_lo); no figures"
  quit 1
end
if i_core_hi < 3.4
  echo "error: core current $&i_core_hi mA, bias not running; no figures"
  quit 1
end

let p_hi = i_hi*v_sup*1e3
let p_lo = i_lo*v_sup*1e3
echo "p_hi_mw = $&p_hi"
echo "p_lo_mw = $&p_lo"
.endc
.end
