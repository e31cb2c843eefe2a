okatank chain: 80 MHz burst through the whole chain, high range then low range
.include ip/okatank.spice
.include bench/board.spice

* supply ramp; the range pin falls at 31 us through the pad driver's resistance
vsup vdd 0 pwl(0 0 10u {vdd})
vrange rangedrv 0 pwl(0 0 10u {vdd} 31u {vdd} 31.002u 0)
rrange rangedrv range 1k

* port: 2 mV emf behind 50 ohm, 1 mV available, from 30 us
* the start-up releases the input's fast-charge switch up to 22 us after the ramp starts (ss_cold)
vport src 0 dc 0 sin(0 2m 80e6 30u)
rport src port 50

* device under test
xboard port g s t1 t2 vdd 0 okt_board
xdut g s t1 t2 out range vdd vdd 0 okatank
cadc out 0 2p

.save v(out) i(vsup)

.control
set num_threads=1
* the step follows the truncation error, held tight so that the 1 mV burst is resolved; a fixed 0.25 ns
* step over the whole start-up took eight times longer for the same high-range gain within 0.01 dB
option trtol=1 reltol=1e-4
tran 10n 32u

* bias settled before the burst
let isup = -i(vsup)
meas tran i_early avg isup from=29.0u to=29.5u
meas tran i_late avg isup from=29.5u to=30.0u
let i_core = i_late*1e3
let drift = abs(i_late - i_early)/i_late
echo "i_core_ma = $&i_core"
if drift > 0.005
  echo "error: supply current still moving before the burst ($&drift); no figures"
  quit 1
end
if i_core < 3.4
  echo "error: core current $&i_core mA, bias not running; no figures"
  quit 1
end

* 80 MHz component over 40 whole periods in each range
let omega = 2*pi*80e6
let in_phase = v(out)*cos(omega*time)
let quadrature = v(out)*sin(omega*time)
meas tran c_hi integ in_phase from=30.5u to=31.0u
meas tran s_hi integ quadrature from=30.5u to=31.0u
meas tran c_lo integ in_phase from=31.5u to=32.0u
meas tran s_lo integ quadrature from=31.5u to=32.0u
let amp_hi = 2/0.5u*sqrt(c_hi^2 + s_hi^2)
let amp_lo = 2/0.5u*sqrt(c_lo^2 + s_lo^2)
let gain_hi = 20*log10(amp_hi/1m)
let gain_lo = 20*log10(amp_lo/1m)
let step = gain_hi - gain_lo
echo "gain_hi_db = $&gain_hi"
echo "gain_lo_db = $&gain_lo"
echo "step_db = $&step"
.endc
.end
