Layout
======

The biquad, the summing mirror and the trim bank are drawn by ``layout/draw_core.py``, a gdstk script that reads each cell's device sizes from its schematic in ``circuit/`` and writes ``build/gds/CELL.gds`` (``make layout``). The GDS is never committed. The pole mirror and the bias stay schematic with their estimated wire loads.

Every device is drawn by the script on the kit's layers, with the geometry of the kit's own cells for rppd and cap_cmim. The drawn cells have no wire loads in their schematics, because the extracted netlist supplies them.

Construction
------------

Transistors stand in rows of equal fingers. Neighbouring fingers share a diffusion where their facing nets agree, and a row is broken elsewhere. Source and drain strips run down on Metal1 to one Metal2 track a net below the row, and the gates are strapped on poly above it to the gate tracks. An NMOS row has a contacted pSD substrate tie along its lower edge, and a PMOS row an N-well tie along its upper edge. rppd resistors stand side by side in rows of their own, split into equal series segments where they are long.

Each net then has one vertical Metal3 strap that collects all its tracks. In the biquad and the summing mirror each strap is placed near the middle of its own connections, over the rows, 2 um from the next. The trim bank's straps stand in a channel beside its blocks. Capacitor plates reach their straps through a Metal5 tab for the bottom plate and a TopMetal1 tab for the top plate. Every port is labelled on its strap.

Biquad
------

The rows are, from the bottom: m1 and m2 of both halves, m3, the followers, the follower loads and the PMOS sources.

m1 and m2 of both halves form one group of twelve two-finger units with a dummy finger at each end, in the order ``a b c d b d a c c d a b`` (a m1p, b m2p, c m1n, d m2n). The two devices of each half share one centroid, so the m2 to m1 ratio of a half sees no linear gradient along the row. Three units a device cannot be centred exactly, and the halves' centroids lie a third of a unit either side of the middle. The PMOS sources into the input and gate nodes use the same order.

Summing mirror
--------------

The rows are, from the bottom: the sinks, the drain and replica resistors, the loop devices with the replica, and the PMOS row, with the gate and bias capacitors above them.

The sinks of the two halves alternate about the replica sink (``p n p n r n p n p``). In the PMOS row the two copy fingers of each half sit between six and seven input fingers, with the pull-ups outside and the replica diode and source in the middle. The input device has thirteen fingers, so its odd finger ends on a drain and the row is broken after it.

The straps of the p half lie on one side of the shared straps and those of the n half on the other, so no p strap runs beside an n strap.

Trim bank
---------

Each capacitor (C1, C2, C3) is one block of two plate rows, with a channel above the upper row and below the lower one. A channel holds the switch of each unit plate beside it and one Metal2 bus a net for the block.

The seven units of a half are spread over seven columns with the bits ``2 1 2 0 2 1 2``, so every bit is centred on the middle column. Each column holds the p and the n unit of the same bit, one above the other. The upper plate belongs to the p half in columns 0, 1, 3 and 4 and to the n half in the others, which balances the rows for bits 1 and 2. Bit 0 has one unit a half and cannot be balanced. The fixed plates follow in a checkerboard of the halves.

The buses of a half lie together (``in_p hp_p`` beside the plates, ``hp_n in_n`` at the far side), and the lower channel takes them in reverse. A bus of one half never runs beside a bus of the other. With the halves' buses side by side, the C1 of the p half read 1.2 to 1.6% above the n half's (see the design failures).

Dummy plates, with both plates on vss, stand at both ends of every unit row. The channels run along the upper and lower sides of the unit rows, so the ring of dummy plates is closed at the ends only.

Checks
------

Each drawn cell has its own configuration of kind analog (``signoff/CELL.toml``) with the specification's three corners. It runs the kit's DRC deck, LVS, extraction and one row on the cell alone. The filter's own configuration lists the three layouts, so its rows simulate their extracted netlists. The extraction gives every finger a device of its own (380 MOS in the three cells against 80 in their schematics), and one run of the tran bench at tt took 172 s against 43 s on the schematic.

DRC is clean and LVS matches on all three cells. The rows on the cells alone, on their extracted netlists at the three corners (and at -40, 27 and 125 C where the row says so), gave:

=============== ======== =================================================== ============== ===================
Cell            Area um2 Row on the cell alone                               Limit          Extracted
=============== ======== =================================================== ============== ===================
biquad          2,454    dc current gain, inputs to lp, pole mirror as load  within 0.2 dB  -1.78 to +0.39 dB
summing_mirror  5,193    largest hp impedance, 1 kHz to 30 MHz               200 ohm        105 to 182 ohm
trim_bank       437,277  C1, C2 or C3 difference of the halves at the code   1%             0.04 to 0.05%
=============== ======== =================================================== ============== ===================

The biquad's gain row misses by the same amount on the schematic (within 0.003 dB at every run), so the miss is the open drift of m2's output conductance and not the layout. The schematic gives 109 to 173 ohm for the hp impedance.

With the three cells extracted, the loop bench gives the biquad loop 48.5 to 61.5 degrees of phase margin, as on the schematic. The tap loop of the summing mirror keeps only 1.98 to 2.66 dB of gain margin near 1 GHz (4.4 to 5.0 dB on the schematic), which is listed as open.

``layout/rules.py`` measures two of the kit's rules on every drawn cell (``make rules``, run by CI before sign-off): LU.b, every part of an N+ area outside a well within 20 um of a contacted pSD tie, and the spacing beside wide lines on Metal1 to Metal5 and TopMetal2. Its wide-line check takes the longest side of each close region as the parallel run, and notches within one shape are left to the kit's deck.

The layout fault ``tie_without_psd`` removes the pSD implant of the NMOS rows' ties. It must fail LVS of the trim bank and the LU.b measurement.
