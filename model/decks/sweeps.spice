okatank model: large-signal sweeps of stage 1, stage 2 and the two followers
.include header.spice
.include cells.spice
.include okatank_top.spice
.include board.spice

* supply and range pin
vsup vdd 0 {vdd}
vrange rangedrv 0 {vdd}
rrange rangedrv range 1k

* gate on the board, a dc current into it moves the gate about its bias through rg
vport src 0 dc 0
rport src port 50
xboard port g sb t1b t2b vdd 0 okt_board
ig 0 g dc 0

* source held; tank 1 held or swung at 80 MHz, tank 2 held
vs s 0 dc 0
* the two-tone record swings tank 1 by under 70 mV, so the swing is 0.12 V: over 0.25 V the fifth-degree
* fit bent the cubic term, and the intercept came out 1.2 to 1.5 dB above the transistor two-tone's
vt1 t1 0 dc {vdd} sin({vdd} 0.12 80e6 0 0 0)
vt2 t2 0 dc {vdd}

* chain with the filter's bias line brought out, loop closed, 2 pF load; a dc current into that line
* moves the filter's input, which follows it through the coupling's bias resistor
xdut g s t1 t2 vbs skout skout out range vdd vdd 0 okatank_open
cadc out 0 2p
isk 0 vbs dc 0

.control
set num_threads=1
set filetype=binary
op
let i_core = -(i(vsup) + i(vt1) + i(vt2))*1e3
echo "i_core_ma = $&i_core"
if i_core < 3.4
  echo "error: core current $&i_core mA, bias not running"
  quit 1
end

* stage 1: drain current against gate voltage, 10.6 kohm of rg and reference
dc ig -30u 30u 0.5u
write sweep_stage1.raw v(g) i(vt1)

* followers: filter and buffer outputs against the filter's input
dc isk -200u 100u 1u
write sweep_followers.raw v(xdut.xchan.xsk.skin) v(skout) v(out)

* stage 2: tank 2 current against an 80 MHz swing of tank 1, in the low range of the two-tone record
alter vrange dc = 0
tran 0.05n 75n 50n 0.05n
write sweep_stage2_lo.raw v(t1) i(vt2)
.endc
.end
