Design review
=============

The plan was reviewed before design work by reviewers with no part in it, working concrete cases by hand.
A second reading of the plan and the specification added two more cases (S1 and S2). Each case below names
the bench or test that covers it. A case whose row is not met yet, or whose part is not built yet, stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - S11 at 70 MHz misses -8 dB at the fast corners with an input loop of Q 1.15 (17 pF), and at tt when the
       loop is centred at 86 MHz, because Re Zin spreads from 42 to 69 ohm over the resistor and MIM corners.
     - serious
     - Ctot of about 20 pF (Q about 0.95), one loop centre near 79.5 MHz, Ls sized with the inductor loss for
       about 51 ohm at tt. The loop is never moved for flatness.
     - ac bench, rows s11_hi and s11_lo at every corner
   * - 2
     - Gain step at 80 MHz falls to 9.9 dB at ss_cold when R_sh is narrow and mostly contact head, whose
       temperature coefficient differs from R2's body.
     - serious
     - R2 and R_sh are whole identical res_high_po units. The step is set to 12 dB at 80 MHz by simulation.
     - ac bench, rows gain_step at every corner and gain_step_mm (30 samples)
   * - 3
     - Flatness at the slow corners: the filter's R and C both rise, its corner falls and costs 3 dB at
       100 MHz, and the tanks move 5% down.
     - serious
     - Stagger tuning fitted with the loaded filter and the input loop's own low-pass shape, against ss_hot
       and ff_hot as well as tt.
     - ac bench, rows flat_hi and flat_lo at every corner
   * - 4
     - Start-up false pass: the gate bias charges the 1 nF DC block through 20 kohm, so M1 settles 117 us
       after the ramp while the core alone settles in 1 us.
     - serious
     - The start-up holds an nfet across the gate resistor, and boosts the vb1 leg, until a timer after the
       reference runs out. The start-up bench has the board on the input, and the chain and power benches
       check that the supply current has settled before they measure, after the switch has opened at every
       corner.
     - startup bench at every corner; chain and power print the core current and void a window that is
       still moving
   * - 5
     - The noise bench reads a true 4.0 dB as 3.3 dB at 105 C, because ngspice takes a resistor's noise at
       the circuit temperature and drops dtemp when temp= is given.
     - serious
     - The source resistor gets dtemp = 16.85 C less the circuit temperature, read from the device in the
       deck.
     - tests/test_noise_bench.py: a 50 ohm pad of known noise figure at -40 C and 105 C, within 0.1 dB
   * - 6
     - The Tian probe returns -T, whose phase is 180 degrees at the crossing, so a search for zero phase
       finds nothing.
     - minor
     - The loop bench negates the probe's result before it looks for the crossing.
     - sk_loop bench, row sk_stability at every corner
   * - 7
     - An EMF of 2 V with AC 1 makes gain and S11 a 6 dB question.
     - minor
     - AC 2 behind 50 ohm: gain is v(out) and S11 is v(port) - 1.
     - tests/test_ac_bench.py: a matched load (S11 below -40 dB), an open port (0 dB), a 100 ohm load
       (-9.54 dB) and a parallel RLC tank of known gain and ripple
   * - 8
     - A bias stuck at zero current still passes an 11 dB passive step in ac and noise.
     - minor
     - ac and noise print the core's supply current and stop with no figures below half of its budget.
     - ac and noise at every corner; tests of both benches with a dead-bias stand-in
   * - 9
     - Low-range IIP3 of -5 dBm would put 1.4 V peak on M3's gate against 0.2 V of linear swing.
     - minor (stretch)
     - Printed unmet with its figure from the model; it gates nothing.
     - model bench (not built yet, in signoff/pending)
   * - 10
     - High-range gain at ss_hot falls to 19.6 to 21.8 dB by hand once the Butterworth loss is counted.
     - serious
     - Tank resistors raised until ss_hot holds margin in simulation.
     - ac bench row gain_hi and chain bench row function at every corner
   * - 11
     - The noise formula was twice the matched result, and stage 2 adds about 0.6 dB with tank 1 detuned.
     - minor
     - Equations corrected. The model takes stage 2's noise from its block simulation.
     - noise bench row nf_hi at every corner; the model's noise (not built yet)
   * - 12
     - Two centres for the input loop (81 and 86 MHz) give -7.3 dB S11 at 70 MHz at tt.
     - serious (part of 1)
     - One centre near 79.5 MHz. Flatness comes from the tanks and the filter.
     - ac bench, rows s11_hi and s11_lo
   * - S1
     - One bias line cannot serve as both the filter follower's gate level and its pfet current source's
       gate. With the source's gate at 0.35 V it runs in triode at ss_cold and is uncontrolled at 1.98 V.
     - serious
     - A separate supply-referenced pfet mirror line, vbp, is a port of okt_bias and okt_core and drives the
       filter's current source. vbs sets only the follower's gate level, from a replica follower. The case
       held in simulation: with the source's gate on vbs (sk_loop bench, scratch copy, schematic) the source
       carried 2.5 mA at ss_cold with 0.16 V across it and the filter's corner fell to 65 MHz; at ff_hot it
       carried 6.8 mA.
     - sk_loop bench, the project's row sk_headroom (at least 0.25 V at every corner)
   * - S2
     - The plan moved the low-pass from the specified 130 MHz to 190 to 200 MHz. No row catches it, yet it
       passes 3 to 6 dB more out-of-band signal to the converter.
     - serious
     - The filter is built for about 130 MHz (129.9 MHz at tt, sk_loop bench, schematic). Tank 1 sits near
       121 MHz with Q 1.4 and tank 2 near 80 MHz with Q about 1.
     - sk_loop bench, the project's row sk_corner (115 to 145 MHz at tt); flat_hi and flat_lo hold the fit
