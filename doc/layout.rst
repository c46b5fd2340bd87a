Layout
======

All five blocks are drawn by ``layout/draw_core.py``, a gdstk script that reads each cell's device sizes from its schematic in ``circuit/`` and writes ``build/gds/CELL.gds``, and ``layout/draw_top.py`` places them in one top cell, ``build/gds/homodyne_pipe.gds`` (``make layout``). The GDS is never committed.

Every device is drawn by the script on the kit's layers, with the geometry of the kit's own cells for rppd and cap_cmim. The drawn cells have no wire loads in their schematics, because the extracted netlist supplies them, and the top level has none either.

================== ============== ========== ========= =========================================
Cell               Size, um       Area, um2  MIM, um2  Matched groups
================== ============== ========== ========= =========================================
constant_gm_bias   104.4 x 179.9  18,781     0         core pair, reference mirror, sense pair
biquad             151.8 x 300.7  45,646     10,658    m1 and m2, m3, PMOS sources, followers
summing_mirror     77.4 x 127.9   9,890      0         tap input and copy, sinks, loop devices
pole_mirror        31.2 x 70.3    2,194      0         pole pair, degeneration resistors
trim_bank          590.9 x 605.5  357,790    159,426   unit and fixed plates of C1, C2 and C3
homodyne_pipe      790.7 x 624.6  493,892    170,084   the five cells, joined by straps
================== ============== ========== ========= =========================================

Construction
------------

Transistors stand in rows of equal fingers. Neighbouring fingers share a diffusion where their facing nets agree, and a row is broken elsewhere. Source and drain strips run down on Metal1 to one Metal2 track a net below the row, and the gates are strapped on poly above it to the gate tracks. The tracks of the p half lie nearest the row, those of the n half farthest, and the shared nets between them. An NMOS row has a contacted pSD substrate tie along its lower edge, and a PMOS row an N-well tie along its upper edge. rppd resistors stand side by side in rows of their own, split into equal series segments. Every row is centred on the first.

Each net has one vertical Metal3 strap that collects all its tracks. The straps stand over the rows, 2 um apart, in a fixed order: the p half's nets on the left, the shared nets in the middle and the n half's nets on the right, so that no strap of one half runs beside one of the other. Capacitor plates reach their straps through Metal5 for the bottom plate and TopMetal1 for the top plate. Every port is labelled on its strap.

A matched group is written in the script as a string of one letter a unit, and ``make layout`` prints how far apart the drawn centroids of each group's devices lie. A group whose devices have an odd number of units cannot be centred exactly on an even grid, so these groups carry a dummy unit in the middle.

Biquad
------

.. image:: plots/layout_biquad.png
   :width: 35%

The rows are, from the bottom: m1 and m2, m3, the followers, the follower sinks with the gate-side bias sink between them, the lift sinks, the power-down pull-downs of the shift nodes, m3's degeneration resistors side by side, the shift resistors and the PMOS sources. The two bypass capacitors stand above them.

=============== =========================================== ============ =====================================
Group           Order                                       Unit         Legend
=============== =========================================== ============ =====================================
m1 and m2       ``acadcbabc-cdadcbaca``                     two fingers  a m1_p, b m2_p, c m1_n, d m2_n
m3              ``pnnppnn-ppnnppn``                         two fingers  p m3_p, n m3_n
PMOS sources    see below                                   one finger   A source_in_p, B source_gate_p,
                                                                         C source_in_n, D source_gate_n,
                                                                         E, F the gate-side start-up units,
                                                                         G the gate-side bias diode
followers       ``npp-nnp``                                 two fingers  p follower_p, n follower_n
follower sinks  ``pgn``                                     one finger   p follower_sink_p, g gate_bias_sink,
                                                                         n follower_sink_n
=============== =========================================== ============ =====================================

The PMOS source row is ``BBDDDDBBDABCDBBGDDBBADBGDDDBBCDDBBDBBECFBDCDADB-DBCBABDEAFDDBDDBBADDBBBGDBCDDBBGDDBADCBDDBBBBDD``: its right half mirrors the left with the halves swapped, and A, B, C, D and G each have their centroid on the middle dummy (the drawn centroids lie within 0.171 um). A dash is a dummy unit, and every row ends in a dummy finger. The follower row's dummies are on vdd like the followers' drains, the other NMOS dummies are on vss and the PMOS dummies on vdd.

All four devices of the m1 and m2 group have their centroid on the middle dummy unit. The m2 to m1 ratio of each half (1:2) therefore sees no linear gradient, and the two halves share that centroid as well. m3 of the two halves shares one centroid in the same way. The PMOS sources (7:12 a half) share one vdd source diffusion across the whole row, and their four centroids lie within 0.09 um of each other, the offset being the breaks at the row's ends.

Each bypass capacitor (8 pF) is drawn as two plates of 73 x 36.5 um, one above the other, as it was at 10 pF, when one square plate would have broken MIM.g (at most 5,625 um2 a device). LVS merges the two plates. The four plates stand in one column, the n half's below the p half's. Their straps run on up under the plates. A bottom plate reaches its shift strap by a via stack under the plate, and a top plate reaches its follow strap by a TopMetal1 tab into the gap below the plate.

Summing mirror
--------------

.. image:: plots/layout_summing_mirror.png
   :width: 35%

The rows are, from the bottom: the sinks, the reference sink, the replica resistors, the replica's power-down switch, the loop gate's pull-down, the drain diodes, the loop devices with the replica, the PMOS row and a short PMOS row with the power-down pull-ups of the loop nodes. The four capacitors stand in a column to the right of the rows.

================ ============================================ ============ =================================
Group            Order                                        Unit         Centroids
================ ============================================ ============ =================================
sinks            ``npnpnpp`` sink diode, dummy ``npnpnnp``    two fingers  within 0.09 um
drain diodes     ``pnnppnnppnnp``                             two fingers  equal
loop devices     ``pnnprrpnnppnnprrpnnp`` (r the replica)     two fingers  equal, the replica's as well
================ ============================================ ============ =================================

The PMOS row holds, from the left: the p half's pull-ups (4), its input device (6 fingers), a dummy, its copy, its input device (7 fingers), the reference (2), the replica diode (2) and source (2), the sink bias (1), and the n half in mirror order. The input device and its 1/13 copy are thus interdigitated with a dummy beside the copy. Thirteen input fingers cannot be centred on one copy finger, and with the break at the copy's drain the input's centroid lies 0.39 um from its copy's.

Pole mirror
-----------

.. image:: plots/layout_pole_mirror.png
   :width: 35%

The rows are, from the bottom: a pSD substrate tie on vss, the four degeneration resistors and the two rows of the pole pair. The diodes and copies of both halves form one group of two-finger units over the two PMOS rows. The upper row is ``abcddcba`` (a diode_p, b output_p, c diode_n, d output_n) and the lower row is the same order reversed, so each device has its centroid in the middle of the group in x and in y. Each row ends in a dummy finger on vdd.

Each degeneration resistor is two rppd pieces of 2.165 um in series, in the schematic as in the drawing. The eight pieces stand in the order ``abcddcba`` (a diode_p, b output_p, c diode_n, d output_n) with a dummy piece on vdd at each end. Both pieces of a resistor meet on a Metal2 track above the row, and LVS drops the shorted dummies. The resistors' substrate is tied to vss by the strip below them.

The power-down pull-ups of the summing nodes (2 um by 0.13 um PMOS) stand in a row of their own between the resistor row and the pole pair, with a vdd dummy at each end.

Trim bank
---------

.. image:: plots/layout_trim_bank.png
   :width: 60%

The trim buffers stand at the bottom. Above them are two capacitor arrays, one for C1 and one for C2 and C3 side by side. Each array has four rows of plates: an outer row of fixed plates, the upper and the lower unit row, and another outer row of fixed plates. A channel lies between each outer row and its unit row. It holds the switch of every unit plate beside that plate, then the buses of the unit row, then the buses of the outer row.

The seven units of a half are spread over seven columns with the bits ``2 1 2 0 2 1 2``, so every bit is centred on the middle column. Each column holds the p and the n unit of the same bit, one above the other. The upper unit belongs to the p half in columns 0, 1, 3 and 4 and to the n half in the others, which balances the rows for bits 1 and 2. Bit 0 has one unit a half and cannot be balanced.

The fixed plates of each outer column belong to one half in the upper outer row and to the other half in the lower one. C1 and C2 have 5 fixed plates a half and C3 has 3, so each outer row holds the halves alternately (``npnpn`` above and ``pnpnp`` below for C1), and one half has one plate more in the upper row than the other. The halves' centroids, from ``make layout``:

========== ========= ========= ========= ======================================
Capacitor  Bit 0     Bits 1, 2 Fixed     Note
========== ========= ========= ========= ======================================
C1         44.2 um   0         41.6 um   5 fixed plates a half, odd
C2         46.0 um   0         44.0 um   5 fixed plates a half, odd
C3         59.4 um   0         70.8 um   3 fixed plates a half in two rows
========== ========= ========= ========= ======================================

Every distance is vertical. The halves share their centroid across the row in every group. An odd count of plates a half leaves its halves 40 to 70 um apart in y, so a linear gradient of the MIM's capacitance across the array reaches the halves' C1, C2 and C3 as that distance times the gradient. The bit-0 unit of each half sits alone in its column for the same reason.

A ring of dummy MIM strips, 2 um wide with both plates on vss, is closed around each array. Each strip is the narrowest MIM that holds one row of Vmim under a TopMetal1 strap of the least width (TM1.a), made of pieces within MIM.g, joined top plate to bottom plate at every gap, and it reaches the vss buses where the channels pass under its right side on Metal2. The ring is not closed around the unit rows themselves. Each unit row faces its switch channel on its outer side, and each outer row faces a channel on its inner side, so those edges of the plates see switches and buses and not a plate. The C3 plates next to C2 see C2 plates, not dummies.

The buses of a half lie together, and a bus of one half never runs beside a bus of the other. In the C2 and C3 array a static track (a supply, a bit or its complement) lies between every two signal tracks, so that the gate node and the summing node do not couple (see the design failures). Every bus runs on to the far side of the strap channel, so the buses of the two halves have one length. The strap channel stands to the right of both arrays, with a static strap between any two of the gate and summing straps.

Constant-gm bias
----------------

.. image:: plots/layout_constant_gm_bias.png
   :width: 35%

The rows are, from the bottom: the core pair, the cascode and replica row with the vbn leg, the start-up and servo NMOS, the enable inverter's NMOS with the power-down pull-downs, the vbn capacitors, the servo capacitors, the resistors, the reference mirror, the PMOS units row, the enable inverter's PMOS with the vbp pull-up, and the vcg capacitors. Every capacitor of the bias is a MOS capacitor, so the cell has no MIM.

================== ======================================= ============ ===========
Group              Order                                   Unit         Centroids
================== ======================================= ============ ===========
core pair          ``wwdwwwwdwwwwdwwwwdww``, vss dummies   one finger   equal
reference mirror   ``aabbbbaa``, vdd dummies               one finger   equal
sense pair         ``pnnppnnppnnppnnp``                    one finger   equal
================== ======================================= ============ ===========

In the core pair w is xmcore_wide and d xmcore_diode (1:4, both 2 um fingers at 4 um). The order reads the same from both ends, so both devices have their centroid in the middle of the row. In the reference mirror a is xmmirror and b xmmirror_diode, and all eight fingers share vdd source diffusions. In the sense pair p is xmsense_p and n xmsense_n.

Devices of other lengths or finger widths share rows in which each device keeps its own finger (``mixed_row``), with a diffusion break between devices of unequal width. A finger under 0.3 um, such as the start-up pull-ups (0.15 um by 10 um), gets a 0.3 um contact pad at each diffusion, placed 0.07 um from the gate (Gat.d). The PMOS units row holds, from the left: a dummy, xmcascode_source, xmvcg_source, a dummy, xmvbn_source, xmhold_pole, the two pull-ups, the sense pair between two dummies, and xmvbp_cap. The vcg capacitors are PMOS whose well is the vcg node, so they have a well of their own, 3 um from the vdd well (NW.b1).

The rppd resistors stand in one row as a serpentine. xrcore is one segment of 32.5 um, because every split adds two heads to the resistor that sets the core current. The cascode string, the vcg and vbn filters and the sense resistor are split into 3 or 5 equal segments. Heads of neighbouring segments that share a net of no other device are joined on Metal1 in place of a track, so the segments need no straps.

Top cell
--------

.. image:: plots/layout_homodyne_pipe.png
   :width: 60%

``layout/draw_top.py`` reads the five GDS files back, with each pin's Metal3 strap and each shape on Metal4 and Via3. The trim bank stands on the left. The other four stand in a column on the right, 8 um apart: the pole mirror next to the channel with the bias beside it at the bottom, so that the summing-node links stay short and the column stays near the trim bank's height, then the biquad and the summing mirror on top. The channel between them holds one vertical Metal3 trunk a net, 1.6 um apart, in the order of the cells' own straps: the p half's nets on the left and the n half's on the right, with a static net (a supply, a bias line, a trim bit or enable) between any two signal nets. vdd and vss are 2 um wide.

Each pin of a cell reaches its trunk by a horizontal Metal4 link with a Via3 at each end. The link takes the height nearest its strap's middle at which no Metal4 or Via3 of the cell or of another link lies within 0.6 um, and short straps are linked first. The cells keep Metal4 free but for via-stack pads, so a link crosses a cell's straps without touching them. The filter's own pins are labelled on their trunks at the bottom edge. Nothing is routed by a general router.

Checks
------

Each drawn cell has its own configuration of kind analog (``signoff/CELL.toml``) with the specification's three corners. It runs the kit's DRC deck, LVS, extraction, one row on the cell alone and two rows on the kit's rules. The filter's own configuration lists the five layouts, so its rows simulate their extracted netlists, and signoff/whole_filter.toml checks the top cell the same way.

``layout/rules.py`` measures LU.b and the wide-metal spacing rules on the drawn cell. It prints ``lub_distance_um``, the largest distance from any part of an N+ area outside a well to a contacted pSD tie, found by bisection to 5 nm, and ``wide_spacing_violations``, the places where a line comes closer to a wide line on Metal1 to Metal5 or TopMetal2 than the kit's wide-metal space. The wide-line check takes the longest side of each close region as the parallel run, and notches within one shape are left to the kit's deck. A cell with N+ and no contacted tie reads 1,000,000 um. The script also holds the cell's labels to the ports of its extracted netlist, and it fails when the GDS is missing or unreadable. Each configuration runs it as a command bench with the rows ``lub_distance`` (at most 20 um) and ``wide_spacing`` (at most 0), at tt only, since no corner changes the drawn geometry. ``make rules`` runs it on the five cells with ``--check``, which exits non-zero on a broken rule.

``signoff run`` on the configurations, as .ci/run ran them on a clean clone of commit 006f97a, gave the figures below:

================= ====== ============ =========================================== =================== ========= ============
Cell              DRC    LVS          Row on the cell alone, extracted             Value               LU.b, um  Wide metal
================= ====== ============ =========================================== =================== ========= ============
constant_gm_bias  clean  49 devices   one vbn sink unit's current, 5 to 23 uA     6.09 to 19.76 uA    11.35     0
biquad            clean  28 devices   dc current gain, inputs to lp, -6.6 to -5.6 -6.49 to -6.23 dB   11.75     0
summing_mirror    clean  29 devices   largest hp impedance, at most 200 ohm       84.4 to 190.2 ohm   14.70     0
pole_mirror       clean  14 devices   dc current ratio of each half, 0.98 to 1.04 1.0099 to 1.0255    0         0
trim_bank         clean  122 devices  halves' C1, C2, C3 difference, at most 1%   0.0007 to 0.0086%   6.89      0
homodyne_pipe     clean  242 devices  f3db, passband, rejection (whole filter)     see below           14.70     0
================= ====== ============ =========================================== =================== ========= ============

The rows other than the trim bank's ran at each corner and at -40, 27 and 125 C. The pole mirror has no N+ outside a well, so its LU.b distance reads 0. The bias's sink current, extracted, reads 7.36, 10.57 and 16.69 uA at tt, 6.09, 8.84 and 14.05 uA at slow and 8.94, 12.71 and 19.76 uA at fast (-40, 27 and 125 C). The limits leave about 15% beyond that spread on each side, and a bias that fails to start reads far outside them.

The whole filter's configuration (``signoff/whole_filter.toml``) extracts the top cell flat, with 11.9 pF of wiring in all against 11.4 pF in the five cells' own extractions, and runs the ac bench on it. The -3 dB frequency reads 4.89, 4.90 and 4.81 MHz at tt, 5.14, 5.16 and 5.03 MHz at slow and 5.03, 5.01 and 4.87 MHz at fast (-40, 27 and 125 C), 0.2% below the filter's configuration, which has no wires between the cells. The passband deviation is 0.70 dB at most and the rejection 30.6 dB at least.

The trim bank holds 159,426 um2 of MIM and one path 170,084 um2, within MIM.gR, the kit's recommended limit of 174,800 um2 on a chip, which the top cell's DRC checks. About 5,700 um2 of the trim bank's are dummy strips. ``layout/rules.py`` prints each layout's MIM (``mim_area_um2``), and with ``--path`` a path's total.

The extraction gives every finger and dummy a device of its own (713 MOS in the three cells against 89 in their schematics). The filter's benches at tt, on the extracted cells against the schematic, as they were run on the second cut (not run again on the third):

======================== =============================== =============================== ==================
Bench at tt              Extracted                       Schematic                       Time, extracted
======================== =============================== =============================== ==================
ac, -40, 27, 125 C       f3db 4.80, 4.86, 4.87 MHz       f3db 4.94, 5.02, 5.03 MHz       34 s (1.8 s)
                         passband 0.37, 0.56, 0.73 dB    passband 0.28, 0.47, 0.64 dB
                         rejection 30.9, 31.2, 30.9 dB   rejection 31.2, 31.5, 30.2 dB
loop                     biquad 49.2 deg, tap gain       biquad 49.1 deg, tap gain       142 s (6.5 s)
                         margin 24.6 dB, servo 77.5 deg  margin 21.7 dB, servo 77.7 deg
thd                      -53.5 dBc                       -53.9 dBc                       75 s (9.5 s)
======================== =============================== =============================== ==================

The times are those of ``signoff sim`` with one thread, the schematic's in brackets, and include about 4 s of extraction. The wiring of the drawn cells lowers the -3 dB frequency by 2.9 to 3.1% at tt. The trim codes were then searched again on the extracted core (3, 0 and 6 at tt, slow and fast), and the README gives the filter's rows at every corner on these drawings.

The filter was run on the drawn bias with the other three drawn cells extracted as well, against the same runs with the bias's schematic. These runs were made with the servo capacitor on MIM, before the power-down devices and the pole mirror's drawing, and were not repeated (``signoff sim signoff/homodyne_pipe.toml BENCH --corner CORNER``, once with and once without the bias's layout key):

========================================== ============================== ==============================
Bench, corner                              Drawn bias                     Bias schematic
========================================== ============================== ==============================
ac, tt, f3db at -40, 27, 125 C             4.911, 4.922, 4.838 MHz        4.909, 4.920, 4.836 MHz
ac, slow, f3db                             5.147, 5.177, 5.047 MHz        5.146, 5.175, 5.046 MHz
ac, fast, f3db                             5.053, 5.043, 4.930 MHz        5.050, 5.041, 4.927 MHz
ac, worst passband deviation               0.692 dB (fast, 125 C)         0.695 dB (fast, 125 C)
ac, least rejection                        30.68 dB (slow, -40 C)         30.68 dB (slow, -40 C)
startup, slow, -40 and 125 C               0 and 0 us                     0 and 1.21 us
startup, fast, -40 and 125 C               0 and 0 us                     0 and 0 us
servo_startup, slow and fast, worst        2.88 us (slow, 125 C)          6.21 us (slow, 125 C)
startup_fast, slow, -40 and 125 C          1.51 and 0.54 us               1.44 and 0.36 us
startup_fast, fast, -40 and 125 C          1.80 and 0.23 us               0.04 and 0.28 us
servo_startup_fast_ramp, worst             6.10 us (slow, 125 C)          5.94 us (slow, 125 C)
loop, tt                                   biquad 49.24 deg, tap gain     biquad 49.26 deg, tap gain
                                           margin 18.87 dB, servo         margin 18.88 dB, servo
                                           58.31 deg                      57.92 deg
========================================== ============================== ==============================

The start-up benches ran with ``--at temp=-40,125``. Every row meets its limit in both columns. The operating bench probes devices by name, so it runs on the schematic alone, where only the bias's wire loads changed (``signoff sim signoff/homodyne_pipe.toml operating --corner tt,slow,fast --at temp=-40,125 --schematic``). startup_slow, the crossings and the other benches were not run on the drawn bias.

The layout fault ``tie_without_psd`` removes the pSD implant of the NMOS rows' ties. It is caught by LVS of the trim bank (34 NMOS bodies on an untied substrate) and by the ``lub_distance`` row, which reads 1,000,000 um.

The layout fault ``pole_resistor_short`` draws the second piece of the p half's copy resistor at half its length. LVS does not compare resistor bodies and still matches, and the ``ratio_p`` row of the pole mirror's configuration reads 1.122 to 1.143.
