.. written by python -m study.report from study/results/sweep.csv; edit the script, not this file

.. list-table:: Available power for 1.0 V at 2 uA (dBm), ss_cold
   :header-rows: 1

   * - Stages
     - W 5 um, L 0.15 um
     - W 10 um, L 0.15 um
     - W 20 um, L 0.15 um
     - W 40 um, L 0.15 um
     - W 80 um, L 0.15 um
     - W 5 um, L 0.3 um
     - W 10 um, L 0.3 um
     - W 20 um, L 0.3 um
     - W 40 um, L 0.3 um
     - W 80 um, L 0.3 um
     - Paper, 10 um square
     - Paper, 12 um square
   * - 2
     - -14.88
     - -14.91
     - -15.21
     - -15.33
     - -14.01
     - -15.22
     - -15.52
     - -15.64
     - -15.75
     - -14.13
     - -14.7
     - -13.7
   * - 3
     - -14.97
     - -15.00
     - -15.25
     - -14.72
     - -13.01
     - -15.30
     - -15.58
     - -15.72
     - -15.01
     - -13.19
     - -15.1
     - -14.2
   * - 4
     - -14.71
     - -14.76
     - -15.08
     - -13.86
     - -12.15
     - -15.09
     - -15.40
     - -15.50
     - -14.18
     - -12.38
     - -15.2
     - -14.4
   * - 5
     - -14.48
     - -14.52
     - -14.33
     - -13.12
     - -11.42
     - -14.81
     - -15.12
     - -14.70
     - -13.47
     - -11.68
     - -15.2
     - -14.3
   * - 6
     - -14.18
     - -14.22
     - -13.68
     - -12.49
     - -10.79
     - -14.51
     - -14.73
     - -14.07
     - -12.83
     - -11.05
     - -15.1
     - -14.2
   * - 7
     - -13.86
     - -13.94
     - -13.10
     - -11.92
     - -10.23
     - -14.22
     - -14.14
     - -13.50
     - -12.29
     - -10.50
     - -14.9
     - -14.1

.. list-table:: Start-up time at -12 dBm into 1 nF and 500 kohm (us), ss_cold
   :header-rows: 1

   * - Stages
     - W 5 um, L 0.15 um
     - W 10 um, L 0.15 um
     - W 20 um, L 0.15 um
     - W 40 um, L 0.15 um
     - W 80 um, L 0.15 um
     - W 5 um, L 0.3 um
     - W 10 um, L 0.3 um
     - W 20 um, L 0.3 um
     - W 40 um, L 0.3 um
     - W 80 um, L 0.3 um
   * - 2
     - 117
     - 114
     - 102
     - 100
     - 102
     - 108
     - 97
     - 91
     - 89
     - 98
   * - 3
     - 157
     - 152
     - 138
     - 136
     - 230
     - 144
     - 130
     - 122
     - 120
     - 209
   * - 4
     - 200
     - 194
     - 179
     - 195
     - 
     - 183
     - 165
     - 158
     - 169
     - 
   * - 5
     - 250
     - 242
     - 231
     - 
     - 
     - 226
     - 210
     - 197
     - 
     - 
   * - 6
     - 313
     - 302
     - 
     - 
     - 
     - 281
     - 276
     - 256
     - 
     - 
   * - 7
     - 398
     - 381
     - 
     - 
     - 
     - 347
     - 
     - 
     - 
     - 

.. list-table:: Boost inductor at the sensitivity point (nH), ss_cold
   :header-rows: 1

   * - Stages
     - W 5 um, L 0.15 um
     - W 10 um, L 0.15 um
     - W 20 um, L 0.15 um
     - W 40 um, L 0.15 um
     - W 80 um, L 0.15 um
     - W 5 um, L 0.3 um
     - W 10 um, L 0.3 um
     - W 20 um, L 0.3 um
     - W 40 um, L 0.3 um
     - W 80 um, L 0.3 um
   * - 2
     - 144.5
     - 144.8
     - 142.7
     - 141.2
     - 104.6
     - 143.8
     - 141.7
     - 141.8
     - 140.0
     - 94.0
   * - 3
     - 131.7
     - 131.9
     - 128.8
     - 110.3
     - 70.7
     - 130.1
     - 127.4
     - 127.5
     - 104.3
     - 63.3
   * - 4
     - 120.8
     - 121.2
     - 118.9
     - 84.0
     - 53.6
     - 119.6
     - 117.1
     - 116.9
     - 79.3
     - 48.0
   * - 5
     - 113.5
     - 113.8
     - 100.8
     - 68.0
     - 43.4
     - 111.5
     - 109.1
     - 96.2
     - 64.1
     - 38.8
   * - 6
     - 106.9
     - 107.3
     - 85.2
     - 57.2
     - 36.5
     - 105.0
     - 101.6
     - 81.2
     - 53.9
     - 32.7
   * - 7
     - 101.3
     - 102.0
     - 73.8
     - 49.5
     - 31.6
     - 99.7
     - 88.9
     - 70.3
     - 46.6
     - 28.3

.. list-table:: Pin amplitude at the sensitivity point (V), ss_cold
   :header-rows: 1

   * - Stages
     - W 5 um, L 0.15 um
     - W 10 um, L 0.15 um
     - W 20 um, L 0.15 um
     - W 40 um, L 0.15 um
     - W 80 um, L 0.15 um
     - W 5 um, L 0.3 um
     - W 10 um, L 0.3 um
     - W 20 um, L 0.3 um
     - W 40 um, L 0.3 um
     - W 80 um, L 0.3 um
   * - 2
     - 0.899
     - 0.898
     - 0.855
     - 0.834
     - 0.825
     - 0.861
     - 0.818
     - 0.807
     - 0.788
     - 0.768
   * - 3
     - 0.810
     - 0.809
     - 0.767
     - 0.747
     - 0.738
     - 0.771
     - 0.731
     - 0.720
     - 0.701
     - 0.681
   * - 4
     - 0.766
     - 0.765
     - 0.724
     - 0.703
     - 0.694
     - 0.727
     - 0.687
     - 0.676
     - 0.656
     - 0.637
   * - 5
     - 0.739
     - 0.738
     - 0.697
     - 0.677
     - 0.668
     - 0.700
     - 0.660
     - 0.649
     - 0.630
     - 0.611
   * - 6
     - 0.721
     - 0.720
     - 0.679
     - 0.659
     - 0.650
     - 0.682
     - 0.643
     - 0.631
     - 0.612
     - 0.593
   * - 7
     - 0.709
     - 0.707
     - 0.667
     - 0.646
     - 0.637
     - 0.669
     - 0.630
     - 0.619
     - 0.600
     - 0.580

.. list-table:: Parallel resistance at the sensitivity point (kohm), ss_cold
   :header-rows: 1

   * - Stages
     - W 5 um, L 0.15 um
     - W 10 um, L 0.15 um
     - W 20 um, L 0.15 um
     - W 40 um, L 0.15 um
     - W 80 um, L 0.15 um
     - W 5 um, L 0.3 um
     - W 10 um, L 0.3 um
     - W 20 um, L 0.3 um
     - W 40 um, L 0.3 um
     - W 80 um, L 0.3 um
   * - 2
     - 58.7
     - 59.2
     - 54.6
     - 51.6
     - 46.2
     - 57.1
     - 52.6
     - 52.7
     - 49.3
     - 42.7
   * - 3
     - 36.6
     - 36.9
     - 33.2
     - 31.1
     - 28.5
     - 34.7
     - 31.6
     - 31.7
     - 29.6
     - 25.7
   * - 4
     - 25.4
     - 25.8
     - 24.0
     - 22.4
     - 20.0
     - 24.5
     - 22.6
     - 22.5
     - 21.2
     - 18.3
   * - 5
     - 20.1
     - 20.4
     - 18.3
     - 17.3
     - 15.5
     - 18.9
     - 17.5
     - 17.2
     - 16.4
     - 14.2
   * - 6
     - 16.3
     - 16.5
     - 14.9
     - 14.2
     - 12.7
     - 15.4
     - 14.3
     - 14.1
     - 13.3
     - 11.5
   * - 7
     - 13.7
     - 13.9
     - 12.6
     - 11.9
     - 10.7
     - 13.0
     - 12.0
     - 11.8
     - 11.2
     - 9.7

.. list-table:: Harvester efficiency at the sensitivity point (%), ss_cold
   :header-rows: 1

   * - Stages
     - W 5 um, L 0.15 um
     - W 10 um, L 0.15 um
     - W 20 um, L 0.15 um
     - W 40 um, L 0.15 um
     - W 80 um, L 0.15 um
     - W 5 um, L 0.3 um
     - W 10 um, L 0.3 um
     - W 20 um, L 0.3 um
     - W 40 um, L 0.3 um
     - W 80 um, L 0.3 um
   * - 2
     - 6.2
     - 6.2
     - 6.6
     - 6.8
     - 5.0
     - 6.6
     - 7.1
     - 7.3
     - 7.5
     - 5.2
   * - 3
     - 6.3
     - 6.3
     - 6.7
     - 5.9
     - 4.0
     - 6.8
     - 7.2
     - 7.5
     - 6.3
     - 4.2
   * - 4
     - 5.9
     - 6.0
     - 6.4
     - 4.9
     - 3.3
     - 6.5
     - 6.9
     - 7.1
     - 5.2
     - 3.5
   * - 5
     - 5.6
     - 5.7
     - 5.4
     - 4.1
     - 2.8
     - 6.0
     - 6.5
     - 5.9
     - 4.4
     - 2.9
   * - 6
     - 5.2
     - 5.3
     - 4.7
     - 3.5
     - 2.4
     - 5.7
     - 5.9
     - 5.1
     - 3.8
     - 2.5
   * - 7
     - 4.9
     - 5.0
     - 4.1
     - 3.1
     - 2.1
     - 5.3
     - 5.2
     - 4.5
     - 3.4
     - 2.2

.. list-table:: Top-stage junction current at the sensitivity point (% of 2 uA), ss_cold
   :header-rows: 1

   * - Stages
     - W 5 um, L 0.15 um
     - W 10 um, L 0.15 um
     - W 20 um, L 0.15 um
     - W 40 um, L 0.15 um
     - W 80 um, L 0.15 um
     - W 5 um, L 0.3 um
     - W 10 um, L 0.3 um
     - W 20 um, L 0.3 um
     - W 40 um, L 0.3 um
     - W 80 um, L 0.3 um
   * - 2
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - 3
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - 4
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - 5
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - 6
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - 7
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00

.. list-table:: Largest top-stage junction current over start-up (% of 2 uA), ss_cold; blank where the point does not start up
   :header-rows: 1

   * - Stages
     - W 5 um, L 0.15 um
     - W 10 um, L 0.15 um
     - W 20 um, L 0.15 um
     - W 40 um, L 0.15 um
     - W 80 um, L 0.15 um
     - W 5 um, L 0.3 um
     - W 10 um, L 0.3 um
     - W 20 um, L 0.3 um
     - W 40 um, L 0.3 um
     - W 80 um, L 0.3 um
   * - 2
     - 0.1
     - 0.1
     - 0.0
     - 0.0
     - 0.0
     - 0.1
     - 0.0
     - 0.0
     - 0.0
     - 0.0
   * - 3
     - 0.1
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
   * - 4
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 
   * - 5
     - 0.0
     - 0.0
     - 0.0
     - 
     - 
     - 0.0
     - 0.0
     - 0.0
     - 
     - 
   * - 6
     - 0.0
     - 0.0
     - 
     - 
     - 
     - 0.0
     - 0.0
     - 0.0
     - 
     - 
   * - 7
     - 0.0
     - 0.0
     - 
     - 
     - 
     - 0.0
     - 
     - 
     - 
     - 

.. list-table:: Points without a start-up figure, and why
   :header-rows: 1

   * - Point
     - Reason
   * - 6 stages, W 20 um, L 0.15 um
     - start-up: the start-up time moved from 330.0 us to 312.1 us between the last two windows
   * - 7 stages, W 20 um, L 0.15 um
     - start-up: the start-up time moved from 816.8 us to 660.6 us between the last two windows
   * - 5 stages, W 40 um, L 0.15 um
     - start-up: the start-up time moved from 452.1 us to 402.0 us between the last two windows
   * - 6 stages, W 40 um, L 0.15 um
     - start-up: the net charging current is -6.64e-08 A at 0.8 V
   * - 7 stages, W 40 um, L 0.15 um
     - start-up: the net charging current is -4.32e-08 A at 0.4 V
   * - 4 stages, W 80 um, L 0.15 um
     - start-up: the net charging current is -3.81e-07 A at 0.9 V
   * - 5 stages, W 80 um, L 0.15 um
     - start-up: the net charging current is -3.26e-07 A at 0.4 V
   * - 6 stages, W 80 um, L 0.15 um
     - start-up: the net charging current is -2.36e-07 A at 0.2 V
   * - 7 stages, W 80 um, L 0.15 um
     - start-up: -12 dBm through a matched network meets no stepped amplitude; no network: the start-up operating point was not found
   * - 7 stages, W 10 um, L 0.3 um
     - start-up: the start-up time moved from 400.5 us to 371.2 us between the last two windows
   * - 7 stages, W 20 um, L 0.3 um
     - start-up: the start-up time moved from 486.7 us to 440.3 us between the last two windows
   * - 5 stages, W 40 um, L 0.3 um
     - start-up: the start-up time moved from 328.6 us to 304.9 us between the last two windows
   * - 6 stages, W 40 um, L 0.3 um
     - start-up: the net charging current is -2.08e-07 A at 1 V
   * - 7 stages, W 40 um, L 0.3 um
     - start-up: the net charging current is -2.96e-07 A at 0.6 V
   * - 4 stages, W 80 um, L 0.3 um
     - start-up: the net charging current is -3.41e-07 A at 0.9 V
   * - 5 stages, W 80 um, L 0.3 um
     - start-up: the net charging current is -3.75e-07 A at 0.4 V
   * - 6 stages, W 80 um, L 0.3 um
     - start-up: the net charging current is -2.32e-07 A at 0.2 V
   * - 7 stages, W 80 um, L 0.3 um
     - start-up: -12 dBm through a matched network meets no stepped amplitude; no network: the start-up operating point was not found
