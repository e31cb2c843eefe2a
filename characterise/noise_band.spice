okatank noise band: high-range noise figure from 60 to 100 MHz against a 50 ohm source at 290 K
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

* 1 MHz grid: index 0 is 60 MHz, index 40 is 100 MHz
noise v(out) vport lin 41 60e6 100e6
setplot noise1
let factor = inoise_spectrum^2/(4*1.380649e-23*290*50)
let nf = 10*log10(factor)
let grid_error = abs(frequency[0] - 60e6) + abs(frequency[20] - 80e6) + abs(frequency[40] - 100e6)
if length(nf) <> 41 | grid_error > 1
  echo "error: noise sweep is not the 1 MHz grid from 60 to 100 MHz; no figures"
  quit 1
end
let nf_60 = nf[0]
let nf_70 = nf[10]
let nf_80 = nf[20]
let nf_90 = nf[30]
let nf_100 = nf[40]
let nf_max = vecmax(nf)
echo "nf_60_db = $&nf_60"
echo "nf_70_db = $&nf_70"
echo "nf_80_db = $&nf_80"
echo "nf_90_db = $&nf_90"
echo "nf_100_db = $&nf_100"
echo "nf_band_max_db = $&nf_max"
.endc
.end
