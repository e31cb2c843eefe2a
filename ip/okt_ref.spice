.subckt okt_ref en vp chg wk sleep vdd vss

* The shared reference: a constant-gm core whose mirror line vp feeds the channels' legs,
* its start-up, a supply detector with power-on reset, the power-up timer, the enable and the wake pulse.
* With en low the core, the start-up and every leg are off; only the detector's divider draws current.

* enable
* en comes from the protected pad; ena and enb are clean levels for the switches below
xie1n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xie1p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xie2n ena enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xie2p ena enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
* sleep tells the tiles to hold their outputs low; it drives a few small gates a channel
xie3n sleep ena vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice minimum, several tiles' gates
xie3p sleep ena vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice minimum

* constant-gm core
xmn1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=2.61 as=2.61 pd=18.87 ps=18.87 $ L 1 for matching: 12 um2 keeps the current spread near 2.5% over mismatch
xmn2 vp vn rs vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=8 ad=7.83 as=7.83 pd=56.61 ps=56.61 $ 4x mn1, so gm of mn1 is 1/rs
xrs rs vss vss sky130_fd_pr__res_high_po w=1.41 l=9.1 $ 2.4k, sets 30 uA at tt
xmpa vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=6 ad=8.12 as=8.12 pd=58.03 ps=58.03 $ 0.6 uA/um, L 1 table, low vsg for 1.62 V
xmpb vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=6 ad=8.12 as=8.12 pd=58.03 ps=58.03 $ matches mpa
* off: vp to vdd and vn to vss, so that every mirror of either line carries no current
xoffp vp ena vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds vp against the core's leakage only
xoffn vn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds vn against the core's leakage only

* start-up
* kick holds no state: the running core pulls it up against rk, and whenever the core
* stops rk pulls it down again, so a dip of any depth restarts the reference.
xsen vsu enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cuts the start-up's supply in standby, where kick is low; wide against ms
xms vn kick vsu vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ few uA into mn1 while kick is low
xmk kick vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=3.48 as=3.48 pd=24.87 ps=24.87 $ two mirror fingers, 10 uA against 6 uA in rk
xrk kick vss vss sky130_fd_pr__res_high_po w=0.35 l=290 $ 300k
xrkr kick bad vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-on reset of kick

* supply detector
* md compares the divided supply with vn: it is a scaled copy of mn1 fed a scaled copy
* of the core current, so the threshold is vn / 0.53 (1.35 to 1.45 V) whatever the corner.
xra1 vdd nh vss sky130_fd_pr__res_high_po w=0.35 l=17 $ 18k hysteresis segment, shorted while the supply is good
xra2 nh nd vss sky130_fd_pr__res_high_po w=0.35 l=138 $ 144k
xrb nd vss vss sky130_fd_pr__res_high_po w=0.35 l=172 $ 180k, divider 0.53 while low, 0.56 once good
xmd bad nd md vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/6 of mn1
xme md vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ opens when the core stops, so bad rises at a low supply where md alone leaks
xpd bad vp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one mirror finger, 5 uA
xpws vpw enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cuts xpw in standby; far stronger than xpw, so it costs xpw nothing at 0.65 V
xpw bad vss vpw vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds bad high while the core is off
xph nh bad vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hysteresis switch
* in standby the detector has no reference to compare with, so bad is held low: the resets stay
* released and the power-up timer keeps its state; the wake pulse recharges the channel instead
xbl bad enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds bad low in standby, with xpw cut

* power-up timer
* tmr starts from zero once the supply is good. bad clears it on a dip with 1 us edges, but not on a
* supply that falls and returns within 0.1 us, since the core restarts before bad rises
xpt tmr vp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.2 uA
xtr tmr bad vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-on reset of the timer, low vt so that it still clears at 0.65 V
xtp tmr ena vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the timer run out in standby, so that leakage cannot start it
xct1 tmr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ three units, chg falls about 12 us after the supply is good
xct2 tmr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xct3 tmr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xi1n t1b tmr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, few uA while tmr crosses
xi1p t1b tmr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, few uA while tmr crosses
xi2n t2b t1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: t1b moves slowly, so a short inverter would draw a current spike
xi2p t2b t1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, as xi2n

* wake timer
* twk is cleared while en is low and charges from a mirror finger once the core runs, so the wake
* pulse starts at en's rising edge whatever the power-up timer holds. Its length follows the core
* current, as the boost's charge time does: 1.9 us at tt, 1.4 to 2.6 us over the corners (wake bench,
* schematic)
xpk twk vp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1.3 uA at tt
xkc twk enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the timer in nanoseconds, so a short standby also restarts the pulse
xck1 twk vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ two units, 2.9p: at least 1.15x the time the boost takes to bring the gate within 5 mV, every corner; two 27 um units fit the timers' 30 um row
xck2 twk vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xw1n w1b twk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, as xi1n
xw1p w1b twk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, as xi1p
xw2n w2b w1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, as xi2n
xw2p w2b w1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, as xi2p

* boost enable for the legs: high while the wake timer runs
xw3n wk w2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l 0.5 against the crowbar current while w2b crosses
xw3p wk w2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the legs' two small gates

* release timer
* once the boost has ended, tg holds the fast-charge switch on while the gate settles on vb1 from the
* vb1 leg alone, whose value does not depend on how the boost and its sink match. The same mirror
* finger and inverters as the wake timer, so it scales as the gate's settling does.
xpg tg vp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpk
xgc tg wk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the timer while the boost runs
xcg tg vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 1.57p: 0.9 us at tt, 0.6 to 1.25 us over the corners (wake bench, schematic); with it 10 of 10 mismatch samples at tt wake within 3 us
xg1n g1b tg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, as xi1n
xg1p g1b tg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, as xi1p
xg2n g2b g1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, as xi2n
xg2p g2b g1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, as xi2p

* charge signal: high while the power-up timer or the release timer runs, a two-input nand of their
* buffered levels
xi3na chg t2b nx vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair of the former 0.42 um pull-down, releases the switch gates over about 100 ns
xi3nb nx g2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair
xi3pa chg t2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds the switch gates at vdd
xi3pb chg g2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds the switch gates at vdd

.ends okt_ref
