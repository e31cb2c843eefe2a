# okatank

okatank is one receive channel of a handheld ultrasound imager: a 1.8 V SKY130 preamplifier for an 80 MHz
transducer. It is an inductively degenerated common-source cascode with an RLC tank load and no global
feedback, matched to the 50 ohm transducer port by off-chip gate and source inductors, followed by a
tank-loaded, cascoded common-source stage whose range pin switches a resistor across its tank and
degeneration under it, a source-follower Sallen-Key Butterworth low-pass near 130 MHz and a source-follower
buffer into a 2 pF ADC load. A constant-gm beta multiplier with start-up biases every stage. The technique
follows the integrated preamplifier of "Development of Integrated Preamplifier for High-Frequency Ultrasonic
Transducers and Low-Power Handheld Receiver" (IEEE Transactions on Ultrasonics, Ferroelectrics and Frequency
Control, 2011), sections II.A to II.C.

```
 50 ohm port ─ Cdc ─ Lg ─ pad ─┬─ okt_lna: M1 + M2 cascode, vb1 diode in M1's row, Cgs_add ─ tank pad ─ L1, tank 1
 (board)                       │        M1 source ─ source pad (clamp to vss) ─ Ls ─ gnd
 range ─ okt_pad_range ────────┤  okt_gain: Cc, M3 + M4 cascode ─ tank pad ─ L2, tank 2; range: MP + R_sh, M3's degeneration
                               │  okt_rcv: the tile's bias receivers (diodes, boost sink, vbs replica, standby hold)
                               └─ okt_core (the three above)
 tank 2 ─ okt_sk (Cc2, pfet follower Sallen-Key, 130 MHz) ─ okt_buf (nfet follower) ─ out ─ 2 pF ADC
 okt_chan, the tile: okt_core + okt_sk + okt_buf, biased by currents only
 en ─ okt_pad_range ─ okt_ref (beta multiplier, start-up, supply detector, timers, enable) ─ vp ─ okt_leg
                      (one channel's current legs and wake boost) ─ currents ─ okt_chan
```

okatank is one okt_ref, one okt_leg and one okt_chan with the pads, so that an array of channels can share
the reference: only currents cross from the legs to a tile, with the logic levels chg (fast charge) and
sleep (standby). The tank pads (okt_pad_tank) clamp each tank to a diode either side of vdd, and the source
pad (okt_pad_source) clamps M1's source near a threshold under ground when Ls kicks at a burst's end.

okt_ref, okt_leg, okt_core, okt_sk and okt_buf are drawn, each by a short Magic script from the kit's
device generators, and extracted; the pads are schematic. The picture below (tools/layout_png.py, from each
cell's extraction) places them left to right: okt_ref (8857 um2), okt_leg (8567 um2, 200 fingers of it the
wake boost), okt_core (45227 um2, redrawn with the receivers in place of the old bias strip; 50582 um2
before), okt_sk (11250 um2) and okt_buf (1084 um2), 74985 um2 in all (areas from the CI run's bias.toml,
core.toml, sk.toml and buf.toml).

![the drawn channel](doc/okatank_channel_layout.png)

## Pins and modes

| pin | what |
|---|---|
| in, s | M1's gate and source through their pads: the board's gate inductor and DC block, and the source inductor; the source pad carries a gate-grounded clamp to vss |
| t1, t2 | the tanks, through pads with a clamp diode from vdd and the pads' diode to vdd |
| out | the buffer's output into the ADC, about 0.55 V at tt when active; held at vss in standby |
| range | vdd or open: high range; vss: low range (weak pull-up, protected input) |
| en | vdd or open: active; vss: standby (weak pull-up, protected input, threshold 0.46 to 0.53 of vdd by a dc sweep at the five corners, schematic) |
| vdd, vss | 1.62 to 1.98 V; the vb1 diode returns on the channel's own vss |

| mode | en | range | figures |
|---|---|---|---|
| active, high range | high or open | high or open | the results below |
| active, low range | high or open | low | 12 dB less gain (gain_step) |
| standby | low | either | supply current, out's level and the wake time: the rows standby_current, standby_out and wake below |

## Results

The figures below come from the CI run of `.ci/run` on a clean clone with an empty HOME, on commit
fd960fd, which exited 0 (the commit after it changes only this README and the datasheet). That run's
pytest proofs passed (186); bias.toml, core.toml, sk.toml and buf.toml ended SIGNOFF PASS with their
planted faults caught. okatank.toml ended SIGNOFF OPEN, not
signed off: its spec check met 31 of 33 items, the two unmet ones (burst_stress, burst_rail) on the
pending list, and its faults check caught four of its five planted faults, the fifth
(tank_clamp_removed) on the pending list because burst_stress already fails without it. true.toml and
margins.toml ended SIGNOFF PASS (below the table). okatank.toml
simulates okt_ref, okt_leg, okt_core, okt_sk and okt_buf from the netlists that `signoff` extracts from
their layouts with capacitance, and the pads from their schematics; signoff labels such a row "on the
schematic" because the pads are. Each row holds at the five corners of the specification, and with 30
fixed-seed mismatch samples where it asks for them.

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

Unmet, on the pending list with their attempts: burst_stress at ss_cold (M4, 1.956 V) and at the fast
corners, where the filter's follower and the buffer, driven to the rails by the burst, see the whole
1.98 V supply (1.981 V at ff_cold); burst_rail at every corner, where the slowed range gate lets the
burst lift the degeneration switch's gate 0.051 to 0.068 V past the supply. The two stretch rows
(iip3_lo -20.5 dBm and pe_bw_hi 43.7% at tt, model bench) gate nothing and are printed unmet.

true.toml judges the specification's extracted rows on the drawn blocks' netlists with the MIMs'
metal4-to-metal3 overlap, which Magic counts on top of the capacitor's model, taken out
(tools/true_netlist.py): every row met at every corner, with gain_hi 34.11 dB (ss_hot), nf_hi 3.66 dB
(ss_hot), s11_hi -8.76 dB (ff_cold) and sk_stability 5.81 dB (ss_hot) at worst.
margins.toml runs the op and sk_loop benches on the schematic: sat_margin 0.119 V (ss_hot with low R
and C), i_core_mm 5.93 to 6.86 mA over 30 samples at tt and sk_headroom 0.257 V (ss_cold with
typical passives), all met.

The rows from expansion_lo down are the project's own, from its design reviews. The planted faults
(tests/faults/) are sk_capacitors_swapped (sk_corner), buffer_sink_tenth (flat_hi),
gain_m3_quarter_fingers (expansion_lo), wake_timer_cleared_by_bad (wake) and tank_clamp_removed
(burst_stress) in okatank.toml, core_vb1_via_missing (LVS) in core.toml and buf_pwell_tap_missing (LVS) in
buf.toml; all but tank_clamp_removed were caught in this run (see above). The rows at the crossings of the specification's ranges
(doc/crossings.md) and the characterisation (doc/characterisation.md) describe the channel before the
clamps and the bias split and were not rerun.

## Absolute maximum ratings

| quantity | rating | run |
|---|---|---|
| supply | 1.98 V | the specification's highest supply |
| port burst, 1 us at 80 MHz | +4 dBm available at tt and ss_hot; not rated at ss_cold and the fast corners | burst bench (okatank.toml, extracted, CI run): every transistor of the signal path and bias lines within 1.95 V at tt (1.81 V) and ss_hot (1.74 V); M4 1.956 V at ss_cold and the followers 1.965 and 1.981 V at ff_hot and ff_cold; signoff/pending lists the row |
| range pin | -0.14 to 1.95 V | absmax bench, tt, on the drawn channel before the tank clamp and the bias split (doc/characterisation.md; not rerun) |

The burst bench holds each transistor's drain-source, gate-source and gate-drain voltage to the 1.95 V to
which the kit states its 1.8 V transistors' models valid; the inverters, timers and switch gates, which the
1.98 V supply alone puts past 1.95 V, are judged apart as their excess over the supply (burst_rail).

## Set-up

```
bash .ci/run        # installs what is missing, then runs the test command
make test           # the test command: bench and measurement proofs (pytest), make layout, make true,
                    # then signoff run on signoff/bias.toml, core.toml, sk.toml, buf.toml, okatank.toml,
                    # true.toml and margins.toml
```

The project needs `signoff`, the machine's sign-off command, with ngspice 45, Magic, Netgen, KLayout and the
SKY130 kit under `$PDK_ROOT`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which `.ci/run` prints.

Other targets, outside CI:

| target | what |
|---|---|
| `make layout` | the drawn blocks into build/layout/ |
| `make true` | each drawn block extracted, then written to build/true/ with the MIMs' double-counted overlap taken out (tools/true_netlist.py) |
| `make rail` | the core extracted with its rails' resistance against capacitance alone, at tt and ss_hot (characterise/rail.toml) |
| `make crossings` | every bench at the crossings of the specification's ranges (characterise/crossings.toml and crossings_margins.toml), written to doc/crossings.md |
| `make characterise` | compression, two tones, absolute maximum, supply gain, overload recovery, noise across the band and mismatch (tools/characterise.py, benches in characterise/), written to doc/characterisation.md |
| `make plots` | the model bench at the five corners, the datasheet's curves into doc/plots/ (tools/plots.py, which needs matplotlib), and the layout pictures (tools/layout_png.py) |
| `make chain` | the whole chain's transient at the typical corner |
| `make bench B=ac C=ss_hot` | one bench at one corner |
| `make gmid` | the gm/ID, fT and ID/W tables that every device was sized from, into build/gmid/ |

## Files

| path | what |
|---|---|
| ip/ | one block a file: okt_ref, okt_leg, okt_lna, okt_gain, okt_rcv, okt_core, okt_sk, okt_buf, okt_pad, okt_pad_tank, okt_pad_source, okt_pad_range, and the levels above, okt_chan (the tile) and okatank |
| layout/ | Magic scripts that draw okt_ref, okt_leg, okt_lna, okt_gain, okt_rcv, okt_sk and okt_buf from the kit's device generators (rows.tcl holds the bias cells' shared procedures), and okt_core, which places and wires okt_lna, okt_gain and okt_rcv |
| bench/ | ngspice benches (ac, noise, power, chain, sk_loop, startup for every supply ramp, startup_dip, op, core, buf, bias, expansion, open_pin for the range and en pins, standby, wake, burst, range_toggle), the board and the transducer model |
| signoff/ | the sign-off configurations that CI runs (bias, core, sk, buf, okatank, true, margins), the locked limits and the pending list |
| model/ | the chain's model in Python: the raw-file reader, block parameters, gain and noise equations, distortion, the two-tone and pulse-echo records, the model bench and its block decks (model/decks/) |
| characterise/ | the characterisation benches and the configurations run outside CI (characterisation, crossings, rail) |
| tests/ | proofs of the benches' and tools' measurements on networks of known answer (tests/cases/), and the planted faults (tests/faults/) |
| tools/ | the sizing tables (gmid.py), the corrected netlists (true_netlist.py), the transistors' voltage stress (stress.py) read by the burst bench (burst.py) and the absolute-maximum reader (absmax.py), the layout pictures (layout_png.py), the datasheet's curves (plots.py), the characterisation (characterise.py) and the crossings table (crossings_table.py) |
| doc/ | the datasheet and its plots, the characterisation, the design review, the design notes, the crossings and the layout pictures |
