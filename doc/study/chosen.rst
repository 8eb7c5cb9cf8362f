.. written by python -m study.report from study/results/chosen.toml; edit the script, not this file

.. list-table:: The chosen rectifier
   :header-rows: 1

   * - Item
     - Value
   * - Stages
     - 2
   * - Width (um)
     - 40
   * - Length (um)
     - 0.3
   * - Fingers
     - 8
   * - Device
     - nfet_01v8_lvt
   * - Auxiliary top-stage bias
     - True
   * - Pump array (12 um units)
     - 6
   * - Storage array (units)
     - 6
   * - Output array (units)
     - 14
   * - Network form
     - L
   * - Inductor (nH)
     - 94.169
   * - Shunt capacitor (pF)
     - 0.101122
   * - Feedthrough capacitance of the last device (fF)
     - 63.18
   * - Largest RF amplitude at -12 dBm (V)
     - 0.9832
   * - Area estimate (um2)
     - 14047
   * - Area margin to 100,000 um2
     - 85953

.. list-table:: Figures of the chosen rectifier at every corner
   :header-rows: 1

   * - Corner
     - pin_dbm
     - Margin to -12 dBm (dB)
     - startup_us
     - Margin to 200 us
     - ripple_mv
     - Margin to 50 mV
     - vout_max_v
     - Margin to 1.8 V
     - Efficiency at the sensitivity point (%)
     - Efficiency at -12 dBm into 500 kohm (%)
     - pin_dbm with a network designed at the corner
     - Top-stage junction over start-up (%)
   * - ss_cold
     - -14.17
     - 2.17
     - 92.6
     - 107.4
     - 19.4
     - 30.6
     - 1.670
     - 0.130
     - 5.23
     - 8.73
     - -15.51
     - 0.000
   * - tt
     - -14.79
     - 2.79
     - 74.5
     - 125.5
     - 20.0
     - 30.0
     - 1.748
     - 0.052
     - 6.02
     - 9.57
     - -16.31
     - 0.004
   * - ff_hot
     - -14.79
     - 2.79
     - 66.7
     - 133.3
     - 18.8
     - 31.2
     - 1.634
     - 0.166
     - 6.03
     - 8.36
     - -16.91
     - 0.105
