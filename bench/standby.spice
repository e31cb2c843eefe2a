okatank standby: supply ramp with en held low, range high; standby current, out's level and the reference's lines
.include ip/okatank.spice
.include bench/board.spice

* supply ramp; en held low and range high, each through the driver's resistance
vsup vdd 0 pwl(0 0 10u {vdd})
ven endrv 0 0
ren endrv en 1k
vrange rangedrv 0 pwl(0 0 10u {vdd})
rrange rangedrv range 1k

* quiet port
rport port 0 50

* device under test
xboard port g s t1 t2 vdd 0 okt_board
xdut g s t1 t2 out range en vdd 0 okatank
cadc out 0 2p

.save i(vsup) v(vdd) v(out) v(xdut.xchain.vp) v(xdut.xchain.vb1)

.control
set num_threads=1
tran 10n 30u 0 50n

* late in the run, with the 4 us before as the settling check
let isup = -i(vsup)
meas tran i_early avg isup from=22u to=26u
meas tran i_late avg isup from=26u to=30u
meas tran out_late avg v(out) from=26u to=30u
meas tran vp_late avg v(xdut.xchain.vp) from=26u to=30u
meas tran vb1_late avg v(xdut.xchain.vb1) from=26u to=30u
meas tran vdd_late avg v(vdd) from=26u to=30u

* the reference must be off: its mirror line at vdd and the vb1 line at vss
let vp_drop = (vdd_late - vp_late)*1e3
let vb1_mv = vb1_late*1e3
echo "standby_vp_drop_mv = $&vp_drop"
echo "standby_vb1_mv = $&vb1_mv"
if vp_drop > 100 | abs(vb1_mv) > 20
  echo "error: reference running in standby (vp $&vp_drop mV under vdd, vb1 $&vb1_mv mV); no figures"
  quit 1
end

let i_standby = i_late*1e6
let drift = abs(i_late - i_early)
if i_standby <= 0
  echo "error: standby supply current $&i_standby uA is not positive; no figures"
  quit 1
end
if drift > 0.05*i_late
  echo "error: standby current still moving (from $&i_early to $&i_late A); no figures"
  quit 1
end
let out_mv = abs(out_late)*1e3
echo "standby_ua = $&i_standby"
echo "standby_out_mv = $&out_mv"
.endc

.end
