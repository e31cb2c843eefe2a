okatank model: noise of stage 2, tank 2, the filter and the buffer at the output, tank 1 held
.include header.spice
.include cells.spice
.include okatank_top.spice
.include board.spice

* supply and range pin
vsup vdd 0 {vdd}
vrange rangedrv 0 {vdd}
rrange rangedrv range 1k

* the board on the input and tank 2, tank 1 held
vport src 0 dc 0
rport src port 50
xboard port g s t1b t2 vdd 0 okt_board
vt1 t1 0 dc {vdd} ac 1

* chip and its load
xdut g s t1 t2 out range vdd vdd 0 okatank
cadc out 0 2p

.control
set num_threads=1
set filetype=binary
alter r.xboard.rl2 noisy = 0
op
let i_core = -(i(vsup) + i(vt1))*1e3
echo "i_core_ma = $&i_core"
if i_core < 3.4
  echo "error: core current $&i_core mA, bias not running"
  quit 1
end

noise v(out) vt1 lin 41 60e6 100e6
setplot noise1
write noise_later.raw onoise_spectrum
.endc
.end
