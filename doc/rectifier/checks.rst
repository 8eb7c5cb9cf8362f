.. written by python benches/checks.py (make rectifier-checks); edit the script, not this file

Runs on the extracted rectifier with the network of benches/network.toml, one ngspice thread each, 6 at once on 8 cores (x86_64), 27 min in all.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Second simulation or estimate
     - Difference
     - Run (min)
   * - pin_dbm at ss_cold
     - -14.202
     - -14.012 (full 50 ohm bench)
     - 0.190 dB (within 0.5 dB)
     - 3.4
   * - startup_us at ss_cold
     - 92.12
     - 89.79 (transient into 1 nF and 500 kohm)
     - 2.60 %
     - 27.2
   * - ripple_mv at ff_hot
     - 17.47
     - 17.01 (charge fed through over each swing), 11.19 (2 A Cf / (Cf + C))
     - -2.6 % and -35.9 %
     - 4.4

The ripple estimates come from the ripple run at ff_hot and small-signal runs at 1 MHz on the same netlist with OUT held at its mean of 1.874 V. OUT's whole capacitance Cf + C is 5732.5 fF. The architecture's estimate takes A = 0.9436 V at RF and the feedthrough Cf = 33.99 fF with P2 0.2 V below OUT. The charge estimate integrates the feedthrough over P2's swing in the run, from -1.367 V to +0.410 V about OUT, where it runs from 29.22 fF to 71.96 fF, 66.01 fC in all. It adds the charge that the wiring from OUT to the other swinging nets feeds through, RF 1.28 fF over 1.887 V, P1 11.94 fF over 1.776 V, PX 2.00 fF over 1.793 V peak to peak, 27.20 fC in all, and the load's discharge over one cycle, 0.75 mV.

The three benches at ss_cold on the R and C extraction, beside signoff's on C only.

.. list-table::
   :header-rows: 1

   * - Figure
     - R and C
     - Run (min)
   * - pin_dbm
     - -13.403
     - 10.5
   * - eff_pct
     - 4.379
     - 10.5
   * - ripple_mv
     - 28.611
     - 19.5
   * - vout_max_v
     - 1.375
     - 19.5
   * - startup_us
     - 126.446
     - 5.1

Available power at which OUT holds 1.8 V at ff_hot, from the output held at 1.8 V. Loaded, the load's 3.6 uA is delivered there, and the ripple bench's transient into 500 kohm at that power checks the figure. Unloaded, the output current crosses zero there. With no load the output settles on the chain's leakage alone, far beyond the transient's 15 us, so that figure has no transient.

.. list-table::
   :header-rows: 1

   * - Load
     - Available power (dBm)
     - Transient mean (V)
     - Transient peak (V)
     - Run (min)
   * - 500 kohm
     - -12.330
     - 1.7738
     - 1.7828
     - 7.0
   * - none
     - -14.785
     - not run
     - not run
     - 2.7
