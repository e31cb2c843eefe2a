okatank model: the transistor chain's gain from the 50 ohm port, both ranges, and its noise
.include header.spice
.include cells.spice
.include okatank_top.spice
.include board.spice

* supply and range pin
vsup vdd 0 {vdd}
vrange rangedrv 0 {vdd}
rrange rangedrv range 1k

* port: ac 2 behind 50 ohm, so the available port voltage is 1
vport src 0 dc 0 ac 2
rport src port 50

* chain on its board, 2 pF load
xboard port g s t1 t2 vdd 0 okt_board
xdut g s t1 t2 out range vdd vdd 0 okatank
cadc out 0 2p

.control
set num_threads=1
set filetype=binary
op
let i_core = -i(vsup)*1e3
echo "i_core_ma = $&i_core"
if i_core < 3.4
  echo "error: core current $&i_core mA, bias not running"
  quit 1
end

ac dec 100 1e6 1e9
write chain_hi.raw v(out) v(port)

* the source resistor at 290 K and unit drive, as in the noise bench
alter vport ac = 1
let t_offset = 16.85 - @rport[temp]
alter rport dtemp = $&t_offset
noise v(out) vport lin 41 60e6 100e6
setplot noise1
write chain_noise.raw inoise_spectrum onoise_spectrum
setplot ac1

alter vport ac = 2
alter vrange dc = 0
ac dec 100 1e6 1e9
write chain_lo.raw v(out) v(port)
.endc
.end
