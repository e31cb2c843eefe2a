okatank model: stage 1's own noise at tank 1, the source and the board's losses silent
.include header.spice
.include cells.spice
.include okatank_top.spice
.include board.spice

* supply and range pin
vsup vdd 0 {vdd}
vrange rangedrv 0 {vdd}
rrange rangedrv range 1k

* the board on the input and tank 1, tank 2 held
vport src 0 dc 0 ac 1
rport src port 50 noisy=0
xboard port g s t1 t2b vdd 0 okt_board
vt2 t2 0 dc {vdd}

* chip
xdut g s t1 t2 out range vdd vdd 0 okatank
cadc out 0 2p

.control
set num_threads=1
set filetype=binary
alter r.xboard.rlg noisy = 0
alter r.xboard.rls noisy = 0
alter r.xboard.rl1 noisy = 0
op
let i_core = -(i(vsup) + i(vt2))*1e3
echo "i_core_ma = $&i_core"
if i_core < 3.4
  echo "error: core current $&i_core mA, bias not running"
  quit 1
end

noise v(t1) vport lin 41 60e6 100e6
setplot noise1
write noise_stage1.raw onoise_spectrum
.endc
.end
