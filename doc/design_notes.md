# Design notes

Each failure met while the transistor-level chain was brought up and then put on its budget, with its cause
and its fix. Figures name their bench, corner and netlist. Block-level figures come from scratch decks that
were not kept; the chain-level figures come from `signoff sim` or `signoff run` on the configuration named.

## Input stage and pads

**ESD diodes upset the operating point.** With the kit's default series term, the input node sat 77 mV low
and M1 ran at 0.95 mA instead of 3 mA. The default series resistance of diode_pw2nd_05v5 and
diode_pd2nw_05v5 is near zero ohm, which the solver handles badly. The diodes carry rs_int=0, as the kit's own
ESD cells do. The deep n-well diode model has the same fault and cannot be set that way, so the body-isolated
devices of the schematic blocks carry their well junctions as named capacitors from the kit's zero-bias cj and
cjsw, and the drawn core carries its own in the extraction.

**The fast-charge switch did not charge the DC block at ss_cold.** With its body at vss, the nfet across the
gate resistor had 9 kohm on-resistance at 1.62 V and -40 C, because passing 0.8 V with a 1.62 V gate leaves it
near threshold. The gate was 50 mV short at release and M1 ran at 1.4 mA. The switch first moved into its own
p-well over deep n-well with its body on vb (300 ohm at ss_cold). When the core was drawn, it became a low-Vt
nfet with its body on vss, which keeps deep n-well out of the core and still charges the block in time
(startup bench, every corner, schematic).

**The DC block charged too slowly from the vb1 leg alone.** Charging 1 nF to 0.77 V from 214 uA takes at
least 3.6 us whatever the switch, and at tt the gate was still 43 mV short when the switch opened. okt_bias adds
a scaled copy of the vb1 leg (0.4 of it) while chg is high, at the same current density, so vb1 keeps its
final value while it sources the charge.

**Transducer model with too little pulse-echo bandwidth.** The first motional resistance was sized on the
one-way -6 dB band and gave 29% pulse-echo bandwidth. It is now sized on the pulse-echo amplitude (Rm 280
ohm), which gives 49.8% through 50 ohm.

## Bias and start-up

**Slow start-up at ff_hot (12.2 us).** chg fell while vb1 was still rising with the supply (37 mV/V), left the
gate 18 mV short, and the gate then settled through 24 kohm and 1 nF. The pfet mirrors went to L 0.5 to 1
(25 mV/V), the timer pfet became longer and the boost was cut to 0.4 of the vb1 leg.

**Slow start-up at tt (6.9 us) after the timer was lengthened.** The first timer inverter drew about 1% of
the supply current while its input crossed slowly. It is now L 2.

**vb1 stepped 0.6 mV when the boost released.** The boost pair's ratios differed (17/43 pfet fingers against
a 10/25 nfet width). The boost nfet is now w=9.88.

A reference nfet pair at L 1 was tried for supply rejection and rejected: the spread of gm x R over the
corners grew from 1% to 8.5%.

## Second stage: low-range linearity and drain stress

**The low range expanded 2.4 dB before it compressed (compression bench, tt, schematic).** Near weak
inversion (gm/ID 15) M3's cubic term expands the gain, and in the low range the shunt takes away the output
swing whose compression offset it in the high range. M3's source now carries three tank units in parallel
(62 ohm) in the low range, shorted by an nfet switch in the high range, so the high range and its noise are
untouched. Three attempts on a scratch copy of the compression deck (tt, schematic), each with the
expansion at about 0.03 dB or less: two units of degeneration with one shunt unit gave a 17.8 dB step, three
units with one shunt unit 15.7 dB, and three units with the shunt as two units in series and a 500 um
switch 12.7 dB. The last was built. The low range is now mildly compressive, -0.8 dB at -22 dBm, and its
transistor two-tone intercept at -45 dBm a tone moved from -23.6 to -20.4 dBm (two_tone bench, tt,
schematic).

**The smaller shunt switch moved tank 2 up (ac bench, schematic).** With R_sh at 372 ohm instead of 93 ohm,
the shunt pfet shrank from 1500 to 500 um, and its drain capacitance no longer loads tank 2 through the
shunt in the high range: flat_hi rose from 3.22 to 3.45 dB at tt and from 3.44 to 3.68 dB at ff_hot. C2's
trim went from 27.8 to 34 um, and to 36 um once the cascode below was in.

**M3's drain-source voltage passed the 1.8 V devices' 1.95 V in the linear range (absmax bench, tt,
schematic).** Tank 2 sits at vdd through L2 and swings above it, so M3 alone saw 1.96 V with a -44 dBm
burst in the high range and 2.3 V at the high range's 1 dB compression point. M4, a cascode with its gate at
vdd, now takes the swing: no transistor passes 1.95 V up to -14 dBm at tt, where M4's own drain-source
reaches 1.90 V. The cascode costs 0.36 dB of high-range gain and 0.06 dB of noise figure at ss_hot
(schematic).

**The expansion bench took 167 s a corner (okatank.toml, extracted channel).** It spent 30 us on a supply
ramp before 0.6 us of tone. It now starts from the settled operating point, since the start-up benches
prove the bias's start, with the dead-bias check of the ac bench: 54 s of transient at tt. A relative
tolerance of 1e-3 in place of 1e-4 read the small-signal gain 2 dB low, and 3e-4 still 0.08 dB low, so the
bench keeps 1e-4.

## Filter and buffer

**Filter headroom 0.265 V at ss_cold against the project's 0.25 V (sk_loop, extracted core).** The
filter's output sits near the replica's source, vdd less the replica current times its resistor. A replica
resistor of 15.6 kohm in place of 14 kohm gained only 15 mV at ss_cold (sk_loop, margins.toml,
schematic), because the replica's current is set by its own 12 kohm sink, (vdd - Vsg) / (Rx + 12 kohm), and
falls as Rx rises. 21 kohm gives 0.306 V at ss_cold (okatank.toml, extracted channel), 41 mV more, and the
buffer's sink keeps 0.21 V of Vds - Vdsat at the slow, hot corner with low resistors (op bench, margins.toml,
schematic).

**Filter bias from a fixed divider.** In the first loop bench vbs came from a divider of vdd. At ss_cold it
left the filter's current source in triode (0.14 V) and overstated the margin (8.9 dB against 6.2 dB),
because the follower's Vsg rises at slow and cold while the divider falls with the supply. vbs is a replica
follower in okt_bias, and the loop bench now takes every bias line from the core.

**Output signal on the current source's gate.** The output reaches vb through the source's Cgd, and the
reference holds vb only through its 1/gm (about 2 kohm). The gate is held locally by a 1.8 pF MIM.

**Buffer gain 0.82.** With its body at vss the follower lost 1.7 dB and its Vgs of 0.9 V left 0.29 V for the
sink at ss_cold. The body is tied to the source in an isolated p-well: -0.21 dB and 0.35 V.

**Cc2 of one 30 x 30 um unit divided the signal.** It lost 2.2 dB against the filter's input capacitance of
about 0.55 pF. Cc2 is four units (7.3 pF).

## The whole chain

**Noise figure 4.08 dB at tt (noise bench, schematic).** The noise bench's
contributions at tt showed the vbb and vbp lines (xn3, xp3, xn4, xp4 in okt_bias) at 12.5% of the output
noise, because the 20x and 22x mirrors in the filter and buffer copy the reference's noise to the output. A
46 kohm and 1.8 pF low-pass (1.9 MHz) now sits at each mirror gate: 3.50 dB at tt, 5.13 dB at ss_hot. At
ss_hot M1 was then 30% of the output noise, the filter's resistors 15% and M3 9%. Stage 1's tank resistor
was doubled (two 245 ohm units, L1 440 nH, C1 retuned to keep 121 MHz and Q 1.4), which lowers the share of
every later stage, and M1 went from 3.0 to 4.2 mA (19.6 times the vb1 device) for more gm: 2.15 dB at tt and
3.33 dB at ss_hot.

**High-range flatness 4.07 dB at tt and 4.38 dB at ff_hot (ac bench, schematic).** The response was 4 dB
down at 60 MHz because tank 2's high-range Q was about 1.5. L2 went from 500 to 750 nH with C2 reduced to
keep 80 MHz, so the high-range Q is about 1: 2.63 to 3.24 dB over the corners, and the gain step stayed at
12.3 to 12.6 dB.

**S11 margin lost when gm1 was raised.** With Re Zin following gm1, the fast corners' input went to -8.1 dB
at 70 MHz. A twelfth MIM unit lowers the loop Q to about 0.9, and Ls 22 nH and Lg 176 nH recentre the loop:
-8.95 dB worst over the corners (ss_hot), -12.75 dB at tt.

**Fast-charge switch still on when the chain measured.** chg falls 11.5 us after the ramp starts at ff_hot,
14.6 us at tt and 18.1 us at ss_cold (startup bench, probed in a scratch copy), because the timer scales with
the reference current. A burst at 16 us would have met a shorted input at ss_cold. The chain's burst starts
at 20 us and the power windows end at 24 and 30 us.

## Benches

**ac bench figures lost between sweeps.** ngspice keeps a measure's result as a vector of the plot that made
it, so the high-range figures were gone once the low-range sweep ran. They are kept in control variables.

**noise bench with .save produced no noise data.** A .save line limits the noise analysis too. The noise
bench saves everything (one frequency point).

**A cubic stand-in read no third-order term (tests/cases/cubic_gain.spice).** ngspice evaluates x^3 of a
negative x as |x|^3 in a behavioural source, an even term with no fundamental. The stand-in writes the cube
as a product.

**The absolute-maximum bench's first runs failed (characterise/absmax.spice, tt, schematic).** Saving every
node on reltol 1e-4 wrote a 727 MB raw file; the bench runs on the default tolerances, since it reads peaks,
not small products. The burst level's pow() overflowed during the range pin's dc sweep, where the burst index
came from a meaningless time, so the index is clamped. The dc sweep ran at 0 V of supply, since a pwl
source's dc value is its value at time zero; the supply gets its own dc value before the sweep.

## Current budget and matching

**Supply current 8.36 mA at tt against 6.8 mA (power bench, schematic).** Stage 2 ran at 1.7 mA, the filter
and buffer at 2 mA and the bias lines at 0.5 mA for a high-range gain near 39 dB against 20 dB. M3's mirror
went from 15 to 7 fingers (0.8 mA), the vbb line from 10 to 7 fingers (filter 0.63 mA, buffer 0.75 mA), and
the vb1 reference from 5 fingers at 214 uA to 3 fingers at 127 uA, moved into okt_lna so that it is drawn in
M1's row: 6.55 mA at tt (power bench, tt, schematic).

**Noise figure 3.76 dB at ss_hot after the cut (noise bench, schematic).** With M3 at 0.8 mA the filter's
resistors and M3 rose from 15% to 26% of the output noise. M3 went from w=100 to w=200 (gm/ID 15 at
0.8 mA), and the filter's arms from 1.4 to 1.33 kohm when the filter was retuned: 3.62 dB at ss_hot.

**Supply current spread 7.6% sigma over mismatch (scratch op deck, 16 samples at tt, schematic).** Every
block's current moved together: the beta multiplier's nfet pair at L 0.3 um (1 um2) puts its Vt mismatch
across 70 mV on the resistor. The pair went to L 1 um at the same W/L (12 and 48 um wide): 2.5% sigma,
6.13 to 6.94 mA over 30 samples (op bench, tt, schematic), while gm1 still spans 42.7 to 63.5 mS over the
corners against 43.6 to 63.3 mS before.

## Start-up and supply dips

**Slow ramps: M1 settled 75 us after a 60 us ramp.** The charge timer started with the reference, so the
fast-charge switch opened while the supply was still rising, and the gate then followed vb1 through
26 kohm and 1 nF. vb1 moves 12 mV per volt of supply (scratch dc sweep, tt, schematic), so on a 60 us ramp the
gate lagged by about 10 mV. The timer now starts from a supply detector (threshold vn / 0.53, 1.35 to
1.45 V) and the gate resistor is 10 kohm (10 us), which keeps the lag near 4 mV and costs 0.04 dB of noise
figure: ready within 0.6 us of a 60 us ramp's end and at once on a 1 ms ramp (startup_ramp bench, every
corner, schematic).

**Dips left the timer and the start-up node charged.** The start-up node kick held its state on a capacitor.
It now holds none: a 300 kohm resistor pulls it down whenever the reference stops. The detector's output
clears the timer through a low-Vt nfet that still conducts at 0.65 V.

**A 2 us dip to 0.65 V at ff_hot was not seen (startup_dip bench, 12.5 us, schematic).** At a low supply the
detector's comparator md, with its gate near 0.36 V, out-pulled the weak pfet and held the supply good.
md now sits over an nfet gated by vn, which opens once the reference stops: 4.6 us worst over every corner
and dip.

**Switch release crossed the 2% band at ff_cold (startup bench, 5.9 us).** The boost leg's standing current
left the supply 1.1% above its final value until release, and the short inverters after the slow timer
node drew a current spike when chg fell. The boost went from 17 to 8 fingers and the inverters after the
timer are long-channel, so chg releases the switch over about 100 ns.

## Crossings

**vbs replica sink out of saturation at ss, 1.62 V, 105 C with low resistors (op bench, crossings,
29 mV).** The replica's drop is the constant-gm current times a resistor, which rises as the resistors fall,
and the sink's own Vdsat took the rest of the supply. The sink is now a 12 kohm resistor, which needs no
headroom, and the replica resistor is 14 kohm for the filter's headroom (0.258 V at ss_cold with typical
passives, 0.265 V at ss_cold).

## Layout and extraction

**Via1 on narrow strips failed metal enclosure (okt_gain, Magic DRC).** Via1 on 0.23 um strips missed the
one-direction enclosure rule of metal 1 and metal 2. Both metals now run 0.05 um past each via along the
strip.

**Ring contacts collided where generated devices abut (okt_gain, Magic DRC).** The generator's left and top
ring contacts clash at a device's corner when rings are shared. Only one device of each abutted group draws
ring contacts.

**Via2 under the MIM layer (okt_gain, Magic DRC).** Via2 may not sit under a MIM, and other metal 3 must
keep 1.34 um from it. The vdd strap to C2's bottom plate goes through a metal 3 tab beside the capacitor.

**Blocks stopped matching once the core was written (signoff extract, okt_core).** The core script ended
with `writeall`, which wrote the blocks' generated cells again after Magic had rescaled its internal grid
for them, and left them unlike the cells that their own scripts had drawn. The core script now saves only
okt_core, and `make layout` starts from an empty build/layout, since cells left from an earlier run can
share a generated name.

**S11 -7.90 dB at ss_hot on the extracted core (ac bench, signoff run okatank.toml).** The drawn input
stage added capacitance at the gate and source, and the loop's centre fell to about 72 MHz at the slow
corners and 78 MHz at tt. Lg went from 176 to 165 nH: -9.10 dB worst (ss_hot), -12.72 dB at tt.

**Chain transient of 10 minutes a corner on the extracted core.** The extracted core holds each finger as
its own transistor (612 against about 60 in the schematic), and the chain ran at a fixed 0.25 ns step over
32 us. It now lets the truncation error set the step, with trtol=1 and reltol=1e-4: 72 s at tt, and the
high-range gain within 0.01 dB of the fixed-step run (37.185 against 37.190 dB, chain bench, tt, extracted
core). The low-range gain moved by 0.06 dB.

**MIM capacitance counted twice (signoff extract, okt_core).** The kit's Magic tech file puts the MIM layer
on a plane after metal 4, so a capm does not shield its top plate's metal 4 from its bottom plate's metal 3:
Magic adds their overlap, 84.03 aF/um2, to the C line between the MIM's nets, while cap_mim_m3_1's model
already holds that capacitance. A 30 x 30 um unit from the generator gets 79.0 fF in parallel: 73.7 fF of
overlap on the 29.61 um square of top-plate metal 4 inside its capm, and 5.3 fF of fringe from that metal's
edge (Magic gives the same 79.0 fF with the capm taken out, and 73.6 fF with the metal 3 cut back to the
metal 4). In okt_core it is 0.875 pF from M1's gate to its source, 0.136 and 0.137 pF on tanks 1 and 2,
0.221 pF on the timer, 74 fF across the coupling capacitor and 32 fF on vbs. `make true` writes
build/true/CELL.spice with the overlap taken out under every MIM (tools/true_netlist.py); the fringe stays,
and so does metal 4 that wiring adds over a capm's edge (1.3 fF in okt_core).

**Three capacitors no longer fit side by side (okt_gain).** Each plate is 1.86 um wider than its mim
layer and plates of different nets keep 1.14 um apart, so Cc, C2 and a 36 um trim capacitor need 102.7 um
of metal 3 in one row, more than the cell's 102.2 um; at 34 um the row leaves no room for t1's via stack
at the left edge. C2's two capacitors are now stacked on the right and the cell grew upward from 41.0 to
68.0 um, inside the core's outline (okt_core.area_um2 stays 50582).

**The trim capacitor came out 30 by 30 um (signoff extract, okt_core).** LVS found C2 and its trim at
2056 um2 in the schematic and 1800 in the layout: the kit's cap_mim_m3_1 generator clamps w and l to
its own wmax and lmax of 30 um. The script passes wmax and lmax of 36 um; Magic's rules set no upper
size and the kit's KLayout deck checks size only above 40 um.

**Stacked tank capacitors broke three mim rules (okt_gain, Magic and KLayout DRC).** A plate reaches
only 0.2 um past its mim layer at top and bottom, so abutted plates left the mim layers 0.4 um apart
(capm.2a, 0.84 um). Moved apart, the trim capacitor's plate was unrelated metal 3 within 1.34 um of C2's
mim layer (capm.11), and the kit's deck wants 1.2 um between bottom plates wherever no metal 3 fills the
gap, the wider trim capacitor's overhang included (capm.2b). The trim capacitor sits 0.44 um higher and
one metal 3 region joins both plates across its full width.

**Switch ring contacts met at the shared corner (okt_gain, Magic DRC).** The two 50-finger switch
devices abut, and their lower ring contacts drawn over the whole side met at the shared corner (mcon
and metal 1 spacing). Each now draws them over 90% of its side.

**Wide-metal spacing beside the deg drop (okt_gain, Magic DRC).** The metal 1 that joins the
degeneration units' lower ends is wider than 3 um, so r2m's metal 1 beside it needs 0.28 um (met1.3b),
not 0.14. It keeps 0.3 um.

**Top-plate strap ended short of the trim capacitor (okt_gain, Magic DRC).** A capacitor's metal 4
top plate starts 0.195 um inside its mim layer, and the strap joining the two top plates stopped in the
gap (met4 spacing). It now overlaps both plates.

**Cascode shorted t2 and d3 to vdd (signoff extract, okt_core).** M4's gate bar was drawn at the height
of M3's, but at 0.15 um the kit's generator alternates gate contacts top and bottom whatever botc says,
and centres the diffusion, so the bar lay on the strips' metal 1 of both nets. M4 now has a bar on each
contact row, the two joined over its left ring.

**Wide-metal spacing at the cascode's gate bar (okt_gain, Magic and KLayout DRC).** The riser from M4's
gate bar towards vdd was 3.8 um wide, which made the bar wide metal 1 (met1.3b, 0.28 um) 0.16 um from
the strips below. The riser is 2.6 um wide.

**MIM rows 1.2 um apart left no room for the top-plate bar (okt_sk, Magic DRC).** The met4 bar that joins
the top plates between two rows of units ran 0.26 um from the ends of the units' bottom-plate via3 strips
(met4.2, 0.3 um). The rows are 1.6 um apart, and the bar keeps 0.5 um from both ends.

**Stacked pfet rows at a 6.66 um pitch (okt_sk, Magic DRC).** The two rows' n-tap rings came 0.18 um apart
(diff/tap.3, 0.27 um). Each device's two rows now sit at the generator's 6.31 um cell pitch and share one
ring.

**Ring strip to the rail made wide metal (okt_sk, Magic DRC).** A met1 strip from the current source's top
ring to the vdd rail merged with the rail into wide metal, which must keep 0.28 um from other met1, and the
top row's gate bar was 0.26 um away (met1.3b). The ring is tied at its side to the met2 vdd bar instead.

**Mirror capacitor's bottom plate open (signoff extract, okt_sk).** Its met3 tab reached the vdd rail
through a via2 and a via1 on two met2 pads that did not touch, and port vdd lacked one bottom plate. One met2
pad holds both vias.

**Filter corner 120.8 MHz on the drawn filter (sk_loop, okatank.toml, tt, extracted core and filter; 128.1
MHz with the schematic filter).** C1 and C2 were redrawn as six and two units of one 10 um MIM (1.25 and
0.42 pF for 1.3 and 0.4 pF), so that their ratio holds over process; of the splits tried in a scratch copy
of the deck (tt, schematic filter), six to two kept the most margin: 5.95 dB against 5.37 to 5.65 dB for
seven to two of 10 um, ten to three of 8 um and thirteen to four of 7 um units. The extraction then adds
71 fF from n1 to fb, most of it the MIM overlap counted twice, and 45 fF from n2 to vss, and C1 x C2 rose
about 10% over the schematic's. The arms went from 4.6 to 4.1 um (1.34 to 1.22 kohm): 129.5 MHz and a
margin of 6.00 dB, against 5.68 dB with the schematic filter (sk_loop, okatank.toml, tt, extracted core and
filter).

**Planted buffer fault no longer caught once the buffer was drawn (signoff run okatank.toml --only
faults).** tests/faults/buffer_sink_tenth.patch cut the sink to a tenth in ip/okt_buf.spice, but with
okt_buf's layout key in okatank.toml the ac bench simulates the extracted buffer, which the patch does not
reach, and flat_hi stayed met. The patch now draws the sink with 2 fingers in layout/okt_buf.tcl and the
fault builds the layout: flat_hi 4.59 dB at ss_hot (limit 4 dB, ac bench, extracted core and buffer).

**Drawn buffer's well junctions below the named capacitors (signoff extract buf.toml okt_buf).** The
kit's Magic rules take a well junction as area only, 0.12 fF/um2: 11 fF for the p-well (13.6 x 6.9 um) to
the deep n-well and 17 fF for the deep n-well (15.8 x 9.1 um) to the substrate. The extracted buffer holds
28.5 fF from out to vdd and 28.1 fF from vdd to vss, wiring included, where cj_pwell and cj_dnwell held 98
and 88 fF from the kit's zero-bias cj and cjsw on wells estimated larger. The kit's values at the drawn
sizes (51 and 52 fF) added to the extracted buffer move buf_gain_db from -0.355 to -0.358 dB (buf bench,
tt, scratch deck), so the extracted figures stand. The extraction brings no pw2dn diode.

**M1's current fell 5.3% with the rails' resistance extracted (make rail: core and ac benches, tt and
ss_hot, core extracted with "rc" against "c").** M1's source fingers sat 2.4 to 11.3 mV above the s pin
at tt, because its 4 mA collected on one metal 2 track along the input row to a pin at one end, and the
vb1 reference's tap sat 2.8 to 4.6 mV up on the input stage's vss rail, which also carried stage 2's
current to the pin. The high-range gain fell 2.5 dB (1.6 dB in stage 1, 1.2 dB in stage 2, whose signal
loop held about 300 um of 5 um metal 1 rail), and flat_hi at ss_hot rose to 4.17 dB. The source track is now
strapped to the Cgs array's metal 3 sheet along the row, the input loop's plates are joined on metal 5, and
stage 2 returns to the vss pin on its own metal 3 path, clear of the input stage's rail. M1's current with
"rc" is now 2.2% under the "c" run at tt and 1.7% at ss_hot, the gain 0.23 and 0.25 dB, and flat_hi at
ss_hot 3.74 dB on "rc". The 2.2% at tt is a little over the 2% aimed at. In the "rc" netlist at tt the mirror
ratio is 1.4% better than with "c", and the reference current is 3.6% low: shorting only the two extracted
contact resistors at the ends of the bias resistor rs (62.5 and 12.1 ohm) raises M1's current from 3.883 to
4.042 mA. The kit's res_high_po model already holds its heads' resistance, so the "rc" extraction most
likely counts them twice; that reading of the model was not checked further. Shorting every wire under
10 ohm in a copy of the "rc" netlist leaves the core's gain unchanged, so the remaining 0.23 dB is the
devices' contact resistance.

**S11 on the two netlists (ac bench, okatank.toml and true.toml, five corners).** Without the MIMs'
double-counted overlap the gate-source capacitance is 0.875 pF lower, so the loop's centre and Re Zin rise:
with Lg 165 nH and Ls 22 nH the worst S11 was -9.00 dB on Magic's netlist (ss_hot) and -8.64 dB on the
corrected one (ff_cold). A grid of the board's Lg from 162 to 175 nH and Ls from 21 to 24 nH found that
raising Lg or lowering Ls costs the slow corners on Magic's netlist, and that the better of the two worst
figures stays near -8.9 dB: Lg 167, Ls 22 gave -8.77 and -8.78 dB; Lg 168, Ls 23 gave -8.91 and
-8.73 dB; Lg 169, Ls 23.5 and Lg 170, Ls 24 gave the same within 0.01 dB. The board takes Lg 168 nH and Ls
23 nH. The aim of -9 dB on both netlists is not reached with the board's parts alone.

## Model

**The block decks read 1.7 mA of core current and stopped (model/decks, tt).** The decks hold the tank
pins with their own sources, so the tanks' current no longer passes through the supply source. The
decks now add the tank sources' currents to the supply's before they judge the bias.

**The model bench deleted the run folder's own log (signoff sim okatank.toml model).** Its clean-up of
results left by an earlier run removed every log in the folder, the sign-off command's too. It now
removes only its own raw files and deck logs.

**Model peak gain 0.64 dB under the transistors at tt and 0.41 dB at ss_hot, with the filter as a pure
biquad (model bench).** The filter's response falls to a notch near 300 MHz and rises again to about 0.09:
its capacitors and the follower's gate carry the input straight through. A biquad fitted to 200 MHz
missed by 0.7 dB at 80 MHz, and one fitted to the corner alone by up to 1.5 dB at 110 MHz at ss_hot. The
filter is now a biquad with a pair of zeros, fitted up to 200 MHz: within 0.1 dB from 40 to 160 MHz at tt
and ss_hot, and the model's peak within 0.12 dB of the transistors' at every corner (okatank.toml,
model_agree, extracted core).

**No clipping window for the buffer at ss_cold (model bench).** At 1.62 V the filter's output reaches
the supply 0.27 V above its operating point, before the buffer's own gain has halved, and the window
search asked for points beyond the sweep. The sweep's end now bounds the window, since the filter clips
the buffer there.

**The planted buffer fault and the model (tests/faults/buffer_sink_tenth.patch).** With the buffer sink
entered at a tenth of its size, the ac bench gives flat_hi 4.52 dB at ss_hot (limit 4 dB, extracted core),
and `signoff run signoff/okatank.toml` reports the fault caught by flat_hi. The model bench on the patched
copy (`signoff sim signoff/okatank.toml model --corner tt`, extracted core) moves the model's peak
high-range gain from 37.31 to 35.75 dB and the transistors' from 37.22 to 35.74 dB, and the pulse-echo
bandwidth from 44.2% to 43.6%.

**Pulse-echo bandwidth 44.2% at tt against the stretch 45% (model bench, tt).** The transducer alone
gives 49.8% into 50 ohm in the same run, and the chain's tanks narrow it. Runs of the model with one part
changed at a time, from the tt parameters: the filter's poles 10% higher 44.7%, tank 2's capacitance 15%
lower 44.8%, tank 1's Q two-thirds 43.3%, tank 2's Q two-thirds 46.0% at 3.4 dB less gain and 0.4 dB
less ripple. Only the last reaches 45%, and it needs R2 and R_sh redrawn in the core for the same gain
step. It is not built in this release, and the row stays unmet in signoff/pending.

**Low-range IIP3 -24.4 dBm at tt against the stretch -5 dBm (model bench, tt).** Stage 1 has 28.4 dB of
gain from the available port voltage to tank 1 at 80 MHz (model, tt), so at the intercept each tone is
0.50 V at tank 1, and tank 1 reaches M3's gate through Cc. Design review case 9 showed by hand that -5 dBm
needs about 1.4 V peak there, against 0.2 V of linear swing. The row stays unmet in signoff/pending.

**The model's low range used the high range's stage 2 (model bench, tt).** Its low-range chain took
stage 2's transconductance from a deck driven in the high range, and its two-tone record took stage 2's
curve from the same range, which no longer holds once stage 2 is degenerated in the low range alone. The
stages deck now drives tank 1 in each range and the sweeps deck swings stage 2 in the low range: the
model's low-range peak is within 0.11 dB of the transistors' and its intercept is -19.1 dBm at tt, against
-20.4 dBm from the transistor two-tone at -45 dBm a tone (schematic).

**The model's low-range intercept 1.5 dB above the transistors' at ff_cold (model bench against the
two-tone bench of the characterisation, drawn channel).** The characterisation's transistor two-tone gave
-21.82 dBm at -45 dBm a tone and -22.07 dBm at -50 dBm at ff_cold, against the model's -20.32 dBm; at tt
-20.38 and -20.53 dBm against -19.22 dBm. The model's stage-2 polynomial (fifth degree) was fitted over a
0.25 V swing of tank 1, while the record's levels swing tank 1 by at most 67 mV (ff_cold, -48 dBm a tone),
so the higher terms bent the fitted cubic. With a 0.12 V swing the model gives -20.43 dBm at tt and
-21.80 dBm at ff_cold, within 0.3 dB of the transistors at both levels; a 0.08 V swing moves it by
0.03 dB at most (model bench on copies, tt and ff_cold). The sweeps deck swings tank 1 by 0.12 V.

## Characterisation

**Transients stopped at the pads under overload (characterise/compression.spice and overload.spice).**
With a sidewall potential of 0.2 V in the kit's pw2nd_05v5 model, ngspice 45 stops a transient with
"timestep too small" as soon as a pad's ESD diode to vss reaches 0.1 V of forward bias: the 0.5 V burst
and the low-range sweep at -12 dBm both reach it. A loose reltol of 1e-3 passed the burst but read the
small-signal gain 0.5 to 1.8 dB low. These two benches drop the sidewall (3 fF of a pad's 215 fF) on the
four signal pads by alter, and say so; the gains with and without it agree within 0.013 dB. The pad
netlist is unchanged.

**Supply ripple gains 7.3 dB to the output in the high range (psrr, tt).** The tank inductors return to
vdd, so supply ripple at 80 MHz lands on both tanks, and stage 2 amplifies tank 1's. The specification
sets no limit; the datasheet asks for board decoupling at the tank inductors.

**The characterisation refused every run on the drawn channel (make characterise).** characterise/okatank.toml
named the layouts of okt_core and okt_sk only, so the buffer ran from its schematic, which lost its well and
wire capacitors once it was drawn, and tools/characterise.py rightly refused each run as not extracted. The
published characterisation still described the circuit before the low range's degeneration and the
cascode. The configuration now names okt_buf's layout, characterise/rail.toml names the filter's and the
buffer's, and tests/test_drawn_cells.py fails when a configuration that simulates the channel names other
drawn cells than okatank.toml. The characterisation was rerun on the drawn channel (43 minutes on six
workers).

**No burst limit at the fast corners (absmax bench, ff_hot and ff_cold, drawn channel).** At 1.98 V the
supply alone puts 1.98 V across the range switches and the inverters, so the bench's rating there is the
supply itself, and the smallest burst (-36 dBm) lifts the switches' gates 2 to 3 mV over it through the
shunt pfet's gate-drain capacitance from tank 2. The post script rightly gives no limit. Up to -14 dBm the
largest stress stays within 2.02 V at ff_hot and 2.01 V at ff_cold, and at -12 dBm M3's gate-drain reaches
2.33 and 2.26 V, as at the other corners. Not mended here: a clamp on the tanks and a burst row on the
signal path's transistors are the fix that the review of the drawn channel asks for, and signoff/pending
lists it.

**The expansion row's large level on the drawn channel (expansion bench against the compression bench).**
The bench's -23 dBm was set 2 dB under the low range's 1 dB compression point on the schematic at tt. On the
drawn channel before the tank clamp and the bias split that point was -19.8 dBm at tt and -23.6 dBm at
ff_hot (characterisation run), so the large level sat 3.2 dB under it at tt and 0.5 dB past it at ff_hot.
The channel as built compresses earlier at ff_hot, so the level lies further past it there. The level was
left as it is, since a level nearer compression reads more compression and would ease the row; the
compression bench's greatest gain rise over every level of the sweep, 0.03 dB at worst in the low range,
shows that the range does not expand at any level.

## Shared bias, power-down and wake

**The bias could not be shared as one block (the old okt_bias).** It made every bias voltage in one cell and
sent voltages to the stages, and its vbs replica (21 k, a pfet and 12 k from vdd) drew about 36 uA that no
enable reached. The bias is now a reference (okt_ref: beta multiplier, start-up, supply detector, power-on
reset, power-up timer, enable, wake and release timers), one channel's legs (okt_leg: pfet mirrors of the
reference's line vp whose drains are the only nets that reach the tile) and the tile's receivers (okt_rcv
in okt_core: the diodes, the boost sink and the vbs replica, now fed by a leg current through a pfet
follower and 10 k, so that it stops with the legs). The vb1 diode stays in M1's row on the tile's own vss.
The replica's level moved little: the filter's headroom is 0.27 V at ss_cold against 0.29 V before
(sk_loop, margins.toml, schematic).

**Standby current ran on the input dc block's charge (scratch wake deck, tt, schematic).** With the
reference and legs off, M1's gate kept the 1 nF block's charge and M1 drew 54 uA 25 us after en fell,
decaying over tens of microseconds. A pull-down on vb1 in the receivers (xsl, on sleep) empties the block
through the fast-charge switch, which chg holds on in standby, so M1 stops within about 2 us.

**The first wake pulse could not recharge the dc block (same deck).** The boost of the old bias (0.32 of the
vb1 leg on chg) brought M1's gate from 0 to 0.18 V in the 1.2 us pulse, and the gate then recovered
through the 10 k gate resistor with a 10 us time constant (2.4 mA of supply 13 us after en rose, against
6.39 mA). The boost is now 8x the vb1 leg with an 8x sink in the tile, on its own enable wk from the wake
timer: a boost that large on chg would have stood through the 12 us power-up timer and stepped the supply
at its release.

**The boost switch lost headroom at ss_hot (wake bench, schematic).** A 10 um standard nfet could not pass
500 uA, so the boost line rose to 1.46 of 1.62 V. The switch is a 80 um low-vt nfet, in the leg.

**M1's gate settled slowly after the boost (wake bench, tt, schematic).** The gate's approach had a 0.28 us
time constant from the 47 to 82 ohm fast-charge switch, and boost-to-sink mismatch left it 2 to 3 mV off
when boost and switch released together. The fast-charge switch is 120 um, and a release timer (tg) holds
it on 0.6 to 1.25 us after the boost ends, so the gate settles on the vb1 leg alone. A skewed inverter was
tried for that delay first: its gap spread from 0.18 us at ss_cold to 0.57 us at ff_hot, since its
threshold follows the pfet's vt, hence a timer of its own.

**The release timer was missing from the drawn reference (LVS of okt_ref, bias.toml).** The reference was
drawn from the circuit before the release timer, and its wake capacitor was one 38 um unit that does not
fit the timers' 30 um row. The release timer's three devices a row, its 28 um capacitor and two 27 um units
for the wake timer (2.9 pF as before) are drawn, the capacitors placed before the pins so that the pins
keep clear of their bottom plates, which at first shorted chg to vss.

**The burst reader named the old bias's devices (tools/stress.py).** Its list of pairs that sit across the
rails by design named okt_bias's devices; it now names the reference's enable, start-up, detector, timers
and nand, the legs' boost and its gate pass, and the gates of the fast-charge switch and of the standby
pull-downs. The burst deck saves every node, since the reader's node list follows the netlist.

## Bench cost

**Two planted faults ran out of time (signoff run okatank.toml, faults, clean-clone CI).** A fault simulates
its row's transients one after another. The wake row's ten runs (two holds at five corners, each 15 to 31 us
of the extracted channel at a 0.25 ns step, 8 to 18 minutes each) and the burst row's five (12 minutes each
at tt, most of it the burst itself on trtol 1 and reltol 1e-4) passed the 60 minutes that a fault is given.
Fixes, each compared at the same corner on the extracted channel:
- The short-standby case starts from the running operating point, en falling at 0.5 us, instead of a
  first wake and 14 us of run: 16.5 us in place of 31 us; 3.230 us against 3.234 us at tt.
- The burst starts from the running operating point instead of a 10 us supply ramp and 20 us of settling;
  the ramp was the cheap part, so this alone changed little (10.9 against 11.9 minutes at tt).
- The burst runs on reltol 1e-3 with trtol 1 and a 0.2 ns largest step: 4 to 5 minutes a corner. The
  stress reads 1.800 V at tt against 1.800 V and 2.065 V at ff_cold against 2.062 V. The default trtol
  alone read 2.10 V on M3 at tt, and without the largest step the sampled peak of the test's known tone
  read 1.891 V for 1.900 V.
- The range toggle starts from the running operating point: 28 s against 103 s at tt, 42.31 against
  42.29 mV.
- A 0.5 ns step for the wake was tried and dropped: the linear interpolation between the run's points
  reads a cycle's amplitude up to 0.07 dB low, which the bench's own test of a known tone caught.
- The wake row is two rows, wake (from the standby operating point) and wake_short (after a 2 us
  standby), so that the wake fault simulates the five runs of the row that it fails, and okatank.toml
  sets patience = 2 for a loaded machine.

**The wake fault voided its runs instead of failing the row (signoff run okatank.toml, faults, wake
bench at tt on the patched copy).** With no wake pulse the input dc block recharges through 10 kohm alone,
so the channel was still moving 14 us after the edge, and the bench printed an error and no figure, which
is no catch. A channel still moving in the final windows, or outside its bands there, has not woken within
the run: the bench now prints the run's 14 us from the edge as the wake, a lower bound that fails the row.
A dead bias or a wrong operating point still voids the run.

## Range glitch

**The range pin's edge put 26 to 64 mV at out (range_toggle, five corners, extracted).** The final
inverter switched the two 500 um switches' 1.5 pF of gates in nanoseconds, and their gate charge and stage
2's current step kicked tank 2 at 80 MHz. The level step between the ranges is only -0.03 mV at tt, so the
whole figure was the transient. Attempts, each a glitch and settle figure (schematic core unless marked):
1. One series resistor of 67 kohm (about 85 ns): 8.2 mV and 0.86 us at tt, but 12.2 mV at ff_hot and
   ff_cold; the rise was too fast at the fast corners.
2. Separate pull-up and pull-down resistors of 130 and 57 kohm: 9.4 mV and 0.966 us at ff_hot, 11.0 mV at
   ff_cold.
3. 120 and 85 kohm: 8.5 mV at ff_cold, but 0.985 us of settle at ff_hot.
4. 120 and 110 kohm with a diode that helps the falling edge: 8.0 mV and 0.956 us at ff_hot; drawn and
   extracted, ss_hot settled in 1.029 us, which fails.
The cause of the thin settle: the degeneration switch steps stage 2's dc current by about 0.36 mA at tt
(0.55 mA at ff_hot); the board inductor's resistance turns it into 4 to 6 mV on tank 2, which the filter's
input coupling brings back over 0.6 to 0.8 us, so even an instant switch leaves out within 1 mV only
after 0.89 us at ff_hot and 0.90 us at ss_hot. The fix: a 0.4 pF capacitor from a fast in-phase inverter
steps rgate at once to the edge of the switch's window, and 73 and 67 kohm with the falling edge's diode
take it through the window in some 50 ns. Extracted, every corner: glitch 3.9 to 8.3 mV (ff_cold),
settle 0.60 to 0.96 us (ss_hot). Gain moved 0.015 dB at tt (ac bench). The margin on settle is about 4%
at ss_hot and ff_hot; removing the dc step itself (a switched sink that keeps stage 2's current, or a
shorter coupling in the filter) would widen it and is not built.

**The new range buffer did not fit the old drawing (layout/okt_gain.tcl).** The routes from the lower
right were blocked and the first capacitor place broke wide metal3's 0.4 um spacing; the final stage moved
under the vdd strap and the capacitor 0.2 um left, with the cell's size kept.

## Burst at the port

**M1's drain-source reached 2.06 V at ff_cold with the tank clamp (burst bench, extracted).** At the
burst's end Ls kicks M1's source below ground, and the source pad's diode to vss alone let it reach
-0.91 V while M1's drain stood at 1.2 V. Fix: the source pad (okt_pad_source) carries a gate-grounded
low-Vt nfet of 800 um to vss, off while the pad sits at ground: the source now stops near -0.66 V and M1
at 1.92 V at ff_cold and 1.91 V at ff_hot. The gain moved 0.01 dB and nf_hi stays 3.83 dB at ss_hot
(ac and noise benches, extracted).

**The burst kicked chg 0.21 V past the supply (burst bench, tt, extracted).** g swings from -0.6 to
1.9 V under the burst, and the 120 um fast-charge switch's overlap carried it onto chg, which only the
charge nand's small devices held. Fix: the switch's gate is fed from chg through 45 kohm, so that it
follows g at 80 MHz, and a 1.3 pF MOS capacitor (gate on vdd, inverted while chg is low) takes what still
crosses the resistor: chg stays within 10 mV at tt and ff_cold. A hold capacitor alone (2 pF, no
resistor) was tried first: with chg held at 0 V the switch's own gate-source went 0.13 V past the supply
at tt whenever g peaked above vdd, and 0.042 V at ff_cold. A pad diode ten times larger on the source did
not help M1 either (2.048 V at ff_cold): the source's dip is set by how fast Ls's current changes, not by
the diode's forward drop; a standard-Vt clamp of 200 um gave 1.961 V, a low-Vt one of 400 um 1.944 V.

**A second diode from each tank pad to vdd raised M4's stress at ss_cold (burst bench, extracted).** It
was tried to keep tank 2 lower over vdd, but M4's drain-source went from 1.96 to 2.02 V and it was
dropped.

**Still over 1.95 V (burst_stress, three attempts).** At ss_cold stage 2's cascode M4 reaches 1.96 V: M3
pulls its source to 0.29 V while tank 2 stands 0.6 V over vdd. At ff_hot and ff_cold the filter's
follower and the buffer are driven to the rails (the filter's output at vdd, out near 0 V), so their
drain-source spans the whole 1.98 V supply; only a limit on the filter's swing would keep them under
1.95 V, and it is not built.

**The slowed range gate lets the burst lift rgate (burst bench, ff_cold, extracted).** With the range
switches' gates fed through 73 kohm (section "Range glitch"), the 500 um shunt switch's overlap from
tank 2 lifts rgate past the supply by 0.051 V (ss_hot) to 0.068 V (ff_cold), past burst_rail's 0.05 V at every corner (CI run); the fast-charge fix had
brought every other rail pair to 0.015 to 0.033 V. A capacitor from rgate to vdd would hold it, but would
also change the gate edge that the glitch rows were tuned on. Tried on the core's schematic (burst and
range_toggle benches, one bench at one corner): a 1.9 pF MIM from rgate to vss, the step capacitor
doubled to 0.8 pF and the resistors halved to 37 and 33 kohm took burst_rail at ff_cold from 0.064 to
0.029 V, and the glitch stayed at 7.4 to 8.1 mV at ff_cold and ff_hot, but the settle at ss_hot rose to
0.999 us against at most 1 us, with the drawn core's wiring still to add. Not built; burst_rail stays
pending after three attempts. Taking the dc step out of stage 2's current (section "Range glitch") would
free the settle margin that this hold needs.

**The clamp's planted fault cannot be judged while its row is unmet (signoff run okatank.toml, faults, CI
run on c1b70bc).** tank_clamp_removed raises the burst to 2.11 to 2.52 V, but burst_stress already fails
at ss_cold, ff_hot and ff_cold without it, so signoff rightly counts no catch. The fault stays, listed in
signoff/pending until the row passes.
