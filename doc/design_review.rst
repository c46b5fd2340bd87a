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
     - Two matched halves cancel the even harmonics (HD2 below -179 dBc in the slow run). HD3 of the biquad is still too high at the lowest-current corner, where m1 carries the 40 uA tone at 64 uA (m 0.62). Not fixed yet.
     - thd row at every corner. ``make review-runs`` (thd): -46.3 dBc at tt and -33.6 dBc at slow, -40 C. Listed in signoff/pending.
   * - R2
     - Rejection from 13 MHz up. A plain diode at the high-pass tap leaves 1/gm in series with C1 and fills the notch.
     - serious
     - The tap is a common-gate regulated input (summing_mirror). It meets 200 ohm to 30 MHz at every corner and temperature.
     - hp_impedance row, 102 to 173 ohm. rejection row, 30.5 to 33.0 dB over 3 corners and 3 temperatures. The loop bench opens the tap loop at the gate of its input PMOS: the gain falls through unity in a notch near 140 MHz with the phase near 0 degrees, and the gain margin is 4.4 to 5.0 dB at about 1.3 GHz, where the models are not characterised.
   * - R3
     - Passband and f3db at slow. The 20 kOhm source per half beside gm3 drops Q.
     - serious
     - C1 and C2 were tuned with the source, the loads, the real tap and the trim bank in place, so G of the input node is included.
     - ac rows: passband 0.14 to 0.70 dB and f3db 4.80 to 5.11 MHz at 8 of 9 points. Fast, 125 C misses, see R5.
   * - R4
     - Class-A headroom at slow, -40 C, where the constant-gm currents fall to about 0.6 of typical.
     - serious
     - The source resistance sits across the inputs and draws no DC. The branches were sized at tt, so the modulation at slow, -40 C is above 0.55 in three of them (below).
     - ``make review-runs`` (operating, slow, -40 C, p half): m1 64 uA (40 uA tone, m 0.62), m3 31 uA, pole diode 69 uA (m 0.58), tap input 31 uA (20 uA blocker, m 0.64), copy 4.8 uA. thd at slow is the row that shows it.
   * - R5
     - Headroom of the m1 and m3 stack at the input node, which closes at fast, 125 C.
     - serious
     - The gate node is shifted down to m1 and m2 by a source follower, which opens the window at every corner but fast, 125 C. There the holding voltage of vcg rises to 0.50 V and m3 drops out of saturation. The next step is a holding voltage that follows vdsat1 plus a fixed margin.
     - ``make review-runs`` (operating): least vds - vdsat of m1 is +0.050 V at slow, -40 C and +0.184 V at fast, 125 C. For m3 it is +0.570 V and -0.059 V, and for the output PMOS +0.711 V and +0.439 V. f3db and passband rows at fast, 125 C (4.29 MHz, 1.66 dB) are listed in signoff/pending.
   * - R6
     - f3db across temperature with the trim code held. gm r of a beta multiplier moves between its inversion limits, and a PMOS pole biased from an NMOS core follows the mobility ratio.
     - serious
     - NMOS core at gm/id 10, near the filter devices. The pole mirror is degenerated with rppd (gm r about 1.7), so its gm follows 1/r.
     - ``make review-runs`` (operating): gm r of the core at -40, 27 and 125 C is 0.876, 0.901, 0.910 at tt, 0.821, 0.858, 0.872 at slow and 0.921, 0.934, 0.934 at fast. ac f3db at the two temperature ends with the code held is within 5.11 to 4.80 MHz except fast, 125 C.
   * - R7
     - The mismatch gain row could not fail when its reference ran on the sample's own mismatch.
     - serious
     - The mismatch command runs its reference on the kit's plain typical sections (tt, typ, 1.2 V, 27 C, code 3, no mismatch) in every sample.
     - mismatch_gain row, which now fails (-1.85 to +0.80 dB, listed). The planted fault that widens m2 by 12% is not built yet.
   * - R8
     - A trim search that writes trim/codes.spice while decks read it breaks a clean-clone run.
     - serious
     - trim/codes.spice is committed and read only, and ``make trim`` writes it. In CI the trim bench (trim/search.py) only compares its searched code with the stored one.
     - CI from a clean clone. trim_code row at tt, slow and fast (codes 3, 0 and 7 searched and stored). The planted fault swapped_skew, which maps the slow and fast codes to the opposite skew, fails it with a code error of 7.
   * - R9
     - Output noise budget: m1's drain noise reaches the output at unity, and the copy device is not scaled by k.
     - minor
     - m1 and m2 at l 1 um. The follower's noise at the shared gate of m1 and m2 is cancelled in band, because both devices see it.
     - noise row: 18.4 nA at tt, 15.0 at slow, 21.8 at fast. The per-device listing at fast is not run yet.
   * - R10
     - Q at the ends of the trim range when every capacitor shares one unit.
     - minor
     - Each capacitor has its own unit sized to its step (design/trim_bank.py).
     - trim_caps deck on the bank alone at tt: every code within 0.03% of its law. On the whole filter the ac rows run slow at code 0 and fast at code 7.
   * - R11
     - Crossings outside CI cannot be mapped by the skew parameter.
     - minor
     - A crossing passes its own code with ``--at trim_code=N``.
     - ``make crossings`` at six crossings at 1.08 V, each with its own searched code (doc/crossings.rst). At ss MOS with bcs passives the search picks code 6, which gives 4.74 MHz, 0.33 dB and 31.4 dB at -40 C.
   * - R12
     - A 5 kOhm load limits the output at 1.08 V.
     - minor
     - 2 kOhm rppd loads in every bench.
     - operating: output PMOS margin +0.37 V or more at every point.
   * - R13
     - The regulated tap's loop had no current in the supply budget.
     - minor
     - The tap takes about 190 uA for both halves at tt, in the total.
     - supply row: 0.970 mA at tt.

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
     - m3 carries most of the band-pass current near the band edge, so a full-scale tone there modulates it hard at slow, -40 C, and no row looked at it.
     - Still open. m3's bias was raised from the plan's 30 uA to 60 uA at tt, and a row of the project's own (thd_edge, 40 uA at 3.5 MHz) now covers it.
     - thd_edge: -45.0 dBc at tt, -34.0 at slow, -58.7 at fast. Listed in signoff/pending.
   * - P2
     - The degeneration that THD relies on does not fit the headroom at 1.08 V.
     - Still open. m1 and m2 are not degenerated, because the follower stack already uses the headroom. The pole mirror is degenerated at gm r 1.7 with 0.14 V of i r at tt, and its output keeps +0.37 V of margin. THD at slow misses.
     - thd and operating, as R1 and R5.
   * - P3
     - C1's switches sit at hp, where the gate drive is short, and the slow corner (code 0) hides it.
     - Fixed. The switches are NMOS on the input side (0.19 to 0.50 V DC), sized so that Ron C stays below 0.25 ns at slow, 1.08 V with the real overdrive of about 0.17 V.
     - ss MOS, bcs passives, 1.08 V, -40 C: codes 3 to 7 step the frequency evenly (5.70, 5.34, 5.02, 4.74, 4.49 MHz).
   * - P4
     - The start-up row passes when the bias never starts, since the final value is then the leakage.
     - Fixed. The deck takes its reference from the live operating point and prints no figure unless the settled current is within 2% of it. A 10 ms ramp runs in a row of its own.
     - startup and startup_slow_ramp rows. With the start-up device's gate tied off at tt, -40 C the block bench gave no figure.

Changes from the plan
---------------------

Two changes were made while the first cut was built and have not had a review of their own. The biquad's gate node drives m1 and m2 through an NMOS source follower loaded by rppd, to open the input-node window (R5). The regulated tap uses an NMOS common-gate device that senses hp and drives the gates of the input PMOS and its copy, instead of a PMOS flipped follower, because the follower's gate reference would sit near 0.1 V at slow.
