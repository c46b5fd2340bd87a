Design failures
===============

Each entry gives what failed, its cause and the fix. The entries up to the THD at slow, -40 C were found in schematic simulations of the first cut. Those from the loop gain's sign on were found on the second cut, on the schematic unless the entry names the drawn cells.

Input-node window closed at fast, 125 C
---------------------------------------

With m1's gate on the C2 node, a sweep of vcg on m1 and m3 alone found no input-node voltage at fast, 125 C that kept both devices saturated (gds/gm below 0.1). The gate node sits at vgs1, which is only about 0.23 V there, and vdsat1 plus vdsat3 is larger. Shorter m1 devices have a higher threshold but fail the matching of m1 and m2. The fix is a source follower between the C2 node and the gates of m1 and m2, which lifts the C2 node by its vgs. The window still closes at fast, 125 C on the whole filter (see below).

m3 in triode at fast, 125 C
---------------------------

The ac rows at fast, 125 C give 4.29 MHz and 1.66 dB. The constant-gm currents there are 1.9 times typical, the holding voltage of vcg follows its i r to 0.50 V, and m3 keeps -0.06 V of vds - vdsat. Widening m3 to 18 um (3 um fingers, matched by the replica) gained about 0.2 MHz but did not close it. The second cut references the gate node to vdd through a level servo (see below), and m3 keeps 0.149 V at fast, 125 C.

DC gain lost to m2's output conductance
---------------------------------------

The first pole mirror (gm r of 2, 1.8 kOhm) left about 2.8 kOhm at the summing node, and m2's gds of about 45 uS took 10% of the low-pass current (-0.9 dB). At 1.5 to 1.9 times the current at 125 C the summing node fell to 0.30 V, m2 left saturation and the gain dropped to -4.6 dB at tt, 125 C. The fix was a wider diode (gm/id 13), degeneration of 1.2 kOhm (gm r about 1.7) and wider m1 and m2 (19.2 um, lower vdsat). The gain still fell with temperature, to about -1.8 dB at slow, 125 C. The second cut halves the low-pass current (m2 is half of m1), lowers the pole diode's degeneration to 0.6 kOhm, lengthens m1 and m2 to 2 um and holds m1's drain a fixed step below m2's, so the DC gain at slow lies within -0.35 to +0.13 dB of its typical value over the mismatch run.

Pole mirror output resistor left at the old value
-------------------------------------------------

When the diode's degeneration was changed to 1.2 kOhm, the copy's resistor was left at 1.8 kOhm. The output then carried 90 uA against 120 uA in the diode, and the dc gain read -3.4 dB. Both resistors now have the same size.

Live operating point not found at slow, -40 C
---------------------------------------------

The start-up deck took its reference from an operating point with node sets. At slow, -40 C every stepping method failed, ngspice fell back to a transient operating point and landed in the zero-current state (0.08 nA), so the deck rejected a run that had started. The trim bank's switched-off plates are held only by leakage there, which starves the Newton iteration. The fix is ``rshunt=1e12`` in the options of every simulation (1 pA per volt, far below the leakage it stands for).

Operating points by transient on the extracted core
---------------------------------------------------

With ``rshunt=1e12`` the direct operating point of the whole filter failed on the extracted core in every mismatch sample at slow, -40 C and in every typical reference run: dynamic gmin, true gmin and source stepping all failed, and ngspice fell back to a 10 us transient, about 20 s a run instead of 3 s. Swapping one extracted cell at a time for its schematic showed the drawn trim bank as the cause: its switched-off plates are split into many small nodes, each held only by the leakage of its switch fingers. A sweep of ``rshunt`` from 1e9 to 1e12 on three decks (typical reference, a slow -40 C and a slow 125 C sample) found every operating point directly from 3e10 down, and at 1e11 and 1e12 some fell back again. The options now hold ``rshunt=1e10`` (100 pA per volt); it moves the output's rest voltage by 0.1% against the 1e12 run of the typical reference, and that reference's DC gain reads 0.005 dB above its transient fallback with 1e11 (signoff sim of the mismatch bench at slow, 8 samples). The 16 mismatch runs that were checked (8 samples at each temperature end) and the ac, noise, loop, supply and hp impedance benches at tt now find their operating points directly, and the mismatch bench runs about five times faster.

Time step too small on the 10 ms ramp
-------------------------------------

At fast, -40 C the slow start-up ramp stopped with a time step too small near 4.3 ms. The trim pins were held at the final vdd by fixed sources while the supply ramped, so their buffers were driven far above their own supply. The rails of the trim pins now follow vdd, and the largest step is a fifth of what it was.

Copy of the high-pass current low by 3%
---------------------------------------

The tap's input PMOS sat at a source-drain voltage well below that of its copy, which feeds the summing node near 0.5 V, and the copy read 2.6% to 3.5% low. A 2.5 kOhm rppd in the input device's drain moves its voltage towards the copy's, and the copy is now within 1.4% at 27 C (hp_impedance runs). It was still 2.5% to 5.6% low at 125 C. The revised tap replaces the resistor by an NMOS diode (see below).

Bias current moved with the supply
----------------------------------

The NMOS of the beta multiplier changed its current by about 8% across 1.08 V to 1.32 V through its drain voltage. A cascode on the resistor's device, biased from the vcg replica, removes that part. The unit current still moves 4% to 5% across the supply range, mostly through the PMOS mirror, which has no room for a cascode at 1.08 V.

Finger width moves the threshold
--------------------------------

At equal total width, a 16 um single finger carried 3.5 times the weak-inversion current of an 8 um finger in the kit's models. Every ratioed pair in the bias and the replica of m3 therefore uses fingers of the same width.

THD at slow, -40 C
------------------

THD is -33.6 dBc at 1 MHz and -34.0 dBc at 3.5 MHz at slow, -40 C, against -40 dBc. It is HD3 of the biquad, where m1 carries the 40 uA tone at 64 uA (m 0.62). The second cut runs m1 at 190 uA at tt (105 uA at slow, -40 C) and m3 at 120 uA, within the supply because m2 and the pole pair carry half of m1's current, and reaches -42.6 dBc at 1 MHz and -41.8 dBc at 3.5 MHz there on the extracted core.

Loop gain read with the wrong sign
----------------------------------

The loop bench showed the tap loop falling through unity in a notch near 140 MHz, with a gain margin of 4.4 to 5.0 dB near 1.3 GHz. The current ratio of the double injection had its sign reversed, so a break loaded on both sides read false feedback, and a break between two plain capacitors read -0.6 instead of zero. The sign is corrected and tested on loaded loops with a known answer (tests/test_loop.py). The first cut's tap loop then reads 55 degrees and 16.6 dB.

Tap sink in triode when hot
---------------------------

The vbn sink of the tap kept -0.02 to -0.11 V of vds - vdsat at 125 C at every corner. The replica's constant-gm i r drop nearly doubles from -40 C to 125 C and pulls hp down, while the vdsat of a vbn device rises to 0.27 to 0.31 V. The loop device's drop now comes from a self-biased replica as half of vdd - vsg, and the sink is a low-density device biased from a local reference.

Resistor sink takes the high-pass current
-----------------------------------------

A resistor from hp to vss needs no headroom, but its conductance takes G Z of the hp current, about 4.7% of the copy. An NMOS sink is used.

Self-biased tap currents too low when hot
-----------------------------------------

With every tap current self-biased, the currents stayed flat over temperature and the hp impedance reached 239 ohm at slow, 125 C. The branch currents follow vbn again, and only the loop device's vds is self-biased.

Copy error over the summing-node window
---------------------------------------

With the summing node moved between 0.45 V and 0.75 V, the 1/13 copy of the tap spans 4.5% to 6% at slow and 3.2% to 3.7% at tt, because of DIBL in the 0.5 um pair at 0.33 V of vsd. Longer devices lift the hp impedance above 200 ohm. A drain diode centres the input device's drain on the window, and the error at the resting point stays within -0.4% to +2.9% (hp_impedance bench, schematic). Still up to 3.5% at the window's ends, which the rejection rows absorb (29.8 dB or more on the extracted core).

Follower shift too small when hot
---------------------------------

With the follower alone between the gate node and the gates of m1 and m2, the gate node sat at vgs1 plus one weak-inversion vgs, which falls by about 0.2 V from -40 C to 125 C while the room the gate-side source and m3 need grows. The second cut adds a 20 kOhm shift resistor, bypassed by 10 pF, carrying a lift current from a servo that holds the gate nodes near vdd minus a PMOS vsg at low density plus an i r drop. At slow, -40 C the follower alone already holds them low enough and the servo is idle.

Level of the servo falling with temperature
-------------------------------------------

With the sense pair's level set by its vsg alone, the level fell by about 0.07 V from tt, -40 C to fast, 125 C, while the vdsat of the gate-side source rises. Either m3 at tt, -40 C or the gate-side source at fast, 125 C kept less than 0.1 V. A 120 kOhm resistor in the sense pair's sources, with eight-finger sense devices, makes the level flat at about 0.41 V over the corners.

gm r of the core falling with temperature
-----------------------------------------

When m1's drain was made to follow the summing node, the core's cascode gate (then vcg) rose with it, and the wide core device's drain sat at 0.31 V cold and 0.27 V hot. Its vds then fell to 0.14 V at 125 C, and gm r of the core fell 8% from -40 C to 125 C, which moved the -3 dB frequency with temperature. The cascode gate now has a leg of its own (a diode on an i r string), and gm r rises by 1% to 4% from -40 C to 125 C as in the first cut.

m3 short of room at tt, -40 C with m1's drain at the summing node
-----------------------------------------------------------------

With m1's drain held equal to the summing node, m3 kept 0.04 to 0.06 V at tt and fast, because the input node sat 0.1 V higher than the first cut's. A denser replica of the pole diode (2.1 um at 5 uA against the pole diode's 12 um fingers at about 7.5 uA) holds m1's drain about 0.11 V below the summing node, and the least margin is 0.105 V. The fixed step costs about 1% of DC gain drift over the corners, which the mismatch_gain row includes.

f3db of the mismatch run spread by the bias core
------------------------------------------------

The mismatch run spread the -3 dB frequency at slow, -40 C over 4.60 to 5.85 MHz (sigma 5.9%), because the 2 um2 and 8 um2 devices of the beta multiplier and its 9 um2 PMOS pair moved the unit current. The core's NMOS devices are now 16 times larger (l 4 um, 2 um fingers), and the PMOS pair 36u/4u. The spread is 4.84 to 5.18 MHz (sigma 1.6%). The PMOS pair's length differs from the sources' 1 um, so the units carry about 12% less than the pair's ratio suggests, which the core resistor makes up.

No operating point for some mismatch samples
--------------------------------------------

At slow, -40 C the ac runs of up to 24 of 30 mismatch samples stopped with no operating point, depending on the options tried. Every stepping method failed, and the transient fallback stopped with a time step too small under trapezoidal integration. Gear integration in every run's options lets the fallback finish, and all 60 samples run.

Time step too small on the 10 ms ramp at slow, -40 C
----------------------------------------------------

With the level servo added, the 10 ms start-up ramp stopped at 8.2 ms at slow, -40 C with a time step too small on in_p. The largest step of both start-up decks is now a tenth of a nanosecond for each microsecond of ramp, half of what it was, and every run settles.

Wide-m2 fault hidden by the reference run
-----------------------------------------

The planted fault that draws m2 12% wide in both halves passed mismatch_gain (-0.45 to +0.22 dB), because the reference run used the same netlist and moved with it. The samples are now held to the datasheet's typical DC gain (-6.34 dB), and the reference run on the kit's typical sections checks that value in a row of the project's own (typical_gain, within 0.1 dB). The fault now fails both rows. In CI the fault must also rebuild the drawn biquad, whose script refuses fingers of unequal width in one group, so a 12% wider m2 did not build. The planted fault gives m2 one more two-finger unit a half instead, in the netlist and the group alike.

hp impedance above 200 ohm on the first drawn summing mirror
------------------------------------------------------------

The first drawn summing mirror collected every net on a strap in a channel beside the rows, 0.7 um apart. Each track then ran the whole row width to the channel, and the mirror node carried about 80 fF of wiring (5 fF estimated), much of it to the other half's mirror node. The extracted hp impedance rose to 167 to 298 ohm, against 109 to 173 ohm on the schematic, and the p half read up to 44 ohm worse than the n half. The fix places each strap over the rows near the middle of its own connections, 2 um apart, with the p and the n half's straps on either side of the shared ones. The drawn mirror now gives 105 to 182 ohm.

Trim bank halves 1.2 to 1.6% apart
----------------------------------

The first trim bank ran its buses in port order (``in_p in_n hp_p hp_n``), so in_n ran beside hp_p over the whole block and its coupling added to the p half's C1. The halves of the extracted bank differed by 1.2 to 1.6%. The buses of each half now lie together and the lower channel takes them in reverse, which brings the difference to 0.05%.

Gate and summing nodes coupled in the redrawn trim bank
-------------------------------------------------------

The first drawing of the trim bank for the revised capacitors ran the C2 and C3 buses of each half side by side (``gate_p sum_p``), and extended the buses of the C2 and C3 array 300 um to the strap channel. The extraction gave 497 fF from gate_p to sum_p and 1.13 pF in all on sum_p, and the filter's -3 dB frequency at tt fell 4.6% below the schematic's (4.72 to 4.79 MHz against 4.94 to 5.03 MHz). A static track now lies between every two signal tracks of that array, and the array is aligned with the strap channel. The coupling is below 9 fF, sum_p carries 0.68 pF, and the frequency lies 2.9 to 3.1% below the schematic's.

Trim bank halves 0.09% apart after the strap reordering
--------------------------------------------------------

With the n half's straps at the far side of the strap channel, each n bus ran up to 16 um farther than its p twin, and the halves' C3 differed by 0.09% at slow. Every bus now runs to the far side of the channel, and the difference is 0.011% at most.

hp impedance near its limit on the redrawn summing mirror
---------------------------------------------------------

The first drawing of the revised tap placed each strap at the middle of its own taps. With the halves interleaved in every row, the p and n straps of each node then stood side by side, and the extracted hp impedance reached 198.5 ohm at slow, -40 C against 200 ohm (163.2 ohm on the schematic). The straps now stand in a fixed order with the halves apart, and the tracks below each row keep the p half's nets and the n half's nets on either side of the shared ones. The coupling from hp_p to hp_n fell from 17 fF to 7 fF, and the impedance to 186.1 ohm.

hp impedance bench could not run on the extracted mirror
--------------------------------------------------------

The hp impedance bench also printed the headroom and branch currents of the revised tap from device probes (``@n.xdut.xmloop_p...``). Extraction renames the devices, so every run on the drawn mirror stopped with an ngspice error and the row got no value. The probes moved to a bench of their own (``tap_operating``) that runs on the schematic, and the hp impedance bench keeps only node voltages and source currents.

Planted layout fault read as a check that could not run
-------------------------------------------------------

With the pSD implant of the ties removed, the rule script found N+ in the trim bank and no contacted tie, and stopped with an error. The lub_distance row then had no value, which signoff does not count as catching the fault. A cell with N+ and no tie now reads 1,000,000 um, which fails the row.

Total MIM of the trim bank above MIM.gR
---------------------------------------

The kit's DRC deck reports MIM.gR on the trim bank: 285,967 um2 of MIM against a recommended 174,800 um2 on a chip. C1, C2 and C3 of both halves need 255,965 um2 of plates at the top code, and the dummy plates 29,983 um2, so no drawing removes it. The capacitors follow the biquad's transconductances (C1 about gm3 Q/w0, C2 about gm1/(w0 Q)), and those follow the currents that THD needs at slow, -40 C. Three changes were tried. The first two were simulated on the schematic (ac at tt, thd at slow), and the third was estimated from the gm/ID tables in design/tables:

1. m3 degenerated by 370 ohm (gm r about 1), its replica by 24 times that: C1 falls from 100 to 53 pF, but the sum of the three capacitors still needs about 182,000 um2 of plates, and m3 keeps only 0.074 V at tt, -40 C.
2. Every current 0.8 of its value (core resistor 36.4 um) with the capacitors scaled to match: the supply falls to 0.875 mA, but THD at slow, -40 C rises to -39.7 dBc against the specification's -40 dBc, and the plates still need about 185,000 um2.
3. m1 and m3 at half their gm/ID at the same currents: their vdsat rises by about 0.1 V, which the input-node window at slow, 125 C and at tt, -40 C does not have (m1 and m3 keep 0.105 to 0.11 V there as drawn).

Open: the drc check of the trim bank stays listed. Halving the capacitors needs more headroom than 1.08 V leaves, or a linearisation of m1 other than degeneration.

Model gate node pinned by a voltage source
------------------------------------------

The first block benches held the biquad's input and gate nodes at the filter's rest levels with voltage sources. Under mismatch the level servo of the block's own bias then drove against the held gate node and wound up, and one sample read a negative gm1. Held nodes also fixed m3's current by its gate-source voltage, so gm3 spread 14% where the filter's loop holds it (``signoff sim signoff/homodyne_pipe.toml model --corner tt``, extracted core, 1.08 V run). The two nodes now reach their sources through 1 F, so the biquad's loop sets their rest levels as in the filter, and the spread of gm3 is 1.2% at tt.

Model m2 share 8% high
----------------------

m2's share of m1's current read 0.55 from the block bench against 0.51 from the devices (model bench at tt, extracted core), because m3's drain sits on the gate node and its output conductance (0.14 mS at tt) enters the input node's current as well. The model now carries gds3 from the device operating point in all four terms of the biquad's node equations.

Model DC gain 0.37 dB high
--------------------------

With the pole mirror bench alone, the model's DC gain read -5.97 dB against -6.34 dB on the transistors (model bench at tt, extracted core). The drains of m2 (26 uS) and the tap copy share the summing node with the pole diode (0.6 mS) and take 4% of the current. The model now loads the summing node with both drain conductances, and its DC gain is within 0.002 dB of the transistors at the three corners.

Noise shares that summed to twice the total
--------------------------------------------

The integrated per-device noise that ngspice writes in the noise2 plot summed, in power, to 32.6 nA where the total read 15.3 nA (the noise deck at tt on the extracted core, run by hand with the per-device listing), and a device's own figure did not match its parts. The listing by device now integrates each device's spectrum from the noise1 plot, which sums to the total within 0.01%.

Model yield lowered by the level servo
--------------------------------------

The first yield at fast, 1.08 V read 99.45% (``signoff sim signoff/homodyne_pipe.toml model --corner tt,slow,fast --at vdd=1.08``, extracted core), with a gm1 spread of 6.6% and samples from 4.46 to 5.36 MHz. Below about 100 kHz the level servo of a mismatched block bench turns part of each half's drive into common mode, which moves both halves' gm1 at 10 kHz in opposite senses (1.0 and 2.7 mS in one sample) while their mean stays within 0.3%. The filter's differential output cancels that share, but the yield draws the halves apart and kept it. The shift network is now fitted from 150 kHz up, the gm1 spread is 1.3% to 1.4% at the three corners, and the yield is 100% at each (2000 samples, -3 dB from 4.82 to 5.06 MHz at slow against 4.77 to 5.08 MHz in the 60 transistor mismatch samples).

vcg filter on an NMOS gate capacitor
------------------------------------

The bias filters were moved from MIM to MOS capacitors. An NMOS gate on vcg (0.69 to 1.14 V over the corners) leaks up to 0.59 nA/um2 at fast, 125 C in the kit's models, against 0.11 nA/um2 for a PMOS whose gate is on vss and whose well is on vcg (a 10 um by 10 um device swept from 0.2 to 1.1 V at tt, slow and fast and -40, 27 and 125 C, in a deck outside the configuration that was not kept). With the 10.8 pF of the vcg filter behind 100 kOhm, the NMOS would hold vcg about 50 mV below its replica, because the drop is the leakage density times the filter's time constant over the capacitance density, whatever the sizes. The vcg capacitors are now PMOS with the gate on vss, and vcg sits 0.5 to 9 mV below the replica (2.5 mV at tt) in a power-up run of the schematic at the three corners, both supply ends and -40, 27 and 125 C (also a deck outside the configuration). vbn (0.36 to 0.48 V) keeps NMOS capacitors, whose leakage moves it by 2.2 mV at fast, 125 C and 0.2 mV at tt.

Bias start-up delayed by MOS capacitors
---------------------------------------

With vcg, vbn, vbp and the servo capacitor all MOS, the bias settled 5.14 us after the end of a 10 us ramp at slow, 125 C, against a limit of 5 us. With MIM it had settled within the ramp (``signoff sim signoff/homodyne_pipe.toml startup --corner tt,slow,fast --at temp=-40,125``, extracted core with the bias schematic). The servo capacitor, as a PMOS to vdd, lifts vlift and the lift sinks with the supply. The start-up also releases once vcg_raw rises, and the 1 uA that the MIM drew through the vcg filter during the ramp had held vcg_raw down until the core current was well up. A MOS capacitor in depletion draws little of that, so the kick ends near 1 uA of core current. The cascode gate of the core then sits near 0.15 V, the wide device stays in triode and the core stays near 1 uA until the ramp ends (power-up runs of the schematic at tt and slow, 125 C, outside the configuration). With the vcg filter on MIM and the servo capacitor a PMOS, the core still settled 1.23 to 3.32 us after the ramp. The servo capacitor is MIM again (6,659 um2), and the same command gives 0 to 2.05 us for the core (worst at tt, 125 C) and 0 to 6.31 us for the gate nodes (worst at slow, 125 C), against 0 us and at most 4.33 us with every bias capacitor MIM. Open: the start-up's release still depends on the load of the vcg filter, and would be better tied to the core current.

MIM.gR after the narrow dummy ring
----------------------------------

The dummy ring of the trim bank is now drawn as 2 um MIM strips in place of 8 um ones. Each strip is the narrowest that holds one row of Vmim under a TopMetal1 strap of the 1.64 um minimum width with 0.18 um of MIM beside it, and it keeps its inner edge where the 8 um ring had it, so the outer plates see the same neighbour. The ring's MIM falls from 30,002 um2 to 7,549 um2 and the cell's from 285,967 um2 to 263,513 um2, which still exceeds MIM.gR (``signoff run signoff/trim_bank.toml``, drawn cell: LVS matched, MIM.gR its only DRC finding, half_delta 0.011%, LU.b 6.84 um, no wide-metal violation). Open: the plates alone need 255,965 um2.

Trim bank MIM with m3 degenerated
---------------------------------

Two more changes were simulated on the schematic after the three above. Each degenerates m3 with rppd in its source, gives the vcg replica a resistor of the same drop so that the input node still follows the summing node, and biases the gate-side source from a leg of its own at a third of the unit density (three unit fingers on one vbn unit), which lowers its vdsat at ss MOS with bcs passives, 1.08 V, 125 C from 0.260 V to 0.193 V in the fourth change. Neither degenerates m1 and m2, because the stack of the gate-side source, m3 and m1 has no room left for their drop at ss MOS with bcs passives, 1.08 V, 125 C once m3 takes its own.

4. m3 at 90 uA (11 fingers) with 0.34 kOhm, m1 and m2 at twice their width, the shift bypass at 5 pF, a standing 5 uA pull-up into each shift node so that the level servo can lower the gate nodes, and the sense resistor at 73 kOhm. Refitted to C1 44.3 pF, C2 32.1 pF and C3 22.9 pF, the plates need 169,116 um2 at the top code, and the searched codes are 1, 3 and 7 at slow, tt and fast. The ac rows hold at the three corners and temperature ends (f3db 4.76 to 5.09 MHz, passband 0.30 to 0.81 dB, rejection 32.7 dB or more), and the 8-sample mismatch run gives -0.39 to +0.07 dB. THD at slow reads -40.8 dBc at 1 MHz and -38.4 dBc at 3.5 MHz, the biquad loop keeps 36.0 degrees at slow, and the supply at tt is 1.096 mA. The wide m1 sits nearer weak inversion, m3 carries the 3.5 MHz tone at a modulation of about 0.5 at slow, -40 C, and the smaller bypass moves the shift network's doublet towards the loop's crossover. At the crossings the gate-side source keeps 0.062 V at ff MOS with wcs passives, 1.08 V, 125 C, and the passband reaches 1.36 dB at ss MOS with bcs passives, 1.08 V, -40 C (code 6).
5. m3 back at 117 uA (14 fingers) with 0.47 kOhm (gm r about 1), m1, m2 and the 10 pF bypass as drawn, with the bias leg, the pull-up and the servo of the fourth change. THD at slow is -42.1 dBc at 1 MHz and -41.1 dBc at 3.5 MHz, the biquad loop keeps 41.5 degrees at slow, and the supply at tt is 1.072 mA against 1.052 mA for the filter as drawn. A fit of the fourth change's ac response at tt with m1 at its drawn width and the 10 pF bypass puts C1 near 54 pF, C2 near 27 pF and C3 near 21 pF, about 173,000 um2 of plates at the top code, so this change was not refitted.

The runs were ``signoff sim signoff/homodyne_pipe.toml trim --corner tt,slow,fast --schematic``, then with the searched codes stored ``signoff sim signoff/homodyne_pipe.toml ac --corner tt,slow,fast --at temp=-40,27,125 --schematic``, ``signoff sim signoff/homodyne_pipe.toml thd thd_edge loop --corner tt,slow,fast --schematic``, ``signoff sim signoff/homodyne_pipe.toml supply --corner tt --schematic``, ``signoff sim signoff/homodyne_pipe.toml mismatch --corner slow --at temp=-40,125 --samples 8 --schematic``, ``signoff sim crossings/crossings.toml ac --corner ss_bcs_hot --at trim_code=6 --schematic`` and ``signoff sim crossings/crossings.toml operating --corner ff_wcs_hot --schematic``, all on the schematic. The noise row was not measured, because the noise bench's listing by device finds m3 by its terminals and stops on a degenerated m3. The operating bench takes m3's vds from the gate and input nodes, so with a degenerated m3 it counts the resistor's drop as margin and needs m3's source node instead.

Refitted by a least-squares match of the ac response at tt, code 3, to the prototype (100 kHz to 11 MHz), the fifth change needs C1 near 37 pF, C2 near 39 pF and C3 near 18 pF, because the fit moves part of the response from C1 and C3 into C2, and the plates then fit MIM.gR. The filter takes this route, with the changes to its start-up, level and supply below.

Gate node held at vdd after power-up
------------------------------------

With the whole gate-side source on its own bias leg, the bias start-up at slow, -40 C settled 7.9 us after the 10 us ramp (the limit is 5 us) and the function row read -15 dB there (``signoff sim signoff/homodyne_pipe.toml startup tran --corner slow --at temp=-40 --schematic``, schematic). The leg's sink follows vbn, which its filter delays, so the gate nodes stayed low while vdd rose. The level servo saw them low, wound vlift up to 0.86 V and held m1 off through the lift sinks, and the gate nodes sat at vdd until the servo's 1 uA reference had discharged its capacitor, about 17 us from the start. Two vbp units of each gate-side source now pull the gate node up with vbp, and the same run settles in 2.1 us with the servo settled in 5.7 us.

Gate-side source short of room when hot
---------------------------------------

With the gate-side source at a third of the unit density and the sense resistor at 52 kOhm, which gives m3 and its degeneration room at -40 C, the level servo held the gate nodes about 0.32 V below vdd, and the gate-side source kept 0.075 V at tt, 125 C and 0.040 V at fast, 125 C (``signoff sim crossings/crossings.toml operating --corner tt,slow,fast --at temp=-40,125 --schematic``, schematic). The servo's level falls with the threshold of its sense pair and rises too little with temperature to follow the vdsat of the gate-side source. The gate-side source now runs at a quarter of the unit density and the sense resistor is 77 kOhm, so the source keeps 0.105 V at fast, 125 C and m3 keeps about 0.10 V at tt, -40 C once its resistor's drop is taken off the bench's figure. The crossings still keep less: the gate-side source 0.078 V at ff MOS with wcs passives, 1.08 V, 125 C, m3 about 0.09 V at ff MOS with wcs passives, 1.08 V, -40 C, and m1 0.038 V at ss MOS with bcs passives, 1.08 V, 125 C (``signoff sim crossings/crossings.toml operating --corner ss_bcs_hot,ff_wcs_cold,ff_wcs_hot --schematic``). Open: a level that tracks that vdsat rather than a sense threshold, and an input node that rises when hot.

Supply above its budget with the gate-side bias leg
---------------------------------------------------

The gate-side source's own leg adds one vbn unit, and with the source at 36 fingers the supply at tt read 1.054 mA against 1.052 mA before the change (``signoff sim signoff/homodyne_pipe.toml supply --corner tt --schematic``, schematic). One finger fewer a half brought it to 1.043 mA but THD at slow to -41.1 dBc. The follower sink is now one vbn unit and the shift resistor 30 kOhm, so the lift that sets the gate level is smaller, and the supply reads 1.048 mA with THD at slow at -41.7 dBc (1 MHz) and -42.5 dBc (3.5 MHz).

Model yield lowered by the open level servo
-------------------------------------------

With m3 degenerated, the model yield at tt, 1.08 V read 97.85% against 99% (``signoff sim signoff/homodyne_pipe.toml model --corner tt``, extracted core). The gm1 spread was 6.7% and the samples ran from 4.35 to 5.45 MHz. The biquad's block benches hold the gate nodes, so the level servo runs open loop there. Under mismatch its sense pair turns the differential drive into a lift current that grows as 1/f, and in one sample m1's transconductance read 6.2 mS and 7.2 mS in magnitude at 10 kHz in the two halves against 1.7 mS, and was still 8% off at 150 kHz, above which the shift network was fitted. In the filter the servo's own loop holds that common mode down. vlift is now held for AC through 1 F in the block benches, and the fit takes the whole run again. The same command at tt, slow and fast gives a gm1 spread of 0.8% to 2.0% and a yield of 100% at each corner.

Class-AB tap not adopted
------------------------

A class-AB high-pass tap was drawn and simulated on the second cut's biquad (one sense unit on the mirror node against a replica of the sink, a deficit diode driving a 13-unit pull-down on hp, a cascoded 1/13 copy of the pull-down into sum and a 40 ohm series resistor at the plate port). The entries below record what it met. The filter keeps the class-A tap: the best class-AB variant still misses the stretch row im3 at slow (-41.8 dBc against -45 dBc on the extracted core), and it takes 33 uA more at tt (1.085 mA against the specification's 1.1 mA), 3.5 degrees of the tap loop's phase margin at slow (41.2 degrees against 40) and the last 0.1 V of headroom from three of its devices (the loop device 0.095 V and the pull-down copy 0.076 V at slow, 125 C, the sense device 0.059 V at fast, 125 C; ``signoff sim signoff/homodyne_pipe.toml tap_operating --corner tt,slow,fast --at temp=-40,27,125 --schematic``). Those binding margins are worth more than 3 dB on a stretch row that still misses.

Pull-down copy high without a cascode
-------------------------------------

The first copy of the class-AB pull-down drained straight into sum. In weak inversion its output conductance is large, and sum sits 0.2 V to 0.3 V above hp, so the copy read 8% to 15% high with the pull-down group at 1 um (copy_error of ``signoff sim signoff/homodyne_pipe.toml hp_impedance --corner slow,tt,fast --schematic``, schematic). A cascode on the loop gate now holds the copy's drain at the level of hp. At 4 um the cascode ran denser than the loop device and the copy read 2% to 5% low, and at 16 um the error is -0.1% to -1.1% at rest and -2.4% at worst over the sum window (same run).

Biquad phase margin lost to the pull-down's loop gain
-----------------------------------------------------

With the pull-down's gain equal to the input's, the biquad loop's phase margin at slow fell from 44.9 to 39.8 degrees (``signoff sim signoff/homodyne_pipe.toml loop --corner slow,tt,fast --schematic``, schematic). The added loop gain lowers the tap's resistive part below 3 MHz from 73 ohm to 44 ohm, and that resistance in series with C1 had given the biquad loop its lead near the 4.2 MHz crossover. An rppd between C1's plate and hp restores it (see below for its value), and the margin is 43.1 degrees at slow on the schematic and 43.0 degrees on the extracted core (loop bench as above, and without ``--schematic``).

Filter response moved by the series resistor
--------------------------------------------

The first series resistor was 55 ohm (4 um by 0.8 um). With it the -3 dB frequency fell by about 3.5% (4.70 MHz at tt, 27 C against 4.86 MHz), the passband deviation at tt, 125 C rose to 0.91 dB and the least rejection at fast, 125 C fell to 27.3 dB (``signoff sim signoff/homodyne_pipe.toml ac --corner tt,slow,fast``, extracted core), and the trim search chose codes 2 and 5 at tt and fast against the stored 3 and 6 (``signoff sim signoff/homodyne_pipe.toml trim --corner tt,slow,fast``, extracted core). The biquad's w0 and Q follow the resistive part of the impedance in series with C1, about 70 ohm with the class-A tap, and the resistor added to the pull-down's lower impedance made it about 95 ohm. The resistor is now 5 um by 0.5 um, and on the schematic at tt the -3 dB frequency is 4.96 MHz to 5.08 MHz against 4.94 MHz to 5.03 MHz with the class-A tap (``signoff sim signoff/homodyne_pipe.toml ac --corner tt --schematic``).

Tap loop margin with a fast pull-down
-------------------------------------

With the pull-down, its diode and its copy at 0.5 um, the tap loop's phase margin was 36.7 degrees at tt, and at 0.25 um it was 25.8 degrees at fast (loop bench as above, schematic). The deficit node and the pull-down gate carry 0.5 uA to 2 uA at rest, so their poles lie at 40 MHz to 60 MHz, near the tap loop's 70 MHz to 100 MHz crossover, where the path's gain of twice the input's adds its lag. The group is drawn at 1 um, and the margin is 50.1 degrees at slow on the schematic and 41.2 degrees on the extracted core (``signoff sim signoff/homodyne_pipe.toml loop --corner tt,slow,fast``). The slower path costs about 4 dB to 5 dB of IM3 at slow on the schematic.

IM3 at slow, -40 C short of -47 dBc with the class-AB tap
---------------------------------------------------------

C1 passes both blockers of the im3 bench to hp, about 80 uA of two-tone peak at slow, -40 C against a class-A input current of 30 uA there, so the input cut off and hp left regulation (-38.7 dBc, extracted core). The class-AB tap keeps the input conducting through the blockers' peaks. On the schematic it reaches -46.3 dBc at slow (``signoff sim signoff/homodyne_pipe.toml im3 --corner slow --schematic``), but on the extracted core ``signoff sim signoff/homodyne_pipe.toml im3 --corner slow,tt,fast`` gives -41.8, -56.0 and -66.6 dBc (-42.7 dBc at slow with the first, 55 ohm series resistor). The drawn deficit node and pull-down gate carry 16 fF and 26 fF of wiring, which slows the path as the 1 um group does. The whole filter then draws 1.085 mA at tt (``signoff sim signoff/homodyne_pipe.toml supply --corner tt``, extracted core), within the specification's 1.1 mA but above the 1.05 mA that the supply budget allows it, because the peak the path can take is 26 times its reference current, and the reference must stand about 20% above the sense current at slow, -40 C. Three other variants were tried on the schematic, with the loop, supply and hp impedance benches run with ``--schematic`` and IM3 from the im3 deck run by hand at slow, -40 C against the 2 MHz reference of the class-A filter:

1. A quasi-floating-gate drive: a pmos whose gate is coupled from the input's drain by 1.35 pF and biased from a replica diode through about 78 kOhm of rppd drives the pull-down, so that its current rises as the input's falls. With 1.9 uA of standing pull-down current IM3 was -37.7 dBc (1.070 mA), and with 11 uA it was -40.8 dBc (1.088 mA). The pull-down rises only once the input has nearly cut off.
2. The kept path with fewer sink units and a 9 um reference, to stay within 1.05 mA: -42.3 and -43.4 dBc at 1.045 and 1.047 mA, but the deficit at slow, -40 C fell to 0.07 uA to 0.16 uA, the path was barely on, and hp impedance reached 269 ohm and 367 ohm there.
3. The reference taken from the loop-gate replica's leg, which rises less from slow to tt than the tap's current, so that the standing current at tt is lower: -47.5 dBc at 1.047 mA, but at slow and tt, 27 C the deficit fell to tens of nA, and with a 0.5 um series resistor hp impedance reached 303 ohm and 217 ohm there.

Open: the stretch row im3 at slow (-41.8 dBc against -45 dBc) and a supply of 1.05 mA or less. A faster path (the group at 0.5 um and straps for the deficit and pull-down gate nets kept short) would need the tap loop's phase margin back by other means.

DC gain and gate-side source short at ff MOS when hot
-----------------------------------------------------

At ff MOS with bcs passives, 1.08 V, 125 C the extracted core read a DC gain of -6.682 dB, 0.34 dB below the typical -6.34 dB, and the gate-side source kept 0.093 V there and 0.076 V at ff MOS with wcs passives, 1.08 V, 125 C (``signoff sim signoff/crossings.toml ac trim``, extracted, and ``signoff sim crossings/crossings.toml operating --corner fast_hot_low,ff_wcs_hot --schematic``, schematic). The level servo holds the gate nodes at a sense threshold that is lowest with fast PMOS and falls with temperature, so the gate-side source sits near its knee when hot. Its output conductance then loads the gate node, and the share of the input current that reaches m1 was 0.14 dB lower than at tt (a small-signal probe of m1's and m2's currents on the schematic, in a deck outside the configuration that was not kept). A sense resistor of 95 kOhm in place of 77 kOhm lifts the level by about 35 mV when hot and 14 mV at -40 C. The DC gain at that crossing then reads -6.629 dB on the extracted core, and the gate-side source keeps 0.128 V and 0.109 V at the two crossings. The cost is m3 at -40 C, where the gate nodes now sit lower. Read from m3's source node in the same probe deck, m3 keeps 0.078 V against 0.092 V at ff MOS with wcs passives, 1.08 V, -40 C and 0.092 V against 0.105 V at tt, -40 C. The trim search found the same codes at the three corners and the crossings (``make trim`` and ``signoff sim signoff/crossings.toml trim``, extracted). The sense resistor stays at 77 kOhm, because tt, -40 C is a corner of the specification and m3's margin there would fall below 0.1 V, while the crossing's DC gain would pass by 0.011 dB only. The crossing_gain row of signoff/crossings.toml stays listed in signoff/pending with -6.682 dB.

m1 short of room at ss MOS with bcs passives, 1.08 V, 125 C
-----------------------------------------------------------

At ss MOS with bcs passives, 1.08 V, 125 C m1 keeps 0.039 V of vds - vdsat, and the extracted -3 dB frequency is 4.619 MHz against the 4.75 MHz that the crossings must keep (``signoff sim signoff/crossings.toml ac trim``, extracted, and ``signoff sim crossings/crossings.toml operating --corner ss_bcs_hot --schematic``, schematic). m1's drain follows the summing node, which sits lowest with slow PMOS and bcs passives when hot, and m1 at its knee adds conductance to the input node. The DC gain limits every fix, because m2 takes about 0.24 dB more of the low-pass current for each 0.1 V by which its drain sits above m1's, and the 125 C crossings at 1.08 V have only 0.01 to 0.03 dB left within the 0.3 dB window. The changes below were simulated on the schematic with ``signoff sim signoff/crossings.toml ac --schematic``, the operating bench at the crossings and at tt, slow and fast at -40 C and 125 C, and the probe deck above for m3's source node:

1. The pole replica of the bias 6 um wide in place of 2.1 um, with the 77 kOhm sense resistor, so that m1's drain sits 0.02 to 0.05 V below the summing node in place of 0.07 to 0.12 V. m1 keeps 0.125 V at the crossing and the -3 dB frequency there rises by 1.6% to 4.842 MHz, but the DC gain falls to -6.81 dB there and to -6.80 dB at ff MOS with bcs passives, 1.08 V, 125 C. m3 keeps 0.041 to 0.072 V at the 1.08 V crossings at 125 C and at ff MOS with wcs passives, -40 C, and 0.049 V at tt, -40 C.
2. The pole pair 168 um wide (14 fingers of 12 um) in place of 108 um, with the pole replica at 6 um and the 95 kOhm sense resistor. The summing node rises by 0.05 V, the DC gain recovers to -6.64 dB and -6.62 dB at the two hot crossings, and the -3 dB frequency at ss MOS with bcs passives reads 4.941 MHz. m3 then keeps 0.016 to 0.060 V at every 125 C crossing and 0.028 V at ff MOS with wcs passives, -40 C. With the wider pole pair alone, the DC gain rises by 0.09 to 0.17 dB at every crossing and reads -6.013 dB at ff MOS with wcs passives, 1.32 V, -40 C, above the window, and the -3 dB frequency rises by about 2% everywhere, which the trim search takes back.
3. The level servo sensing each gate node through an NMOS replica follower of its own (one 5 um finger on about 1 uA) with a 1u/2u sense pair, so that the level falls with the NMOS threshold when cold and rises when hot. The level came out at 0.20 to 0.22 V below vdd at -40 C and 0.35 to 0.44 V at 125 C, and m3 entered its knee when hot (-0.012 V at ff MOS with wcs passives, 1.08 V, 125 C). The follower's vgs falls with temperature, so every level built from a PMOS threshold less that vgs rises too steeply.

A fourth change took the core's cascode gate from two string resistors in place of three, to take the bias current's supply dependence (4.3% from 1.08 V to 1.32 V at the crossing) out of the -3 dB frequency. The core current fell by 11% and its supply dependence rose to 7.3%.

Open, and listed in signoff/pending: m1's margin and the -3 dB frequency at ss MOS with bcs passives, 1.08 V, 125 C, and m3 at ff MOS with wcs passives, 1.08 V, -40 C (about 0.09 V). Both need an input-node level that does not follow the threshold of the pole diode, with the DC gain held by other means than m2's drain step. One such means is a pole pair whose output conductance takes less of the current when hot, since the copy loses 1.3% into the 2 kOhm load at ff MOS with bcs passives, 1.08 V, 125 C.

Level servo wound up from a fast supply ramp
--------------------------------------------

From a 1 us supply ramp the bias settled 6.9 us after the ramp at fast, -40 C and the gate node 8.2 us after it at slow, -40 C (``signoff sim signoff/homodyne_pipe.toml startup_fast --corner fast,slow --at temp=-40,125 --schematic``, schematic). While the gate nodes charged, the sense pair saw them low and pumped vlift up to about 0.9 V through its 77 kOhm source resistor, ten times the 1 uA that the servo's reference sink takes back, so the lift sinks held m1 off until the reference had discharged the 10 pF. A PMOS limiter in the sense pair's source, tried first, cut the pumping but moved the servo's level by 0.07 V and slowed its settling to 18 us. The pair now reaches vlift through an NMOS with its gate on vcg, which passes nothing until vcg is up and caps vlift at vcg less a vgs, 0.49 V or more above its highest working level. The same runs settle within 1.5 us (bias) and 6 us (gate node), the operating points are unchanged, and the start-up from a 1 us ramp is held by two rows of the project's own.

Core current low on the drawn bias
----------------------------------

The first drawing of the bias split xrcore into two segments of 16.25 um, and the current of a vbn sink unit fell by 1.3 to 1.5% against the schematic, for example 6.006 uA against 6.089 uA at slow, -40 C (``signoff run signoff/constant_gm_bias.toml``, extracted, and ``signoff sim signoff/constant_gm_bias.toml bias_current --corner slow --schematic --at temp=-40,27,125``, schematic). Each segment is an rppd of its own with two contacted heads, so the split added the resistance of two heads to the resistor that sets the core current. With the bias drawn this way the filter's -3 dB frequency at tt, 27 C fell from 4.920 MHz to 4.885 MHz (``signoff sim signoff/homodyne_pipe.toml ac --corner tt``, extracted, against the same run with the bias's schematic). xrcore is now one segment of 32.5 um and the other bias resistors are split into fewer segments. The sink current then agrees with the schematic within 0.1% at every corner and temperature, and the -3 dB frequency reads 4.922 MHz.

PWell between the bias's two wells too narrow
---------------------------------------------

The kit's DRC deck reported NW.b1 (at least 1.8 um of PWell between N-wells on different nets) between the vdd well of the PMOS units row and the vcg capacitors' well, which were placed 1.5 um apart (``signoff run signoff/constant_gm_bias.toml``). The vcg well now stands 3 um above the vdd well, and DRC is clean.

Start-up benches void on the drawn bias
---------------------------------------

The startup and startup_fast benches read the core current from the drain current of xmcore_diode and the start-up leak from xmstart_kick by device name. The extracted bias renumbers its devices, so every run at slow and fast, -40 C and 125 C gave no value (``signoff sim signoff/homodyne_pipe.toml startup --corner slow --at temp=-40,125``, extracted). The benches now read the core current as the drop across xrcore (the net ns), which the extracted netlist keeps. The drop follows xmcore_wide's current in place of xmcore_diode's, which agree once the core has settled. With the bias's schematic and the other cells drawn, the bias then settles 1.21 us after the ramp at slow, 125 C, against 1.30 us with the old reading. The start-up leak is no longer printed.

Whole filter over the kit's MIM area
------------------------------------

The first assembly of the drawn cells into one top cell failed the kit's MIM.gR (174,800 um2 a chip) in KLayout's DRC: 178,490 um2 with the biquad, the summing mirror and the trim bank alone, and 185,149 um2 for one path with the servo capacitor (``layout/rules.py --path signoff/homodyne_pipe.toml``, drawn cells and the bias schematic). The trim bank alone had been brought within the rule, and the other cells' MIM had not been counted against it. Three changes take one path to 170,084 um2:

1. The servo capacitor is two NMOS capacitors on vss (2 x 500 um2 of gate) in place of 10 pF of MIM. A PMOS to vdd had delayed the start-up before, because it lifts vlift with the supply ramp; an NMOS on vss does not. From a 1 us ramp the bias settles within 1.54 us and the gate nodes within 5.75 us (``signoff sim signoff/homodyne_pipe.toml startup_fast --corner tt,slow,fast --at temp=-40,125``, schematic bias, 1.52 us and 5.97 us before), and the servo loop keeps 62.0 degrees (``signoff sim signoff/homodyne_pipe.toml loop --corner tt,slow,fast``).
2. The summing mirror's four holding capacitors are MOS capacitors on their rails (1,648 um2 of MIM less).
3. The biquad's bypass capacitors are 8 pF in place of 10 pF. The bypass sets the share of the follower's signal that reaches m1 and m2 at high frequency against their gate capacitance, and the -3 dB frequency fell by 2.6% on the schematic at tt (5.085 MHz to 4.955 MHz, ``signoff sim signoff/homodyne_pipe.toml ac --corner tt --schematic``). C1, C2 and C3 are scaled by 0.974 to 35.12, 37.72 and 17.48 pF, which restores 5.087 MHz and takes 4,100 um2 from the trim bank. The trim search stores the same codes (0, 3 and 6).

m1 and m2 left on by the bypass capacitor in power-down
-------------------------------------------------------

The first power-down scheme pulled the bias lines, vlift and the gate nodes to their off rails and left the biquad alone. With enable low the supply still drew 434 uA at tt and each output carried 83 uA (``signoff sim signoff/homodyne_pipe.toml off_current --corner tt``, extracted core). The follower had turned off, but the 10 pF bypass capacitor and the shift resistor left the gates of m1 and m2 floating at 0.37 V, their working level, with nothing to discharge them but leakage, so m2 kept drawing the pole mirror's current. A small NMOS on each shift node, gated by enable_bar, now pulls those gates to vss, and the off current fell to 0.77 uA.

Tap input pair leaking in power-down
------------------------------------

With the gates of m1 and m2 pulled down the off current at tt was 0.77 uA on the extracted core, of which the summing mirror took 0.46 uA (``signoff sim signoff/homodyne_pipe.toml off_current --corner tt``, and a copy of its deck with a 0 V source in each cell's supply). The tap's loop node floated at 0.95 V, so the input pair passed about 0.2 uA a half into the leakage of the hp sinks (168 um each). A small PMOS on each loop node, gated by enable, now holds the pair's gates at vdd. The off current only fell to 0.75 uA, because the same 0.2 uA a half then flowed through the loop devices, whose common gate floats at 0.86 V once the replica legs are cut (schematic, the same deck with device currents saved). A small NMOS on the loop gate, gated by enable_bar, now holds the loop devices off as well, and the off current at tt reads 0.42 uA on the extracted core (0.25 uA without the simulator's rshunt).

Longer pole pair not adopted
----------------------------

To raise the output compliance, the pole pair was lengthened to l=2u at w=216u (sixteen fingers of 13.5 um), which keeps W/L and so the vsg and gm/id, with the degeneration left at 0.6 kOhm. On the extracted core with the pair drawn, the compliance at slow, -40 C rose from 0.561 V to 0.670 V (0.556 V with the resistors as they now stand). m2 kept 0.141 V and 0.321 V of vds - vdsat at ss MOS with bcs passives and ff MOS with wcs passives, 125 C, against 0.136 V and 0.315 V with the 1 um pair. The gate area on each summing node grew fourfold, however, and that capacitance lies beside C3 and outside the trim, so the real pole fell. With the stored codes the passband deviation read 0.98 to 1.10 dB at tt and fast (five of six points over the 1.0 dB limit) and the -3 dB frequency 4.60 MHz at tt, 125 C. At slow, -40 C the -3 dB frequency fell from 5.12 MHz to 4.94 MHz. Both pairs were simulated with the resistors still in 2.3 um pieces (see Pole resistors split into pieces). The longer pair alone added about 0.37 dB of passband deviation at tt, 125 C, which on the corrected resistors would still read about 1.03 dB.

The 1 um pair gives at least 0.556 V against the row's 0.40 V and the 0.45 V design target, so it was kept. A longer pair needs C3 lowered in the trim bank's generator, the bank redrawn and the codes searched again.

Runs, on a copy of the project with the longer pair in the schematic and the drawing: ``signoff sim signoff/homodyne_pipe.toml compliance ac --corner slow --at temp=-40`` and ``signoff sim signoff/homodyne_pipe.toml ac --corner tt,fast`` (extracted), and ``signoff sim crossings/crossings.toml operating --corner ss_bcs_hot,ff_wcs_hot --at temp=125 --schematic`` (schematic).

Pole resistors split into pieces
--------------------------------

The pole mirror was first drawn with each 4.6 um degeneration resistor split into two pieces of 2.3 um, so that the four resistors could be interleaved about one centre. Each piece brings its own pair of contacts, and the two pieces read 664 ohm against 629 ohm for one body at tt (5.6% more, the same at slow and fast). The higher gm r lowered the real pole. With the stored codes the -3 dB frequency fell by about 0.8% at every corner (4.88 MHz at tt, 27 C against 4.92 MHz), the passband deviation at ff MOS with wcs passives, 1.08 V, 125 C rose to 1.009 dB, over the 1.0 dB limit, and the -3 dB frequency at ss MOS with bcs passives, 1.08 V, 125 C fell to 4.588 MHz, below 4.6 MHz. Runs: ``signoff sim signoff/homodyne_pipe.toml ac --corner tt,slow,fast --at temp=-40,27,125`` and ``signoff sim crossings/crossings.toml ac --corner ss_bcs_hot --at temp=125 --at trim_code=6`` (and ``ff_wcs_hot`` with ``trim_code=1``), extracted. The resistance was compared by an operating point of one 4.6 um body against two 2.3 um pieces in series, in a scratch deck outside the configurations.

The schematic now lists each resistor as two pieces of 2.165 um, which together read 629.6 ohm at tt. The same runs give 4.92 MHz at tt, 27 C, 0.937 dB and 4.65 MHz at the ff crossing, and 4.619 MHz at the ss crossing, within 0.01 MHz of the figures with the schematic pole mirror.

Hot -3 dB frequency after the MIM move and power-down
-----------------------------------------------------

With the 8 pF bypass capacitors, the scaled filter capacitors, the power-down switches and every cell drawn, the -3 dB frequency at fast, 125 C read 4.883 MHz against 4.93 MHz before, and the crossings' hot corners lost as much: 4.596 MHz at ss MOS with bcs passives, 1.08 V, 125 C, 0.004 MHz below the specification's 4.6 MHz at that crossing, and 4.610 MHz at ff MOS with wcs passives, 1.08 V, 125 C (.ci/run at commit 99ecace, extracted). The cold corners did not move. On the schematic at fast, 125 C, the pole mirror's branch read 5.083 MHz, the MIM move alone 5.066 MHz, the power-down alone 5.061 MHz and both 5.048 MHz (``signoff sim signoff/homodyne_pipe.toml ac --corner fast,tt --at temp=125 --schematic`` in each branch's work tree). The bypass doublet's loss grows with m1's and m2's gate capacitance when hot, and the power-down switches add their junctions and off-state leakage to the shift, mirror and summing nodes. Larger MOS holding capacitors in the tap moved nothing (5.048 MHz).

Two scalings of the filter capacitors were tried on the extracted cells (``make trim-bank layout trim`` and ``signoff sim signoff/crossings.toml ac trim``):

1. 0.969 of the original in place of 0.974: 4.623 MHz and 4.638 MHz at the two crossings, but the search at the slow corner then stores code 1 (4.802 MHz at 27 C) in place of code 0 (5.224 MHz), and the slow corner would run 0.08 MHz from the specification's lower limit at 125 C.
2. 0.9715: 4.611 MHz and 4.625 MHz, with code 0 kept at slow, but 5.2099 MHz there lies 0.6 kHz from the point at which code 1 becomes the nearer.

The scaling stays at 0.974, which keeps every corner of the specification 0.22 MHz or more inside its limits, and the crossing_f3db row stays listed with the figures above.

