.. written by python -m study.report from study/results; edit the script, not this file

.. list-table:: Leading points at every corner with the one network (fixed) and with networks designed at the corner (own); detuning is fixed less own
   :header-rows: 1

   * - Stages, W, L
     - Corner
     - pin_dbm, own
     - pin_dbm, fixed
     - Detuning (dB)
     - startup_us, own
     - startup_us, fixed
     - Detuning (us)
     - Top junction at sensitivity (%)
     - Top junction over start-up (%)
     - Note
   * - 2, 40, 0.3
     - ss_cold
     - -15.75
     - -14.19
     - 1.56
     - 89.4
     - 89.4
     - 0.0
     - 0.000
     - 0.00
     - 
   * - 2, 40, 0.3
     - tt
     - -16.36
     - -14.84
     - 1.52
     - 76.8
     - 72.9
     - -3.9
     - 0.014
     - 0.34
     - 
   * - 2, 40, 0.3
     - ff_hot
     - -16.95
     - -15.04
     - 1.91
     - 68.2
     - 64.8
     - -3.4
     - 0.370
     - 9.53
     - 
   * - 3, 20, 0.3
     - ss_cold
     - -15.72
     - -14.39
     - 1.33
     - 122.2
     - 122.2
     - 0.0
     - 0.000
     - 0.00
     - 
   * - 3, 20, 0.3
     - tt
     - -16.29
     - -15.06
     - 1.23
     - 106.8
     - 101.7
     - -5.1
     - 0.026
     - 0.43
     - 
   * - 3, 20, 0.3
     - ff_hot
     - -16.87
     - -15.41
     - 1.46
     - 95.7
     - 91.5
     - -4.2
     - 0.654
     - 10.92
     - 
   * - 2, 20, 0.3
     - ss_cold
     - -15.64
     - -14.27
     - 1.37
     - 91.4
     - 91.4
     - 0.0
     - 0.000
     - 0.00
     - 
   * - 2, 20, 0.3
     - tt
     - -16.18
     - -14.88
     - 1.30
     - 81.5
     - 77.6
     - -3.9
     - 0.027
     - 0.80
     - 
   * - 2, 20, 0.3
     - ff_hot
     - -16.69
     - -15.24
     - 1.45
     - 74.0
     - 70.4
     - -3.7
     - 0.674
     - 19.48
     - 
   * - 3, 10, 0.3
     - ss_cold
     - -15.58
     - -14.26
     - 1.32
     - 129.7
     - 129.7
     - 0.0
     - 0.000
     - 0.00
     - 
   * - 3, 10, 0.3
     - tt
     - -16.12
     - -14.90
     - 1.22
     - 114.8
     - 110.4
     - -4.4
     - 0.058
     - 1.22
     - 
   * - 3, 10, 0.3
     - ff_hot
     - -16.61
     - -15.32
     - 1.29
     - 106.5
     - 102.3
     - -4.2
     - 1.362
     - 25.34
     - 
   * - 2, 10, 0.3
     - ss_cold
     - -15.52
     - -14.15
     - 1.37
     - 97.1
     - 97.1
     - 0.0
     - 0.000
     - 0.01
     - 
   * - 2, 10, 0.3
     - tt
     - -16.02
     - -14.73
     - 1.29
     - 87.3
     - 84.2
     - -3.1
     - 0.060
     - 2.63
     - 
   * - 2, 10, 0.3
     - ff_hot
     - -16.48
     - -15.15
     - 1.33
     - 82.7
     - 79.2
     - -3.5
     - 1.403
     - 49.28
     - 
   * - 4, 20, 0.3
     - ss_cold
     - -15.50
     - -14.24
     - 1.26
     - 158.1
     - 158.1
     - 0.0
     - 0.000
     - 0.00
     - 
   * - 4, 20, 0.3
     - tt
     - -16.12
     - -14.94
     - 1.18
     - 134.5
     - 128.0
     - -6.5
     - 0.026
     - 0.28
     - 
   * - 4, 20, 0.3
     - ff_hot
     - -16.73
     - -15.24
     - 1.49
     - 118.4
     - 114.4
     - -4.0
     - 0.647
     - 7.36
     - 
   * - 4, 10, 0.3
     - ss_cold
     - -15.40
     - -14.25
     - 1.15
     - 165.2
     - 165.2
     - 0.0
     - 0.000
     - 0.00
     - 
   * - 4, 10, 0.3
     - tt
     - -15.93
     - -14.90
     - 1.03
     - 144.5
     - 138.0
     - -6.5
     - 0.057
     - 0.73
     - 
   * - 4, 10, 0.3
     - ff_hot
     - -16.47
     - -15.28
     - 1.19
     - 132.2
     - 127.1
     - -5.1
     - 1.337
     - 16.19
     - 
   * - 2, 40, 0.15
     - ss_cold
     - -15.33
     - -13.90
     - 1.43
     - 100.5
     - 100.5
     - 0.0
     - 0.000
     - 0.01
     - 
   * - 2, 40, 0.15
     - tt
     - -16.08
     - -14.69
     - 1.39
     - 83.1
     - 78.9
     - -4.2
     - 0.038
     - 1.01
     - 
   * - 2, 40, 0.15
     - ff_hot
     - -16.96
     - -15.17
     - 1.79
     - 68.8
     - 66.8
     - -2.0
     - 0.358
     - 11.64
     - 
   * - 3, 5, 0.3
     - ss_cold
     - -15.30
     - -14.17
     - 1.13
     - 143.5
     - 143.5
     - 0.0
     - 0.001
     - 0.02
     - 
   * - 3, 5, 0.3
     - tt
     - -15.75
     - -14.72
     - 1.03
     - 129.9
     - 125.0
     - -4.9
     - 0.153
     - 4.46
     - 
   * - 3, 5, 0.3
     - ff_hot
     - -16.13
     - -15.09
     - 1.04
     - 130.7
     - 125.3
     - -5.4
     - 3.379
     - 61.87
     - 
   * - 3, 20, 0.15
     - ss_cold
     - -15.25
     - -14.08
     - 1.17
     - 138.1
     - 138.1
     - 0.0
     - 0.001
     - 0.01
     - 
   * - 3, 20, 0.15
     - tt
     - -15.95
     - -14.87
     - 1.08
     - 117.6
     - 111.1
     - -6.5
     - 0.080
     - 1.28
     - 
   * - 3, 20, 0.15
     - ff_hot
     - -16.84
     - -15.50
     - 1.34
     - 98.1
     - 95.3
     - -2.8
     - 0.720
     - 13.66
     - 
   * - 2, 5, 0.3
     - ss_cold
     - -15.22
     - -14.04
     - 1.18
     - 108.5
     - 108.5
     - 0.0
     - 0.001
     - 0.07
     - 
   * - 2, 5, 0.3
     - tt
     - -15.64
     - -14.54
     - 1.10
     - 99.5
     - 96.4
     - -3.0
     - 0.162
     - 11.39
     - 
   * - 2, 5, 0.3
     - ff_hot
     - -16.01
     - -14.93
     - 1.08
     - 103.7
     - 99.6
     - -4.1
     - 3.481
     - 121.40
     - 
   * - 2, 20, 0.15
     - ss_cold
     - -15.21
     - -13.97
     - 1.24
     - 102.2
     - 102.2
     - 0.0
     - 0.001
     - 0.02
     - 
   * - 2, 20, 0.15
     - tt
     - -15.86
     - -14.71
     - 1.15
     - 88.7
     - 84.2
     - -4.5
     - 0.083
     - 2.37
     - 
   * - 2, 20, 0.15
     - ff_hot
     - -16.66
     - -15.35
     - 1.31
     - 75.9
     - 72.7
     - -3.2
     - 0.749
     - 24.45
     - 
   * - 5, 10, 0.3
     - ss_cold
     - -15.12
     - -14.14
     - 0.98
     - 210.1
     - 210.1
     - 0.0
     - 0.000
     - 0.00
     - 
   * - 5, 10, 0.3
     - tt
     - -15.66
     - -14.80
     - 0.86
     - 179.7
     - 170.1
     - -9.6
     - 0.056
     - 0.50
     - 
   * - 5, 10, 0.3
     - ff_hot
     - -16.21
     - -15.11
     - 1.10
     - 160.6
     - 155.4
     - -5.2
     - 1.327
     - 11.42
     - 
   * - 4, 5, 0.3
     - ss_cold
     - -15.09
     - -14.08
     - 1.01
     - 182.6
     - 182.6
     - 0.0
     - 0.001
     - 0.01
     - 
   * - 4, 5, 0.3
     - tt
     - -15.56
     - -14.66
     - 0.90
     - 162.9
     - 156.1
     - -6.8
     - 0.152
     - 2.42
     - 
   * - 4, 5, 0.3
     - ff_hot
     - -15.96
     - -15.00
     - 0.96
     - 160.0
     - 153.7
     - -6.3
     - 3.306
     - 38.39
     - 
   * - 4, 20, 0.15
     - ss_cold
     - -15.08
     - -14.01
     - 1.07
     - 178.7
     - 178.7
     - 0.0
     - 0.001
     - 0.01
     - 
   * - 4, 20, 0.15
     - tt
     - -15.77
     - -14.82
     - 0.95
     - 148.9
     - 140.1
     - -8.8
     - 0.078
     - 0.84
     - 
   * - 4, 20, 0.15
     - ff_hot
     - -16.69
     - -15.34
     - 1.35
     - 121.8
     - 120.0
     - -1.8
     - 0.716
     - 9.02
     - 
   * - 3, 40, 0.3
     - ss_cold
     - -15.01
     - -14.34
     - 0.67
     - 119.5
     - 119.5
     - 0.0
     - 0.000
     - 0.00
     - 
   * - 3, 40, 0.3
     - tt
     - -15.88
     - -15.04
     - 0.84
     - 101.1
     - 95.3
     - -5.8
     - 0.014
     - 0.20
     - 
   * - 3, 40, 0.3
     - ff_hot
     - -16.86
     - -15.16
     - 1.70
     - 87.8
     - 84.6
     - -3.2
     - 0.364
     - 5.74
     - 
   * - 3, 10, 0.15
     - ss_cold
     - -15.00
     - -13.86
     - 1.14
     - 152.4
     - 152.4
     - 0.0
     - 0.002
     - 0.02
     - 
   * - 3, 10, 0.15
     - tt
     - -15.57
     - -14.55
     - 1.02
     - 130.9
     - 125.0
     - -5.9
     - 0.198
     - 3.33
     - 
   * - 3, 10, 0.15
     - ff_hot
     - -16.32
     - -15.19
     - 1.13
     - 114.5
     - 109.8
     - -4.7
     - 1.742
     - 30.60
     - 
   * - 3, 5, 0.15
     - ss_cold
     - -14.97
     - -13.88
     - 1.09
     - 156.6
     - 156.6
     - 0.0
     - 0.003
     - 0.06
     - 
   * - 3, 5, 0.15
     - tt
     - -15.47
     - -14.49
     - 0.98
     - 138.9
     - 132.7
     - -6.2
     - 0.417
     - 7.44
     - 
   * - 3, 5, 0.15
     - ff_hot
     - -15.88
     - -14.91
     - 0.97
     - 141.6
     - 135.6
     - -6.0
     - 5.921
     - 76.95
     - 
   * - 2, 10, 0.15
     - ss_cold
     - -14.91
     - -13.72
     - 1.19
     - 113.5
     - 113.5
     - 0.0
     - 0.002
     - 0.05
     - 
   * - 2, 10, 0.15
     - tt
     - -15.47
     - -14.37
     - 1.10
     - 98.9
     - 95.3
     - -3.6
     - 0.206
     - 6.73
     - 
   * - 2, 10, 0.15
     - ff_hot
     - -16.18
     - -15.03
     - 1.15
     - 88.8
     - 84.6
     - -4.2
     - 1.789
     - 56.64
     - 
   * - 2, 5, 0.15
     - ss_cold
     - -14.88
     - -13.75
     - 1.13
     - 116.8
     - 116.8
     - 0.0
     - 0.004
     - 0.15
     - 
   * - 2, 5, 0.15
     - tt
     - -15.38
     - -14.33
     - 1.05
     - 105.2
     - 101.3
     - -3.9
     - 0.439
     - 16.14
     - 
   * - 2, 5, 0.15
     - ff_hot
     - -15.79
     - -14.77
     - 1.02
     - 111.3
     - 106.2
     - -5.1
     - 6.037
     - 140.40
     - 
   * - 5, 5, 0.3
     - ss_cold
     - -14.81
     - -13.94
     - 0.87
     - 226.5
     - 226.5
     - 0.0
     - 0.001
     - 0.01
     - 
   * - 5, 5, 0.3
     - tt
     - -15.29
     - -14.53
     - 0.76
     - 198.8
     - 189.5
     - -9.3
     - 0.149
     - 1.55
     - 
   * - 5, 5, 0.3
     - ff_hot
     - -15.70
     - -14.82
     - 0.88
     - 190.9
     - 184.7
     - -6.2
     - 3.265
     - 26.74
     - 
   * - 4, 10, 0.15
     - ss_cold
     - -14.76
     - -13.83
     - 0.93
     - 194.1
     - 194.1
     - 0.0
     - 0.002
     - 0.01
     - 
   * - 4, 10, 0.15
     - tt
     - -15.39
     - -14.56
     - 0.83
     - 166.1
     - 156.4
     - -9.7
     - 0.192
     - 2.07
     - 
   * - 4, 10, 0.15
     - ff_hot
     - -16.18
     - -15.12
     - 1.06
     - 141.7
     - 137.4
     - -4.3
     - 1.706
     - 19.70
     - 
   * - 6, 10, 0.3
     - ss_cold
     - -14.73
     - -13.94
     - 0.79
     - 276.3
     - 276.3
     - 0.0
     - 0.000
     - 0.00
     - 
   * - 6, 10, 0.3
     - tt
     - -15.38
     - -14.60
     - 0.78
     - 224.0
     - 211.7
     - -12.3
     - 0.055
     - 0.37
     - 
   * - 6, 10, 0.3
     - ff_hot
     - -15.92
     - -14.86
     - 1.06
     - 194.5
     - 190.3
     - -4.2
     - 1.328
     - 8.59
     - 
   * - 3, 40, 0.15
     - ss_cold
     - -14.72
     - -14.02
     - 0.70
     - 135.6
     - 135.6
     - 0.0
     - 0.000
     - 0.00
     - 
   * - 3, 40, 0.15
     - tt
     - -15.75
     - -14.87
     - 0.88
     - 109.5
     - 103.7
     - -5.8
     - 0.037
     - 0.58
     - 
   * - 3, 40, 0.15
     - ff_hot
     - -17.13
     - -15.26
     - 1.87
     - 88.8
     - 88.3
     - -0.5
     - 0.348
     - 6.77
     - 
   * - 4, 5, 0.15
     - ss_cold
     - -14.71
     - -13.82
     - 0.89
     - 200.0
     - 200.0
     - 0.0
     - 0.004
     - 0.03
     - 
   * - 4, 5, 0.15
     - tt
     - -15.27
     - -14.48
     - 0.79
     - 174.8
     - 166.3
     - -8.5
     - 0.414
     - 4.45
     - 
   * - 4, 5, 0.15
     - ff_hot
     - -15.70
     - -14.84
     - 0.86
     - 174.4
     - 167.9
     - -6.5
     - 5.787
     - 50.56
     - 
   * - 5, 20, 0.3
     - ss_cold
     - -14.70
     - -14.22
     - 0.48
     - 196.8
     - 196.8
     - 0.0
     - 0.000
     - 0.00
     - 
   * - 5, 20, 0.3
     - tt
     - -15.53
     - -14.93
     - 0.60
     - 165.3
     - 155.6
     - -9.7
     - 0.025
     - 0.20
     - 
   * - 5, 20, 0.3
     - ff_hot
     - -16.47
     - -15.09
     - 1.38
     - 143.3
     - 139.8
     - -3.5
     - 0.639
     - 5.36
     - 
   * - 5, 10, 0.15
     - ss_cold
     - -14.52
     - -13.73
     - 0.79
     - 241.9
     - 241.9
     - 0.0
     - 0.002
     - 0.01
     - 
   * - 5, 10, 0.15
     - tt
     - -15.15
     - -14.45
     - 0.70
     - 203.5
     - 190.6
     - -12.9
     - 0.186
     - 1.45
     - 
   * - 5, 10, 0.15
     - ff_hot
     - -15.94
     - -14.90
     - 1.04
     - 170.0
     - 167.9
     - -2.1
     - 1.682
     - 13.98
     - 
   * - 6, 5, 0.3
     - ss_cold
     - -14.51
     - -13.75
     - 0.76
     - 281.0
     - 281.0
     - 0.0
     - 0.001
     - 0.00
     - 
   * - 6, 5, 0.3
     - tt
     - -15.01
     - -14.35
     - 0.66
     - 239.6
     - 228.1
     - -11.5
     - 0.148
     - 1.10
     - 
   * - 6, 5, 0.3
     - ff_hot
     - -15.43
     - -14.60
     - 0.83
     - 225.6
     - 220.0
     - -5.6
     - 3.197
     - 19.78
     - 
   * - 5, 5, 0.15
     - ss_cold
     - -14.48
     - -13.71
     - 0.77
     - 249.8
     - 249.8
     - 0.0
     - 0.003
     - 0.02
     - 
   * - 5, 5, 0.15
     - tt
     - -14.99
     - -14.35
     - 0.64
     - 215.5
     - 203.0
     - -12.5
     - 0.413
     - 3.04
     - 
   * - 5, 5, 0.15
     - ff_hot
     - -15.44
     - -14.64
     - 0.80
     - 209.6
     - 203.9
     - -5.7
     - 5.682
     - 36.32
     - 
   * - 5, 20, 0.15
     - ss_cold
     - -14.33
     - -13.84
     - 0.49
     - 230.7
     - 230.7
     - 0.0
     - 0.001
     - 0.00
     - 
   * - 5, 20, 0.15
     - tt
     - -15.31
     - -14.67
     - 0.64
     - 185.5
     - 173.6
     - -11.9
     - 0.077
     - 0.61
     - 
   * - 5, 20, 0.15
     - ff_hot
     - -16.45
     - -15.08
     - 1.37
     - 147.0
     - 148.4
     - 1.4
     - 0.708
     - 6.52
     - 

.. list-table:: Body connections, device types, the compensated and the auxiliary stage at the best point of each kind
   :header-rows: 1

   * - Kind
     - Corner
     - Stages, W, L
     - pin_dbm, own
     - pin_dbm, fixed
     - startup_us, fixed
     - Junction to ground at sensitivity (%)
     - Junction to ground over start-up (%)
     - Top stage over start-up (%)
     - Note
   * - isolated
     - ss_cold
     - 2, 40, 0.3
     - -15.75
     - -14.20
     - 92.4
     - -0.000
     - 0.00
     - 0.00
     - 
   * - isolated
     - ff_hot
     - 2, 40, 0.3
     - -16.96
     - -14.91
     - 65.2
     - 0.352
     - 24.17
     - 8.76
     - 
   * - substrate
     - ss_cold
     - 2, 40, 0.3
     - -14.61
     - -13.58
     - 134.2
     - -2.486
     - 4.72
     - 2.38
     - 
   * - substrate
     - ff_hot
     - 2, 40, 0.3
     - -15.83
     - -14.82
     - 82.2
     - -2.517
     - -4.53
     - -0.08
     - 
   * - pfet
     - ss_cold
     - 2, 80, 0.35
     - -16.21
     - -14.73
     - 83.2
     - 0.000
     - 0.00
     - 0.00
     - 
   * - pfet
     - ff_hot
     - 2, 80, 0.35
     - -16.98
     - -17.06
     - 44.6
     - -0.000
     - -0.01
     - 0.00
     - 
   * - compensated
     - ss_cold
     - 2, 40, 0.3
     - -14.60
     - -14.47
     - 122.8
     - -0.000
     - 0.00
     - 0.00
     - 
   * - compensated
     - ff_hot
     - 2, 40, 0.3
     - -16.88
     - -12.33
     - 
     - 0.347
     - 
     - 
     - start-up with the one network: the net charging current is -7.64e-07 A at 0.8 V
   * - auxiliary
     - ss_cold
     - 2, 40, 0.3
     - -15.71
     - -14.18
     - 97.8
     - -0.000
     - 0.00
     - -0.00
     - 
   * - auxiliary
     - tt
     - 2, 40, 0.3
     - -16.34
     - -14.76
     - 75.5
     - 0.000
     - 0.46
     - 0.00
     - 
   * - auxiliary
     - ff_hot
     - 2, 40, 0.3
     - -16.93
     - -14.62
     - 67.2
     - 0.012
     - 14.87
     - 0.10
     - 

.. list-table:: The substrate-body nfet and the pfet over stages and widths, ss_cold
   :header-rows: 1

   * - Kind
     - Corner
     - Stages, W, L
     - pin_dbm, own
     - pin_dbm, fixed
     - startup_us, fixed
     - Note
   * - substrate
     - ss_cold
     - 2, 10, 0.3
     - -14.34
     - -13.44
     - 136.5
     - 
   * - substrate
     - ss_cold
     - 3, 10, 0.3
     - -14.31
     - -13.53
     - 186.1
     - 
   * - substrate
     - ss_cold
     - 4, 10, 0.3
     - -14.05
     - -13.34
     - 251.2
     - 
   * - substrate
     - ss_cold
     - 5, 10, 0.3
     - -13.71
     - -13.21
     - 327.3
     - 
   * - substrate
     - ss_cold
     - 2, 20, 0.3
     - -14.57
     - -13.62
     - 127.2
     - 
   * - substrate
     - ss_cold
     - 3, 20, 0.3
     - -14.52
     - -13.56
     - 181.8
     - 
   * - substrate
     - ss_cold
     - 4, 20, 0.3
     - -14.26
     - -13.53
     - 249.1
     - 
   * - substrate
     - ss_cold
     - 5, 20, 0.3
     - -13.84
     - -13.28
     - 
     - start-up: the start-up time moved from 410.4 us to 378.9 us between the last two windows
   * - substrate
     - ss_cold
     - 2, 40, 0.3
     - -14.61
     - -13.58
     - 134.2
     - 
   * - substrate
     - ss_cold
     - 3, 40, 0.3
     - -14.57
     - -13.65
     - 202.3
     - 
   * - substrate
     - ss_cold
     - 4, 40, 0.3
     - -13.62
     - -13.58
     - 
     - start-up: the start-up time moved from 389.6 us to 356.2 us between the last two windows
   * - substrate
     - ss_cold
     - 5, 40, 0.3
     - -12.81
     - -12.81
     - 
     - start-up: the net charging current is -3.17e-07 A at 0.2 V
   * - substrate
     - ss_cold
     - 2, 80, 0.3
     - -13.38
     - -13.37
     - 214.6
     - 
   * - substrate
     - ss_cold
     - 3, 80, 0.3
     - -12.28
     - -12.29
     - 
     - start-up: the net charging current is -1.69e-07 A at 0.1 V
   * - substrate
     - ss_cold
     - 4, 80, 0.3
     - -11.32
     - 
     - 
     - start-up: -12 dBm through a matched network meets no stepped amplitude; no network: the start-up operating point was not found
   * - substrate
     - ss_cold
     - 5, 80, 0.3
     - -10.30
     - 
     - 
     - start-up: -12 dBm through a matched network meets no stepped amplitude; no network: the start-up operating point was not found
   * - pfet
     - ss_cold
     - 2, 10, 0.35
     - -15.52
     - -14.43
     - 113.3
     - 
   * - pfet
     - ss_cold
     - 3, 10, 0.35
     - -15.59
     - -14.53
     - 148.4
     - 
   * - pfet
     - ss_cold
     - 4, 10, 0.35
     - -15.33
     - -14.41
     - 192.1
     - 
   * - pfet
     - ss_cold
     - 5, 10, 0.35
     - -14.04
     - -13.58
     - 251.7
     - 
   * - pfet
     - ss_cold
     - 2, 20, 0.35
     - -15.81
     - -14.54
     - 99.0
     - 
   * - pfet
     - ss_cold
     - 3, 20, 0.35
     - -15.89
     - -14.67
     - 129.9
     - 
   * - pfet
     - ss_cold
     - 4, 20, 0.35
     - -15.68
     - -14.59
     - 166.2
     - 
   * - pfet
     - ss_cold
     - 5, 20, 0.35
     - -14.73
     - -14.04
     - 213.0
     - 
   * - pfet
     - ss_cold
     - 2, 40, 0.35
     - -16.08
     - -14.65
     - 88.9
     - 
   * - pfet
     - ss_cold
     - 3, 40, 0.35
     - -16.16
     - -14.81
     - 117.1
     - 
   * - pfet
     - ss_cold
     - 4, 40, 0.35
     - -15.19
     - -14.31
     - 152.1
     - 
   * - pfet
     - ss_cold
     - 5, 40, 0.35
     - -14.75
     - -14.30
     - 202.3
     - 
   * - pfet
     - ss_cold
     - 2, 80, 0.35
     - -16.21
     - -14.73
     - 83.2
     - 
   * - pfet
     - ss_cold
     - 3, 80, 0.35
     - -15.09
     - -14.72
     - 111.1
     - 
   * - pfet
     - ss_cold
     - 4, 80, 0.35
     - -14.11
     - -14.04
     - 
     - start-up: the start-up time moved from 186.3 us to 176.7 us between the last two windows
   * - pfet
     - ss_cold
     - 5, 80, 0.35
     - -12.38
     - -12.37
     - 
     - start-up: the start-up time moved from 473.9 us to 397.0 us between the last two windows

.. list-table:: Reverse current of one diode, W 40 um, L 0.3 um, plain and compensated
   :header-rows: 1

   * - Corner
     - Reverse (V)
     - Compensated gate (V)
     - Plain (nA)
     - Compensated (nA)
   * - ss_cold
     - 0.25
     - 0.25
     - 0.0002759
     - 0.2211
   * - ss_cold
     - 0.50
     - 0.25
     - 0.0005307
     - 0.2619
   * - ss_cold
     - 1.00
     - 0.25
     - 0.00104
     - 0.3375
   * - ff_hot
     - 0.25
     - 0.25
     - 0.9026
     - 292.1
   * - ff_hot
     - 0.50
     - 0.25
     - 1.033
     - 334.2
   * - ff_hot
     - 1.00
     - 0.25
     - 1.263
     - 408.6

.. list-table:: Layout budget of the chosen design, with its auxiliary stage where it has one, at ss_cold
   :header-rows: 1

   * - Capacitance added
     - Network
     - pin_dbm
     - startup_us
     - Input capacitance (fF)
     - Note
   * - none
     - held
     - -14.17
     - 92.6
     - 252.4
     - 
   * - 10 fF at rf
     - held
     - -13.92
     - 105.5
     - 262.4
     - 
   * - 10 fF at rf
     - centred afresh
     - -14.17
     - 92.6
     - 262.4
     - 
   * - 30 fF at rf
     - held
     - -12.80
     - 211.7
     - 282.4
     - 
   * - 30 fF at rf
     - centred afresh
     - -14.17
     - 92.6
     - 282.4
     - 
   * - 10 fF at pump
     - held
     - -13.54
     - 126.8
     - 270.2
     - 
   * - 10 fF at pump
     - centred afresh
     - -14.17
     - 93.0
     - 270.2
     - 
   * - 30 fF at pump
     - held
     - -10.93
     - 
     - 305.4
     - start-up with the one network: the net charging current is -2.85e-07 A at 0.6 V
   * - 30 fF at pump
     - centred afresh
     - -14.20
     - 93.0
     - 305.4
     - 

.. list-table:: Rectifier efficiency against width at fixed pin amplitude, tt, output held at 1.0 V
   :header-rows: 1

   * - Stages, W, L
     - Amplitude (V)
     - Current (uA)
     - Absorbed (uW)
     - Efficiency (%)
     - Settled
   * - 2, 5, 0.15
     - 0.60
     - 0.004
     - 0.02
     - 17.7
     - True
   * - 2, 5, 0.15
     - 0.80
     - 0.773
     - 2.29
     - 33.8
     - True
   * - 2, 5, 0.15
     - 1.00
     - 21.520
     - 81.68
     - 26.4
     - True
   * - 2, 10, 0.15
     - 0.60
     - 0.008
     - 0.05
     - 15.9
     - True
   * - 2, 10, 0.15
     - 0.80
     - 0.941
     - 2.74
     - 34.3
     - True
   * - 2, 10, 0.15
     - 1.00
     - 27.000
     - 97.20
     - 27.8
     - True
   * - 2, 20, 0.15
     - 0.60
     - 0.024
     - 0.12
     - 20.0
     - True
   * - 2, 20, 0.15
     - 0.80
     - 2.677
     - 7.91
     - 33.9
     - True
   * - 2, 20, 0.15
     - 1.00
     - 66.600
     - 243.00
     - 27.4
     - True
   * - 2, 40, 0.15
     - 0.60
     - 0.045
     - 0.27
     - 16.7
     - True
   * - 2, 40, 0.15
     - 0.80
     - 4.934
     - 14.60
     - 33.8
     - True
   * - 2, 40, 0.15
     - 1.00
     - 122.100
     - 438.40
     - 27.9
     - True
   * - 2, 80, 0.15
     - 0.60
     - 0.068
     - 0.66
     - 10.3
     - True
   * - 2, 80, 0.15
     - 0.80
     - 7.070
     - 21.01
     - 33.6
     - True
   * - 2, 80, 0.15
     - 1.00
     - 185.900
     - 649.80
     - 28.6
     - True
   * - 2, 5, 0.3
     - 0.60
     - 0.010
     - 0.04
     - 26.6
     - True
   * - 2, 5, 0.3
     - 0.80
     - 1.497
     - 4.38
     - 34.2
     - True
   * - 2, 5, 0.3
     - 1.00
     - 21.440
     - 80.15
     - 26.8
     - True
   * - 2, 10, 0.3
     - 0.60
     - 0.026
     - 0.09
     - 28.9
     - True
   * - 2, 10, 0.3
     - 0.80
     - 3.937
     - 11.69
     - 33.7
     - True
   * - 2, 10, 0.3
     - 1.00
     - 49.450
     - 185.90
     - 26.6
     - True
   * - 2, 20, 0.3
     - 0.60
     - 0.038
     - 0.15
     - 24.8
     - True
   * - 2, 20, 0.3
     - 0.80
     - 5.677
     - 16.55
     - 34.3
     - True
   * - 2, 20, 0.3
     - 1.00
     - 80.840
     - 288.90
     - 28.0
     - True
   * - 2, 40, 0.3
     - 0.60
     - 0.069
     - 0.33
     - 20.9
     - True
   * - 2, 40, 0.3
     - 0.80
     - 10.220
     - 29.71
     - 34.4
     - True
   * - 2, 40, 0.3
     - 1.00
     - 147.500
     - 518.80
     - 28.4
     - True
   * - 2, 80, 0.3
     - 0.60
     - 0.127
     - 0.82
     - 15.6
     - True
   * - 2, 80, 0.3
     - 0.80
     - 18.800
     - 54.80
     - 34.3
     - True
   * - 2, 80, 0.3
     - 1.00
     - 273.900
     - 953.50
     - 28.7
     - True
