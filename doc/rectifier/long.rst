.. written by python benches/long.py (make long); edit the script, not this file

Runs on the extracted rectifier with the tubs of its layout and the network of benches/network.toml, one ngspice thread each, 5 at once on 8 cores (x86_64), 83 min in all.

The tubs that every run adds, read from build/gds/rectifier.gds, with Magic's overlap of p-well over deep n-well that each tub's capacitor leaves out.

.. list-table::
   :header-rows: 1

   * - Tub
     - P-well
     - Deep n-well
     - Area (um2)
     - Perimeter (um)
     - Magic's overlap (fF)
   * - (6.88, 39.93)
     - GND
     - OUT
     - 60.215
     - 31.050
     - 7.23
   * - (22.95, 39.93)
     - p1
     - OUT
     - 60.215
     - 31.050
     - 7.23
   * - (6.88, 87.94)
     - o1
     - OUT
     - 60.215
     - 31.050
     - 7.23
   * - (22.95, 87.94)
     - p2
     - aux
     - 60.215
     - 31.050
     - 7.23
   * - (4.82, 135.96)
     - OUT
     - aux
     - 27.320
     - 22.790
     - 3.28
   * - (16.75, 135.96)
     - px
     - aux
     - 27.320
     - 22.790
     - 3.28

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Short form
     - Long form
     - Difference
     - Verdict
     - Run (min)
   * - pin_dbm
     - tt
     - -14.769
     - -14.632
     - -0.14 dB
     - optimistic within the tolerance
     - 31.0
   * - startup_us
     - tt
     - 75.30
     - 73.76
     - +2.09 %
     - on the safe side
     - 34.5
   * - ripple_mv
     - tt
     - 20.88
     - 20.80
     - +0.39 %
     - on the safe side
     - 51.4
   * - vout_max_v
     - tt
     - 1.6466
     - 1.6333
     - +0.0133 V
     - on the safe side
     - 51.4
   * - pin_dbm
     - ff_hot
     - -14.527
     - -14.336
     - -0.19 dB
     - optimistic within the tolerance
     - 32.0
   * - startup_us
     - ff_hot
     - 67.95
     - 67.70
     - +0.37 %
     - on the safe side
     - 32.2
   * - ripple_mv
     - ff_hot
     - 19.28
     - 19.16
     - +0.62 %
     - on the safe side
     - 49.7
   * - vout_max_v
     - ff_hot
     - 1.4803
     - 1.4676
     - +0.0128 V
     - on the safe side
     - 49.7
   * - pin_dbm
     - ss_cold
     - -14.234
     - -14.149
     - -0.09 dB
     - optimistic within the tolerance
     - 31.5
   * - startup_us
     - ss_cold
     - 97.40
     - 93.35
     - +4.34 %
     - on the safe side
     - 43.4
   * - ripple_mv
     - ss_cold
     - 21.16
     - 21.13
     - +0.11 %
     - on the safe side
     - 46.7
   * - vout_max_v
     - ss_cold
     - 1.6671
     - 1.6593
     - +0.0078 V
     - on the safe side
     - 46.7

Tolerances on the optimistic side: pin_dbm 0.5 dB, startup_us 5 %, ripple_mv 10 %, vout_max_v 0.01 V. A negative difference means that the short form reads below its long form.

The sens long form's steady output into 500 kohm with no hold capacitor, after 20 us, averaged over the last 1000 cycles.

.. list-table::
   :header-rows: 1

   * - Corner
     - Available power (dBm)
     - Mean output (V)
     - Drift over 2 us (mV)
     - Run (min)
   * - tt
     - -15.019
     - 0.9190
     - 0.408
     - 7.7
   * - tt
     - -14.769
     - 0.9712
     - 0.462
     - 7.7
   * - tt
     - -14.519
     - 1.0246
     - 0.503
     - 7.8
   * - tt
     - -14.269
     - 1.0792
     - 0.544
     - 7.8
   * - ff_hot
     - -14.777
     - 0.9240
     - 0.803
     - 8.1
   * - ff_hot
     - -14.527
     - 0.9667
     - 0.818
     - 7.8
   * - ff_hot
     - -14.277
     - 1.0105
     - 0.827
     - 7.9
   * - ff_hot
     - -14.027
     - 1.0555
     - 0.836
     - 8.0
   * - ss_cold
     - -14.484
     - 0.9063
     - 0.656
     - 7.8
   * - ss_cold
     - -14.234
     - 0.9763
     - 0.522
     - 7.8
   * - ss_cold
     - -13.984
     - 1.0475
     - 0.401
     - 7.9
   * - ss_cold
     - -13.734
     - 1.1199
     - 0.288
     - 8.0

The short forms with the tubs, as signoff runs them, beside the same short forms on Magic's netlist alone through the same network, which is never a bound.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - With the tubs
     - Limit
     - Row
     - Magic's netlist alone
     - Run (min)
   * - pin_dbm
     - tt
     - -14.769
     - at most -12
     - holds
     - -11.897
     - 1.9
   * - eff_pct
     - tt
     - 5.997
     - at least 10 (stretch)
     - missed
     - 3.096
     - 1.9
   * - startup_us
     - tt
     - 75.296
     - at most 200
     - holds
     - no figure (the net charging current is -7.59e-07 A at 1 V)
     - 0.9
   * - ripple_mv
     - tt
     - 20.882
     - at most 50
     - holds
     - 12.501
     - 3.2
   * - vout_max_v
     - tt
     - 1.647
     - at most 1.8 (stretch)
     - holds
     - 0.956
     - 3.2
   * - pin_dbm
     - ff_hot
     - -14.527
     - at most -12
     - holds
     - -12.038
     - 1.8
   * - eff_pct
     - ff_hot
     - 5.672
     - at least 10 (stretch)
     - missed
     - 3.198
     - 1.8
   * - startup_us
     - ff_hot
     - 67.946
     - at most 200
     - holds
     - no figure (the net charging current is -2.68e-07 A at 1 V)
     - 0.9
   * - ripple_mv
     - ff_hot
     - 19.282
     - at most 50
     - holds
     - 12.774
     - 3.1
   * - vout_max_v
     - ff_hot
     - 1.480
     - at most 1.8 (stretch)
     - holds
     - 0.986
     - 3.1
   * - pin_dbm
     - ss_cold
     - -14.234
     - at most -12
     - holds
     - -11.619
     - 1.9
   * - eff_pct
     - ss_cold
     - 5.302
     - at least 10 (stretch)
     - missed
     - 2.903
     - 1.9
   * - startup_us
     - ss_cold
     - 97.400
     - at most 200
     - holds
     - no figure (the net charging current is -2.75e-07 A at 0.9 V)
     - 0.9
   * - ripple_mv
     - ss_cold
     - 21.157
     - at most 50
     - holds
     - 12.042
     - 3.3
   * - vout_max_v
     - ss_cold
     - 1.667
     - at most 1.8 (stretch)
     - holds
     - 0.890
     - 3.3

The layout budget: the full 50 ohm bench at ss_cold, output held at 1.0 V and the available power stepped in 11 steps of 0.5 dB, with capacitance added to the RF pin or taken from it.

.. list-table::
   :header-rows: 1

   * - Added at RF (fF)
     - Sensitivity (dBm)
     - Change (dB)
     - Run (min)
   * - -30
     - -13.266
     - +0.771
     - 1.4
   * - -20
     - -13.787
     - +0.250
     - 1.4
   * - -10
     - -14.055
     - -0.018
     - 1.4
   * - +0
     - -14.037
     - +0.000
     - 1.5
   * - +10
     - -13.741
     - +0.296
     - 1.6
   * - +20
     - -13.185
     - +0.852
     - 1.6
   * - +30
     - -12.467
     - +1.570
     - 1.5

With nothing added, the full bench needs +0.198 dB against the sens short form's -14.234 dBm, within the 0.5 dB that the method may differ by.

