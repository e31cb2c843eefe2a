okatank model: input loop, admittances of the chip at its gate and source pins
.include header.spice
.include cells.spice
.include okatank_top.spice
.include board.spice

* supply and range pin
vsup vdd 0 {vdd}
vrange rangedrv 0 {vdd}
rrange rangedrv range 1k

* port, dc block and gate inductor from the board; the board's other parts hang unused
vport src 0 dc 0 ac 2
rport src port 50
xboard port gb sb t1b t2b vdd 0 okt_board
vmg gb g dc 0

* source pin driven, tank pins held at the supply
vs s 0 dc 0 ac 0
vt1 t1 0 dc {vdd}
vt2 t2 0 dc {vdd}

* chip
xdut g s t1 t2 out range vdd vdd 0 okatank
cadc out 0 2p

.control
set num_threads=1
set filetype=binary
op
* the tanks draw from their own sources here
let i_core = -(i(vsup) + i(vt1) + i(vt2))*1e3
echo "i_core_ma = $&i_core"
if i_core < 3.4
  echo "error: core current $&i_core mA, bias not running"
  quit 1
end

* gate driven from the port, source held
ac lin 41 60e6 100e6
write input_gate.raw v(g) v(s) i(vmg) i(vs) i(vt1)

* source driven, gate left on the board
alter vport ac = 0
alter vs ac = 1
ac lin 41 60e6 100e6
write input_source.raw v(g) v(s) i(vmg) i(vs) i(vt1)
.endc
.end
