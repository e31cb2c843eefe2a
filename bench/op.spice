okatank op: saturation margins and supply current at the operating point, high range
.include ip/okatank.spice
.include bench/board.spice

* supply and range pin
vsup vdd 0 {vdd}
vrange rangedrv 0 {vdd}
rrange rangedrv range 1k

* quiet port
rport port 0 50

* device under test
xboard port g s t1 t2 vdd 0 okt_board
xdut g s t1 t2 out range vdd 0 okatank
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

* supply current by block
let i_input = @m.xdut.xchain.xcore.xlna.xm1.msky130_fd_pr__nfet_01v8[id]*1e3
let i_gain = @m.xdut.xchain.xcore.xgain.xm3.msky130_fd_pr__nfet_01v8[id]*1e3
let i_filter = @m.xdut.xchain.xsk.xmf.msky130_fd_pr__pfet_01v8[id]*1e3
let i_buffer = @m.xdut.xchain.xbuf.xmf.msky130_fd_pr__nfet_01v8[id]*1e3
let i_bias = i_core - i_input - i_gain - i_filter - i_buffer
echo "i_input_ma = $&i_input"
echo "i_gain_ma = $&i_gain"
echo "i_filter_ma = $&i_filter"
echo "i_buffer_ma = $&i_buffer"
echo "i_bias_ma = $&i_bias"

* devices that must stay saturated, Vds - Vdsat of each (ngspice gives both as magnitudes for a pfet); switches, logic, the start-up and the
* detector's comparator are left out
let margins = vector(20)
let margins[0] = @m.xdut.xchain.xcore.xlna.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xchain.xcore.xlna.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let margins[1] = @m.xdut.xchain.xcore.xlna.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xchain.xcore.xlna.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let margins[2] = @m.xdut.xchain.xcore.xlna.xref.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xchain.xcore.xlna.xref.msky130_fd_pr__nfet_01v8[vdsat]
let margins[3] = @m.xdut.xchain.xcore.xgain.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xchain.xcore.xgain.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let margins[4] = @m.xdut.xchain.xcore.xbias.xmn1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xchain.xcore.xbias.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
let margins[5] = @m.xdut.xchain.xcore.xbias.xmn2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xchain.xcore.xbias.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
let margins[6] = @m.xdut.xchain.xcore.xbias.xn2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xchain.xcore.xbias.xn2.msky130_fd_pr__nfet_01v8[vdsat]
let margins[7] = @m.xdut.xchain.xcore.xbias.xn3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xchain.xcore.xbias.xn3.msky130_fd_pr__nfet_01v8[vdsat]
let margins[8] = @m.xdut.xchain.xcore.xbias.xn4.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xchain.xcore.xbias.xn4.msky130_fd_pr__nfet_01v8[vdsat]
let margins[9] = @m.xdut.xchain.xbuf.xmf.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xchain.xbuf.xmf.msky130_fd_pr__nfet_01v8[vdsat]
let margins[10] = @m.xdut.xchain.xbuf.xms.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xchain.xbuf.xms.msky130_fd_pr__nfet_01v8[vdsat]
let margins[11] = @m.xdut.xchain.xcore.xbias.xmpa.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xchain.xcore.xbias.xmpa.msky130_fd_pr__pfet_01v8[vdsat]
let margins[12] = @m.xdut.xchain.xcore.xbias.xmpb.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xchain.xcore.xbias.xmpb.msky130_fd_pr__pfet_01v8[vdsat]
let margins[13] = @m.xdut.xchain.xcore.xbias.xp1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xchain.xcore.xbias.xp1.msky130_fd_pr__pfet_01v8[vdsat]
let margins[14] = @m.xdut.xchain.xcore.xbias.xp2.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xchain.xcore.xbias.xp2.msky130_fd_pr__pfet_01v8[vdsat]
let margins[15] = @m.xdut.xchain.xcore.xbias.xp3.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xchain.xcore.xbias.xp3.msky130_fd_pr__pfet_01v8[vdsat]
let margins[16] = @m.xdut.xchain.xcore.xbias.xp4.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xchain.xcore.xbias.xp4.msky130_fd_pr__pfet_01v8[vdsat]
let margins[17] = @m.xdut.xchain.xcore.xbias.xpf.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xchain.xcore.xbias.xpf.msky130_fd_pr__pfet_01v8[vdsat]
let margins[18] = @m.xdut.xchain.xsk.xmf.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xchain.xsk.xmf.msky130_fd_pr__pfet_01v8[vdsat]
let margins[19] = @m.xdut.xchain.xsk.xmcs.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xchain.xsk.xmcs.msky130_fd_pr__pfet_01v8[vdsat]

* least margin and its device
set devices = ( xcore.xlna.xm1 xcore.xlna.xm2 xcore.xlna.xref xcore.xgain.xm3 xcore.xbias.xmn1 xcore.xbias.xmn2 )
set devices = ( $devices xcore.xbias.xn2 xcore.xbias.xn3 xcore.xbias.xn4 xbuf.xmf xbuf.xms )
set devices = ( $devices xcore.xbias.xmpa xcore.xbias.xmpb xcore.xbias.xp1 xcore.xbias.xp2 xcore.xbias.xp3 xcore.xbias.xp4 xcore.xbias.xpf xsk.xmf xsk.xmcs )
let worst = vecmin(margins)
let index = 0
let found = 0
foreach device $devices
  if margins[index] = worst & found = 0
    echo "least margin at $device"
    let found = 1
  end
  let index = index + 1
end
echo "sat_margin_v = $&worst"
.endc
.end
