* stand-in: a chip that draws 5 uA with en low and 6.4 mA with en high, and after the measured edge a current
* 10% over 6.4 mA that decays with tau_current; out carries the port times 31.6 (30 dB) with en high, and
* after the edge 3 dB off that for 0.5 us, 0.7 dB off until t_gain, then 0.4 dB off for 1 us, each under it
* (gain_sign -1) or over it (gain_sign 1). The reference's line vp sits at vdd and vb1 at vss while en is low,
* unless vb1_stuck holds vb1 at its running level; i_standby is the current with en low.
.param tau_current=1u t_gain=1u gain_sign=-1 vb1_stuck=0 i_standby=5u
rin port 0 50
rg g 0 1k
bload vdd 0 i = time < edge ? (v(en) > 0.9 ? 6.4m : i_standby) : 6.4m*(1 + 0.1*exp(-(time - edge)/tau_current))
bout out 0 v = 0.5 + v(port)*(time < edge ? (v(en) > 0.9 ? 31.6 : 0) :
+ 31.6*exp(0.11513*gain_sign*(time < edge + 0.5u ? 3 : time < edge + t_gain ? 0.7 : time < edge + t_gain + 1u ? 0.4 : 0)))
xdut vdd en stand_chip
.subckt stand_line vdd en
bvp vp 0 v = v(vdd) - 1.1*v(en)/1.8
rvp vp 0 1meg
bvb1 vb1 0 v = 0.77*max(v(en)/1.8, vb1_stuck)
rvb1 vb1 0 1meg
.ends stand_line
.subckt stand_chip vdd en
xchain vdd en stand_line
.ends stand_chip
