Crossings
=========

The three corners of the sign-off configuration join slow transistors with slow passives and fast with fast, each at one supply and temperature. The specification's ranges also allow the crossings below, which are run outside CI at 1.08 V, the worst supply for headroom. They are defined as corners in crossings/crossings.toml, which includes the sign-off configuration and is never run by CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Passives
     - Supply, V
     - Temperature, C
   * - slow_cold
     - ss
     - wcs
     - 1.08
     - -40
   * - fast_hot_low
     - ff
     - bcs
     - 1.08
     - 125
   * - ss_bcs_cold
     - ss
     - bcs
     - 1.08
     - -40
   * - ss_bcs_hot
     - ss
     - bcs
     - 1.08
     - 125
   * - ff_wcs_cold
     - ff
     - wcs
     - 1.08
     - -40
   * - ff_wcs_hot
     - ff
     - wcs
     - 1.08
     - 125

No stored code fits a mixed crossing, because skew maps only the three sign-off corners. ``make crossings`` therefore runs the trim search at each crossing (1.2 V, 27 C, the crossing's process and passives) and passes the code it finds to the ac, operating and thd benches with ``--at trim_code=N``. The hp_impedance bench holds no trim capacitor and runs without it. Every bench runs at the crossing's own temperature. The mixed crossings carry skew 0, so the hp_impedance bench sinks its typical share of current from the summing node there. The table is written to build/crossings/table.md, and a figure that a bench does not deliver ends the target with an error.

Results of the second cut
-------------------------

One run of ``make crossings`` on the schematic (``python3 crossings/run.py --schematic``, the operating bench probing devices by name), made again after the change to ``rshunt=1e10`` in the options, gave the figures below. They differ from the run before that change by at most 1 kHz and 1 mV. The search column is the -3 dB frequency at the searched code at 1.2 V and 27 C. The margins are the vds - vdsat of the operating bench at rest, p half. The rows are the specification's rows of those benches, judged by signoff sim. The DC gain is to be read against the typical -6.34 dB.

.. list-table::
   :header-rows: 1
   :widths: 12 7 7 7 7 7 7 7 7 7 7 7 7

   * - Crossing
     - Code
     - Search, MHz
     - f3db, MHz
     - Passband, dB
     - Rejection, dB
     - THD, dBc
     - hp impedance, ohm
     - DC gain, dB
     - m1 margin, V
     - m3 margin, V
     - Gate-side source margin, V
     - Rows missed
   * - slow_cold
     - 1
     - 4.822
     - 4.673
     - 0.20
     - 30.5
     - -42.0
     - 163
     - -6.30
     - 0.348
     - 0.180
     - 0.211
     - none
   * - fast_hot_low
     - 6
     - 5.121
     - 5.052
     - 0.60
     - 29.7
     - -64.7
     - 86
     - -6.64
     - 0.118
     - 0.146
     - 0.107
     - none
   * - ss_bcs_cold
     - 6
     - 5.085
     - 4.895
     - 0.14
     - 30.9
     - -49.2
     - 116
     - -6.38
     - 0.311
     - 0.237
     - 0.166
     - none
   * - ss_bcs_hot
     - 6
     - 5.085
     - 4.852
     - 0.66
     - 29.5
     - -63.3
     - 100
     - -6.78
     - 0.042
     - 0.270
     - 0.052
     - none
   * - ff_wcs_cold
     - 1
     - 4.886
     - 4.778
     - 0.33
     - 31.0
     - -42.4
     - 135
     - -6.21
     - 0.425
     - 0.083
     - 0.228
     - none
   * - ff_wcs_hot
     - 1
     - 4.886
     - 4.813
     - 0.89
     - 31.1
     - -57.3
     - 112
     - -6.57
     - 0.200
     - 0.129
     - 0.102
     - none

No row of those benches is missed at any crossing. Two crossings leave a device below the 0.1 V of vds - vdsat that the three corners keep:

- ss_bcs_hot (ss MOS, bcs passives, 125 C, 1.08 V): m1 keeps 0.042 V and the gate-side source 0.052 V. The currents there are the highest of any slow-MOS point (bcs resistors), the level servo is idle because it can only raise the gate nodes, and the summing node, which m1's drain follows, sits lowest. The DC gain is 0.44 dB below its typical value. The review of the second cut found 2 of 30 mismatch samples past -0.5 dB there, on the netlists before the last changes (V2 of the design review).
- ff_wcs_cold (ff MOS, wcs passives, -40 C, 1.08 V): m3 keeps 0.083 V, because the fast PMOS pole diode lifts the summing node, and m1's drain with it, while the servo holds the gate node where it does at the fast corner.

Neither misses a row, so neither is listed in signoff/pending. They are the points of least headroom in the ranges. Because the DC gain at ss_bcs_hot sits 0.44 dB below typical, its mismatch run was made too, on the extracted core (``signoff sim crossings/crossings.toml mismatch --corner ss_bcs_hot --samples 30 --at trim_code=6``): every sample keeps mismatch_gain, with a worst shift of -0.491 dB at 125 C, 0.009 dB inside the limit, and the least rejection is 29.6 dB. Mending them needs a level servo that can also lower the gate nodes, and a step between the summing node and m1's drain that shrinks when hot, neither of which is built.

The first cut's run, before the level servo, the halved low-pass current and the retuned capacitors, missed f3db and passband at every 125 C crossing and thd at every -40 C crossing.
