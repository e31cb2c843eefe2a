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
 50 ohm port ─ Cdc ─ Lg ─ pad ─┬─ okt_lna: M1 + M2 cascode, vb1 reference in M1's row, Cgs_add ─ pad ─ L1, tank 1
 (board)                       │        M1 source ─ pad ─ Ls ─ gnd
 range ─ okt_pad_range ────────┤  okt_gain: Cc, M3 + M4 cascode ─ pad ─ L2, tank 2; range: MP + R_sh, M3's degeneration
                               │  okt_bias: beta multiplier, start-up, supply detector and timer, vb1 vb2 vbs vbb vbp
                               └─ okt_core (the three above)
 tank 2 ─ okt_sk (Cc2, pfet follower Sallen-Key, 130 MHz) ─ okt_buf (nfet follower) ─ out ─ 2 pF ADC
```

okt_core, okt_sk and okt_buf are drawn, each by a short Magic script from the kit's device generators, and
extracted; the pads are schematic. The picture below (tools/layout_png.py, from each cell's extraction)
places them left to right: okt_core (50582 um2), okt_sk (11250 um2) and okt_buf (1084 um2).

![the drawn channel: okt_core, okt_sk, okt_buf](doc/okatank_channel_layout.png)

## Results

The figures below come from the CI run of `.ci/run` on a clean clone with an empty HOME (exit 0 in
8 min 42 s on eight cores: 148 pytest proofs passed, then SIGNOFF PASS on all six configurations). Each row
holds at the five corners of the specification, and with 30 fixed-seed mismatch samples where it asks for
them. okatank.toml simulates okt_core, okt_sk and okt_buf from the netlists that `signoff` extracts from
their layouts with capacitance; `signoff` labels such a row "on the schematic" because the pads are. Magic
counts each MIM capacitor's metal4-to-metal3 overlap on top of the capacitor's own model, so true.toml
judges the specification's extracted rows again on the corrected netlists that tools/true_netlist.py
writes (`make true`); both columns are below. core.toml, sk.toml and buf.toml judge each drawn block alone
(DRC zero, LVS match, one row each). margins.toml judges the operating point on the schematic, since an
extracted netlist renames the devices that its bench reads. The model rows come from the model bench, whose
parameters are block simulations on the extracted netlists at the same corner. The two stretch rows gate
nothing and are printed unmet; signoff/pending lists them with their figures, and with the cases of the
review of the drawn channel that are not built yet (the tank clamp and its burst row, the range glitch, the
operating-point row over every switch in both ranges, the filter's margin on the corrected netlists). The
datasheet, doc/datasheet.md, has every figure with its run, the model's figures at each corner, the
characterisation, the absolute-maximum ratings and the plots.

| figure (bench) | limit | tt | worst, Magic's netlist | worst, corrected netlist |
|---|---|---|---|---|
| gain_hi: high-range gain at 80 MHz (ac) | at least 20 dB | 36.24 dB | 33.86 dB (ss_hot) | 34.10 dB (ss_hot) |
| gain_step: step between ranges at 80 MHz (ac) | 10 to 14 dB | 12.67 dB | 12.05 to 13.08 dB | 12.12 to 13.07 dB |
| gain_step_mm: step, 30 samples at tt (ac) | 10 to 14 dB | | 12.40 to 12.91 dB | 12.43 to 12.94 dB |
| flat_hi: high-range ripple, 60 to 100 MHz (ac) | at most 4 dB | 2.68 dB | 3.76 dB (ss_hot) | 3.33 dB (ss_hot) |
| flat_lo: low-range ripple, 60 to 100 MHz (ac) | at most 4 dB | 2.27 dB | 2.54 dB (ff_hot) | 2.72 dB (ff_hot) |
| nf_hi: high-range noise figure at 80 MHz (noise) | at most 4 dB | 2.44 dB | 3.83 dB (ss_hot) | 3.66 dB (ss_hot) |
| s11_hi: worst S11, 70 to 90 MHz, high range (ac) | at most -8 dB | -13.38 dB | -8.91 dB (ss_hot) | -8.73 dB (ff_cold) |
| s11_lo: worst S11, 70 to 90 MHz, low range (ac) | at most -8 dB | -13.39 dB | -8.91 dB (ss_hot) | -8.73 dB (ff_cold) |
| power_hi: supply power, high range (power) | at most 25 mW | 11.49 mW | tt only | |
| power_lo: supply power, low range (power) | at most 25 mW | 10.96 mW | tt only | |
| function_tt: chain transient, 80 MHz burst (chain) | at least 20 dB | 36.28 dB | tt only | |
| function: chain transient, every corner (chain) | at least 20 dB | 36.28 dB | 33.90 dB (ss_hot) | |
| sk_stability: filter loop gain margin (sk_loop) | at least 3 dB | 6.01 dB | 5.74 dB (ss_hot) | |
| startup: 10 us ramp's end to core current within 2% (startup) | at most 10 us | 2.90 us | 7.20 us (ss_cold) | |
| startup_slow: 60 us and 1 ms ramps (startup_ramp) | at most 10 us | 0 us | 0 us (every corner and ramp) | |
| startup_dip: dips to 0 and 0.65 V for 2 and 20 us (startup_dip) | at most 10 us | 2.73 us | 4.72 us (ss_hot, 20 us at 0 V) | |
| model_agree: model's peak gain against transistors' (model) | at most 1 dB | 0.06 dB | 0.10 dB (ff_cold) | |
| iip3_lo: low-range IIP3, stretch (model) | at least -5 dBm | -20.4 dBm, unmet | tt only | |
| pe_bw_hi: pulse-echo bandwidth, stretch (model) | at least 45 % | 43.9 %, unmet | tt only | |
| sk_headroom: filter current source headroom (sk_loop) | at least 0.25 V | 0.49 V | 0.31 V (ss_cold) | |
| sk_corner: filter -3 dB frequency (sk_loop) | 115 to 145 MHz | 129.6 MHz | tt only | |
| i_core: supply current, high range (power) | at most 6.8 mA | 6.38 mA | tt only | |
| expansion_lo: low-range gain expansion (expansion) | at most 1 dB | -0.49 dB | -0.29 dB (ss_cold) | |
| range_open_current: extra current, range pin open (range_open) | at most 1 uA | 0 uA | 0 uA (every corner) | |
| range_open_high: open pin against the high range (range_open) | at most 0.1 dB | 0.00 dB | 0.00 dB (every corner) | |
| core_gain: port to tank 2, core alone (core.toml) | at least 20 dB | 38.08 dB | 36.51 dB (ss_cold) | |
| sk_margin: filter loop margin, filter alone drawn (sk.toml) | at least 3 dB | 5.95 dB | 5.69 dB (ss_hot) | |
| buf_gain: buffer gain at 80 MHz into 2 pF (buf.toml) | at least -1.5 dB | -0.36 dB | -0.41 dB (ss_hot) | |
| sat_margin: least Vds - Vdsat (margins.toml, op) | at least 0.1 V | 0.34 V | 0.18 V (ss_cold_rc_typical), schematic | |
| i_core_mm: supply current, 30 samples (margins.toml, op) | 5.9 to 7.2 mA | 6.38 mA | 6.09 to 6.70 mA, schematic | |
| sk_headroom in margins.toml (sk_loop) | at least 0.25 V | 0.49 V | 0.30 V (ss_cold_rc_typical), schematic | |

The rows from expansion_lo down are the project's own, from its design reviews. The planted faults
(tests/faults/) are caught: sk_capacitors_swapped by sk_corner, buffer_sink_tenth by flat_hi and
gain_m3_quarter_fingers by expansion_lo in okatank.toml, core_vb1_via_missing by LVS in core.toml and
buf_pwell_tap_missing by LVS in buf.toml. The supply current at tt is 6.38 mA (power bench, extracted): M1
and M2 3.97 mA, M3 and M4 0.71 mA, the filter 0.64 mA, the buffer 0.74 mA and the bias lines 0.33 mA (op
bench in margins.toml, tt, schematic). The drawn channel takes 62916 um2: okt_core 50582, okt_sk 11250 and
okt_buf 1084 um2. The rows at the crossings of the specification's ranges are in doc/crossings.md.

## Absolute maximum ratings

These come from the absmax bench of `make characterise` on the drawn channel (doc/characterisation.md):
1 us bursts of 80 MHz at the port, rising by 2 dB, and the range pin swept through its pad, with every
transistor's drain-source, gate-source and gate-drain voltage held to the 1.95 V to which the kit states its
1.8 V transistors' models valid (or to the supply, where the supply alone puts more across a transistor).

| quantity | rating | run |
|---|---|---|
| supply | 1.98 V | the specification's highest supply |
| range pin | -0.14 to 1.95 V | absmax bench, tt; -0.32 V at the slow corners |
| port burst, 1 us at 80 MHz | -14 dBm available | absmax bench, worst of tt, ss_cold and ss_hot |
| port burst at ff_hot and ff_cold | not rated | the smallest burst already lifts the range switches' gates 2 to 3 mV over the 1.98 V supply; listed in signoff/pending |

## Set-up

```
bash .ci/run        # installs what is missing, then runs the test command
make test           # the test command: bench and measurement proofs (pytest), make layout, make true,
                    # then signoff run on signoff/core.toml, sk.toml, buf.toml, okatank.toml, true.toml
                    # and margins.toml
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
| ip/ | one block a file: okt_lna, okt_gain, okt_bias, okt_core, okt_sk, okt_buf, okt_pad, okt_pad_range, and okatank (the level above) |
| layout/ | Magic scripts that draw okt_lna, okt_gain, okt_bias, okt_sk and okt_buf from the kit's device generators, and okt_core, which places and wires the first three |
| bench/ | ngspice benches (ac, noise, power, chain, sk_loop, startup for every supply ramp, startup_dip, op, core, buf, expansion, range_open), the board and the transducer model |
| signoff/ | the sign-off configurations that CI runs (core, sk, buf, okatank, true, margins), the locked limits and the pending list |
| model/ | the chain's model in Python: the raw-file reader, block parameters, gain and noise equations, distortion, the two-tone and pulse-echo records, the model bench and its block decks (model/decks/) |
| characterise/ | the characterisation benches and the configurations run outside CI (characterisation, crossings, rail) |
| tests/ | proofs of the benches' and tools' measurements on networks of known answer (tests/cases/), and the planted faults (tests/faults/) |
| tools/ | the sizing tables (gmid.py), the corrected netlists (true_netlist.py), the absolute-maximum reader (absmax.py), the layout pictures (layout_png.py), the datasheet's curves (plots.py), the characterisation (characterise.py) and the crossings table (crossings_table.py) |
| doc/ | the datasheet and its plots, the characterisation, the design review, the design notes, the crossings and the layout pictures |
