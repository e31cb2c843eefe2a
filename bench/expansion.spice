okatank expansion: low-range gain of an 80 MHz tone at a small level and 2 dB under the low range's 1 dB compression point
.include ip/okatank.spice
.include bench/board.spice

* available power at the port, each level held 300 ns and reached over 25 ns; the large level was set
* 2 dB under the low range's 1 dB compression point on the schematic at tt; on the drawn channel it lies
* under that point at tt and past it at ff_hot (design notes, the expansion row's large level)
.param f_tone=80e6 t_small=0.2u t_large=0.5u t_end=0.8u t_edge=25n
.param p_small=-50 p_large=-23
.param a_small={sqrt(0.1)*pow(10, p_small/20)} a_large={sqrt(0.1)*pow(10, p_large/20)}

* supply; the range pin low through the pad driver's resistance
vsup vdd 0 {vdd}
vrange rangedrv 0 dc 0
rrange rangedrv range 1k

* port: the emf is twice the available peak voltage behind 50 ohm
venvelope envelope 0 pwl(0 0 {t_small} 0 {t_small + t_edge} {a_small} {t_large} {a_small} {t_large + t_edge} {a_large})
bport src 0 v = 2*v(envelope)*sin(2*pi*f_tone*(time - t_small))
rport src port 50

* device under test
xboard port g s t1 t2 vdd 0 okt_board
xdut g s t1 t2 out range vdd vdd 0 okatank
cadc out 0 2p

.save v(out) v(src) i(vsup)

.control
set num_threads=1
option trtol=1 reltol=1e-4

* the transient starts from the settled operating point, since the start-up benches prove the bias's
* start; a dead bias still passes a small signal, so below 3.4 mA the run is void
op
let i_core = -i(vsup)*1e3
echo "i_core_ma = $&i_core"
if i_core < 3.4
  echo "error: core current $&i_core mA, bias not running; no figures"
  quit 1
end
tran 10n 0.8u

* 80 MHz component over the last 150 ns (12 periods) of each level under a hann window, output
* against the available port voltage
let omega = 2*pi*80e6
let ends = vector(2)
let ends[0] = 0.5u
let ends[1] = 0.8u
let gains = vector(2)
let k = 0
while k < 2
  let t_to = ends[k]
  let t_from = t_to - 150n
  let weight = 1 - cos(2*pi*(time - t_from)/150n)
  let out_c = v(out)*weight*cos(omega*time)
  let out_s = v(out)*weight*sin(omega*time)
  let src_c = v(src)*weight*cos(omega*time)
  let src_s = v(src)*weight*sin(omega*time)
  meas tran oc integ out_c from=$&t_from to=$&t_to
  meas tran os integ out_s from=$&t_from to=$&t_to
  meas tran sc integ src_c from=$&t_from to=$&t_to
  meas tran ss integ src_s from=$&t_from to=$&t_to
  let gains[k] = 20*log10(2*sqrt(oc^2 + os^2)/sqrt(sc^2 + ss^2))
  let k = k + 1
end

let gain_small = gains[0]
let gain_large = gains[1]
let expansion = gain_large - gain_small
echo "gain_small_lo_db = $&gain_small"
echo "gain_large_lo_db = $&gain_large"
echo "expansion_lo_db = $&expansion"
.endc
.end
