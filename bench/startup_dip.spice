okatank supply dip: whole chip, board on the input, range high; the supply falls to vlow for hold
.include ip/okatank.spice
.include bench/board.spice

* supply: 10 us ramp, settled by 40 us, then 1 us edges round the dip
.param vlow=0 hold=2u
vsup vdd 0 pwl(0 0 10u {vdd} 40u {vdd} 41u {vlow} {41u+hold} {vlow} {42u+hold} {vdd})
vreturn back 0 {42u+hold}
rreturn back 0 1meg

* device under test
rport port 0 50
xboard port g s t1 t2 vdd 0 okt_board
xchip g s t1 t2 out vdd vdd vdd 0 okatank
cload out 0 2p

.save i(vsup) v(back)

.control
set num_threads=1

* the supply's return, carried in control variables across plots
op
let back_s = v(back)
let stop_s = back_s + 50u
let window_s = back_s + 46u
set back = $&back_s
set tstop = $&stop_s
set window = $&window_s
tran 10n $tstop 0 200n

* settled before the dip
let isup = -i(vsup)
meas tran ibefore avg isup from=36u to=40u
meas tran ifinal avg isup from=$window to=$tstop

* a bias stuck at zero current settles at once, so below 3.4 mA the run is void
let i_final = ifinal*1e3
if i_final < 3.4
  echo "error: final current $&i_final mA, bias not running; no figures"
  quit 1
end
let i_before = ibefore*1e3
echo "i_before_ma = $&i_before"

* last time the current leaves a 2% band round its final value
let settle = -1
let band = abs(isup / ifinal - 1) - 0.02
meas tran settle when band=0 cross=last
if settle >= 0
  let ready = (settle - $back) * 1e6
  if ready < 0
    let ready = 0
  end
  echo "ready_us = $&ready"
  let icore = ifinal * 1e3
  echo "i_core_ma = $&icore"
end
.endc

.end
