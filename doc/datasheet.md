# okatank datasheet

okatank is one receive channel for a handheld ultrasound imager: a 1.8 V SKY130 preamplifier for an 80 MHz
transducer, from a 50 ohm port to a 2 pF ADC input. The input stage is an inductively degenerated
common-source cascode matched to 50 ohm by off-chip gate and source inductors and an on-chip MIM
gate-source capacitor, loaded by an RLC tank. A tank-loaded common-source second stage, cascoded, follows. A range pin switches a
res_high_po shunt across its tank and source degeneration under it, for about 12 dB less gain and a low range
that compresses without first expanding. A source-follower Sallen-Key low-pass near 130 MHz and a
source-follower buffer drive the load. There is no global feedback. A
constant-gm beta multiplier with start-up (okt_ref) feeds the channel's current legs (okt_leg), whose
currents alone reach the channel's tile (okt_chan), so that an array can share the reference; an en pin
puts the channel in standby. The technique follows "Development of
Integrated Preamplifier for High-Frequency Ultrasonic Transducers and Low-Power Handheld Receiver" (IEEE
Transactions on Ultrasonics, Ferroelectrics and Frequency Control, 2011), sections II.A to II.C.

## Block diagram

```
                 board                         chip
 50 ohm port ─ Cdc ─ Lg ─┤in├─ M1/M2 cascode ──┤t1├─ L1 ─ vdd        tank 1 (R1, C1 on chip)
                         │    Cgs_add, vb1 ref
                         └┤s├─ Ls ─ gnd
                              M3 + M4 cascode (via Cc) ┤t2├─ L2 ─ vdd   tank 2 (R2, C2 on chip)
 range ─┤range├─ inverters ─ MP + R_sh across tank 2, M3's degeneration switched in
                              okt_sk: Cc2, pfet follower Sallen-Key, 130 MHz
                                  ─ okt_buf (nfet follower) ─┤out├─ 2 pF ADC
                              okt_rcv: the tile's bias receivers, vb1 vb2 vbs vbb vbp from leg currents
 en ─┤en├─ okt_ref: beta multiplier, start-up, supply detector, timers, enable ─ vp ─ okt_leg ─ currents
```

okt_ref (the reference), okt_leg (one channel's legs and its wake boost), okt_core (input stage okt_lna,
second stage okt_gain with the range switch, bias receivers okt_rcv), the filter okt_sk and the buffer
okt_buf are drawn and extracted. The pads okt_pad, okt_pad_tank (the tank pads, with a clamp diode from
vdd), okt_pad_source (M1's source, with a gate-grounded low-Vt clamp to vss) and okt_pad_range (range and
en) are schematic.

## Pins

| pin | direction | connects to | notes |
|---|---|---|---|
| in | input | gate inductor Lg, then the 1 nF DC block and the 50 ohm port | M1's gate through its pad; biased on chip through 10 kohm |
| s | analog | source inductor Ls to ground | M1's source through its pad, which clamps it near -0.66 V when Ls kicks below ground at a burst's end |
| t1 | analog | tank inductor L1 to vdd | M2's drain, tank 1; the pad clamps it to a diode either side of vdd |
| t2 | analog | tank inductor L2 to vdd | M4's drain, tank 2; clamped as t1 |
| out | output | ADC input, 2 pF | buffer output, DC about 0.55 V at tt when active; held at vss in standby |
| range | input | CMOS level | vdd: high range, 0: low range, open: high range (weak pull-up); through a protected pad |
| en | input | CMOS level | vdd: active, 0: standby, open: active (weak pull-up, about 1 uA into a pin held low); through a protected pad; threshold 0.46 to 0.53 of vdd (dc sweep at the five corners, schematic) |
| vdd | supply | 1.62 to 1.98 V | |
| vss | ground | | |

Modes: active in the high range (en and range high or open), active in the low range (range low), and
standby (en low, either range): the reference, its start-up, the legs and the vbs replica are off, the
supply detector's divider alone draws current, M1's gate and the input DC block are emptied to vss, and
out is held at vss. en's rising edge starts a wake pulse that recharges the DC block from the legs'
boost; the wake, standby_current and standby_out rows below give the figures.

## Operating conditions

| quantity | value |
|---|---|
| supply | 1.62 to 1.98 V, 1.8 V typical |
| temperature | -40 to 105 C |
| source | 50 ohm transducer port (the transducer is a Butterworth-Van Dyke model, 79.2 MHz, 50% bandwidth) |
| load | 2 pF |
| board | Lg 168 nH, Ls 23 nH, L1 440 nH, L2 750 nH, each with Q = 30 at 80 MHz; DC block 1 nF |
| corners | tt (1.8 V, 27 C); ss_cold and ss_hot (1.62 V, -40 and 105 C, high R and C); ff_hot and ff_cold (1.98 V, 105 and -40 C, low R and C) |

## Figures

The figures below come from `.ci/run` on a clean clone, on commit fd960fd: `signoff run` on okatank.toml,
bias.toml, core.toml, sk.toml and buf.toml, at the five corners and with 30 fixed-seed mismatch samples
where a row asks for them. "Extracted" means okt_ref, okt_leg, okt_core, okt_sk and okt_buf from their
layouts with capacitance extracted by `signoff` from Magic, with the pads as schematic; signoff labels such
a row "on the schematic" because part of its netlist is. The same run's corrected-netlist rows
(true.toml) and operating-point rows (margins.toml) are in the README's results section.

| figure (bench) | limit | tt | worst, extracted |
|---|---|---|---|
| gain_hi: high-range gain at 80 MHz (ac) | at least 20 dB | 36.28 dB | 33.87 dB (ss_hot) |
| gain_step: step between ranges at 80 MHz (ac) | 10 to 14 dB | 12.65 dB | 12.01 to 13.08 dB |
| gain_step_mm: step, 30 samples at tt (ac) | 10 to 14 dB | | 12.20 to 12.99 dB |
| flat_hi: high-range ripple, 60 to 100 MHz (ac) | at most 4 dB | 2.65 dB | 3.88 dB (ss_hot) |
| flat_lo: low-range ripple, 60 to 100 MHz (ac) | at most 4 dB | 2.28 dB | 2.55 dB (ff_hot) |
| nf_hi: high-range noise figure at 80 MHz (noise) | at most 4 dB | 2.44 dB | 3.83 dB (ss_hot) |
| s11_hi: worst S11, 70 to 90 MHz, high range (ac) | at most -8 dB | -13.35 dB | -8.89 dB (ss_hot) |
| s11_lo: worst S11, 70 to 90 MHz, low range (ac) | at most -8 dB | -13.35 dB | -8.90 dB (ss_hot) |
| power_hi, power_lo: supply power (power) | at most 25 mW | 11.49, 10.97 mW | tt only |
| function: chain transient, 80 MHz burst (chain) | at least 20 dB | 36.32 dB | 33.89 dB (ss_hot) |
| sk_stability: filter loop gain margin (sk_loop) | at least 3 dB | 6.03 dB | 5.78 dB (ss_hot) |
| startup: 10 us ramp's end to core current within 2% (startup) | at most 10 us | 0.00 us | 1.30 us (ss_cold) |
| startup_slow: 60 us and 1 ms ramps (startup_ramp) | at most 10 us | 0 us | 0 us (every corner and ramp) |
| startup_dip: dips to 0 and 0.65 V for 2 and 20 us, 1 us supply edges (startup_dip) | at most 10 us | | 3.85 us (ss_cold, 20 us at 0 V) |
| sk_headroom: filter current source headroom (sk_loop) | at least 0.25 V | 0.49 V | 0.28 V (ss_cold) |
| sk_corner: filter -3 dB frequency (sk_loop) | 115 to 145 MHz | 129.6 MHz | tt only |
| i_core: supply current, high range (power) | at most 6.8 mA | 6.38 mA | tt only |
| expansion_lo: low-range gain expansion (expansion) | at most 1 dB | -0.49 dB | -0.49 dB (tt) |
| range_open_current, en_open_current: extra current, pin open (open_pin) | at most 1 uA | 0 uA | 0 uA (every corner) |
| range_open_high, en_open_active: open pin against the pin held high (open_pin) | at most 0.1 dB | 0.00 dB | 0.00 dB (every corner) |
| standby_current: supply current, en low (standby) | at most 20 uA | 6.32 uA | 8.29 uA (ff_cold) |
| standby_out: out's level from vss in standby (standby) | at most 10 mV | 0.0001 mV | 0.0035 mV (ff_hot) |
| wake: en's edge to current within 2% and gain within 0.5 dB, from the standby operating point (wake, hold 0) | at most 5 us | 3.23 us | 4.55 us (ss_cold) |
| wake_short: the same after a 2 us standby that follows a long run (wake, hold 2u) | at most 5 us | 3.24 us | 4.70 us (ss_cold) |
| burst_stress: largest transistor voltage under a +4 dBm, 1 us burst (burst) | at most 1.95 V | 1.81 V | 1.98 V (ff_cold), unmet at ss_cold, ff_hot and ff_cold |
| burst_rail: excess over the supply of the pairs across the rails, same burst (burst) | at most 0.05 V | 0.061 V | 0.068 V (ff_cold), unmet at every corner |
| range_glitch: peak step at out when the range pin toggles (range_toggle) | at most 10 mV | 5.46 mV | 8.28 mV (ff_cold) |
| range_settle: time to stay within 1 mV of the settled level (range_toggle) | at most 1 us | 0.84 us | 0.97 us (ss_hot) |
| model_agree: model against transistors, peak high-range gain (model) | at most 1 dB | | 0.09 dB (ff_cold) |
| core_gain: port to tank 2, core alone (core.toml) | at least 20 dB | 38.12 dB | 36.60 dB (ss_cold) |
| bias_vb1: vb1 leg current, reference and legs alone (bias.toml) | 63 to 238 uA | 123.2 uA | 84.7 to 180.8 uA |
| sk_margin: filter loop margin, filter alone drawn (sk.toml) | at least 3 dB | 5.97 dB | 5.72 dB (ss_hot) |
| buf_gain: buffer gain at 80 MHz into 2 pF (buf.toml) | at least -1.5 dB | -0.36 dB | -0.39 dB (ss_hot) |

A supply that falls and returns within 0.1 us leaves the power-up timer uncleared, so the recovery from
the dips of the startup_dip row fails the 10 us limit at tt, ss_cold and ff_cold.

Unmet rows, listed in signoff/pending with their attempts: burst_stress 1.956 V at ss_cold (M4) and
1.965 and 1.981 V at ff_hot and ff_cold (the filter's follower and the buffer across the whole 1.98 V
supply while the burst drives them to the rails), against at most 1.95 V; burst_rail 0.051 to 0.068 V at
every corner (the degeneration switch's gate lifted past the supply through the slowed range gate's
73 kohm), against at most 0.05 V.

The two stretch rows gate nothing and are printed unmet. The low-range IIP3 is set by the second stage,
whose gate sees the first stage's 28 dB of gain; the low range's degeneration raised the transistor
two-tone intercept at tt from -23.6 to -20.4 dBm (two_tone bench, schematic). The
pulse-echo bandwidth is set by the transducer (49.8% into a plain 50 ohm load, same model run) narrowed by
the chain's tanks. The design notes record the runs tried on both. The corrected netlist gives 0.2 dB less
noise figure and moves the input loop's centre up, so its worst S11 falls at the fast corners.

## Model

The model (model/) holds the chain's equations: the input loop as nodal equations at the gate and source
pins with Lg, Ls, the DC block and the 50 ohm source; tank 1 and tank 2 with their inductors' loss; stage 2
as a transconductance with its feedback capacitance, taken in each range; the Sallen-Key as a biquad with its feedthrough zeros;
and the buffer as a single pole into 2 pF. Its parameters come from block decks (model/decks/) that the
model bench runs through the corner's header and netlist, each written to its own raw file. The noise
adds the 50 ohm source at 290 K, the inductors' loss, M1's channel noise and tank 1's resistors (stage 1's
own noise at tank 1, from a .noise with the source and the board silent) and the later stages' output
noise (a .noise with tank 1 held), each over 60 to 100 MHz. To measure a block's admittances and
transconductance, the block decks hold or drive its pins from ideal sources; the chain deck, whose gain
the model is judged against, has the board and the port as they are. The distortion takes stage 1's drain current from a DC
sweep of its gate, stage 2's current from an 80 MHz swing of tank 1 in the low range, and the followers' transfer and
clipping from a DC sweep of the filter's input, and runs the chain through them in the time domain.

| figure (model bench) | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| peak high-range gain, model | 36.30 dB | 34.14 dB | 34.03 dB | 37.11 dB | 37.60 dB |
| peak high-range gain, transistors | 36.24 dB | 34.15 dB | 34.10 dB | 37.05 dB | 37.50 dB |
| peak low-range gain, model against transistors | 23.72 / 23.63 dB | 21.97 / 21.91 dB | 21.86 / 21.84 dB | 24.48 / 24.40 dB | 24.60 / 24.51 dB |
| noise figure at 80 MHz, model against transistors | 2.43 / 2.44 dB | 2.63 / 2.65 dB | 3.81 / 3.83 dB | 2.36 / 2.37 dB | 1.57 / 1.58 dB |
| worst S11, 70 to 90 MHz, model against transistors | -14.00 / -14.06 dB | -9.49 / -9.45 dB | -9.25 / -9.27 dB | -10.31 / -10.21 dB | -9.92 / -9.93 dB |
| low-range IIP3 | -20.4 dBm | -20.0 dBm | -18.4 dBm | -19.3 dBm | -21.8 dBm |
| pulse-echo -6 dB bandwidth | 43.9% | 41.9% | 41.7% | 45.6% | 45.9% |

Two-tone record: tones at 79 and 81 MHz in the low range, 4096 points on a 1 MHz grid, available power a
tone from -72 to -48 dBm. The IM3 product is the stronger of 77 and 83 MHz, and the intercept comes from
straight lines fitted to the fundamental and the IM3 product over those 24 dB (slopes 1.00 and 3.00 at
tt). Pulse-echo record: a 1 ns pulse with 0.2 ns edges from a 50 ohm pulser drives the transducer, and the
echo returns as an EMF in its motional arm, into the chain's own input impedance at the port, high range.
The bandwidth is the -6 dB width of the echo's spectrum over its centre.

## Characterisation

These figures come from `make characterise` (tools/characterise.py, benches in characterise/), run once
outside CI on the drawn channel before the tank clamp and the bias split (not rerun since; listed in
signoff/pending): okt_core, okt_sk and okt_buf extracted by Magic with capacitance, the pads
schematic, at the five corners (43 minutes on six workers). The full table, with every bench's method, is
doc/characterisation.md, which that command generates. Two groups of that run's figures do not hold for
the channel as built and are left out below until the characterisation is rerun: the input 1 dB
compression points, since the channel now compresses earlier at ff_hot, and the high-range gain and
phase over 30 mismatch samples, since its gain now spreads more under mismatch.

| figure (bench) | tt | worst | worst at |
|---|---|---|---|
| greatest gain rise with level, high range (compression) | 0.31 dB | 0.47 dB | ff_cold |
| greatest gain rise with level, low range (compression) | 0.01 dB | 0.03 dB | ss_hot |
| low-range input intercept, two tones of -45 dBm (two_tone) | -20.4 dBm | -21.8 dBm | ff_cold |
| low-range input intercept, two tones of -35 dBm (two_tone) | -15.1 dBm | -16.5 dBm | ff_hot |
| supply-to-output gain at 80 MHz, high range (psrr) | +6.5 dB | +7.0 dB | ff_cold |
| supply-to-output gain at 80 MHz, low range (psrr) | -11.2 dB | -10.5 dB | ss_cold |
| gain change 0.5 us after a 0.5 V burst (overload) | +0.46 dB | +0.50 dB | ff_cold |
| gain change 2 us after the burst (overload) | +0.37 dB | +0.43 dB | ff_cold |
| gain change 10 us after the burst (overload) | +0.19 dB | +0.20 dB | ff_cold |
| noise figure at 60, 70, 80, 90, 100 MHz (noise_band) | 2.62, 2.27, 2.44, 3.12, 4.17 dB | 3.64, 3.35, 3.83, 4.91, 6.35 dB | ss_hot |

The input is the available power of the 50 ohm source. The high range is limited at its input by the
output's swing. The low range compresses without first expanding at every corner, since stage 2 is
degenerated in that range. The transistor two-tone intercept of the low range at -45 dBm a tone agrees
with the model's iip3_lo, whose record runs at -72 to -48 dBm a tone, within 0.2 dB at every corner
(-20.38 against -20.43 dBm at tt, -21.82 against -21.80 dBm at ff_cold). Both tanks return to vdd, so 80 MHz ripple on the supply reaches the output 6.5 dB up in the high
range: the supply must be decoupled on the board at the tank inductors. The noise figure is held by the
specification only at 80 MHz and rises to 6.35 dB at 100 MHz at ss_hot. In the compression and overload
benches the pads' ESD diodes to vss carry no sidewall junction (3 fF of a pad's 215 fF), because ngspice
stops a transient once the kit's sidewall model reaches 0.1 V of forward bias.

## Absolute maximum ratings

Stresses beyond these may damage the channel or move it outside the kit's models. The port burst figures
come from the burst bench of okatank.toml (bench/burst.spice with tools/burst.py and tools/stress.py): a
1 us burst of +4 dBm available (1 V EMF behind 50 ohm, the overload bench's own) at 80 MHz through the
board, in the high range, on the channel with its reference, legs and core extracted. The bench takes the
largest drain-source, gate-source and gate-drain voltage of every transistor of the signal path and the
bias lines against the 1.95 V to which the kit states its 1.8 V transistors' models valid; the inverters,
timers and switch gates that the supply alone puts past 1.95 V at 1.98 V are judged apart, as their excess
over the supply. The range pin's figure is from the absmax bench of the characterisation, run on the drawn
channel before the tank clamp and the bias split, and not rerun since.

| quantity | rating | condition, run |
|---|---|---|
| supply vdd to vss | 1.98 V | the specification's highest supply |
| port burst, 1 us at 80 MHz, available power | +4 dBm at tt and ss_hot | burst bench; the per-corner figures are in the table of figures above (burst_stress) |
| port burst at ss_cold, ff_hot and ff_cold | not rated | under the +4 dBm burst M4 reaches 1.956 V at ss_cold, and the filter's follower and the buffer 1.965 and 1.981 V at ff_hot and ff_cold (burst bench); listed in signoff/pending |
| range pin | -0.14 to 1.95 V | tt at 1.8 V; absmax bench, before the tank clamp (not rerun) |
| temperature, operating | -40 to 105 C | the specification's range |

The tank pads' clamp holds each tank within a diode of vdd: before it, the same burst swung tank 1 from
-0.69 to 2.76 V. The source pad's clamp holds M1's source near -0.66 V when Ls kicks at the burst's end
(-0.91 V before it, ff_cold). The overload characterisation's burst is this bench's +4 dBm.

## Supply current by block

| block | current at tt |
|---|---|
| M1 and M2, input stage | 3.97 mA |
| M3 and M4, second stage | 0.71 mA |
| filter follower | 0.64 mA |
| buffer | 0.74 mA |
| bias lines | 0.33 mA |
| total | 6.38 mA (11.49 mW at 1.8 V) |

The split comes from the op bench (margins.toml, tt, schematic, before the bias split). The total is the
power bench's (tt, extracted): 6.38 mA on the split bias too. In standby the channel draws 6.32 uA at tt and
8.29 uA at worst (ff_cold), most of it the supply detector's divider (standby bench, extracted).

## Layout

The channel's on-chip circuit is drawn as five cells, each from the kit's device generators by a short
Magic script in layout/: okt_ref, okt_leg, okt_core, okt_sk and okt_buf. The pads stay schematic.

| cell | size | area | configuration |
|---|---|---|---|
| okt_ref: reference, start-up, supply detector, timers, enable | 197.3 x 44.9 um | 8857 um2 | bias.toml: DRC clean, LVS match |
| okt_leg: one channel's legs and its wake boost | | 8567 um2 | bias.toml: DRC clean, LVS match |
| okt_core: input stage, second stage and range switch, bias receivers | | 45227 um2 | core.toml: DRC clean, LVS match |
| okt_sk: coupling, Sallen-Key filter | 150.0 x 75.0 um | 11250 um2 | sk.toml: DRC clean, LVS match |
| okt_buf: output follower | 34.2 x 31.7 um | 1084 um2 | buf.toml: DRC clean, LVS match |
| channel | | 74985 um2 | |

okt_ref and okt_leg are rows of small devices over their rails, with the timers' MIMs over the
reference's devices; the leg's wake boost is 200 fingers in four bands. The areas are from the CI run's
bias.toml and core.toml (the old okt_core, with the bias inside it, was 306.0 x 165.3 um, 50582 um2).
In okt_core, M1 is drawn around its vb1 reference with dummies, and its source track is strapped along the
row to the Cgs array's metal 3 sheet. The bias receivers sit under the input stage. R2, R_sh and the low-range degeneration are one row of identical res_high_po units with dummies.
Stage 2 returns to the vss pin on its own metal 3 path, clear of the input stage's rail. A guard ring
surrounds the input stage. okt_sk sits beside okt_core with its in pin level with the core's t2 pin and its
vdd rail on the core's vdd spine: Cc2 is four 30 um MIM units, C1 and C2 are six and two units of one 10 um
MIM, the two filter resistors are equal res_high_po units between dummies, and the follower and the current
source are two rows of 40 fingers each, the follower in its own n-well tied to out. okt_buf holds its
follower in an isolated p-well tapped to out inside a deep n-well tapped to vdd, the sink as a 22-finger
array and the sink's gate filter under a MIM.

![the drawn channel: okt_ref, okt_leg, okt_core, okt_sk, okt_buf](okatank_channel_layout.png)

## Plots

`make plots` runs the model bench at the five corners through `signoff sim` and draws these from its run
folders (tools/plots.py). Transistor curves are the extracted core, filter and buffer with the pads as
schematic; model curves are marked. The same target draws the channel's layout picture
(tools/layout_png.py).

![gain at five corners](plots/gain_corners.png)
![S11 at five corners](plots/s11_corners.png)
![noise figure](plots/noise_figure.png)
![model against transistors](plots/model_vs_transistors.png)
![pulse-echo, model, tt](plots/pulse_echo.png)
![two tones, model, tt](plots/two_tone.png)
