Each kind of figure in the sweep was compared once with a second simulation or
a hand calculation. The runs are named below, and all were at ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Figure
     - Check
     - Result
   * - pin_dbm
     - Full bench, ``python -m study.crosscheck``: four stages, W 20 um,
       L 0.3 um (the sweep's best four-stage point, whose network is the pi
       form), 50 ohm source through the designed network, output held at
       1.0 V, available power stepped in 0.5 dB about the method's figure.
     - Method -15.50 dBm, bench -15.40 dBm, 0.10 dB apart against the 0.5 dB
       limit (study/results/crosscheck.txt).
   * - pin_dbm, startup_us
     - Time step: ``python -m study.point --stages 2 --width 40 --length 0.3
       --steps-per-period 200`` and ``400``, against the sweep's 100.
     - -15.76 and -15.75 dBm against -15.75 dBm. 88.98 and 88.95 us against
       89.37 us.
   * - pin_dbm, startup_us
     - Reruns with ``make study-point`` of 2 stages at W 40 um, L 0.3 um,
       4 stages at W 20 um, L 0.3 um and 7 stages at W 10 um, L 0.15 um.
     - Equal to the sweep's rows to the printed digit: -15.75 dBm and
       89.37 us, -15.50 dBm and 158.1 us, -13.94 dBm and 380.6 us.
   * - rectifier_efficiency_pct, inductor_nh, shunt_pf, pin_dbm,
       efficiency_pct
     - Hand, from the row of 2 stages at W 40 um, L 0.3 um (0.7877 V,
       49.34 kohm, 219.8 fF). Absorbed power 0.7877^2 / (2 x 49.34 kohm) =
       6.288 uW. With G = 20.27 uS, 50 B^2 - B / 20 + 50 G^2 - G = 0 gives
       B = 1.3093 mS, so X = B / (G^2 + B^2) = 763.6 ohm and L = 140.0 nH.
       R = X / 20 = 38.18 ohm leaves 11.82 / 50 = 23.6 % of the available
       power, which is then 26.60 uW.
     - 31.8 % against 31.81 %, 140.0 nH against 140, 20.3 fF against
       0.02028 pF, -15.75 dBm against -15.75, 7.52 % against 7.52.
   * - startup_us
     - Hand, from the start-up run of the same point: the output current falls
       almost linearly from 17.33 uA at 0 V to 8.76 uA at 1.0 V, so the net
       current is 17.33 uA - 10.57 uA/V x V and
       t = 1 nF / 10.57 uA x ln(17.33 / 6.76) = 89.0 us.
     - 89.0 us against 89.37 us.
   * - junction_pct
     - Hand, from a run of the first start-up step of the same point with the
       top pump node measured: it swings 0.5565 V about its mean and peaks
       0.5476 V above OUT. The fitted law gives 2.609e-21 A x
       exp(0.5476 / 0.021705) = 0.236 nA at the crest, and a sinusoid's
       average of it is sqrt(a / (2 pi x 0.5565 V)) = 0.0788 of that.
     - 18.6 pA against 20.5 pA measured. The pump node's crest is flattened
       by the diode, which raises the average.
   * - Tub junction
     - The fit of the card's forward current at every corner against kT/q and
       the card's emission coefficient of 1.0791.
     - a = 21.705, 27.946 and 33.341 mV against 21.68, 27.91 and 33.30 mV at
       -40, 27 and 85 C.

The figures that the corner, variant, budget and chosen-design runs added were
compared in the same way:

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Figure
     - Check
     - Result
   * - pin_fixed_dbm
     - Full bench, ``python -m study.crosscheck --stages 2 --width 40
       --length 0.3 --corner ff_hot --held``: the network held from ss_cold
       (L form, 94.22 nH, 0.1335 pF), 50 ohm source, output held at 1.0 V,
       at ff_hot, where the network is furthest from its own match.
     - Method -15.036 dBm, bench -14.997 dBm, 0.039 dB apart against the
       0.5 dB limit (study/results/crosscheck_held.txt).
   * - Top-stage junction current with the mended card
     - Hand, from a run of the first start-up step of 2 stages at W 40 um,
       L 0.3 um at ss_cold (the variants run with the mended card) with the
       top pump node measured: it swings 0.5534 V about its mean and peaks
       0.5438 V above OUT. The card's diode law, with its js, jsw, n, xti and
       eg at -40 C on the tub's 60.22 um2 and 31.05 um, gives 0.162 nA at the
       crest, and a sinusoid's average of it is sqrt(a / (2 pi x 0.5534 V)) =
       0.0790 of that, with a = 21.68 mV.
     - 12.8 pA against 12.46 pA measured. The run's own crest current is
       0.141 nA.
   * - pin_fixed_dbm with capacitance at the RF pin
     - Recomputed with ``required_power``: the auxiliary ss_cold row of 2 stages
       at W 40 um, L 0.3 um (0.7878 V, 48.01 kohm, 252.4 fF) with
       2 pi f x 10 fF and 30 fF added to its susceptance, through the held
       network.
     - -13.924 and -12.798 dBm against the budget run's -13.92 and
       -12.80 dBm.
   * - pin_dbm against pin_fixed_dbm
     - Recomputed with ``network`` and ``required_power`` from the pfet's row at
       2 stages, W 80 um, ff_hot (8.463 kohm, 242.5 fF, 0.4231 V), where the
       held network needs less than the corner's own.
     - -16.983 and -17.126 dBm against the rows' -16.98 and -17.13 dBm.
   * - ripple_mv
     - Hand, from feedthrough: 2 A Cf / (Cf + C) with the ff_hot feedthrough
       of 52.6 fF and A = 0.86 V, first with the storage array alone
       (1552 fF) and then with the 14 output units added (3622 fF more).
     - 56 mV against 57.8 mV, and 17.3 mV against 18.8 mV.
   * - load efficiency
     - Hand, in tests/test_study_chosen.py: 1.6 V into 500 kohm over -12 dBm
       is 8.115 %.
     - The function gives 8.115 %.
   * - Leading points at tt and ff_hot
     - Reruns with ``make study-point`` of 2 stages at W 40 um, L 0.3 um at
       tt and 3 stages at W 20 um, L 0.3 um at ff_hot.
     - Equal to the rows to the printed digit: -16.36 / -14.84 dBm and
       76.82 / 72.94 us, -16.87 / -15.41 dBm and 95.7 / 91.55 us.
   * - chosen.toml
     - The chosen-design run three times, the second after a change to the
       figures it writes only, the third after it also wrote the auxiliary
       stage's sizes and the array rows.
     - Every figure equal to the printed digit.
