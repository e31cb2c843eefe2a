okatank two_tone: low range, tones at 79 and 81 MHz stepped in level, third-order products at 77 and 83 MHz
.include ip/okatank.spice
.include bench/board.spice

* available power a tone at the port: four levels 5 dB apart, each held 1.25 us and reached over 50 ns
.param t_first=0.1u t_hold=1.25u t_edge=50n p_first=-50 p_step=5 levels=4
.func step_of(t) {max(0, min(levels - 1, floor((t - t_first)/t_hold)))}
.func amplitude(t) {u(t - t_first)*min(1, (t - t_first)/t_edge)*sqrt(0.1)*pow(10, (p_first + p_step*step_of(t))/20)}

* supply; the range pin low through the pad driver's resistance
vsup vdd 0 {vdd}
vrange rangedrv 0 dc 0
rrange rangedrv range 1k

* port: each tone's emf is twice its available peak voltage behind 50 ohm
bport src 0 v = 2*amplitude(time)*(sin(2*pi*79e6*(time - t_first)) + sin(2*pi*81e6*(time - t_first)))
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
* the third-order products sit 60 dB under the tones at the lowest level: the step is held to 0.1 ns
tran 10n 5.1u 0 0.1n

* each level's last 1 us (a whole number of periods of every tone) under a hann window: the output's
* tones and products against the available port voltage of one tone, the source's 79 MHz tone
let k = 0
while k < 4
  let t_to = 0.1u + (k + 1)*1.25u
  let t_from = t_to - 1u
  let weight = 1 - cos(2*pi*(time - t_from)/1u)
  let f79 = 79e6
  let f81 = 81e6
  let f77 = 77e6
  let f83 = 83e6
  let src_c = v(src)*weight*cos(2*pi*f79*time)
  let src_s = v(src)*weight*sin(2*pi*f79*time)
  meas tran sc integ src_c from=$&t_from to=$&t_to
  meas tran ss integ src_s from=$&t_from to=$&t_to
  let available = sqrt(sc^2 + ss^2)/2
  let out_c = v(out)*weight*cos(2*pi*f79*time)
  let out_s = v(out)*weight*sin(2*pi*f79*time)
  meas tran a79 integ out_c from=$&t_from to=$&t_to
  meas tran b79 integ out_s from=$&t_from to=$&t_to
  let out_c = v(out)*weight*cos(2*pi*f81*time)
  let out_s = v(out)*weight*sin(2*pi*f81*time)
  meas tran a81 integ out_c from=$&t_from to=$&t_to
  meas tran b81 integ out_s from=$&t_from to=$&t_to
  let out_c = v(out)*weight*cos(2*pi*f77*time)
  let out_s = v(out)*weight*sin(2*pi*f77*time)
  meas tran a77 integ out_c from=$&t_from to=$&t_to
  meas tran b77 integ out_s from=$&t_from to=$&t_to
  let out_c = v(out)*weight*cos(2*pi*f83*time)
  let out_s = v(out)*weight*sin(2*pi*f83*time)
  meas tran a83 integ out_c from=$&t_from to=$&t_to
  meas tran b83 integ out_s from=$&t_from to=$&t_to
  let tone = (sqrt(a79^2 + b79^2) + sqrt(a81^2 + b81^2))/2
  let product = (sqrt(a77^2 + b77^2) + sqrt(a83^2 + b83^2))/2
  let p_in = 10*log10((available/0.5u)^2/(2*50)/1m)
  let gain = 20*log10(tone/available)
  let below = 20*log10(tone/product)
  let iip3 = p_in + below/2
  let level = -50 + 5*k
  echo "level $&level dBm: gain $&gain dB, products $&below dB under the tones, intercept $&iip3 dBm"
  if k = 0
    echo "iip3_50_dbm = $&iip3"
  end
  if k = 1
    echo "iip3_45_dbm = $&iip3"
  end
  if k = 2
    echo "iip3_40_dbm = $&iip3"
  end
  if k = 3
    echo "iip3_35_dbm = $&iip3"
    echo "gain_two_tone_db = $&gain"
  end
  let k = k + 1
end
.endc
.end
