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

First-cut results
-----------------

One run of ``make crossings`` on the first-cut schematic gave the figures below. The search column is the -3 dB frequency at the searched code at 1.2 V and 27 C. The margins are the least vds - vdsat of the operating bench. Rows are the specification's rows of those benches, judged by signoff sim.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - Search, MHz
     - f3db, MHz
     - Passband, dB
     - Rejection, dB
     - THD, dBc
     - hp impedance, ohm
     - m1 margin, V
     - m3 margin, V
     - Output margin, V
     - Rows missed
   * - slow_cold
     - 0
     - 5.090
     - 4.895
     - 0.20
     - 31.5
     - -33.6
     - 173
     - 0.050
     - 0.570
     - 0.711
     - thd
   * - fast_hot_low
     - 7
     - 4.957
     - 4.520
     - 1.06
     - 31.2
     - -42.6
     - 123
     - 0.135
     - 0.002
     - 0.270
     - f3db, passband
   * - ss_bcs_cold
     - 6
     - 4.942
     - 4.743
     - 0.33
     - 31.4
     - -39.6
     - 133
     - 0.061
     - 0.576
     - 0.682
     - thd
   * - ss_bcs_hot
     - 6
     - 4.942
     - 4.342
     - 1.37
     - 28.5
     - -44.7
     - 149
     - 0.109
     - 0.248
     - 0.345
     - f3db, passband
   * - ff_wcs_cold
     - 1
     - 4.990
     - 4.937
     - 0.16
     - 32.4
     - -36.3
     - 149
     - 0.063
     - 0.350
     - 0.671
     - thd
   * - ff_wcs_hot
     - 1
     - 4.990
     - 4.367
     - 1.50
     - 31.6
     - -40.6
     - 144
     - 0.144
     - -0.038
     - 0.326
     - f3db, passband

Every 125 C crossing misses the f3db and passband rows, and every -40 C crossing misses the thd row. Rejection and the hp impedance are met everywhere. At fast_hot_low and ff_wcs_hot m3 is at or below the edge of saturation, as at the fast corner at 125 C. At ss_bcs_hot m3 keeps 0.25 V, yet f3db falls 12% from its value at 1.2 V and 27 C against the 3.5% that the trim budget allows for temperature and supply. Its cause has not been analysed. None of these cases has been mended or made a row yet, and they stand in signoff/pending.
