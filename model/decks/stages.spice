okatank model: tank 1, stage 2, tank 2 in both ranges, the filter and the buffer
.include header.spice
.include cells.spice
.include okatank_top.spice
.include board.spice

* supply and range pin
vsup vdd 0 {vdd}
vrange rangedrv 0 {vdd}
rrange rangedrv range 1k

* the board on the input as in the chain; tank pins driven in turn
vport src 0 dc 0
rport src port 50
xboard port g s t1b t2b vdd 0 okt_board
vt1 t1 0 dc {vdd} ac 1
vt2 t2 0 dc {vdd} ac 0

* chip and its load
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

* tank 1 pin driven, tank 2 held, high range
ac lin 41 60e6 100e6
write stage_t1_hi.raw v(t1) i(vt1) i(vt2)

* tank 2 pin driven, high range, then low range
alter vt1 ac = 0
alter vt2 ac = 1
ac lin 200 5e6 1e9
write stage_t2_hi.raw v(t2) i(vt2) i(vt1) v(xdut.xchain.xchan.xsk.skin) v(xdut.skout) v(out)
alter vrange dc = 0
ac lin 200 5e6 1e9
write stage_t2_lo.raw v(t2) i(vt2) i(vt1) v(xdut.xchain.xchan.xsk.skin) v(xdut.skout) v(out)

* tank 1 pin driven again in the low range, where stage 2 is degenerated
alter vt2 ac = 0
alter vt1 ac = 1
ac lin 41 60e6 100e6
write stage_t1_lo.raw v(t1) i(vt1) i(vt2)
.endc
.end
