okatank start-up: whole chip from a supply ramp of length ramp, board on the input, range high
.include ip/okatank.spice
.include bench/board.spice

* supply ramp of length ramp
.param ramp=10u
vsup vdd 0 pwl(0 0 {ramp} {vdd})
vlength length 0 {ramp}
rlength length 0 1meg

* device under test
rport port 0 50
xboard port g s t1 t2 vdd 0 okt_board
xchip g s t1 t2 out vdd vdd vdd 0 okatank
cload out 0 2p

.save i(vsup) v(length)

.control
set num_threads=1
* the ramp's length, carried in control variables across plots
op
let length_s = v(length)
let stop_s = length_s + 50u
let window_s = length_s + 46u
set ramp_end = $&length_s
set tstop = $&stop_s
set window = $&window_s
tran 10n $tstop 0 200n

* final current from the last 4 us
let isup = -i(vsup)
meas tran ifinal avg isup from=$window to=$tstop

* a bias stuck at zero current settles at once, so below 3.4 mA the run is void
let i_final = ifinal*1e3
if i_final < 3.4
  echo "error: final current $&i_final mA, bias not running; no figures"
  quit 1
end

* last time the current leaves a 2% band round its final value
let settle = -1
let band = abs(isup / ifinal - 1) - 0.02
meas tran settle when band=0 cross=last
if settle >= 0
  let ready = (settle - $ramp_end) * 1e6
  if ready < 0
    let ready = 0
  end
  let ramp_us = $ramp_end * 1e6
  echo "ramp_us = $&ramp_us"
  echo "ready_us = $&ready"
  let icore = ifinal * 1e3
  echo "i_core_ma = $&icore"
end
.endc

.end
