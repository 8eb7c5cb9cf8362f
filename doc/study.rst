Stage and size study
====================

The study chooses the rectifier's stage count, device width and channel length.
It runs schematic netlists of the whole N-stage rectifier in ngspice, finds the
RF amplitude at which the rectifier delivers 2 uA at 1.0 V, designs the boost
network for the admittance there and reports the available power at the 50 ohm
port (``pin_dbm``). It also reports the quasi-static start-up time into 1 nF and
500 kohm at -12 dBm through a network centred at the start-up operating point
(``startup_us``). This page holds the sweep at ss_cold. The other corners, the
body and device comparison, the threshold-compensated stage and the chosen
design are not built yet and stand under ``plan:study`` in signoff/pending.

Netlists
--------

``python -m study.netlists`` types one netlist per stage count, width and
length into study/netlists/, each opening with a line that says so, and writes
study/netlists/sizes.csv with the pump sizing of every width and length. Each
rectifier is a subcircuit with ports RF, OUT and GND.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Part
     - What the netlist carries
   * - Diodes
     - Two nfet_01v8_lvt per stage, gate, drain and body on the anode, W in
       fingers of 5 um, with the drain and source areas and perimeters of the
       kit's xschem symbol.
   * - Tub junction
     - Each device's p-well against its deep n-well, which is tied to OUT.
       Area and perimeter come from ``gwarn.dickson.tub`` on the drawn diode.
       The junction's current is drawn from the p-well to ground, so none of
       it counts as delivered (*Design review*, finding 11).
   * - Deep n-well
     - The kit's ps2dn diode from substrate to OUT, with the area and
       perimeter that ``gwarn.dickson.deep_nwell`` measures.
   * - Pump capacitor
     - cap_mim_m3_1 units of 12 um by 12 um in two rows, top plate on RF,
       bottom plate on the pump node.
   * - Bottom plate
     - A capacitor from the pump node to ground, from the metal3 area and
       perimeter that ``gwarn.mim.bottom_plate`` measures and Magic's metal3
       coefficients read from the kit's tech file.
   * - Storage capacitor
     - As many units as the pump array, from each stage output to ground.

The pump array is the fewest units, in two rows, whose capacitance at its lowest
corner is at least ten times that of the pump node with its bottom plate. The
node's capacitance is the largest over the three corners and over biases from
-0.4 V to +0.4 V, measured with the node driven and IN and OUT at 0 V and the
deep n-well at 1.0 V. sizes.csv gives ratios of 10.6 to 17.6. Layout wiring
adds about 50 fF to a pump node at W 30 um (*Primitive library*, Dickson stage),
which the chosen design's layout must absorb.

The tub junction
~~~~~~~~~~~~~~~~

The kit's pw2dn card cannot be simulated in these transients. ngspice 45
evaluates its forward current with a floor of about 1.2e-7 A per um2 that jumps
between Newton steps, and every transient with a forward-biased tub stopped with
a time step too small, from the first cycle in some start-up runs. A copy of the
tub voltage across the card delays the stop but does not remove it, and with the
card's perimeter it stops at once. ``study.junction`` therefore measures the
card at the run's corner, per um2 of area, with an operating point and a small-
signal capacitance at 85 biases from -3.0 V to +1.2 V.

* The DC current, fitted as I0 (exp(V / a) - 1) over the biases where it lies
  between 1e-5 and 1 A per um2, far above the floor. The fit gives
  a = 21.7 mV at ss_cold, 27.9 mV at tt and 33.3 mV at ff_hot, which is
  1.079 times kT/q, the card's emission coefficient, and every fitted point
  lies within 5 % of the line.
* The capacitance at 0 V, as a linear capacitor between p-well and deep n-well.
  A reverse-biased tub holds less, so this errs towards more load on the pump
  nodes. A charge table through a B source's time derivative was tried and
  dropped, because it halved the rectifier's parallel resistance against a
  capacitor of the same value (24.0 kohm against 12.1 kohm at four stages,
  W 20 um, L 0.15 um).

The card's sidewall terms stop ngspice in the same way, so each tub's perimeter
is carried as extra area with the same zero-bias capacitance, measured from the
card as 0.979 um of area per um of perimeter for pw2dn and 10.5 um for ps2dn.
The card's saturation current per um of perimeter is 0.504 um of area, about
half that ratio, so the extra area overstates the junction current by 18 % to
29 % across the widths. This errs towards loss, and it stands in signoff/pending
as ``plan:study-pw2dn-card``.

Methods
-------

``study.methods`` holds the methods that the rectifier's benches will call, and
``study.runs`` the ngspice runs of one point. Every transient uses one thread,
a maximum step of 1/100 of the RF period and Gear integration. Averages of the
output and junction currents are ngspice measurements over whole cycles on the
simulator's own time points. The pin voltage and input current are resampled
at 64 points per cycle for the fundamentals. The output is held through 1 ohm
with 10 nF to ground, so the holding source carries little of the carrier.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Method
     - How it works
   * - Sensitivity
     - Output held at 1.0 V and the pin amplitude stepped within one run. A
       coarse run in 0.6 dB steps from 0.5 V to 1.1 V finds the two steps that
       bracket 2 uA. A fine run steps from 0.4 dB below the bracket in 0.2 dB
       up to its top, then in 0.4 dB to 4 dB above it. The first step settles
       for 600 cycles, the steps near the bracket for 600 and the others for
       150, and each is followed by two windows of 40 cycles. The amplitude
       for 2 uA is interpolated on log current. There is no figure where 2 uA
       is not bracketed, or where the interpolated amplitude moves by more than
       0.05 dB between the two windows.
   * - Admittance
     - The fundamentals of the pin voltage and of the current into the pin over
       the second window of each step, interpolated to the sensitivity
       amplitude. A step that absorbs no power has no admittance.
   * - Boost network
     - A series inductor with R = 2 pi f L / 20 and a shunt capacitor at the
       pin, or the pi form of finding 4 when the rectifier's own capacitance
       exceeds the shunt value. The available power is the absorbed power over
       the network's efficiency.
   * - Start-up operating point
     - The output at 1.0 V, where the net charging current is least, and the
       amplitude at which -12 dBm through a network matched to that step's
       admittance gives the step's own amplitude.
   * - Start-up
     - -12 dBm through the network centred at the start-up operating point,
       the output held at 11 voltages from 0 V to 1.0 V, each settling for 200
       cycles, and t = integral of 1 nF dV / (I - V / 500 kohm). There is no
       figure when the net current is zero or negative at any step (finding 2),
       or when the time from the first window differs from that of the second
       by more than 5 %.
   * - Junction current
     - The top stage's two tub currents, averaged, as a percentage of 2 uA at
       the sensitivity point and at the worst step of start-up.

The methods' tests are tests/test_study_methods.py, test_study_runs.py,
test_study_junction.py and test_study_netlists.py, which run in CI.

Checks of the method
--------------------

.. include:: study/checks.rst

Sweep at ss_cold
----------------

The sweep ran ``python -m study.sweep --jobs 8``, the step of ``make study``
that runs the points, over 2 to 7 stages, W of 5, 10, 20, 40 and 80 um and L of
0.15 and 0.3 um, 60 points. It took 13.7 min on 8 cores, as the first line of
study/results/sweep.csv records. Every figure in the tables and plots below
comes from that run, written by ``python -m study.report``. ``make study-point
STAGES=N WIDTH=W LENGTH=L CORNER=C`` reruns one point.

The reference paper's values stand beside the first table for trend only. Its
Figs. 4, 5 and 8 survive in the reference copy as captions without values, so
the plots below compare trends with the paper's text.

.. include:: study/tables.rst

.. figure:: study/pin.png

   Available power for 1.0 V at 2 uA against stage count, ss_cold, with the
   reference paper's Table I for 10 um square Schottky diodes (dashed), for
   trend only. Made by ``python -m study.report``.

.. figure:: study/startup.png

   Start-up time at -12 dBm into 1 nF and 500 kohm, ss_cold. Made by
   ``python -m study.report``.

.. figure:: study/inductor.png

   Boost inductor at the sensitivity point against stage count, L 0.15 um,
   as in the reference paper's Fig. 8. Made by ``python -m study.report``.

.. figure:: study/amplitude.png

   Pin amplitude at the sensitivity point against stage count, L 0.15 um, as
   in the reference paper's Fig. 4. Made by ``python -m study.report``.

.. figure:: study/resistance.png

   Parallel resistance at the sensitivity point against stage count,
   L 0.15 um, as in the reference paper's Fig. 5. Made by
   ``python -m study.report``.

.. include:: study/findings.rst
