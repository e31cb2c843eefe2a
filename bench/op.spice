okatank op: saturation margins at the operating point in both ranges, and the supply current by block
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
xdut g s t1 t2 out range vdd vdd 0 okatank
cadc out 0 2p

.control
set num_threads=1

* devices that must stay saturated, Vds - Vdsat of each (ngspice gives both as magnitudes for a pfet):
* the signal path, the bias lines' legs, diodes and replica; the switches, logic, the start-up and the
* detector's comparator are left out, and the range switches are judged by the stage they set
set nfets = ( xchan.xcore.xlna.xm1 xchan.xcore.xlna.xm2 xchan.xcore.xlna.xref xchan.xcore.xgain.xm3 )
set nfets = ( $nfets xchan.xcore.xgain.xm4 xref.xmn1 xref.xmn2 xchan.xcore.xrcv.xn2 xchan.xcore.xrcv.xn3 )
set nfets = ( $nfets xchan.xcore.xrcv.xn4 xchan.xbuf.xmf xchan.xbuf.xms )
set pfets = ( xref.xmpa xref.xmpb xleg.xp1 xleg.xp2 xleg.xp3 xleg.xp5 xchan.xcore.xrcv.xp4 )
set pfets = ( $pfets xchan.xcore.xrcv.xpf xchan.xsk.xmf xchan.xsk.xmcs )
let count = 0
foreach device $nfets $pfets
  let count = count + 1
end
let margins = vector(2*count)

* one operating point in each range: the pin held high, then low
let index = 0
let pass = 0
foreach range hi lo
  if pass = 1
    alter vrange dc = 0
  end
  let pass = pass + 1
  op
  let i_core = -i(vsup)*1e3
  if pass = 2
    echo "i_core_lo_ma = $&i_core"
  end
  if i_core < 3.4
    echo "error: core current $&i_core mA in the $range range, bias not running; no figures"
    quit 1
  end
  if pass = 1
    echo "i_core_ma = $&i_core"
    * supply current by block
    let i_input = @m.xdut.xchain.xchan.xcore.xlna.xm1.msky130_fd_pr__nfet_01v8[id]*1e3
    let i_gain = @m.xdut.xchain.xchan.xcore.xgain.xm3.msky130_fd_pr__nfet_01v8[id]*1e3
    let i_filter = @m.xdut.xchain.xchan.xsk.xmf.msky130_fd_pr__pfet_01v8[id]*1e3
    let i_buffer = @m.xdut.xchain.xchan.xbuf.xmf.msky130_fd_pr__nfet_01v8[id]*1e3
    let i_bias = i_core - i_input - i_gain - i_filter - i_buffer
    echo "i_input_ma = $&i_input"
    echo "i_gain_ma = $&i_gain"
    echo "i_filter_ma = $&i_filter"
    echo "i_buffer_ma = $&i_buffer"
    echo "i_bias_ma = $&i_bias"
  end
  foreach device $nfets
    let margins[index] = @m.xdut.xchain.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xchain.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
    let index = index + 1
  end
  foreach device $pfets
    let margins[index] = @m.xdut.xchain.{$device}.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xchain.{$device}.msky130_fd_pr__pfet_01v8[vdsat]
    let index = index + 1
  end
end

* least margin of both ranges, and its device and range
let worst = vecmin(margins)
let index = 0
let found = 0
foreach range hi lo
  foreach device $nfets $pfets
    if margins[index] = worst & found = 0
      echo "least margin at $device in the $range range"
      let found = 1
    end
    let index = index + 1
  end
end
echo "sat_margin_v = $&worst"
.endc
.end
