Design failures
===============

Each entry gives what failed, its cause and the fix. The entries up to the THD at slow, -40 C were found in schematic simulations of the first cut, and the later ones on the drawn cells.

Input-node window closed at fast, 125 C
---------------------------------------

With m1's gate on the C2 node, a sweep of vcg on m1 and m3 alone found no input-node voltage at fast, 125 C that kept both devices saturated (gds/gm below 0.1). The gate node sits at vgs1, which is only about 0.23 V there, and vdsat1 plus vdsat3 is larger. Shorter m1 devices have a higher threshold but fail the matching of m1 and m2. The fix is a source follower between the C2 node and the gates of m1 and m2, which lifts the C2 node by its vgs. The window still closes at fast, 125 C on the whole filter (see below).

m3 in triode at fast, 125 C
---------------------------

The ac rows at fast, 125 C give 4.29 MHz and 1.66 dB. The constant-gm currents there are 1.9 times typical, the holding voltage of vcg follows its i r to 0.50 V, and m3 keeps -0.06 V of vds - vdsat. Widening m3 to 18 um (3 um fingers, matched by the replica) gained about 0.2 MHz but did not close it. Open: the holding voltage must follow vdsat1 plus a fixed margin instead of i r alone.

DC gain lost to m2's output conductance
---------------------------------------

The first pole mirror (gm r of 2, 1.8 kOhm) left about 2.8 kOhm at the summing node, and m2's gds of about 45 uS took 10% of the low-pass current (-0.9 dB). At 1.5 to 1.9 times the current at 125 C the summing node fell to 0.30 V, m2 left saturation and the gain dropped to -4.6 dB at tt, 125 C. The fix was a wider diode (gm/id 13), degeneration of 1.2 kOhm (gm r about 1.7) and wider m1 and m2 (19.2 um, lower vdsat). The gain still falls with temperature, to about -1.8 dB at slow, 125 C, which is the open mismatch_gain row.

Pole mirror output resistor left at the old value
-------------------------------------------------

When the diode's degeneration was changed to 1.2 kOhm, the copy's resistor was left at 1.8 kOhm. The output then carried 90 uA against 120 uA in the diode, and the dc gain read -3.4 dB. Both resistors now have the same size.

Live operating point not found at slow, -40 C
---------------------------------------------

The start-up deck took its reference from an operating point with node sets. At slow, -40 C every stepping method failed, ngspice fell back to a transient operating point and landed in the zero-current state (0.08 nA), so the deck rejected a run that had started. The trim bank's switched-off plates are held only by leakage there, which starves the Newton iteration. The fix is ``rshunt=1e12`` in the options of every simulation (1 pA per volt, far below the leakage it stands for).

Time step too small on the 10 ms ramp
-------------------------------------

At fast, -40 C the slow start-up ramp stopped with a time step too small near 4.3 ms. The trim pins were held at the final vdd by fixed sources while the supply ramped, so their buffers were driven far above their own supply. The rails of the trim pins now follow vdd, and the largest step is a fifth of what it was.

Copy of the high-pass current low by 3%
---------------------------------------

The tap's input PMOS sat at a source-drain voltage well below that of its copy, which feeds the summing node near 0.5 V, and the copy read 2.6% to 3.5% low. A 2.5 kOhm rppd in the input device's drain moves its voltage towards the copy's, and the copy is now within 1.4% at 27 C (hp_impedance runs). It is still 2.5% to 5.6% low at 125 C.

Bias current moved with the supply
----------------------------------

The NMOS of the beta multiplier changed its current by about 8% across 1.08 V to 1.32 V through its drain voltage. A cascode on the resistor's device, biased from the vcg replica, removes that part. The unit current still moves 4% to 5% across the supply range, mostly through the PMOS mirror, which has no room for a cascode at 1.08 V.

Finger width moves the threshold
--------------------------------

At equal total width, a 16 um single finger carried 3.5 times the weak-inversion current of an 8 um finger in the kit's models. Every ratioed pair in the bias and the replica of m3 therefore uses fingers of the same width.

THD at slow, -40 C
------------------

THD is -33.6 dBc at 1 MHz and -34.0 dBc at 3.5 MHz at slow, -40 C, against -40 dBc. It is HD3 of the biquad, where m1 carries the 40 uA tone at 64 uA (m 0.62). Open: more m1 current at the lowest-current corner within the 1.1 mA supply, or degeneration that fits the headroom.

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

The kit's DRC deck reports MIM.gR on the trim bank: 285,948 um2 of MIM against a recommended 174,800 um2 on a chip. The revised C1, C2 and C3 alone need 255,965 um2, so the layout cannot remove it. Open: smaller capacitors at a higher impedance level, which is a change of the circuit.
