Design review
=============

The plan of the filter was reviewed before any circuit existed, by readers who had only the requirements and the plan. The findings R1 to R13 are theirs, in the project's terms, and a second reading of the plan added the cases P1 to P4. The first cut was then read by one reviewer (D1 to D5), and the second cut, which changed the biquad's level shift, the DC current gain and the bias, was given with its netlists to one more reviewer who had no part in it (V1 to V10). The tables up to the review of the second cut give what the second cut did about each case, with its figures, and the run that covers it. The landed second cut was then read again (S1 to S4, L1 to L6), its revision was reviewed as a plan (B1 to B5), and the third cut, which degenerates m3 and refits the capacitors, by one more reviewer (T1 to T5); those tables give the third cut's answer. The power-down mode and the move within the kit's MIM area were reviewed as a plan (W1 to W6). A figure marked extracted comes from the drawn cells' extracted netlists, which up to the third cut left the pole mirror and the bias as schematics; one marked schematic comes from the schematics alone. No figure here comes from a model.

Runs named below: ``signoff sim signoff/homodyne_pipe.toml BENCH --corner tt,slow,fast`` on the extracted core (ac, thd, thd_edge, loop, noise, supply, tran, startup, startup_slow, hp_impedance, im3, and mismatch at slow), ``make review-runs`` for the operating bench on the schematic, and ``make crossings`` (schematic) for the crossings.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R1
     - THD of a 1 MHz, 40 uA tone. Every capacitor node whose voltage is a MOS V(I) is nonlinear, so a single-ended chain misses -40 dBc by far.
     - serious
     - Two matched halves cancel the even harmonics. HD3 is held down by current: m1 carries 190 uA at tt (105 uA at slow, -40 C), and m3 120 uA. This fits the supply because m2 and the pole pair carry half of m1's current (DC current gain 0.5).
     - thd row, extracted: -53.5 dBc at tt, -42.6 at slow, -65.1 at fast. thd_edge (3.5 MHz): -53.8, -41.8, -68.1 dBc.
   * - R2
     - Rejection from 13 MHz up. A plain diode at the high-pass tap leaves 1/gm in series with C1 and fills the notch.
     - serious
     - The tap is a common-gate regulated input (summing_mirror) that copies 1/13 of the high-pass current, k times the DC current gain of 0.5.
     - hp_impedance row on the drawn tap alone (signoff/summing_mirror.toml): 81.6 to 186.1 ohm. rejection row, extracted: 29.8 to 31.8 dB over 3 corners and 3 temperatures. The tap loop's gain margin, with the loop bench's sign corrected, is 22.9 to 25.1 dB (tap_gain_margin row, extracted).
   * - R3
     - Passband and f3db at slow. The 20 kOhm source per half beside gm3 drops Q.
     - serious
     - C1, C2 and C3 were fitted to the ideal response with the source, the loads, the real tap and the trim bank in place (0.05 dB rms from 0.1 to 10 MHz at tt on the schematic).
     - ac rows, extracted: f3db 4.80 to 5.03 MHz and passband 0.13 to 0.73 dB at every corner and temperature.
   * - R4
     - Class-A headroom at slow, -40 C, where the constant-gm currents fall to about 0.6 of typical.
     - serious
     - The source resistance sits across the inputs and draws no DC. Every class-A branch carries more current than in the first cut at slow, -40 C.
     - ``make review-runs`` (operating, schematic, slow, -40 C, p half): m1 105 uA (40 uA tone, m 0.38), m3 66 uA, pole diode 52 uA (20 uA, m 0.39), tap input 31 uA.
   * - R5
     - Headroom of the m1 and m3 stack at the input node, which closes at fast, 125 C.
     - serious
     - The gate node is held near vdd minus a PMOS vsg by the level servo (D1), and m1's drain follows the summing node about 0.11 V below it.
     - ``make review-runs`` (operating, schematic): every saturated device keeps 0.102 V or more at rest at the three corners and -40, 27 and 125 C (m3 at tt, -40 C). m3 keeps 0.161 V at fast, 125 C.
   * - R6
     - f3db across temperature with the trim code held. gm r of a beta multiplier moves between its inversion limits, and a PMOS pole biased from an NMOS core follows the mobility ratio.
     - serious
     - NMOS core with its cascode gate on an i r string, so gm r rises slightly with temperature, and the pole mirror degenerated (gm r about 0.65).
     - ``make review-runs`` (operating): gm r of the core is 0.908 to 0.920 at tt, 0.881 to 0.904 at slow, 0.931 to 0.936 at fast. ac, extracted, code held: f3db moves 1.5% to 2.4% from -40 C to 125 C at each corner.
   * - R7
     - The mismatch gain row could not fail when its reference ran on the sample's own mismatch.
     - serious
     - The samples are held to the datasheet's typical DC gain (-6.34 dB). A reference run on the kit's plain typical sections (tt, typ, 1.2 V, 27 C, no mismatch) in every sample checks that value in the typical_gain row.
     - mismatch_gain and typical_gain rows. The planted fault m2_wide gives m2 of both halves one more two-finger unit (a third wide, about +2.5 dB), in the netlist and the drawn group, and fails mismatch_gain on the extracted core. A 12% wider m2 cannot be drawn on the group's 8 um finger grid with its common centroid kept; a 12% netlist-only slip failed both rows on the schematic (about +1 dB).
   * - R8
     - A trim search that writes trim/codes.spice while decks read it breaks a clean-clone run.
     - serious
     - trim/codes.spice is committed and read only, and ``make trim`` writes it. In CI the trim bench (trim/search.py) only compares its searched code with the stored one.
     - CI from a clean clone. trim_code row at tt, slow and fast (codes 3, 0 and 6, searched on the extracted core). The planted fault swapped_skew, which maps the slow and fast codes to the opposite skew, fails it.
   * - R9
     - Output noise budget: m1's drain noise reaches the output at unity, and the copy device is not scaled by k.
     - minor
     - The DC current gain of 0.5 halves every biquad contribution at the output. Noise at the shift node (follower, shift resistor, lift sink) is common to m1 and m2 and cancelled in band.
     - noise row, extracted: 15.3 nA at tt, 12.5 at slow, 19.3 at fast. The per-device listing at fast is not run.
   * - R10
     - Q at the ends of the trim range when every capacitor shares one unit.
     - minor
     - Each capacitor has its own unit sized to its step (design/trim_bank.py).
     - trim_caps deck on the bank alone at tt: the three capacitors at code 3 are 90.6, 27.2 and 18.0 pF, and the worst Ron C of a unit is 0.11 ns.
   * - R11
     - Crossings outside CI cannot be mapped by the skew parameter.
     - minor
     - A crossing passes its own searched code with ``--at trim_code=N``, also to the command benches.
     - ``make crossings`` at six crossings at 1.08 V (doc/crossings.rst).
   * - R12
     - A 5 kOhm load limits the output at 1.08 V.
     - minor
     - 2 kOhm rppd loads in every bench.
     - operating: output PMOS margin +0.48 V or more at every point.
   * - R13
     - The regulated tap's loop had no current in the supply budget.
     - minor
     - The tap takes about 83 uA a half at tt and 29 uA in its shared legs, in the total.
     - supply row, extracted: 1.052 mA at tt.


Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Id
     - Case
     - Status
     - Run
   * - P1
     - m3 carries most of the band-pass current near the band edge, so a full-scale tone there modulates it hard at slow, -40 C.
     - Closed. m3 carries 120 uA at tt (66 uA at slow, -40 C). A row of the project's own (thd_edge, 40 uA at 3.5 MHz) covers it.
     - thd_edge, extracted: -53.8 dBc at tt, -41.8 at slow, -68.1 at fast.
   * - P2
     - The degeneration that THD relies on does not fit the headroom at 1.08 V.
     - Still true, and worked round by current. m1 and m2 are not degenerated. The pole mirror is degenerated at gm r 0.65, where its i r drop still leaves m2 0.204 V at slow, 125 C.
     - thd and operating, as R1 and R5.
   * - P3
     - C1's switches sit at hp, where the gate drive is short, and the slow corner (code 0) hides it.
     - Fixed. The switches are NMOS on the input side, sized so that Ron C stays below 0.25 ns at slow, 1.08 V.
     - trim_caps deck: worst Ron C 0.11 ns at tt with every switch on.
   * - P4
     - The start-up row passes when the bias never starts, since the final value is then the leakage.
     - Fixed. The deck takes its reference from the live operating point and prints no figure unless the settled current is within 2% of it. A 10 ms ramp runs in a row of its own, and the level servo's settling in another (servo_startup).
     - startup, startup_slow_ramp and servo_startup rows.


Review of the first cut
-----------------------

The first transistor cut was reviewed with the specification, the plan and the landed netlists and results. The figures of the failing cases are those of the first cut.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - D1
     - The follower's fixed vgs let the gate node fall to 0.66 V at fast, 125 C (m3 in triode, f3db 4.29 MHz, passband 1.66 dB) and left the gate-side source 0.070 V at slow, -40 C, 1.08 V.
     - serious
     - A 20 kOhm shift resistor (bypassed by 10 pF) carries a lift current from a level servo that holds the gate nodes near vdd minus about 0.41 V. It is idle at slow, where the follower alone holds them low enough.
     - operating (schematic): m3 0.102 to 0.180 V, gate-side source 0.129 to 0.271 V at rest. loop bench, extracted: servo loop 74.7 to 77.5 degrees where active, idle at slow, -40 C (peak loop gain -25.3 dB). servo_startup row. f3db and passband rows.
   * - D2
     - The summing node left m2 at its knee when hot (0.072 V at slow, 125 C), and m2's gds took -1.07 to -1.85 dB there.
     - serious
     - m2 carries half of m1's current, the pole diode's drop is lower (0.6 kOhm), m1 and m2 are 2 um long, and m1's drain follows the summing node 0.11 V below it.
     - operating: m2 keeps 0.204 V at slow, 125 C. mismatch_gain, extracted: every sample within -0.31 to +0.10 dB of the typical -6.34 dB.
   * - D3
     - Random DC-gain spread 0.19 dB sigma.
     - serious
     - m1 and m2 at 96u/2u and 48u/2u (192 and 96 um2), pole pair 108u/1u.
     - mismatch run at slow, extracted: sigma 0.035 dB at -40 C and 0.026 dB at 125 C. The planted fault m2_wide fails the row.
   * - D4
     - Nothing held the tap loop to a limit, and its gain margin read 4.4 to 5.0 dB.
     - minor
     - The low margin was a sign error of the loop bench (design failures). A row of the project's own holds the gain margin at 10 dB or more, on the extracted summing mirror.
     - tap_gain_margin row, extracted: 22.9 to 25.1 dB; tap phase margin 72.8 to 73.4 degrees.
   * - D5
     - Two 40 uA blockers cut off the class-A tap input, and the loop device's vds was near its knee.
     - minor
     - The loop device's vds comes from a self-biased replica, 0.27 V at slow, -40 C. The tap stays class A, so the stretch IM3 row misses at slow.
     - tap_operating (schematic). im3 stretch row.


Review of the second cut
------------------------

The second cut (the gate-node level servo, the DC current gain of 0.5, m1's drain following the summing node and the retuned capacitors) was reviewed with only the specification, a short plan and its netlists, by a reader who had no part in it. The cases were worked with small ngspice decks on the schematic, at the three corners and at the crossings. Some cases were found on the plan's netlists before the last changes (the wider m3, the enlarged core, the revised tap); the failing-case column gives the figures of those netlists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - V1
     - Mismatch in the bias core spread f3db at slow, -40 C over 4.35 to 5.57 MHz (6 of 30 samples out of 4.6 to 5.4 MHz).
     - serious
     - Core NMOS 16 times larger (l 4 um), core PMOS pair 36u/4u. The mismatch bench prints f3db and passband of every sample.
     - mismatch run at slow, extracted: f3db 4.77 to 5.05 MHz at -40 C (sigma 1.4%) and 4.96 to 5.08 MHz at 125 C.
   * - V2
     - DC gain at the ss MOS, bcs passives crossing at 125 C, 1.08 V: nominal -0.39 dB from typical, 2 of 30 samples past -0.5 dB.
     - serious
     - Not mended. The crossing's gain loss comes from m2's gds and the output PMOS's ro at the highest current and lowest supply. On the extracted core of this cut the 30 samples keep the row, with a worst shift of -0.491 dB at 125 C, 0.009 dB inside the limit, so nothing is listed in signoff/pending.
     - ``make crossings``: ss_bcs_hot, DC gain -6.78 dB against -6.34 dB typical. ``signoff sim crossings/crossings.toml mismatch --corner ss_bcs_hot --samples 30 --at trim_code=6`` (extracted core): -0.491 to -0.376 dB at 125 C, -0.095 to +0.032 dB at -40 C.
   * - V3
     - m3 headroom below the plan's figure (0.035 to 0.057 V at some corners and crossings).
     - minor
     - m3 wider (67.2u, 1.8 uA/um) and m1's drain held 0.11 V below the summing node. The crossings ff_wcs_cold and ss_bcs_hot still leave m3 or m1 under 0.1 V and are listed.
     - operating: m3 0.102 V or more at the three corners. ``make crossings``.
   * - V4
     - Gate-side source 0.079 V at ss MOS, bcs passives, 125 C, 1.08 V, where the one-sided servo is idle.
     - minor
     - Not mended. The servo can only raise the gate nodes. Listed with the crossings.
     - ``make crossings``: ss_bcs_hot.
   * - V5
     - Tap sink in triode at every 125 C point.
     - minor
     - Fixed in the revised tap (low-density sink from a local reference).
     - tap_operating (schematic): the sink keeps 0.109 V or more.
   * - V6
     - The vcg-replica PMOS feed sits at its triode edge.
     - minor
     - Accepted. It is a current source into a diode; its current then follows vdd, and the margins of m1 and m3 that the replica sets are measured with it.
     - operating: the least margins above include it.
   * - V7
     - The servo's reference sink is in triode at 125 C, 1.08 V, and the servo's loop gain falls to 1.6 dB at slow, 125 C.
     - minor
     - Accepted. There the lift current is near zero and the follower alone holds the gate nodes within their window.
     - loop bench: servo 144.9 degrees at slow, 125 C. operating at slow, 125 C.
   * - V8
     - The plan's stability figures did not reproduce.
     - minor
     - The loop bench's sign was wrong (D4). The biquad loop is opened at m1's gate, the tap loop at the gate of its input PMOS and the servo at the gates of both lift sinks.
     - loop bench, extracted: biquad 45.0 to 52.7 degrees, tap 72.8 to 73.4 degrees, servo 74.7 to 77.5 degrees.
   * - V9
     - IM3 stretch row fails at slow (-30.7 dB).
     - minor (stretch)
     - Not mended. The tap stays class A.
     - im3 stretch row.
   * - V10
     - Text slips in the plan and the netlists.
     - minor
     - Corrected (pole mirror gm r 0.65, the reference's current, the core's length).
     - reading of circuit/.

Review of the landed second cut
-------------------------------

The landed second cut (every binding row met on the extracted core, three of five cells drawn) was read by one reviewer who had no part in it, with the netlists, the decks, the sign-off configuration and the documents. S2 to S4 and L5 come from that reviewer's runs on the extracted core, S1 from a count of the netlists, L1 and L2 from hand estimates. The third cut answers them as below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - S1
     - MIM a path was 323,600 um2 (trim bank plates 256,000, its dummy plates 30,000, bias capacitors 22,700, biquad bypass 13,300, tap 1,600), so an I and Q pair held 3.7 times the kit's 174,800 um2 recommendation for a whole chip.
     - serious
     - m3 degenerated (gm r about 1), the capacitors refitted to C1 36.04, C2 38.71 and C3 17.94 pF a half, the bias's filter and decoupling capacitors on MOS capacitance and the dummy ring as 2 um strips. The trim bank holds 163,525 um2, one path 185,149 um2 and an I and Q pair 370,297 um2. A pair within the chip's recommendation (87,400 um2 a path) is not reached.
     - trim_bank configuration, drc check: no MIM.gR finding, SIGNOFF PASS. ``python3 layout/rules.py --path signoff/homodyne_pipe.toml`` prints each cell's MIM and the totals.
   * - S2
     - At ss MOS with bcs passives, 1.08 V, 125 C the extracted core gave DC gain -6.776 dB, f3db 4.730 MHz and passband 0.749 dB at code 6. m1 kept 0.042 V and the gate-side source 0.052 V. At ff MOS with wcs passives, -40 C, m3 kept 0.083 V.
     - serious
     - Partly mended. The gate-side source runs at a quarter of the unit density from a bias leg of its own and keeps 0.149 V there, and the DC gain reads -6.626 dB. m1 still keeps about 0.04 V, and f3db reads 4.62 MHz, below the 4.75 MHz that the crossings are held to. The attempts are in doc/failures.rst (m1 short of room at ss MOS with bcs passives, 1.08 V, 125 C), and the row is listed in signoff/pending.
     - signoff/crossings.toml in CI: crossing_f3db, crossing_passband, crossing_rejection, crossing_gain and crossing_trim_code at the two crossings and their 1.32 V twins, on the extracted core. ``make crossings`` (doc/crossings.rst).
   * - S3
     - Each output carries 52 to 176 uA of standing current besides the 20 uA signal peak, and the current falls 1% at 0.43 V at slow. The 2 kOhm load hides what the next stage must sink.
     - serious
     - Not mended in this cut. The compliance bench and its row belong to the output interface, which the next cut builds with the longer pole pair. The datasheet states the standing current.
     - operating bench, pole diode current (datasheet, Output).
   * - S4
     - The differential output offset under mismatch (0.56 uA sigma at tt, 16 samples) was printed by no bench.
     - serious
     - The mismatch bench prints each sample's output offset and its input-referred value. The datasheet states both.
     - mismatch bench: offset_ua and input_offset_ua, at slow in CI and at tt by ``signoff sim signoff/homodyne_pipe.toml mismatch --corner tt --samples 30``.
   * - L1
     - The trim steps are linear in C, so about 8% at code 0 and 5% at code 7 in frequency, not about 6%.
     - minor
     - The datasheet gives the steps as they are.
     - trim bench at the three corners (f3db at codes 0 and 7).
   * - L2
     - The shift resistor's bypass forms a doublet near 0.6 to 0.8 MHz inside the biquad loop, so the step may settle slower than the ideal's.
     - minor
     - Shown, not moved. The 1% settling is 285 ns at tt against the ideal's 297 ns, but 397 ns at slow, and the 0.1% settling is 737 ns at tt and 899 ns at slow against 421 ns. Moving the doublet above the band needs a larger bypass (more MIM) or a smaller shift resistor (more lift current), and a smaller bypass cost the biquad loop 8 degrees at slow (doc/failures.rst, Trim bank MIM with m3 degenerated).
     - step bench (``signoff sim signoff/homodyne_pipe.toml step --corner tt,slow,fast``), datasheet, Step response.
   * - L3
     - The output noise row reads after the DC gain of 0.5, so the input-referred noise and the dynamic range were not stated.
     - minor
     - The noise bench prints the noise referred to the input source and the dynamic range of a 40 uA peak tone over it.
     - noise bench: input_noise_na, dynamic_range_db.
   * - L4
     - The crossings ran on the schematic only, and none at 1.32 V.
     - minor
     - The crossings run on the extracted core (the operating bench on the schematic), with their 1.32 V twins.
     - ``make crossings``, signoff/crossings.toml.
   * - L5
     - Supply ripple reaches the outputs as common-mode current (0.18 uA per mV at 1 MHz), and each half carries HD2 of about -29 dBc in common mode.
     - minor
     - The datasheet states the common-mode figures that the next stage must reject.
     - supply_rejection bench; thd bench, hd2_half_dbc.
   * - L6
     - The vcg and vbn filter comments gave 110 and 130 kHz for two equal filters, and the tap sink's comment gave 83 uA against 70 uA by ratio.
     - minor
     - Comments follow the netlist (both filters about 147 kHz, the tap sink's ratio current).
     - reading of circuit/.

Review of the revised plan
--------------------------

The revision for capacitor area, intermodulation and the crossings was read by one reviewer against the netlists, the crossings and the gm/ID tables, with operating points of its own on the schematic. The degenerated netlist, the class-AB tap and the MOS capacitors were not simulated in that review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - B1
     - The gate-side source, m3 and m1 share one stack whose margins sum to 0.364 V at ss MOS with bcs passives, 1.08 V, 125 C. Degeneration of m3 (gm r 1) and of m1 (gm r 0.5) drops 0.14 to 0.16 V, more than the slack.
     - serious
     - m3 alone is degenerated. The gate-side source buys the drop back at a quarter of the unit density (36 fingers), biased from its own leg. m1 and m2 are not degenerated.
     - operating bench at the three corners and the crossings (``make crossings``).
   * - B2
     - The trim bank closes under 174,800 um2 only with both degenerations, by the hand budget.
     - serious
     - The refit moved capacitance from C1 to C2 (C1 36.04 pF, C2 38.71 pF), so m3's degeneration alone brings the plates to 157,843 um2 at the top code.
     - trim_bank drc, and the MIM count of layout/rules.py.
   * - B3
     - DC gain at the hot crossings already misses the 0.3 dB window, and a drop in m2 would widen the miss.
     - serious
     - m2 takes no drop. The DC gain at ff MOS with bcs passives, 1.08 V, 125 C still reads -6.682 dB. A higher servo level passed it by 0.011 dB but took m3 at tt, -40 C below 0.1 V, and was not kept (doc/failures.rst). Listed in signoff/pending.
     - crossing_gain row of signoff/crossings.toml.
   * - B4
     - A class-AB tap adds standing current to a supply at 1.052 mA, and its pull-down loads hp or the loop node.
     - serious
     - The class-AB tap was drawn and simulated with its pull-down on a node of its own. It reached -41.8 dBc at slow on the extracted core for 33 uA more (1.085 mA) and 3.5 degrees less tap loop margin, and was not adopted (doc/failures.rst, Class-AB tap not adopted). im3 stays listed.
     - im3 stretch row, supply, loop.
   * - B5
     - The output compliance is about 0.42 V at slow, -40 C, set by the output PMOS's channel-length modulation, so a 0.45 V row fails.
     - serious
     - Not built in this cut, as S3.
     - as S3.

Review of the third cut
-----------------------

The third cut (m3 degenerated, the gate-side source on its own leg, the refitted capacitors and the MOS bias capacitors) was given to one more reviewer who had no part in it, with only the specification and a plan of the change that pointed to the netlists. The cases were worked on the schematic with the project's benches and decks of the reviewer's own.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - T1
     - The noise listing and the model found no m3, whose source now ends on its degeneration resistor, so the noise, model_f3db and model_yield rows had no value.
     - serious
     - The model's device roles follow the new netlist, m3 and its resistor enter the model as one degenerated device, and the resistor's noise is added.
     - noise, model_f3db and model_yield rows.
   * - T2
     - From a 1 us or 100 ns supply ramp the level servo wound vlift up to 0.9 V while the gate nodes charged, held m1 off and waited about 5 us for its 1 uA reference. At fast, -40 C the bias settled 6.9 us after a 1 us ramp (limit 5 us), and the gate node 10.3 us after it at slow, 1.32 V, -40 C.
     - serious
     - The sense pair reaches vlift through an NMOS on vcg, which blocks it until vcg is up and caps vlift at vcg less a vgs (0.49 V or more above the highest working level). The bias now settles within 1.5 us and the gate node within 6 us of a 1 us ramp.
     - startup_fast_ramp and servo_startup_fast_ramp rows (1 us ramp, -40 C and 125 C at each corner).
   * - T3
     - The plan's start-up figures were low (3.0 us at slow, 125 C, not 0 us).
     - minor
     - Corrected. With the vlift cap the 10 us ramp settles within 0.7 us.
     - startup row.
   * - T4
     - Capacitor comments in the bias did not match the measured levels (vcg sags up to 18 mV, the vbn capacitor 0.15 V beyond threshold).
     - minor
     - Comments follow the measured levels.
     - reading of circuit/constant_gm_bias.spice.
   * - T5
     - The gate-side start-up units run on vbp at the unit density and keep 0.029 V of vds - vdsat at fast, 125 C.
     - minor
     - Not mended. They pull the gate nodes up while the gate-side bias leg, whose sink follows the filtered vbn, is still low. No row moves (passband 0.81 dB and THD -56 dBc at ff MOS with wcs passives, 125 C). A bias leg on the unfiltered vbn, whose noise the halves share, would let them go.
     - operating bench (least margin names them at tt and fast, 125 C).


Review of the power-down mode
-----------------------------

The plan for a power-down mode, the move of one path within the kit's MIM area (the servo and the summing mirror's holding capacitors on MOS, 8 pF bypass capacitors and the filter capacitors scaled by 0.974) and a longer pole pair was given to one more reviewer who had no part in it, with only the specification and the plan. The plan named the pull-downs of the bias lines but no sizes, so the cases were worked on the schematic with switch sizes of the reviewer's choosing and decks of the reviewer's own. The built mode was then checked against each case on the extracted cells.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - W1
     - The plan left the shift nodes to discharge through leakage. They stayed near their working level, m2 kept 26 uA to 34 uA a half, and the filter drew 60.5 uA at slow, -40 C and 77.3 uA at tt, 27 C with enable low. At DC the floating loop gate (0.69 V) kept the tap's loop devices on, and the filter drew 0.75 uA at tt and 7.6 uA at ss, 1.08 V, 125 C.
     - blocks the plan
     - The shift nodes and the loop gate are pulled to vss by enable_bar, the input mirror gates are pulled to vdd and the replica legs are cut at their foot. The extracted filter draws 0.42 uA at tt, 27 C and 0.16 uA at slow, -40 C. At 125 C the leakage of the sg13_lv NMOS at zero gate voltage sets the floor (2.5 uA at slow, 7.0 uA at tt, 18.6 uA at fast), so the 1 uA row holds tt and slow at their own temperatures and the datasheet states the rest.
     - off_current row (tt and slow); the off_current bench prints fast, 125 C.
   * - W2
     - A minimum pull-up on each summing node could not hold it against m2's leakage at ff, 1.32 V, 125 C. The summing node sat 91 mV below vdd and each output carried 0.54 uA.
     - must fix
     - The pull-ups are 2 um wide (3 fF on the 18 pF of C3). Each output carries 0.084 uA at fast, 125 C.
     - off_output_current row, every corner at -40 C and 125 C.
   * - W3
     - With hp left floating while off, C1 holds it about 1 V above the input node. When enable rose the input node went to its level within 100 ns and kicked hp to 2.1 V to 2.2 V, above the supply, for about 300 ns.
     - must fix
     - The shift and loop-gate pull-downs of W1 hold hp near vss while off. From enable rising, hp_p reaches 1.259 V at fast, 125 C (1.32 V supply) and 1.158 V at tt, 125 C, on the extracted cells (the wake_up deck with hp saved, run through signoff sim outside the configuration). The tone source keeps driving through power-down, as a mixer left running would, and the input nodes then sit within 20 mV of vss.
     - wake_up row; the run named here.
   * - W4
     - The pole pair at 2 um length adds about 1.6 pF a half on the summing node outside the trim. The -3 dB frequency falls by 4% to 4.5% and the passband deviation at fast, 125 C rises to 0.90 dB.
     - must fix
     - The longer pair was not adopted. The compliance of the 1 um pair is 0.556 V or more at every corner (0.40 V needed), and the 2 um pair drawn on a copy read 0.98 dB to 1.10 dB of passband deviation at tt and fast (doc/failures.rst).
     - compliance row, every corner at -40, 27 and 125 C.
   * - W5
     - The planned fault (the vbn pull-down left out) is not caught, because vbn discharges through its own diode (0.35 uA against 0.26 uA at tt).
     - must fix
     - The planted fault ties the replica switch's gate to vdd, a branch that enable leaves on. It reads 20.0 uA at tt and 14.0 uA at slow.
     - replica_switch_on_vdd fault, caught by the off_current row.
   * - W6
     - The configuration's rshunt of 1e10 ohm from every node adds 27 nA to the off current.
     - minor
     - Stated with the figure in the datasheet (0.17 uA of the 0.42 uA at tt, 27 C).
     - off_current bench.

The reviewer also found the servo stable with its MOS capacitor (62.8 degrees at tt, 84.6 degrees at slow, 27 C), the new pull-downs leaking at most 5.9 nA when on (0.6 mV across the vcg filter at fast, 125 C), the output noise with 8 pF bypass capacitors at 15.0, 11.8 and 19.6 nA at tt, slow and fast, and a wake-up within 5 us at every corner. Mismatch, distortion, the start-up benches with the enable pin and slow enable edges were not worked in that review.

Changes from the plan
---------------------

The present circuit departs from the plan in these places, each reviewed as above. In the third cut m3 carries a 0.47 kOhm rppd in its source and the vcg replica the same drop, the gate-side source runs at a quarter of the unit density from a bias leg of its own with two vbp units beside it for power-up, the shift resistor is 30 kOhm, the level servo's sense pair reaches vlift through an NMOS on vcg, and the bias filters are MOS capacitors (T1 to T5). The power-down mode adds an enable pin, pull-downs on every bias line and floating node and pull-ups on the summing and mirror nodes, and the servo and holding capacitors moved to MOS (W1 to W6). The biquad's gate node drives m1 and m2 through an NMOS source follower, a shift resistor bypassed by 8 pF (10 pF up to the power-down review), and a lift current set by a level servo in the bias cell (D1). m2 and the pole pair carry half of m1's current, so the DC current gain is 0.5 (-6.0 dB by the ratio, -6.34 dB typical with m2's output conductance), and the tap copies 1/13 of the high-pass current. m1's drain follows the summing node through a replica of the pole diode in the vcg leg. The tap uses an NMOS common-gate device that senses hp and drives the gates of the input PMOS and its copy, with a self-biased replica setting the loop device's vds.
