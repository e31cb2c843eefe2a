okatank sallen-key loop gain, tian probe between out and fb
.include ip/okatank.spice
.include bench/board.spice

vsup vdd 0 {vdd}

* port: quiet until the last run, which drives the closed loop
vport src 0 dc 0 ac 0
rport src port 50

* device under test
* the whole chain with its board, the filter's loop open at fb; out is the filter's output, bout the buffer's
xboard port g s t1 t2 vdd 0 okt_board
xdut g s t1 t2 vbs out fb bout vdd vdd vdd 0 okatank_open
cadc bout 0 2p

* probe: voltage run first, then current run
vprobe fb out dc 0 ac 1
iprobe 0 out dc 0 ac 0

.control
set num_threads=1

* the filter's bias comes from the core: a dead reference voids the run
op
let i_core = -i(vsup)*1e3
echo "i_core_ma = $&i_core"
if i_core < 3.4
  echo "error: core current $&i_core mA, bias not running; no figures"
  quit 1
end

* the filter's current source needs about 0.2 V; its source is the filter's output
let headroom = v(vdd) - v(out)
echo "sk_headroom_v = $&headroom"

ac dec 100 1meg 10g
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 100 1meg 10g

* middlebrook combination, negated for the positive loop
let tv = -ac1.v(out)/ac1.v(fb)
let iload = -ac2.i(vprobe)
let idrive = iload - 1
let ti = -idrive/iload
let tloop = -(tv*ti - 1)/(tv + ti + 2)

* worst zero-phase crossing, skipping +-180 wraps
let ph = 180/pi*cph(tloop)
let mg = mag(tloop)
let n = length(ph)
let k = 1
let worst = 0
let fzero = 0
let found = 0
while k < n
  let a = ph[k-1]
  let b = ph[k]
  if a*b <= 0
    if abs(a-b) < 90
      let w = a/(a-b)
      let m = mg[k-1]*(mg[k]/mg[k-1])^w
      if m > worst
        let worst = m
        let fzero = frequency[k-1]*(frequency[k]/frequency[k-1])^w/1e6
        let found = 1
      end
    end
  end
  let k = k + 1
end
if found > 0
  let margin = -20*log10(worst)
  echo "margin_db = $&margin"
  echo "zero_phase_mhz = $&fzero"
end

* loop closed again (both probe sources at zero), driven from the port: the filter's own response
* from its input pin at tank 2
alter @iprobe[acmag]=0
alter @vport[acmag]=1
ac dec 200 1meg 1g
let response = db(v(bout)/v(t2))
meas ac passband find response at=10e6
let edge = response - passband + 3
meas ac corner when edge=0 fall=1
let corner_mhz = corner/1e6
echo "sk_corner_mhz = $&corner_mhz"
.endc
.end
