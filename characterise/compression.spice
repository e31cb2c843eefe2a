okatank compression: 80 MHz gain against available input power in each range, stepped tone after a supply ramp
.include ip/okatank.spice
.include bench/board.spice

* levels: 1 dB apart, 200 ns each, from -50 dBm available to -26 dBm (high range) and -14 dBm (low range)
.param f_tone=80e6 t_step=200n t_ramp=25n p_step=1
.param t_hi=30u p_hi=-50 steps_hi=25
.param t_lo=36u p_lo=-50 steps_lo=37

* each level is reached by a ramp in dB over t_ramp, and the last one fades out over t_ramp
.func step_index(t, t0, n) {min(floor((t - t0)/t_step), n - 1)}
.func level_dbm(t, t0, p0, n) {p0 + p_step*(step_index(t, t0, n) - 1 + min(1, (t - t0 - t_step*step_index(t, t0, n))/t_ramp))}
.func envelope(t, t0, p0, n) {u(t - t0)*max(0, min(1, (t0 + n*t_step + t_ramp - t)/t_ramp))*sqrt(0.1)*pow(10, level_dbm(t, t0, p0, n)/20)}

* supply ramp; the range pin falls at 35.1 us through the pad driver's resistance
vsup vdd 0 pwl(0 0 10u {vdd})
vrange rangedrv 0 pwl(0 0 10u {vdd} 35.1u {vdd} 35.102u 0)
rrange rangedrv range 1k

* port: the emf is twice the available peak voltage, sqrt(2*50 ohm*p), behind 50 ohm
* both sweeps start on a zero crossing
bport src 0 v = 2*sin(2*pi*f_tone*time)*(envelope(time, t_hi, p_hi, steps_hi) + envelope(time, t_lo, p_lo, steps_lo))
rport src port 50

* device under test
xboard port g s t1 t2 vdd 0 okt_board
xdut g s t1 t2 out range vdd vdd 0 okatank
cadc out 0 2p

.save v(out) v(src) i(vsup)

.control
set num_threads=1
option trtol=1 reltol=1e-4

* the pads' esd diodes to vss are run without their sidewall junction (3 fF of a pad's 215 fF): with the
* kit's sidewall potential of 0.2 V, ngspice stops the transient where such a diode reaches 0.1 V forward
alter @d.xdut.xchain.xpin.xdn.dsky130_fd_pr__diode_pw2nd_05v5[pj] = 0
alter @d.xdut.xchain.xps.xpad.xdn.dsky130_fd_pr__diode_pw2nd_05v5[pj] = 0
alter @d.xdut.xchain.xpt1.xpad.xdn.dsky130_fd_pr__diode_pw2nd_05v5[pj] = 0
alter @d.xdut.xchain.xpt2.xpad.xdn.dsky130_fd_pr__diode_pw2nd_05v5[pj] = 0
tran 10n 43.425u
if time[length(time) - 1] < 43.425u*0.99999
  echo "error: transient stopped short; no figures"
  quit 1
end

* bias settled before the sweep
let isup = -i(vsup)
meas tran i_early avg isup from=29.0u to=29.5u
meas tran i_late avg isup from=29.5u to=30.0u
let i_core = i_late*1e3
let drift = abs(i_late - i_early)/i_late
echo "i_core_ma = $&i_core"
if drift > 0.005
  echo "error: supply current still moving before the sweep ($&drift); no figures"
  quit 1
end
if i_core < 3.4
  echo "error: core current $&i_core mA, bias not running; no figures"
  quit 1
end

* sweep starts, level counts, and the results of each range: index 0 high, 1 low
let omega = 2*pi*80e6
let t_start = vector(2)
let t_start[0] = 30u
let t_start[1] = 36u
let levels = vector(2)
let levels[0] = 25
let levels[1] = 37
let p1db = vector(2)
let gain_small = vector(2)
let expansion = vector(2)

let r = 0
while r < 2
  let n = levels[r]
  let power = vector(n)
  let gain = vector(n)

  * gain over the last 100 ns (8 periods) of each level under a hann window
  let k = 0
  while k < n
    let t_to = t_start[r] + (k + 1)*200n
    let t_from = t_to - 100n
    let weight = 1 - cos(2*pi*(time - t_from)/100n)
    let out_c = v(out)*weight*cos(omega*time)
    let out_s = v(out)*weight*sin(omega*time)
    let src_c = v(src)*weight*cos(omega*time)
    let src_s = v(src)*weight*sin(omega*time)
    meas tran oc integ out_c from=$&t_from to=$&t_to
    meas tran os integ out_s from=$&t_from to=$&t_to
    meas tran ic integ src_c from=$&t_from to=$&t_to
    meas tran is integ src_s from=$&t_from to=$&t_to
    let available = sqrt(ic^2 + is^2)/100n
    let power[k] = 10*log10(available^2/(2*50)/1m)
    let gain[k] = 20*log10(2*sqrt(oc^2 + os^2)/100n/available)
    let k = k + 1
  end

  * the measured levels must be the source's, and the first two must agree
  let k = 1
  while k < n
    if abs(power[k] - power[k - 1] - 1) > 0.02
      echo "error: level $&k is not 1 dB above the one before; no figures"
      quit 1
    end
    let k = k + 1
  end
  if abs(gain[1] - gain[0]) > 0.1
    echo "error: the sweep starts above the linear range; no figures"
    quit 1
  end

  * first level 1 dB below the lowest level's gain, interpolated in dB
  let target = gain[0] - 1
  let k = 1
  let found = 0
  while k < n
    if gain[k] < target
      let found = 1
      break
    end
    let k = k + 1
  end
  if found = 0
    echo "error: no 1 dB compression within the sweep; no figures"
    quit 1
  end
  let share = (gain[k - 1] - target)/(gain[k - 1] - gain[k])
  let p1db[r] = power[k - 1] + share*(power[k] - power[k - 1])
  let gain_small[r] = gain[0]
  let expansion[r] = vecmax(gain) - gain[0]
  let r = r + 1
end

let p1db_hi = p1db[0]
let p1db_lo = p1db[1]
let gain_small_hi = gain_small[0]
let gain_small_lo = gain_small[1]
let expansion_hi = expansion[0]
let expansion_lo = expansion[1]
echo "p1db_hi_dbm = $&p1db_hi"
echo "p1db_lo_dbm = $&p1db_lo"
echo "gain_small_hi_db = $&gain_small_hi"
echo "gain_small_lo_db = $&gain_small_lo"
echo "expansion_hi_db = $&expansion_hi"
echo "expansion_lo_db = $&expansion_lo"
.endc
.end
