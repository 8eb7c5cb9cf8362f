.. written by python benches/long.py --parts junction --netlist build/attempts/rectifier.spice --network benches/attempts/network_mean.toml --runs build/attempts/mean --jobs 2 doc/rectifier/junction_mean.rst; edit the script, not this file

Runs on the extracted rectifier with the network of benches/attempts/network_mean.toml, one ngspice thread each, 2 at once on 8 cores (x86_64), 29 min in all.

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
     - -13.910
     - -14.313
     - at most -12
     - holds
     - 3.3
   * - eff_pct
     - tt
     - 4.920
     - 5.400
     - at least 10 (stretch)
     - missed
     - 3.3
   * - startup_us
     - tt
     - 80.353
     - 96.661
     - at most 200
     - holds
     - 1.6
   * - ripple_mv
     - tt
     - 15.442
     - 22.516
     - at most 50
     - holds
     - 5.6
   * - vout_max_v
     - tt
     - 1.438
     - 1.747
     - at most 1.8 (stretch)
     - holds
     - 5.6
   * - pin_dbm
     - ff_hot
     - -14.118
     - -15.504
     - at most -12
     - holds
     - 2.9
   * - eff_pct
     - ff_hot
     - 5.162
     - 7.103
     - at least 10 (stretch)
     - missed
     - 2.9
   * - startup_us
     - ff_hot
     - 72.658
     - 68.244
     - at most 200
     - holds
     - 1.7
   * - ripple_mv
     - ff_hot
     - 15.241
     - 23.541
     - at most 50
     - holds
     - 5.9
   * - vout_max_v
     - ff_hot
     - 1.444
     - 1.964
     - at most 1.8 (stretch)
     - missed
     - 5.9
   * - pin_dbm
     - ss_cold
     - -13.548
     - -12.956
     - at most -12
     - holds
     - 3.6
   * - eff_pct
     - ss_cold
     - 4.528
     - 3.950
     - at least 10 (stretch)
     - missed
     - 3.6
   * - startup_us
     - ss_cold
     - 93.385
     - 186.634
     - at most 200
     - holds
     - 1.6
   * - ripple_mv
     - ss_cold
     - 14.144
     - 19.856
     - at most 50
     - holds
     - 6.1
   * - vout_max_v
     - ss_cold
     - 1.381
     - 1.318
     - at most 1.8 (stretch)
     - holds
     - 6.1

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
     - 0.0053
     - 0.5521
   * - ff_hot
     - 0.0144
     - 0.0143
     - 0.1305
     - 15.8060
   * - ss_cold
     - 0.0000
     - 0.0000
     - 0.0000
     - 0.0016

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
