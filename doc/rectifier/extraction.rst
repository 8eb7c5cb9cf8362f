.. written by python benches/extraction.py (make rectifier-sheet) from the built rectifier;
   edit the script, not this file

Capacitance in fF from Magic's extraction (``signoff extract``, wiring as capacitors only), beside the study's netlist rect_aux_n2_w40_l0p3 for the same design. The study's tub is the pw2dn card's capacitance at zero bias, 0.3824 fF/um2 and 0.3743 fF/um at tt from a small-signal run of the tub of measure.tubs, on the tub's area and perimeter. The study's netlist holds no capacitance at RF besides the MIM devices.

.. list-table::
   :header-rows: 1

   * - Node
     - to GND
     - to OUT
     - to AUX
     - to RF
     - to other nets
     - study: to GND
     - study: tub to its deep n-well
   * - RF
     - 16.4
     - 1.3
     - 1.1
     - pump nodes: 113.5, 114.1, 39.7
     - 0.9
     - 0.0
     - none
   * - p1
     - 32.5
     - 11.9
     - 0.0
     - 113.5
     - 9.5
     - 23.0
     - 34.6 (to OUT)
   * - p2
     - 23.9
     - 10.8
     - 10.5
     - 114.1
     - 8.6
     - 23.0
     - 34.6 (to AUX)
   * - px
     - 12.3
     - 2.0
     - 8.8
     - 39.7
     - 0.0
     - 10.1
     - 19.0 (to AUX)

Size of the extracted netlist, and one ngspice transient of 200 cycles at 868 MHz (40 steps a cycle, one thread, tt, 0.9832 V at RF, 500 kohm load) on it.

.. list-table::
   :header-rows: 1

   * - Wiring
     - Lines
     - Devices
     - Resistors
     - Capacitors
     - Nodes
     - Transient (s)
     - Time points
   * - C only
     - 101
     - 76
     - 0
     - 25
     - 8
     - 1.7
     - 8008
   * - R and C
     - 1718
     - 76
     - 1547
     - 95
     - 276
     - 6.5
     - 8008
