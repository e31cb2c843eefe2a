okatank sallen-key loop gain, tian probe between out and fb
.include ip/okt_sk.spice
.include ip/okt_buf.spice

vsup vdd 0 {vdd}

* bias references
xmbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=20 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45
ibp vbp 0 50u
xmbb vbb vbb 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
ibb vdd vbb 50u

* vbs from a follower replica at the same current density, its source 0.4 V under vdd
* a fixed divider of vdd would leave the current source in triode at ss_cold and flatter the margin
xrrep vdd nrep 0 sky130_fd_pr__res_high_po w=0.69 l=15.85
xmrep vbs vbs nrep nrep sky130_fd_pr__pfet_01v8 l=0.3 w=20 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45
irep vbs 0 50u
xcbs vbs 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* tank-2 stand-in: 500 nH at q 30, 250 ohm, 8 pF
l2 vdd nl2 500n
rl2 nl2 tank {2*3.14159265*80e6*500n/30}
xrt vdd tank 0 sky130_fd_pr__res_high_po w=5.73 l=3.12
xct1 tank vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xct2 tank vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xct3 tank vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xct4 tank vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xct5 tank vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* coupling and input bias as in the top level
xcc2 skin tank sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrsk skin vbs 0 sky130_fd_pr__res_high_po w=0.35 l=70

xsk skin out fb vbp vdd 0 okt_sk
xbuf out bout vbb vdd 0 okt_buf
cadc bout 0 2p

* probe: voltage run first, then current run
vprobe fb out dc 0 ac 1
iprobe 0 out dc 0 ac 0

.control
set num_threads=1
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
.endc
.end
