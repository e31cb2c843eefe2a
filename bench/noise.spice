okatank noise: high-range noise figure at 80 MHz against a 50 ohm source at 290 K
.include ip/okatank.spice
.include bench/board.spice

* supply and range pin
vsup vdd 0 {vdd}
vrange rangedrv 0 {vdd}
rrange rangedrv range 1k

* port: the source resistor is moved to 290 K below
vport src 0 dc 0 ac 1
rport src port 50

* device under test
xboard port g s t1 t2 vdd 0 okt_board
xdut g s t1 t2 out range vdd vdd 0 okatank
cadc out 0 2p

.control
set num_threads=1

op
let i_core = -i(vsup)*1e3
echo "i_core_ma = $&i_core"
if i_core < 3.4
  echo "error: core current $&i_core mA, bias not running; no figures"
  quit 1
end

* ngspice takes a resistor's noise at the circuit temperature plus dtemp, so the source is set to 16.85 C here
let t_circuit = @rport[temp]
let t_offset = 16.85 - t_circuit
alter rport dtemp = $&t_offset

noise v(out) vport lin 1 80e6 80e6
setplot noise1
let factor = inoise_spectrum^2/(4*1.380649e-23*290*50)
let nf = 10*log10(factor)
echo "nf_hi_db = $&nf"
.endc
.end
