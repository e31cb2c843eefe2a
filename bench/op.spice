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

* devices that must stay saturated, Vds - Vdsat of each (ngspice gives both as magnitudes for a pfet);
* switches, logic, the start-up and the detector's comparator are left out
set nfets = ( xcore.xlna.xm1 xcore.xlna.xm2 xcore.xlna.xref xcore.xgain.xm3 xcore.xbias.xmn1 xcore.xbias.xmn2 )
set nfets = ( $nfets xcore.xbias.xn2 xcore.xbias.xn3 xcore.xbias.xn4 xbuf.xmf xbuf.xms )
set pfets = ( xcore.xbias.xmpa xcore.xbias.xmpb xcore.xbias.xp1 xcore.xbias.xp2 xcore.xbias.xp3 xcore.xbias.xp4 )
set pfets = ( $pfets xcore.xbias.xpf xsk.xmf xsk.xmcs )
let count = 0
foreach device $nfets $pfets
  let count = count + 1
end
let margins = vector(count)
let index = 0
foreach device $nfets
  let margins[index] = @m.xdut.xchain.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xchain.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
  let index = index + 1
end
foreach device $pfets
  let margins[index] = @m.xdut.xchain.{$device}.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xchain.{$device}.msky130_fd_pr__pfet_01v8[vdsat]
  let index = index + 1
end

* least margin and its device
let worst = vecmin(margins)
let index = 0
let found = 0
foreach device $nfets $pfets
  if margins[index] = worst & found = 0
    echo "least margin at $device"
    let found = 1
  end
  let index = index + 1
end
echo "sat_margin_v = $&worst"
.endc
.end
