.. written by python benches/long.py (make long); edit the script, not this file

Runs on the extracted rectifier with the network of benches/network.toml, one ngspice thread each, 5 at once on 8 cores (x86_64), 62 min in all.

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
     - -14.874
     - -14.768
     - -0.11 dB
     - optimistic within the tolerance
     - 26.1
   * - startup_us
     - tt
     - 75.96
     - 74.53
     - +1.92 %
     - on the safe side
     - 23.5
   * - ripple_mv
     - tt
     - 16.50
     - 16.48
     - +0.13 %
     - on the safe side
     - 33.7
   * - vout_max_v
     - tt
     - 1.8090
     - 1.7944
     - +0.0146 V
     - on the safe side
     - 33.7
   * - pin_dbm
     - ff_hot
     - -15.455
     - -15.350
     - -0.10 dB
     - optimistic within the tolerance
     - 22.8
   * - startup_us
     - ff_hot
     - 65.14
     - 64.23
     - +1.41 %
     - on the safe side
     - 19.8
   * - ripple_mv
     - ff_hot
     - 17.47
     - 17.43
     - +0.20 %
     - on the safe side
     - 33.4
   * - vout_max_v
     - ff_hot
     - 1.8830
     - 1.8658
     - +0.0172 V
     - on the safe side
     - 33.4
   * - pin_dbm
     - ss_cold
     - -14.202
     - -14.104
     - -0.10 dB
     - optimistic within the tolerance
     - 27.7
   * - startup_us
     - ss_cold
     - 92.12
     - 89.79
     - +2.60 %
     - on the safe side
     - 29.3
   * - ripple_mv
     - ss_cold
     - 15.35
     - 15.34
     - +0.10 %
     - on the safe side
     - 35.8
   * - vout_max_v
     - ss_cold
     - 1.6758
     - 1.6628
     - +0.0129 V
     - on the safe side
     - 35.8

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
     - -15.124
     - 0.9158
     - 0.114
     - 6.3
   * - tt
     - -14.874
     - 0.9746
     - 0.128
     - 6.3
   * - tt
     - -14.624
     - 1.0355
     - 0.093
     - 6.7
   * - tt
     - -14.374
     - 1.0989
     - 0.102
     - 6.7
   * - ff_hot
     - -15.705
     - 0.9261
     - 0.019
     - 5.7
   * - ff_hot
     - -15.455
     - 0.9780
     - 0.044
     - 5.6
   * - ff_hot
     - -15.205
     - 1.0316
     - 0.045
     - 5.7
   * - ff_hot
     - -14.955
     - 1.0870
     - 0.010
     - 5.8
   * - ss_cold
     - -14.452
     - 0.9038
     - 0.200
     - 7.1
   * - ss_cold
     - -14.202
     - 0.9732
     - 0.213
     - 7.0
   * - ss_cold
     - -13.952
     - 1.0429
     - 0.185
     - 6.9
   * - ss_cold
     - -13.702
     - 1.1133
     - 0.143
     - 6.8

The junction run: the short forms on the extracted netlist with the tubs added, beside the same short forms on the extracted netlist alone, with each binding row's verdict with the tubs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Extracted
     - With tubs
     - Limit
     - With tubs, row
     - Run (min)
   * - pin_dbm
     - tt
     - -14.874
     - -12.432
     - at most -12
     - holds
     - 3.3
   * - eff_pct
     - tt
     - 6.144
     - 3.501
     - at least 10 (stretch)
     - missed
     - 3.3
   * - startup_us
     - tt
     - 75.962
     - no figure (the start-up time moved from 501.5 us to 434.9 us between the last two windows)
     - at most 200
     - no figure
     - 1.5
   * - ripple_mv
     - tt
     - 16.497
     - 18.343
     - at most 50
     - holds
     - 5.7
   * - vout_max_v
     - tt
     - 1.809
     - 1.117
     - at most 1.8 (stretch)
     - holds
     - 5.7
   * - pin_dbm
     - ff_hot
     - -15.455
     - -14.356
     - at most -12
     - holds
     - 2.9
   * - eff_pct
     - ff_hot
     - 7.023
     - 5.453
     - at least 10 (stretch)
     - missed
     - 2.9
   * - startup_us
     - ff_hot
     - 65.140
     - 97.238
     - at most 200
     - holds
     - 1.5
   * - ripple_mv
     - ff_hot
     - 17.468
     - 22.006
     - at most 50
     - holds
     - 5.6
   * - vout_max_v
     - ff_hot
     - 1.883
     - 1.728
     - at most 1.8 (stretch)
     - holds
     - 5.6
   * - pin_dbm
     - ss_cold
     - -14.202
     - -10.871
     - at most -12
     - missed
     - 3.1
   * - eff_pct
     - ss_cold
     - 5.263
     - 2.444
     - at least 10 (stretch)
     - missed
     - 3.1
   * - startup_us
     - ss_cold
     - 92.122
     - no figure (the net charging current is -5.35e-07 A at 0.6 V)
     - at most 200
     - no figure
     - 1.6
   * - ripple_mv
     - ss_cold
     - 15.353
     - 15.286
     - at most 50
     - holds
     - 5.2
   * - vout_max_v
     - ss_cold
     - 1.676
     - 0.610
     - at most 1.8 (stretch)
     - holds
     - 5.2

The junction current drawn to ground as a share of the 2 uA load, of the top stage with the auxiliary stage and of every stage, at the sensitivity point and its largest over the start-up steps, with the tubs added.

.. list-table::
   :header-rows: 1

   * - Corner
     - Top, sensitivity (%)
     - All, sensitivity (%)
     - Top, start-up (%)
     - All, start-up (%)
   * - tt
     - 0.0005
     - 0.0005
     - no figure (the start-up time moved from 501.5 us to 434.9 us between the last two windows)
     - no figure (the start-up time moved from 501.5 us to 434.9 us between the last two windows)
   * - ff_hot
     - 0.0144
     - 0.0143
     - 0.1304
     - 11.3783
   * - ss_cold
     - 0.0000
     - 0.0000
     - no figure (the net charging current is -5.35e-07 A at 0.6 V)
     - no figure (the net charging current is -5.35e-07 A at 0.6 V)

Tub capacitance in fF at each corner: the study's zero-bias pw2dn capacitance on the tub's area, the part that Magic's extraction already holds between the same two nets, and what the run adds.

.. list-table::
   :header-rows: 1

   * - Device
     - Nets
     - Corner
     - Study
     - Magic
     - Added
   * - A1
     - GND to OUT
     - tt
     - 34.6
     - 0.0
     - 34.6
   * - B1
     - p1 to OUT
     - tt
     - 34.6
     - 11.9
     - 22.7
   * - A2
     - o1 to OUT
     - tt
     - 34.6
     - 11.8
     - 22.9
   * - B2
     - p2 to aux
     - tt
     - 34.6
     - 10.5
     - 24.2
   * - AX
     - OUT to aux
     - tt
     - 19.0
     - 11.9
     - 7.1
   * - BX
     - px to aux
     - tt
     - 19.0
     - 8.8
     - 10.2
   * - A1
     - GND to OUT
     - ff_hot
     - 29.9
     - 0.0
     - 29.9
   * - B1
     - p1 to OUT
     - ff_hot
     - 29.9
     - 11.9
     - 17.9
   * - A2
     - o1 to OUT
     - ff_hot
     - 29.9
     - 11.8
     - 18.1
   * - B2
     - p2 to aux
     - ff_hot
     - 29.9
     - 10.5
     - 19.4
   * - AX
     - OUT to aux
     - ff_hot
     - 16.4
     - 11.9
     - 4.5
   * - BX
     - px to aux
     - ff_hot
     - 16.4
     - 8.8
     - 7.6
   * - A1
     - GND to OUT
     - ss_cold
     - 37.4
     - 0.0
     - 37.4
   * - B1
     - p1 to OUT
     - ss_cold
     - 37.4
     - 11.9
     - 25.5
   * - A2
     - o1 to OUT
     - ss_cold
     - 37.4
     - 11.8
     - 25.6
   * - B2
     - p2 to aux
     - ss_cold
     - 37.4
     - 10.5
     - 26.9
   * - AX
     - OUT to aux
     - ss_cold
     - 20.5
     - 11.9
     - 8.6
   * - BX
     - px to aux
     - ss_cold
     - 20.5
     - 8.8
     - 11.7
