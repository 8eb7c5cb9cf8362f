.. written by python benches/checks.py (make rectifier-checks); edit the script, not this file

Runs on the extracted rectifier with the tubs of its layout and the network of benches/network.toml, one ngspice thread each, 2 at once on 8 cores (x86_64), 51 min in all.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Second simulation or estimate
     - Difference
     - Run (min)
   * - pin_dbm at ss_cold
     - -14.234
     - -14.041 (full 50 ohm bench)
     - 0.193 dB (within 0.5 dB)
     - 4.8
   * - startup_us at ss_cold
     - 97.40
     - 93.35 (transient into 1 nF and 500 kohm)
     - 4.34 %
     - 43.1
   * - ripple_mv at ff_hot
     - 19.28
     - 14.99 (charge fed through over each swing), 10.01 (2 A Cf / (Cf + C))
     - -22.3 % and -48.1 %
     - 6.8

The ripple estimates come from the ripple run at ff_hot and small-signal runs at 1 MHz on the same netlist with OUT held at its mean of 1.470 V. OUT's whole capacitance Cf + C is 5784.1 fF. The architecture's estimate takes A = 0.8244 V at RF and the feedthrough Cf = 35.11 fF with P2 0.2 V below OUT. The charge estimate integrates the feedthrough over P2's swing in the run, from -1.148 V to +0.394 V about OUT, where it runs from 30.60 fF to 72.24 fF, 59.76 fC in all. It adds the charge that the wiring from OUT to the other swinging nets feeds through, RF 1.28 fF over 1.649 V, P1 11.94 fF over 1.539 V, PX 2.00 fF over 1.543 V peak to peak, 23.56 fC in all, and the load's discharge over one cycle, 0.59 mV.

The three benches at ss_cold on Magic's R and C extraction alone. The tub method reads no resistor, so these runs carry no tub and compare with Magic's C-only netlist alone.

.. list-table::
   :header-rows: 1

   * - Figure
     - R and C
     - Run (min)
   * - pin_dbm
     - -11.035
     - 9.6
   * - eff_pct
     - 2.538
     - 9.6
   * - ripple_mv
     - 23.439
     - 17.2
   * - vout_max_v
     - 0.751
     - 17.2
   * - startup_us
     - the net charging current is -5.96e-07 A at 0.8 V
     - 4.6

Available power at which OUT holds 1.8 V at ff_hot, from the output held at 1.8 V. Loaded, the load's 3.6 uA is delivered there, and the ripple bench's transient into 500 kohm at that power checks the figure. Unloaded, the output current crosses zero there. With no load the output settles on the chain's leakage alone, far beyond the transient's 15 us, so that figure has no transient.

.. list-table::
   :header-rows: 1

   * - Load
     - Available power (dBm)
     - Transient mean (V)
     - Transient peak (V)
     - Run (min)
   * - 500 kohm
     - -10.835
     - 1.7501
     - 1.7611
     - 10.0
   * - none
     - -13.005
     - not run
     - not run
     - 3.3
