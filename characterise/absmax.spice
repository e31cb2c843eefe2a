okatank absmax: 80 MHz bursts at the port rising by 2 dB, then the range pin swept past both rails
.include ip/okatank.spice
.include bench/board.spice

* bursts of 1 us every 3 us, from -30 dBm available up by 2 dB a burst to +4 dBm, the burst bench's level,
* reached and left over 25 ns
.param f_tone=80e6 t_first=30u t_burst=1u t_period=3u t_edge=25n p_first=-30 p_step=2 bursts=18
.param t_end={t_first + bursts*t_period}
.func into(t) {t - t_first - t_period*floor((t - t_first)/t_period)}
.func edge(x) {max(0, min(1, x/t_edge))}
.func amplitude(t) {sqrt(0.1)*pow(10, (p_first + p_step*max(0, min(bursts - 1, floor((t - t_first)/t_period))))/20)}

* supply ramp; range pin high
vsup vdd 0 pwl(0 0 10u {vdd})
vrange rangedrv 0 pwl(0 0 10u {vdd})
rrange rangedrv range 1k

* port: the emf is twice the available peak voltage behind 50 ohm
bport src 0 v = 2*u(time - t_first)*(time < t_end)*edge(into(time))*edge(t_burst - into(time))*amplitude(time)*sin(2*pi*f_tone*(time - t_first))
rport src port 50

* device under test
xboard port g s t1 t2 vdd 0 okt_board
xdut g s t1 t2 out range vdd vdd 0 okatank
cadc out 0 2p

.control
set num_threads=1
set filetype=binary
* the pads' esd diodes to vss are run without their sidewall junction: with the kit's sidewall potential
* of 0.2 V, ngspice stops the transient where such a diode reaches 0.1 V forward
alter @d.xdut.xchain.xpin.xdn.dsky130_fd_pr__diode_pw2nd_05v5[pj] = 0
alter @d.xdut.xchain.xps.xpad.xdn.dsky130_fd_pr__diode_pw2nd_05v5[pj] = 0
alter @d.xdut.xchain.xpt1.xpad.xdn.dsky130_fd_pr__diode_pw2nd_05v5[pj] = 0
alter @d.xdut.xchain.xpt2.xpad.xdn.dsky130_fd_pr__diode_pw2nd_05v5[pj] = 0
* t_end, which the control section cannot read
tran 10n 84u
if time[length(time) - 1] < 84u*0.99999
  echo "error: transient stopped short; no figures"
  quit 1
end
write absmax_bursts.raw

* range pin from 1 V under vss to 1 V over the highest supply at the operating point, port quiet; a pwl
* source's dc value is its value at time zero, so the supply gets its own
let supply = v(vdd)[length(v(vdd)) - 1]
alter vsup dc = $&supply
dc vrange -1 2.98 0.02
write absmax_range.raw
.endc
.end
