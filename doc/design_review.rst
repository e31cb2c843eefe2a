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
     - Printed unmet with its figure from the model; it gates nothing. The model gives -24.4 dBm at tt
       (model bench, two tones over 24 dB of input), and the second stage sets it.
     - model bench, stretch row iip3_lo; listed in signoff/pending
   * - 10
     - High-range gain at ss_hot falls to 19.6 to 21.8 dB by hand once the Butterworth loss is counted.
     - serious
     - Tank resistors raised until ss_hot holds margin in simulation.
     - ac bench row gain_hi and chain bench row function at every corner
   * - 11
     - The noise formula was twice the matched result, and stage 2 adds about 0.6 dB with tank 1 detuned.
     - minor
     - Equations corrected. The model takes stage 2's noise from its block simulation.
     - noise bench row nf_hi at every corner; the model's noise against .noise in the model bench
       (nf_db against nf_tr_db, within 0.03 dB at every corner)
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

Review of the first circuit
---------------------------

The first transistor-level circuit was reviewed by reading its netlists and the chain's waveform, and by
short runs of the project's benches and of review decks at the five corners. Each case below names the row
or run that now covers it. Figures are from `signoff run` on the configuration named; the rows of
okatank.toml use the core extracted from its layout, with the filter, buffer and pads as schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 13
     - Supply current 8.36 mA at tt against the budget of about 6.8 mA (15.05 mW against 12 mW), with the
       high-range gain at 37.9 to 39.9 dB against 20 dB.
     - serious (budget)
     - Stage 2 from 1.7 to 0.8 mA with M3 twice as wide, the filter and buffer from 2 to 1.4 mA, the vb1
       reference leg from 214 to 127 uA: 6.55 mA at tt, nf_hi 3.69 dB at ss_hot.
     - okatank.toml, the project's row i_core (power bench, tt, at most 6.8 mA)
   * - 14
     - Core current over 30 mismatch samples at tt spreads 7.6 to 9.9 mA (sigma 7%), because the beta
       multiplier's pair at L 0.3 um puts its Vt mismatch across 70 mV on the resistor.
     - serious
     - The pair at L 1 um with the same W/L (12 and 48 um wide, 12 and 48 um2), the vb1 reference drawn at
       the centre of M1's row: 6.13 to 6.94 mA over 30 samples (margins.toml, op bench, tt, schematic).
     - margins.toml, the project's row i_core_mm (op bench, 30 samples at tt, 5.9 to 7.2 mA)
   * - 15
     - The vbs replica sink has 41 mV of Vds - Vdsat at ss_hot and 75 mV at ss_cold; the filter's current
       source has 0.15 V at ss_cold.
     - moderate
     - The replica's sink is a 12 kohm resistor, which needs no headroom, and the replica's resistor is
       14 kohm. The least margin of every device that must saturate is 0.15 V, at the filter's current
       source at ss_cold.
     - margins.toml, the project's row sat_margin (op bench, at least 0.1 V at every corner)
   * - 16
     - The well junctions of body-isolated devices are left out of the schematics.
     - moderate
     - The filter's follower (n-well on out) and the buffer's follower (p-well over deep n-well) carry their
       junctions as named capacitors from the kit's zero-bias cj and cjsw at the estimated well area and
       perimeter. The input's fast-charge switch is now a low-Vt nfet with its body on vss, so the core has
       no deep n-well; the replica pfet's n-well on rep is in the extracted core.
     - every row of okatank.toml, with the capacitors in
   * - 17
     - On a 60 us supply ramp the core is within 2% only 75 us after the ramp; 30 us fails at ff_hot and
       120 us at ss_cold, because the charge timer starts with the reference.
     - serious
     - The timer starts from a supply detector (vn against the divided supply, 1.35 to 1.45 V) and the gate
       resistor is 10 kohm, so the gate follows vb1 within about 4 mV on a 60 us ramp.
     - okatank.toml, the project's row startup_slow (startup_ramp bench, 60 us and 1 ms, every corner)
   * - 18
     - A 2 us drop to 0 V leaves the timer at 0.66 V (77 us to settle at tt); a 20 us dip to 0.65 V at
       ss_cold leaves the start-up node high, so the reference restarts 24 us late.
     - serious
     - The start-up node holds no state (a resistor pulls it down whenever the reference stops), and the
       detector's output, with hysteresis, clears the timer and the start-up node through low-Vt nfets.
       The detector's comparator sits over a device gated by vn, so it cannot hold the supply good once the
       reference has stopped.
     - okatank.toml, the project's row startup_dip (startup_dip bench: 0 V and 0.65 V for 2 us and 20 us,
       every corner)
   * - D1
     - startup_dip holds for 1 us supply edges only. A supply returning within 0.1 us leaves the timer
       uncleared, and recovery misses 10 us at tt, ss_cold and ff_cold.
     - minor
     - Stated beside the figures tables.
     - no row; stated in the README and the datasheet
   * - 19
     - The range pin reaches thin-oxide inverter gates with no protection.
     - moderate
     - okt_pad_range at the level above: diodes to both rails, a 1.9 kohm res_high_po and a second pair of
       small diodes before the gates. Every bench drives range through it.
     - every bench that drives range (ac, noise, power, chain, op)
   * - X1
     - At the crossings, the replica sink ran out of saturation with slow transistors and low resistors at
       1.62 V and 105 C (29 mV), and the filter's headroom fell to 0.238 V with typical passives at ss_cold.
     - moderate
     - The resistor sink and the 14 kohm replica resistor of case 15.
     - margins.toml rows sat_margin and sk_headroom at ss_cold_rc_typical and ss_hot_rc_low in CI;
       doc/crossings.md (`make crossings`)
   * - X2
     - With the core extracted, S11 rose to -7.90 dB at ss_hot (90 MHz), because the drawn input added
       capacitance and the loop's centre fell to about 72 MHz at the slow corners.
     - serious
     - Lg from 176 to 165 nH on the board recentres the loop: -9.10 dB worst (ss_hot).
     - okatank.toml rows s11_hi and s11_lo at every corner, extracted core
   * - C1
     - Supply ripple at 80 MHz reaches the output 7.3 dB up in the high range (7.6 dB at ff_cold), because
       both tanks return to vdd and stage 2 amplifies tank 1's share.
     - moderate (no limit in the specification)
     - None in the chip in this release. The datasheet asks for board decoupling at the tank inductors.
     - `make characterise`, psrr bench at five corners (doc/characterisation.md)
   * - M1
     - The model must track the transistors' peak gain within 1 dB at every corner; with the filter as a
       pure biquad it was 0.64 dB low at tt.
     - minor
     - The filter is a biquad with the feedthrough zeros of its capacitors and the follower's gate.
     - okatank.toml row model_agree (model bench, every corner, extracted core); the planted fault
       buffer_sink_tenth, caught by flat_hi, moves the model's peak gain by 1.56 dB at tt

Review of the drawn core and the model
--------------------------------------

Held on the landing that drew okt_core and built the model, by a clean-clone CI run, the project's benches
at crossings that no configuration holds, a transistor two-tone and pulse-echo run against the model's
records, and a reading of the netlists, the layout scripts and the extracted core. The figures below are
from `signoff run` on the configuration named, with the core, the filter and the buffer extracted from
their layouts and the pads schematic, unless a case says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 20
     - Magic counts every MIM's metal4-to-metal3 overlap on top of the capacitor's model: 79 fF on a
       30 x 30 um unit, 0.875 pF from M1's gate to its source. With it taken out, worst S11 was -8.49 dB at
       ff_cold against -9.35 dB shown.
     - serious
     - tools/true_netlist.py writes each drawn block's netlist with the overlap taken out under every MIM
       (`make true`), and signoff/true.toml signs off on them through `extracted`. The board's Lg and Ls
       were re-centred on both netlists (168 and 23 nH): worst S11 -8.91 dB on Magic's netlist (ss_hot) and
       -8.73 dB on the corrected one (ff_cold), 0.18 dB apart. The aim of -9 dB on both is not reached with
       the board's parts alone (design notes, "S11 on the two netlists").
     - true.toml, the specification's extracted rows at every corner; okatank.toml on Magic's netlists;
       tests/test_true_netlist.py on a drawn unit and typed netlists
   * - 21
     - The low range expands 2.35 dB at tt and 2.79 dB at ss_cold before it compresses, because M3's
       expansive cubic term stands alone once the shunt lowers the followers' swing.
     - moderate
     - M3's source carries three tank units (62 ohm) in the low range, shorted by an nfet switch in the
       high range, and the shunt is two units in series. The low range is now compressive at every corner:
       expansion_lo -0.29 dB at worst (ss_cold), nf_hi 3.83 dB at ss_hot. The model takes stage 2 from the
       low range for the low range.
     - okatank.toml, the project's row expansion_lo (expansion bench, at most 1 dB, every corner); the
       planted fault gain_m3_quarter_fingers; the two-tone bench of the characterisation beside the model's
       iip3_lo
   * - 22
     - The filter's current source keeps 0.265 V of headroom at ss_cold against the project's 0.25 V, and
       misses by under 1 mV at a crossing that no configuration holds.
     - moderate
     - The replica resistor went from 14 to 21 kohm: 0.306 V at ss_cold, 41 mV more, and 0.298 V at ss_cold
       with typical passives.
     - sk_headroom in okatank.toml and margins.toml at every corner and at two crossings
   * - 23
     - Rail resistance was never extracted. Run with "rc" (make rail, tt and ss_hot), M1's current fell
       5.3% and the high-range gain 2.5 dB, and flat_hi reached 4.17 dB at ss_hot. M1's source track, not
       the reference's tap, carried most of it: its fingers sat up to 10 mV above the s pin.
     - serious
     - M1's source track is strapped to the Cgs array's metal 3 sheet along the row, the input loop's plates
       are joined on metal 5, and stage 2 returns to the vss pin on its own metal 3 path, clear of the input
       stage's rail and the reference's tap. M1's current with "rc" is 2.2% (tt) and 1.7% (ss_hot) under the
       capacitance-only run, the gain 0.23 and 0.25 dB. The rest of the 2.2% comes from two contact
       resistors at the bias resistor's ends that the "rc" extraction most likely counts on top of the
       model's own heads.
     - `make rail` (characterise/rail.toml, outside CI), recorded in the design notes; the rows at every
       corner on the capacitance-only extraction
   * - 24
     - The range pin left open settles in the high range, and its first inverter draws 26 uA at tt (49 uA at
       ff_cold).
     - minor
     - A weak pfet pull-up in okt_pad_range: an open pin selects the high range and draws nothing more
       (under 0.01 uA at every corner).
     - okatank.toml, the project's rows range_open_current (at most 1 uA) and range_open_high (at most
       0.1 dB from the high range's gain), range_open bench at every corner
   * - A1
     - Tank 2 sits at vdd and swings above it, so M3's drain-source voltage passed the kit's 1.95 V for its
       1.8 V transistors with a -44 dBm burst in the high range, inside the linear range (absmax bench, tt,
       schematic).
     - serious
     - A cascode M4 with its gate at vdd takes tank 2's swing, for 0.36 dB of gain and 0.06 dB of noise
       figure at ss_hot (schematic). The datasheet's absolute-maximum table gives the burst limit.
     - the absmax bench of the characterisation at every corner (doc/characterisation.md)
   * - A2
     - Once the filter and the buffer were drawn, two planted faults no longer reached the simulation: they
       patched schematics that the extracted netlists replace.
     - moderate
     - buffer_sink_tenth now patches the buffer's layout script, and sk_capacitors_swapped the filter's
       schematic and layout script alike, each with `make layout` as its build.
     - okatank.toml, faults sk_capacitors_swapped (sk_corner) and buffer_sink_tenth (flat_hi)
   * - A3
     - The drawn filter's corner fell from 128.1 to 120.8 MHz at tt with its extracted capacitance.
     - minor
     - The filter's arms went from 1.34 to 1.22 kohm: 129.6 MHz at tt.
     - okatank.toml, the project's row sk_corner; sk.toml's loop margin on the drawn filter alone
   * - X3
     - `make crossings` reported FAIL on its own, on its model_agree item.
     - minor
     - Not reproduced: the configuration includes okatank.toml and its model bench, and on the drawn channel
       the bench ran at every crossing, model_agree 0.006 to 0.071 dB. The earlier failure's cause was not
       found. The crossings configurations moved from
       signoff/ to characterise/, so that every configuration in signoff/ is one that CI runs. Rerun once on
       the drawn channel: SIGNOFF PASS, every row at the four crossings (doc/crossings.md).
     - `make crossings` (characterise/crossings.toml and crossings_margins.toml, with margins.toml), outside
       CI
   * - A4
     - At ff_hot and ff_cold the absmax bench gives no burst limit: the supply alone puts 1.98 V across the
       range switches' gates, and the smallest burst (-36 dBm) lifts them 2 to 3 mV higher. Up to -14 dBm
       the largest stress stays within 2.02 V, and at -12 dBm M3's gate-drain reaches 2.33 V (ff_hot,
       drawn channel).
     - minor
     - None yet: the tank clamp and a burst row on the signal path's transistors (case 25 below) judge the
       fast corners. The datasheet's absolute-maximum burst is the worst of tt, ss_cold and ss_hot
       (-14 dBm), and it states the fast corners as not rated.
     - absmax bench of the characterisation at every corner (doc/characterisation.md); signoff/pending
   * - M2
     - The model's low-range intercept lay 1.2 dB (tt) and 1.5 dB (ff_cold) above the transistor two-tone's
       at -45 dBm a tone, because its stage-2 polynomial was fitted over a 0.25 V swing of tank 1, nearly
       four times what the record uses.
     - minor
     - The sweeps deck swings tank 1 by 0.12 V: the model is within 0.3 dB of the transistors at tt and
       ff_cold (-20.43 against -20.38 dBm, -21.80 against -21.82 dBm).
     - model bench (iip3_lo, printed at tt); the two-tone bench of the characterisation at every corner

Review of the drawn channel
---------------------------

Held on the landing that drew the filter and the buffer and added the corrected netlists. Cases 26, 27,
28 and 29 are mended. Case 25 is mended in part: its stress and rail rows stay unmet at some corners, in
signoff/pending with their figures.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 26
     - The characterisation's configuration named no layout for okt_buf, so every run simulated the buffer
       from its schematic and was refused, and doc/characterisation.md still described the circuit before
       the low range's degeneration and the cascode.
     - serious
     - characterise/okatank.toml and characterise/rail.toml name the same drawn cells as okatank.toml. The
       characterisation was rerun on the drawn channel, and the datasheet's absolute-maximum table comes
       from it.
     - tests/test_drawn_cells.py (every configuration that simulates the channel from its layouts names
       okatank.toml's drawn cells; margins.toml and crossings_margins.toml stay on the schematic, with the
       reason); `make characterise`
   * - 25
     - A 0.5 V available burst at the port (1 V EMF behind 50 ohm, 80 MHz, 1 us) drove every signal-path
       transistor past the 1.8 V devices' 1.95 V, up to 2.83 V at ff_cold; tank 1 swung from -0.69 to
       2.76 V.
     - serious
     - Each tank pad carries a clamp diode from vdd (okt_pad_tank), the partner of its diode to vdd, so a
       tank swings no further than a diode either side of vdd: every transistor then stays at or under
       1.80 V at tt (burst bench, extracted), but Ls's kick at the burst's end took M1's source to -0.91 V,
       2.06 V across M1 at ff_cold. The source pad (okt_pad_source) now carries a gate-grounded low-Vt
       clamp to vss, which holds it near -0.66 V and M1 under 1.95 V. The burst also kicked chg through the
       fast-charge switch's overlap, 0.21 V past the supply at the charge nand; the switch's gate is now fed
       through 45 kohm so that it follows g, with a 1.3 pF MOS hold capacitor on chg. Still unmet (CI run,
       extracted): burst_stress at ss_cold (M4, 1.956 V) and at the fast corners, where the filter's
       follower and the buffer are driven to the rails and see the whole 1.98 V supply (1.981 V at
       ff_cold), after three attempts; burst_rail at every corner (0.051 to 0.068 V), where the range
       gates' new 73 kohm feed (case 27) lets the burst lift the degeneration switch's gate past the
       supply, after three (the third, a hold on that gate, tried on the schematic only). Both stand in signoff/pending.
     - burst_stress and burst_rail in okatank.toml at every corner (bench/burst.spice, tools/burst.py,
       tools/stress.py); the planted fault tank_clamp_removed, pending until burst_stress passes
   * - 27
     - The range pin's edge put a glitch at out: +32 / -42 mV at tt, over 1 mV for 0.78 us.
     - moderate
     - The range buffer's final stage drives the switch gates through 73 and 67 kohm, with a diode that
       helps the falling edge, and a 0.4 pF capacitor from a fast in-phase inverter steps the gates at once
       to the edge of the switch's window, which the resistors then cross in some 50 ns (okt_gain). The
       glitch fell from 26 to 64 mV to 4.0 to 8.3 mV over the corners, settled within 1 mV in 0.60 to
       0.97 us (range_toggle, extracted, CI run); the settle's margin is about 4% at ss_hot and ff_hot, set by stage
       2's dc current step through the board inductor's resistance and the filter's input coupling.
     - range_glitch and range_settle in okatank.toml at every corner (bench/range_toggle.spice)
   * - 28
     - M4 was missing from the operating-point row, and the row ran the high range only.
     - minor
     - The op bench takes an operating point in each range and judges every transistor that must stay
       saturated, M4 and the new legs, diodes and replica included; it names the worst device and range.
     - sat_margin in margins.toml; tests/test_op_bench.py (a device in triode in the low range only is
       found and named)
   * - 29
     - The filter's rows were judged on Magic's netlist only, though its arms were tuned on Magic's
       double-counted capacitance.
     - minor
     - true.toml runs the loop bench with the specification's stability limit at every corner.
     - sk_stability in true.toml

Review of the array plan
------------------------

Held on the plan for the eight-channel array before its work began. Cases 31, 32 and 34 are mended in the
single channel, which now stands on the same reference, legs and tile that the array will use; cases 30
and 33 belong to the array and stand in signoff/pending. The figures below are from the wake and standby
benches on the channel with its reference, legs and core extracted, unless a case says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 30
     - Two channels on one shared supply pair gave only 32.2 dB of isolation at 80 MHz.
     - serious
     - Not built yet: each tile has its own vdd and vss ports, and the array's supply model with mutual
       inductance and its crosstalk row come with the array.
     - signoff/pending (array_crosstalk)
   * - 31
     - The wake could not meet 5 us on the power-up timer: chg held high costs 1.29 dB, the timer was held
       clear in standby, and the old boost needed 4.4 us for the dc block.
     - serious
     - The reference holds the power-up timer run out in standby and starts a wake timer on en's rising
       edge, from its own current; the leg's boost (8x the vb1 leg) runs on its own enable wk, and a
       release timer holds the fast-charge switch about 1 us longer so that the gate settles on the vb1 leg
       alone.
     - wake in okatank.toml at every corner; the planted fault wake_timer_cleared_by_bad
   * - 32
     - Standby drew 43.6 uA at ff_hot: the vbs replica 36.5 uA and the detector's divider 6.5 uA.
     - serious
     - The replica is fed by a leg current and stops with the legs; the divider stays, once; vb1 is pulled
       to vss in standby so that M1 stops at once; out and the filter's output are held at vss.
     - standby_current and standby_out in okatank.toml at every corner (the bench fails when the
       reference is found running)
   * - 33
     - The array's gain-spread row would pass by construction, and the vb1 diode sat on the die's vss
       while M1's source returns through its own pad.
     - serious
     - In part: the vb1 diode sits in the tile on the tile's own vss. The array bench with each wire's and
       rail's resistance and its gain-spread row come with the array.
     - signoff/pending (array_gain_spread)
   * - 34
     - A wake row could pass by a short standby, with the dc block still charged.
     - serious
     - The wake bench starts from the standby operating point (en low in the operating point, the dc
       block empty, checked), with a 2 us standby case beside it that starts from the running operating
       point (checked settled before en falls). A channel not settled within the run reads the run's
       14 us, so that a missing wake pulse fails the row instead of voiding the run.
     - wake (hold 0) and wake_short (hold 2 us) in okatank.toml; the planted fault
       wake_timer_cleared_by_bad

