* stand-in: a chip in standby that draws 1.8 V / 180 kohm = 10 uA at the end of the ramp, plus creep uA
* per microsecond, with out at out_mv over vss; the reference's line vp sits vp_drop under vdd and vb1 at
* vb1_level
.param out_mv=4 vp_drop=0 vb1_level=0 creep=0
rin port 0 50
rsupply vdd 0 180k
bcreep vdd 0 i = creep*1e-6*time/1u
bout out 0 v = out_mv*1m*v(vdd)/1.8
xdut vdd stand_chip
.subckt stand_line vdd
bvp vp 0 v = v(vdd) - vp_drop
rvp vp 0 1meg
bvb1 vb1 0 v = vb1_level
rvb1 vb1 0 1meg
.ends stand_line
.subckt stand_chip vdd
xchain vdd stand_line
.ends stand_chip
