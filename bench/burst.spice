okatank burst: voltage across every transistor's terminals under a 1 us burst of +4 dBm available, high range
.include ip/okatank.spice
.include bench/board.spice

* the channel starts from its running operating point (the input dc block charged, the power-up timer
* done), as after a long run; the burst comes after 1 us of quiet, which is read as well
.param f_burst=80e6 t_burst=1u t_length=1u t_edge=50n t_tail=200n emf=1

* supply, high range
vsup vdd 0 {vdd}
vrange rangedrv 0 {vdd}
rrange rangedrv range 1k

* port: 1 V emf peak behind 50 ohm, 0.5 V available (+4 dBm), from a zero crossing; its envelope rises and
* falls over 50 ns
bport src 0 v = emf*sin(2*pi*f_burst*(time - t_burst))*max(0, min(1, min((time - t_burst)/t_edge, (t_burst + t_length - time)/t_edge)))
rport src port 50

* device under test
xboard port g s t1 t2 vdd 0 okt_board
xdut g s t1 t2 out range vdd vdd 0 okatank
cadc out 0 2p

* the terminals of every transistor (tools/burst.py reads them): every node voltage of the run, since the
* reader's node list follows the netlist
.save all

.control
set num_threads=1
set filetype=binary
* the step follows the truncation error closely (trtol 1): with the default trtol the reader found 2.10 V on
* M3 at tt where this finds 1.80 V; reltol 1e-3 reads the same peaks as 1e-4 within 2 mV at tt and ff_cold.
* At most 0.2 ns a step, so that a sampled peak of the tone lies within 0.13% of its amplitude
option trtol=1 reltol=1e-3
* the pads' esd diodes to vss are run without their sidewall junction (3 fF of a pad's 215 fF): with the
* kit's sidewall potential of 0.2 V, ngspice stops the transient where such a diode reaches 0.1 V forward
alter @d.xdut.xchain.xpin.xdn.dsky130_fd_pr__diode_pw2nd_05v5[pj] = 0
alter @d.xdut.xchain.xps.xpad.xdn.dsky130_fd_pr__diode_pw2nd_05v5[pj] = 0
alter @d.xdut.xchain.xpt1.xpad.xdn.dsky130_fd_pr__diode_pw2nd_05v5[pj] = 0
alter @d.xdut.xchain.xpt2.xpad.xdn.dsky130_fd_pr__diode_pw2nd_05v5[pj] = 0
tran 10n 2.2u 0 0.2n
if time[length(time) - 1] < 2.2u*0.99999
  echo "error: transient stopped short; no figures"
  quit 1
end

* bias settled before the burst
let isup = -i(vsup)
meas tran i_early avg isup from=0 to=0.5u
meas tran i_late avg isup from=0.5u to=1.0u
let i_core = i_late*1e3
let drift = abs(i_late - i_early)/i_late
echo "i_core_ma = $&i_core"
if drift > 0.005
  echo "error: supply current still moving before the burst ($&drift); no figures"
  quit 1
end
if i_core < 3.4
  echo "error: core current $&i_core mA, bias not running; no figures"
  quit 1
end
write burst.raw
.endc
.end
