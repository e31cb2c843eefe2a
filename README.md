# okatank

okatank is one receive channel of a handheld ultrasound imager: a 1.8 V SKY130 preamplifier for an 80 MHz
transducer. It is an inductively degenerated common-source cascode with an RLC tank load and no global
feedback, matched to the 50 ohm transducer port by off-chip gate and source inductors, followed by a
tank-loaded common-source stage whose range pin switches a resistor across its tank, a source-follower
Sallen-Key Butterworth low-pass near 130 MHz and a source-follower buffer into a 2 pF ADC load. A
constant-gm beta multiplier with start-up biases every stage. The technique follows the integrated preamplifier
of "Development of Integrated Preamplifier for High-Frequency Ultrasonic Transducers and Low-Power Handheld
Receiver" (IEEE Transactions on Ultrasonics, Ferroelectrics and Frequency Control, 2011), sections II.A to II.C.

```
 50 ohm port ─ Cdc ─ Lg ─ pad ─┬─ okt_lna: M1 + M2 cascode, vb1 reference in M1's row, Cgs_add ─ pad ─ L1, tank 1
 (board)                       │        M1 source ─ pad ─ Ls ─ gnd
 range ─ okt_pad_range ────────┤  okt_gain: Cc, M3 ─ pad ─ L2, tank 2 ─ range: MP + R_sh
                               │  okt_bias: beta multiplier, start-up, supply detector and timer, vb1 vb2 vbs vbb vbp
                               └─ okt_core (the three above, drawn and extracted)
 tank 2 ─ Cc2 ─ okt_sk (pfet follower Sallen-Key, 130 MHz) ─ okt_buf (nfet follower) ─ out ─ 2 pF ADC
```

## Results

The figures below come from the CI run of `.ci/run` on a clean clone with an empty HOME (exit 0 in 4 min
53 s; make test: 101 proofs of the benches' and the model's measurements, `make layout`, then `signoff run`
on signoff/core.toml, signoff/okatank.toml and signoff/margins.toml, every bench at the five corners and 30 fixed-seed mismatch samples where a row asks
for them). In okatank.toml the core okt_core is simulated from its layout, extracted with capacitance by
`signoff`, while the filter, the buffer and the pads are schematic; `signoff` itself labels such a row "on
the schematic" because part of its netlist is. core.toml judges the drawn core alone (DRC zero, LVS match,
okt_core.area_um2 = 50582 um2). margins.toml judges the operating point on the schematic, since an extracted
netlist renames the devices that its bench reads. The model rows come from the model bench, whose
parameters are block simulations on the same netlist at the same corner. The verdicts were SIGNOFF PASS for
all three configurations. The two stretch rows gate nothing and are printed unmet; signoff/pending lists
them with their figures. The datasheet, doc/datasheet.md, has every figure with its run, the model's
figures at each corner, the characterisation and the plots.

| figure (bench) | limit | tt | worst | worst at | netlist |
|---|---|---|---|---|---|
| gain_hi: high-range gain at 80 MHz (ac) | at least 20 dB | 37.20 dB | 35.00 dB | ss_hot | extracted core |
| gain_step: step between ranges at 80 MHz (ac) | 10 to 14 dB | 12.39 dB | 12.08 to 12.39 dB | ss_hot, tt | extracted core |
| gain_step_mm: step under mismatch, 30 samples (ac) | 10 to 14 dB | | 12.29 to 12.52 dB | tt | extracted core |
| flat_hi: high-range ripple, 60 to 100 MHz (ac) | at most 4 dB | 2.80 dB | 3.37 dB | ss_hot | extracted core |
| flat_lo: low-range ripple, 60 to 100 MHz (ac) | at most 4 dB | 2.23 dB | 2.45 dB | ff_hot | extracted core |
| nf_hi: high-range noise figure at 80 MHz (noise) | at most 4 dB | 2.37 dB | 3.69 dB | ss_hot | extracted core |
| s11_hi: worst S11, 70 to 90 MHz, high range (ac) | at most -8 dB | -12.72 dB | -9.10 dB | ss_hot | extracted core |
| s11_lo: worst S11, 70 to 90 MHz, low range (ac) | at most -8 dB | -12.72 dB | -9.11 dB | ss_hot | extracted core |
| power_hi: supply power, high range (power) | at most 25 mW | 11.79 mW | | tt only | extracted core |
| power_lo: supply power, low range (power) | at most 25 mW | 11.79 mW | | tt only | extracted core |
| function_tt: chain transient, 80 MHz burst (chain) | at least 20 dB | 37.21 dB | | tt only | extracted core |
| function: chain transient, every corner (chain) | at least 20 dB | 37.21 dB | 35.03 dB | ss_hot | extracted core |
| sk_stability: filter loop gain margin (sk_loop) | at least 3 dB | 5.70 dB | 5.50 dB | ss_hot | extracted core |
| startup: 10 us ramp's end to core current within 2% (startup) | at most 10 us | 2.88 us | 7.18 us | ss_cold | extracted core |
| startup_slow: 60 us and 1 ms ramps (startup_ramp) | at most 10 us | 0 us | 0 us | every corner and ramp | extracted core |
| startup_dip: dips to 0 and 0.65 V for 2 and 20 us (startup_dip) | at most 10 us | | 4.70 us | ss_hot, 20 us at 0 V | extracted core |
| i_core: supply current, high range (power) | at most 6.8 mA | 6.55 mA | | tt only | extracted core |
| sk_headroom: filter current source headroom (sk_loop) | at least 0.25 V | 0.43 V | 0.27 V | ss_cold | extracted core |
| sk_corner: filter -3 dB frequency (sk_loop) | 115 to 145 MHz | 129.48 MHz | | tt only | extracted core |
| core_gain: port to tank 2 at 80 MHz, core alone (core) | at least 20 dB | 38.83 dB | 37.64 dB | ss_hot | extracted core |
| sat_margin: least Vds - Vdsat (op) | at least 0.1 V | 0.27 V | 0.14 V | ss_cold_rc_typical | schematic |
| i_core_mm: supply current, 30 samples (op) | 5.9 to 7.2 mA | 6.55 mA | 6.13 to 6.94 mA | tt | schematic |
| sk_headroom in margins.toml (sk_loop) | at least 0.25 V | 0.43 V | 0.26 V | ss_cold_rc_typical | schematic |
| model_agree: model's peak gain against transistors' (model) | at most 1 dB | 0.09 dB | 0.12 dB | ff_cold | model and extracted core |
| iip3_lo: low-range IIP3, stretch (model) | at least -5 dBm | -24.37 dBm, unmet | | tt only | model |
| pe_bw_hi: pulse-echo bandwidth, stretch (model) | at least 45 % | 44.22 %, unmet | | tt only | model |

The supply current at tt is 6.55 mA (power bench, extracted core): M1 and M2 3.97 mA, M3 0.86 mA, the
filter 0.63 mA, the buffer 0.74 mA and the bias lines 0.33 mA (op bench in margins.toml, tt, schematic). The sign-off
rows at the crossings of the specification's ranges are in doc/crossings.md.

## Set-up

```
bash .ci/run        # installs what is missing, then runs the test command
make test           # the test command: bench proofs (pytest), make layout, then signoff run on
                    # signoff/core.toml, signoff/sk.toml, signoff/okatank.toml and signoff/margins.toml
```

The project needs `signoff`, the machine's sign-off command, with ngspice 45, Magic, Netgen, KLayout and the
SKY130 kit under `$PDK_ROOT`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which `.ci/run` prints.

Other targets: `make layout` (the core's and the filter's layouts into build/layout/), `make crossings` (every bench at the
crossings of the specification's ranges, outside CI, written to doc/crossings.md), `make chain` (the whole
chain's transient at the typical corner), `make bench B=ac C=ss_hot` (one bench at one corner), `make gmid`
(the gm/ID, fT and ID/W tables that every device was sized from, written to build/gmid/).
`make plots` runs the model bench at the five corners and draws the datasheet's curves into doc/plots/
(tools/plots.py, which needs matplotlib), then doc/okt_core_layout.png from the GDS that `signoff extract` writes
(tools/layout_png.py). `make true` extracts okt_core and writes build/true/okt_core.spice: Magic's netlist
with the metal 4 to metal 3 overlap that it counts twice under each MIM taken out (tools/true_netlist.py;
the design notes, "Layout and extraction"). `make characterise` runs the characterisation of the datasheet outside CI
(tools/characterise.py, benches in characterise/) and writes doc/characterisation.md.

## Files

| path | what |
|---|---|
| ip/ | one block a file: okt_lna, okt_gain, okt_bias, okt_core, okt_sk, okt_buf, okt_pad, okt_pad_range, and okatank (the level above) |
| layout/ | Magic scripts that draw okt_lna, okt_gain, okt_bias and okt_sk from the kit's device generators, and okt_core, which places and wires the first three |
| bench/ | ngspice benches (ac, noise, power, chain, sk_loop, startup for every supply ramp, startup_dip, op, core), the board and the transducer model |
| signoff/ | the sign-off configurations (okatank, core, sk, margins, and the crossings outside CI), the locked limits and the pending list |
| model/ | the chain's model in Python: the raw-file reader, block parameters, gain and noise equations, distortion, the two-tone and pulse-echo records, the model bench and its block decks (model/decks/) |
| characterise/ | the characterisation benches and their configuration, outside CI |
| tests/ | proofs of the benches' and the model's measurements on networks of known answer (tests/cases/), and the planted faults (tests/faults/) |
| tools/ | the sizing tables (gmid.py), the layout picture (layout_png.py), the datasheet's curves (plots.py), the characterisation (characterise.py), the crossings table (crossings_table.py) and the extracted netlist without the MIMs' double-counted overlap (true_netlist.py) |
| doc/ | the datasheet and its plots, the characterisation, the design review, the design notes, the crossings and the layout pictures |
