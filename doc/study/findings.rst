Results at ss_cold
~~~~~~~~~~~~~~~~~~

The best available power is -15.75 dBm, at 2 stages of W 40 um and L 0.3 um,
3.75 dB inside the specification's -12 dBm. The same point starts up in
89.4 us, 110.6 us inside the 200 us limit. Every figure here is from the sweep
named above.

.. list-table:: Best point of each stage count, ss_cold
   :header-rows: 1

   * - Stages
     - W (um)
     - L (um)
     - pin_dbm
     - startup_us
     - Pin amplitude (V)
     - Parallel resistance (kohm)
   * - 2
     - 40
     - 0.3
     - -15.75
     - 89.4
     - 0.79
     - 49.3
   * - 3
     - 20
     - 0.3
     - -15.72
     - 122.2
     - 0.72
     - 31.7
   * - 4
     - 20
     - 0.3
     - -15.50
     - 158.1
     - 0.68
     - 22.5
   * - 5
     - 10
     - 0.3
     - -15.12
     - 210.1
     - 0.66
     - 17.5
   * - 6
     - 10
     - 0.3
     - -14.73
     - 276.3
     - 0.64
     - 14.3
   * - 7
     - 5
     - 0.3
     - -14.22
     - 346.7
     - 0.67
     - 13.0

* Start-up binds, as *Design review* finding 1 expected. 53 of the 60 points
  meet the sensitivity row, all but 5 to 7 stages at W 80 um and 7 stages at
  W 40 um, but only 27 start up within 200 us, all of them at 2 to 4 stages except 5 stages at
  W 20 um, L 0.3 um (196.8 us). The start-up time grows with stage count,
  because each added stage lowers the current that a given pin power delivers
  at 1.0 V.
* The available power is flat from 2 to 4 stages within 0.3 dB at the best
  width, and worsens by about 0.4 dB per stage beyond. The reference paper's
  Table I is flatter, with its optimum at 4 and 5 stages. The pin amplitude
  falls from about 0.8 V at 2 stages to about 0.65 V at 7, while the parallel
  resistance falls from about 50 kohm to 13 kohm, the trends of the paper's
  Figs. 4 and 5.
* The optimum width shrinks as stages are added: 20 to 40 um at 2 and 3
  stages, 10 um at 5 and 6, and 5 um at 7, where the sweep's narrowest width is
  best, so the optimum at 7 stages may lie below it. At 2 to 4 stages the
  optimum is bracketed.
* L 0.3 um gains 0.1 to 0.6 dB on L 0.15 um at every width and stage count,
  0.2 dB or more up to W 40 um, and shortens start-up by about 10 %.
* The inductor's loss decides the available power. At the best point 23.6 % of
  the available power reaches the rectifier, and the rectifier converts
  31.8 % of that. The inductor falls from about 140 nH at 2 stages to 100 nH
  at 7 for W up to 20 um, the trend of the paper's Fig. 8, and further for
  wide devices, whose capacitance needs the pi form: 31 of the 60
  sensitivity networks and 22 of the start-up networks are pi sections.
* The network centred at the start-up operating point differs from the one at
  the sensitivity point (94 nH against 140 nH at the best point). Holding one
  network for both is not built yet.
* At ss_cold the top stage's junction current is negligible: at most
  0.004 % of 2 uA at the sensitivity point and 0.15 % over start-up. The
  5 % test belongs to ff_hot, which is not built yet.
* 18 points have no start-up figure. 6 were refused because the start-up
  time from the first window differed by more than 5 % from the second, all
  of them slower than 300 us. 10 reach zero or negative net charging current
  at some step, and 2 cannot reach any stepped amplitude at -12 dBm.
