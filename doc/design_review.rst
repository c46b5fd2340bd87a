Design review
=============

The plan of the filter was reviewed before any circuit existed, by readers who had only the requirements and the plan. The findings R1 to R13 are theirs, in the project's terms, and a second reading of the plan added the cases P1 to P4. The first cut was then read by one reviewer (D1 to D5), and the second cut, which changed the biquad's level shift, the DC current gain and the bias, was given with its netlists to one more reviewer who had no part in it (V1 to V10). Each table gives what the present circuit (the second cut) does about each case and the run that covers it. A figure marked extracted comes from the three drawn cells' extracted netlists with the pole mirror and the bias as schematics; one marked schematic comes from the schematics alone. No figure here comes from a model.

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


Changes from the plan
---------------------

The present circuit departs from the plan in these places, each reviewed as above. The biquad's gate node drives m1 and m2 through an NMOS source follower, a 20 kOhm shift resistor bypassed by 10 pF, and a lift current set by a level servo in the bias cell (D1). m2 and the pole pair carry half of m1's current, so the DC current gain is 0.5 (-6.0 dB by the ratio, -6.34 dB typical with m2's output conductance), and the tap copies 1/13 of the high-pass current. m1's drain follows the summing node through a replica of the pole diode in the vcg leg. The tap uses an NMOS common-gate device that senses hp and drives the gates of the input PMOS and its copy, with a self-biased replica setting the loop device's vds.
