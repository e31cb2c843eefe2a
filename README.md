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
 50 ohm port ─ Cdc ─ Lg ─ pad ─┬─ okt_lna: M1 + M2 cascode, Cgs_add ─ pad ─ L1, tank 1
 (board)                       │        M1 source ─ pad ─ Ls ─ gnd
                               │  okt_gain: Cc, M3 ─ pad ─ L2, tank 2 ─ range: MP + R_sh
                               │  okt_bias: beta multiplier, start-up, vb1 vb2 vbs vbb vbp
                               └─ okt_core (the three above)
 tank 2 ─ Cc2 ─ okt_sk (pfet follower Sallen-Key, 130 MHz) ─ okt_buf (nfet follower) ─ out ─ 2 pF ADC
```

## Results

The figures below come from the CI run of `.ci/run` on a clean clone (signoff run signoff/okatank.toml,
every bench at the five corners, 30 fixed-seed mismatch samples for the step). Every row is judged on the
schematic: the core is not drawn yet. The verdict of that run is SIGNOFF OPEN, because the model bench is
not built yet (signoff/pending lists it with every other open part).

| figure (bench) | limit | tt | worst | worst at | netlist |
|---|---|---|---|---|---|
| gain_hi: high-range gain at 80 MHz (ac) | at least 20 dB | 39.60 dB | 37.90 dB | ss_hot | schematic |
| gain_step: step between ranges at 80 MHz (ac) | 10 to 14 dB | 12.59 dB | 12.34 to 12.59 dB | ss_hot, tt | schematic |
| gain_step_mm: step under mismatch, 30 samples (ac) | 10 to 14 dB | | 12.45 to 12.67 dB | tt | schematic |
| flat_hi: high-range ripple, 60 to 100 MHz (ac) | at most 4 dB | 2.96 dB | 3.24 dB | ff_hot | schematic |
| flat_lo: low-range ripple, 60 to 100 MHz (ac) | at most 4 dB | 2.03 dB | 2.30 dB | ff_hot | schematic |
| nf_hi: high-range noise figure at 80 MHz (noise) | at most 4 dB | 2.15 dB | 3.33 dB | ss_hot | schematic |
| s11_hi: worst S11, 70 to 90 MHz, high range (ac) | at most -8 dB | -12.75 dB | -8.95 dB | ss_hot | schematic |
| s11_lo: worst S11, 70 to 90 MHz, low range (ac) | at most -8 dB | -12.75 dB | -8.96 dB | ss_hot | schematic |
| power_hi: supply power, high range (power) | at most 25 mW | 15.05 mW | | tt only | schematic |
| power_lo: supply power, low range (power) | at most 25 mW | 15.05 mW | | tt only | schematic |
| function_tt: chain transient, 80 MHz burst (chain) | at least 20 dB | 39.58 dB | | tt only | schematic |
| function: chain transient, every corner (chain) | at least 20 dB | 39.58 dB | 37.87 dB | ss_hot | schematic |
| sk_stability: filter loop gain margin (sk_loop) | at least 3 dB | 5.54 dB | 5.34 dB | ss_hot | schematic |
| startup: ramp end to core current within 2% (startup) | at most 10 us | 0.44 us | 3.54 us | ss_cold | schematic |
| sk_headroom: filter current source headroom (sk_loop) | at least 0.25 V | 0.41 V | 0.29 V | ss_cold | schematic |
| sk_corner: filter -3 dB frequency (sk_loop) | 115 to 145 MHz | 129.93 MHz | | tt only | schematic |
| model_agree: model against transistors (model) | at most 1 dB | not built | | | |
| iip3_lo: low-range IIP3, stretch (model) | at least -5 dBm | not built | | | |
| pe_bw_hi: pulse-echo bandwidth, stretch (model) | at least 45 % | not built | | | |

The supply current at tt is 8.36 mA (power bench, schematic), above the plan's 6.8 mA, because M1 runs at
4.2 mA for noise margin at ss_hot.

## Set-up

```
bash .ci/run        # installs what is missing, then runs the test command
make test           # the test command: bench proofs (pytest), then signoff run signoff/okatank.toml
```

The project needs `signoff`, the machine's sign-off command, with ngspice 45 and the SKY130 kit under
`$PDK_ROOT`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in `signoff/pending`, which `.ci/run` prints.

Other targets: `make chain` (the whole chain's transient at the typical corner), `make bench B=ac C=ss_hot`
(one bench at one corner), `make gmid` (the gm/ID, fT and ID/W tables that every device was sized from,
written to build/gmid/).

## Files

| path | what |
|---|---|
| ip/ | one block a file: okt_lna, okt_gain, okt_bias, okt_core, okt_sk, okt_buf, okt_pad, and okatank (the level above) |
| bench/ | ngspice benches (ac, noise, power, chain, sk_loop, startup), the board and the transducer model |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | proofs of the benches' measurements on networks of known answer (tests/cases/) |
| tools/gmid.py | the sizing tables |
| doc/ | the design review and the design notes |
