okatank bias: the shared reference and one channel's legs alone, after a 10 us supply ramp with en high, each leg into kit devices like the tile's receivers
.include ip/okt_ref.spice
.include ip/okt_leg.spice

* supply ramp; en rises with it through the pad's series resistance
vsup vdd 0 pwl(0 0 10u {vdd})
venable endrv 0 pwl(0 0 10u {vdd})
renable endrv en 1k

* the vb1 leg's current, measured on its way into the input stage's reference diode
vi1 vb1 vb1d 0

* device under test
* the reference and the legs, the level above's wiring between them and the tile, and the tile's loads:
* vb1's reference diode (okt_lna), the boost sink and the standby pull-down (okt_rcv), the vb2 and vbb
* diodes, the replica follower and its resistor, and the switch gates that chg and sleep drive
xref en vp chg wk sleep vdd 0 okt_ref
xleg vp wk vb1 bst vb2 vbb rep vdd 0 okt_leg
cw_vp vp 0 50f
cw_chg chg 0 50f
cw_wk wk 0 30f
cw_sleep sleep 0 30f
cw_vb1 vb1 0 50f
cw_bst bst 0 30f
cw_vb2 vb2 0 50f
cw_rep rep 0 30f
cw_vbb vbb 0 30f
xd1 vb1d vb1d 0 0 sky130_fd_pr__nfet_01v8 w=15 nf=3 l=0.3 ad=2.9 as=2.9 pd=21.16 ps=21.16
xnb bst vb1 0 0 sky130_fd_pr__nfet_01v8 w=120 l=0.3 nf=24 ad=18.12 as=18.12 pd=132.2 ps=132.2
xsl vb1 sleep 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2 vb2 vb2 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87
xd3 vbb vbb 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpf vbs vbs rep rep sky130_fd_pr__pfet_01v8 w=20 l=0.3 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45
xr5 vbs 0 0 sky130_fd_pr__res_high_po w=0.35 l=9.6
xgsw 0 chg 0 0 sky130_fd_pr__nfet_01v8_lvt w=120 nf=24 l=0.35 ad=18.12 as=18.12 pd=132.2 ps=132.2
xgsi 0 sleep 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgso 0 sleep 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.save i(vi1) v(chg) v(wk) v(sleep)

.control
set num_threads=1
tran 10n 40u 0 50n

* the leg's current over the last 4 us, long after the power-up timer and the wake pulse have run out
let ivb1 = i(vi1)
meas tran i_vb1 avg ivb1 from=36u to=40u
meas tran v_chg avg v(chg) from=36u to=40u
meas tran v_wk avg v(wk) from=36u to=40u
meas tran v_sleep avg v(sleep) from=36u to=40u
let i_vb1_ua = i_vb1 * 1e6
let chg_v = v_chg
let wk_v = v_wk
let sleep_v = v_sleep
echo "chg_v = $&chg_v"
echo "wk_v = $&wk_v"
echo "sleep_v = $&sleep_v"

* a reference stuck at zero current passes leakage only; a chg, wk or sleep still high leaves a timer
* running, the boost on or the tile in standby, so the leg's own current is not what the meter reads
if i_vb1_ua < 5
  echo "error: vb1 current $&i_vb1_ua uA, bias not running; no figures"
  quit 1
end
if chg_v > 0.2 | wk_v > 0.2 | sleep_v > 0.2
  echo "error: chg at $&chg_v V, wk at $&wk_v V and sleep at $&sleep_v V in the window; no figures"
  quit 1
end
echo "i_vb1_ua = $&i_vb1_ua"
.endc
.end
