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

RESULTS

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
