okatank start-up: whole chip from a 10 us supply ramp, board on the input, range high

.include ip/okatank.spice
.include bench/board.spice

* supply ramp
vsup vdd 0 pwl(0 0 10u {vdd})

* device under test
rport port 0 50
xboard port g s t1 t2 vdd 0 okt_board
xchip g s t1 t2 out vdd vdd 0 okatank
cload out 0 2p

.save i(vsup)

.control
set num_threads=1
tran 10n 40u

* final current from the last 4 us
let isup = -i(vsup)
meas tran ifinal avg isup from=36u to=40u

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
  let ready = settle * 1e6 - 10
  if ready < 0
    let ready = 0
  end
  echo "ready_us = $&ready"
  let icore = ifinal * 1e3
  echo "i_core_ma = $&icore"
end
.endc

.end
