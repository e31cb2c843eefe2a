okatank overload: high-range gain of a small 80 MHz tone before and after a 1 us burst of 0.5 V available
.include ip/okatank.spice
.include bench/board.spice

.param f_tone=80e6 t_tone=28u t_burst=30u t_end=31u

* supply ramp, high range
vsup vdd 0 pwl(0 0 10u {vdd})
vrange rangedrv 0 pwl(0 0 10u {vdd})
rrange rangedrv range 1k

* port: 2 mV emf from 28 us with a 1 V emf burst from 30 to 31 us, behind 50 ohm
* the tone starts on a zero crossing, and the burst's envelope rises and falls over 50 ns
bport src 0 v = sin(2*pi*f_tone*time)*(2m*u(time-t_tone) + max(0, min(1, min((time-t_burst)/50n, (t_end-time)/50n))))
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
tran 10n 41.2u
if time[length(time) - 1] < 41.2u*0.9999
  echo "error: transient stopped short; no figures"
  quit 1
end

* bias settled before the tone
let isup = -i(vsup)
meas tran i_early avg isup from=27.0u to=27.5u
meas tran i_late avg isup from=27.5u to=28.0u
let i_core = i_late*1e3
let drift = abs(i_late - i_early)/i_late
echo "i_core_ma = $&i_core"
if drift > 0.005
  echo "error: supply current still moving before the tone ($&drift); no figures"
  quit 1
end
if i_core < 3.4
  echo "error: core current $&i_core mA, bias not running; no figures"
  quit 1
end

* 80 mhz gain over 10 periods under a hann window, which keeps a recovering dc level out of it
let omega = 2*pi*80e6
let start = vector(4)
let start[0] = 29.5u
let start[1] = 31.5u
let start[2] = 33u
let start[3] = 41u
let gain = vector(4)
let k = 0
while k < 4
  let t_from = start[k]
  let t_to = t_from + 125n
  let weight = 1 - cos(2*pi*(time - t_from)/125n)
  let out_c = v(out)*weight*cos(omega*time)
  let out_s = v(out)*weight*sin(omega*time)
  let src_c = v(src)*weight*cos(omega*time)
  let src_s = v(src)*weight*sin(omega*time)
  meas tran oc integ out_c from=$&t_from to=$&t_to
  meas tran os integ out_s from=$&t_from to=$&t_to
  meas tran ic integ src_c from=$&t_from to=$&t_to
  meas tran is integ src_s from=$&t_from to=$&t_to
  let gain[k] = 20*log10(2*sqrt(oc^2 + os^2)/sqrt(ic^2 + is^2))
  let k = k + 1
end
let gain_before = gain[0]
let change_0u5 = gain[1] - gain[0]
let change_2u = gain[2] - gain[0]
let change_10u = gain[3] - gain[0]
echo "gain_before_db = $&gain_before"
echo "change_0u5_db = $&change_0u5"
echo "change_2u_db = $&change_2u"
echo "change_10u_db = $&change_10u"
.endc
.end
