Stage and size study
====================

The study chooses the rectifier's stage count, device width and channel length.
It runs schematic netlists of the whole N-stage rectifier in ngspice, finds the
RF amplitude at which the rectifier delivers 2 uA at 1.0 V, designs the boost
network for the admittance there and reports the available power at the 50 ohm
port (``pin_dbm``). It also reports the quasi-static start-up time into 1 nF and
500 kohm at -12 dBm through a network centred at the start-up operating point
(``startup_us``). This page holds the sweep at ss_cold, the leading points at
tt and ff_hot with one network held over all three corners, the body and
device comparison, a threshold-compensated stage, the top-stage junction test,
the layout budget, the efficiency against width and the chosen design.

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
     - Each device's p-well against its deep n-well, which is tied to OUT,
       carried by the tub method of the benches (``measure.tubs``). Area and
       perimeter come from ``gwarn.dickson.tub`` on the drawn diode. As much
       current as the junction passes leaves the deep n-well for ground, so
       none of it counts as delivered (*Design review*, finding 11).
   * - Deep n-well
     - The kit's ps2dn junction from substrate to OUT by the same method,
       without the pnp, with the area and perimeter that
       ``gwarn.dickson.deep_nwell`` measures.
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

The study carries each tub by the method of the benches (``measure.tubs``,
*Architecture*, Benches). Its current is the kit's pw2dn card read from
PDK_ROOT with its capacitance set to zero and its series resistance set to
900 ohm um2. Its capacitance is a capacitor that follows the card's area and
sidewall law with the tub's bias, held at its value at the card's forward limit
above it. The card writes its series resistance as 900e-12 while its
capacitances take the area in um2, and rounding across the 1e-11 ohm that this
leaves gives a false current (*Design review*, finding T1). The kit's ps2dn card
(deep n-well to substrate) and pd2nw card (a pfet's n-well to substrate) write
it the same way, so the study carries them by the same method, without the pnp.
``study.netlists.junction_subcircuits`` writes the three subcircuits into the
header of every run, and each instance carries the area and perimeter of the
drawn well. The pump sizing alone still reads the cards' small-signal
capacitance, with each perimeter as extra area (sizes.csv is unchanged).

Until the issue *The mended tub card in the study, and isolation proved in
every cell that holds an isolated device*, the study carried a forward law fitted
to the card's DC current per um2 over 1e-5 to 1 A per um2 (a = 21.7 mV at
ss_cold, 27.9 mV at tt and 33.3 mV at ff_hot), the card's capacitance at 0 V,
and each perimeter as extra area, 0.979 um of area per um for pw2dn and 10.5 um
for ps2dn, which overstated the junction current by 18 % to 29 % across the
widths. The sweep, its leading points at tt and ff_hot, and the chosen design's
figures in study/results/chosen.toml were run with that law and were not run
again. The body and device table, the junction losses and the top stage's
junction current at ff_hot were taken again with the card (see
`Junction figures with the mended card`_).

Methods
-------

``measure.methods`` holds the methods that the rectifier's benches call, and
``measure.runs`` the ngspice runs of one point, which the benches also use on
the extracted netlist. Every transient uses one thread, a maximum step of
1/100 of the RF period and Gear integration. A maximum step of 1/40 is not
enough. On the extracted rectifier at ss_cold it left the output of a 10 us
ripple run 46 mV lower and the RF amplitude 1.5 % lower than at 1/100, in
runs made once outside the repository. Averages of the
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

The methods' tests are tests/test_measure_methods.py, test_measure_runs.py,
test_measure_sensitivity.py, test_measure_charging.py, test_measure_tubs.py
and test_study_netlists.py, which run in CI.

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

Leading points at every corner
------------------------------

The leading points are every point within 1.5 dB of the best available power
at ss_cold, and no fewer than six (``study.sweep.leading``). That gives 30
points, all at or below -14.25 dBm. ``python -m study.sweep --corner tt
--leading`` and ``--corner ff_hot --leading`` ran them, in 7.8 min and 7.0 min
on 8 cores, and added their rows to study/results/sweep.csv beside the ss_cold
rows.

One network per point
~~~~~~~~~~~~~~~~~~~~~

A tag holds one boost network, so each point takes the L and C centred at its
start-up operating point at ss_cold and holds them at every corner, for
sensitivity and for start-up. The held network is the ss_cold row's
``network_form``, ``network_inductor_nh`` and ``network_shunt_pf``. With the
network held, the sensitivity figure (``pin_fixed_dbm``) is the available
power that gives the sensitivity amplitude at the rectifier's measured
admittance, worked back through the held network's shunt capacitor and lossy
inductor (``measure.methods.required_power``). The start-up figure
(``startup_fixed_us``) drives -12 dBm through the held network. The columns
without ``fixed`` keep the network designed at each corner. The detuning loss
is the held figure less the corner's own:

* Sensitivity: 0.48 to 1.56 dB at ss_cold, 0.60 to 1.52 dB at tt and 0.80 to
  1.91 dB at ff_hot over the 30 points. At ss_cold the loss is that of a
  network centred for start-up and used at the sensitivity point.
* Start-up: zero at ss_cold, where both are one network, and -12.9 to -3.0 us
  at tt and -6.5 to +1.4 us at ff_hot. The held network mostly starts up
  faster than the corner's own, because the own network is centred where the
  net charging current is least, and not where the time is least.

With the held network, the best sensitivity at ss_cold is -14.39 dBm (3 stages,
W 20 um, L 0.3 um), and 2 stages of W 40 um and L 0.3 um give -14.19 dBm. Every
leading point starts up at every corner. The slowest is 6 stages of W 5 um and
L 0.3 um, at 281.0 us at ss_cold, which misses the 200 us limit.

A held network can need less power than the corner's own. The own network
matches the port to 50 ohm with the lossy inductor, and that is not the least
loss when the inductor's resistance is a large share of 50 ohm. For the pfet
at 2 stages of W 80 um at ff_hot (8.46 kohm, 242.5 fF, 0.4231 V), the own
network's 86.5 nH carries 23.6 ohm and gives -16.98 dBm. The held 91.9 nH with
0.113 pF gives -17.13 dBm from the same admittance, recomputed from the row
with ``required_power``. The detuning loss of such a point reads negative.

``make study-point STAGES=2 WIDTH=40 LENGTH=0.3 CORNER=tt`` printed
-16.36 / -14.84 dBm and 76.82 / 72.94 us, and ``STAGES=3 WIDTH=20 LENGTH=0.3
CORNER=ff_hot`` printed -16.87 / -15.41 dBm and 95.7 / 91.55 us, equal to their
rows of sweep.csv.

Body connections and device types
---------------------------------

``python -m study.variants`` types and runs three diodes at 2 to 5 stages and
W of 10 to 80 um at ss_cold, and the best of each by available power at
ss_cold again at ff_hot. Each kind holds its own network, centred at its
start-up operating point at ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Kind
     - Netlist
   * - isolated
     - nfet_01v8_lvt in its isolated p-well, body at the anode, deep n-well
       on OUT, as in the sweep, L 0.3 um.
   * - substrate
     - nfet_01v8_lvt with its body on the substrate through a sense source
       to ground, no tub, L 0.3 um.
   * - pfet
     - pfet_01v8_lvt with its source on the anode and gate, drain and n-well
       on the cathode. L is 0.35 um, the shortest that the kit's lvt pfet
       takes. Each n-well's junction to the substrate is the kit's pd2nw card,
       carried by the tubs' method (`The tub junction`_), on the area and
       perimeter of the drawn n-well.

The junction current that reaches ground is the sum over every stage, drawn as
the study draws it. For the isolated nfet it is each tub's current, which
leaves its deep n-well for ground, for the substrate-body nfet the current of
each body into the substrate, and for the pfet each n-well's current into the
substrate. A negative share is current drawn from ground into the chain.

The runs were ``python -m study.variants --kinds isolated substrate pfet
compensated --jobs 4``, 38 runs in 22.0 min on 8 cores, and ``--kinds pfet
auxiliary``, 20 runs in 7.6 min, which reran the pfet after its length was
set to 0.35 um, both with the fitted law. ``--kinds isolated pfet compensated
auxiliary --jobs 6``, 24 runs in 29.1 min on 8 cores, took every kind that
carries a junction again with the mended card. The substrate-body nfet carries
no junction card, and its rows are those of the first run. The first table
below the text gives the best point of each kind at ss_cold and ff_hot, and the
second the swept points at ss_cold, each from its latest run; `Junction
figures with the mended card`_ sets both runs side by side.

* The substrate-body nfet is the worst. Its best, 2 stages of W 40 um, needs
  -13.58 dBm with the held network at ss_cold against -14.20 dBm for the
  isolated nfet, and starts up in 134.2 us against 92.4 us. Through the body
  effect, the upper stages' thresholds rise, and beyond 3 stages or 40 um it
  loses start-up.
* The pfet is the best on every figure. Its best, 2 stages of W 80 um, needs
  -14.73 dBm with the held network at ss_cold and starts up in 83.2 us. At
  ff_hot it gives -17.06 dBm and 44.6 us. Its junction share is below 0.01 %
  at both corners, because the n-well sits at the cathode and the pump nodes
  seldom swing below ground.

The rectifier keeps the isolated nfet. The pfet's gain at ss_cold is 0.55 dB
and 14.7 us with the held network against the isolated nfet with its
auxiliary stage (0.53 dB and 9.3 us against the plain stage), and both meet
every row.
The architecture, the Dickson stage signed off in the primitive library and
the layout of the next issue all rest on the isolated nfet, and changing the
device changes the architecture. A change would first need a design review of
the changed plan, a pfet diode and stage in the primitive library signed off
alone, and the pfet's area at W 80 um. This is left as a proposal, and no
design review of it was run.

Threshold-compensated stage
---------------------------

The compensated stage biases each device's gate half a stage above its anode.
The gate sits at the middle of a divider of two xhigh_po resistors of 2700 um
each, about 40 Mohm in all, between the device's anode and the same node one
stage up. A MIM bypass array, as large as the pump array, holds the gate to the
anode at RF. The top stage's second device has no node above it and stays
diode-connected. It ran at the isolated nfet's best point, 2 stages of W 40 um
and L 0.3 um, in the first variants run above with the fitted law and again in
the run with the mended card, whose figures follow.

* ss_cold: -14.60 dBm with its own network and -14.47 dBm with the held one,
  and 122.8 us, against -15.75 / -14.20 dBm and 92.4 us for the plain stage.
  The held sensitivity gains 0.27 dB, and start-up loses 30 us.
* ff_hot: -16.88 dBm with its own network, but -12.33 dBm with the network
  held from ss_cold. With the held network it does not start up, because the
  net charging current is -7.64e-7 A at 0.8 V.
* The reverse current of one diode at W 40 um and L 0.3 um, gate 0.25 V
  above its anode, is 0.22 to 0.34 nA at ss_cold against 0.0003 to 0.001 nA for the
  plain diode, and 292 to 409 nA at ff_hot against 0.9 to 1.3 nA, over 0.25
  to 1.0 V of reverse bias (study/results/leakage.csv, the same run).

It loses the start-up row at ff_hot, so the rectifier does not adopt it, and
no design review was run for it. A switched bias was not tried.

Top-stage junction at ff_hot
----------------------------

For the isolated nfet at 2 stages, W 40 um and L 0.3 um, the top stage's tub
current drawn to ground at ff_hot, with the held network, is 0.352 % of the
2 uA load at the sensitivity point and 8.76 % at the worst step of start-up
from 0 V (the variants run with the mended card). The start-up share exceeds
the architecture's 5 %, so the design takes the auxiliary stage. Counted over
every stage, the tubs draw 24.17 % of 2 uA at the worst step of start-up at
ff_hot, and this current is already lost in every start-up figure of the
study. With the fitted law the same shares were 0.370 %, 9.53 % and 26.35 %
(sweep.csv, the ff_hot run, and the first variants run), and the decision was
the same.

The auxiliary stage is one Dickson stage of two nfet_01v8_lvt of W 5 um from
OUT to a node AUX, each in its own isolated tub, pumped from RF through two
12 um units, with two units from AUX to ground. The top stage's second
device, whose p-well is the top pump node, has its deep n-well on AUX instead
of OUT (netlist study/netlists/rect_aux_n2_w40_l0p3.spice). With it, the top
stage's share at ff_hot is 0.0123 % at the sensitivity point and 0.100 % over
start-up, and 14.87 % over every stage, the auxiliary stage's own tubs
counted (0.0126 %, 0.105 % and 16.74 % with the fitted law). The loss against
the plain stage, each with its own held network:

.. list-table::
   :header-rows: 1

   * - Corner
     - pin_dbm, plain
     - pin_dbm, auxiliary
     - startup_us, plain
     - startup_us, auxiliary
   * - ss_cold
     - -14.20 (-14.19)
     - -14.18 (-14.17)
     - 92.4 (89.4)
     - 97.8 (92.6)
   * - tt
     - -14.82 (-14.84)
     - -14.76 (-14.79)
     - 73.7 (72.9)
     - 75.5 (74.5)
   * - ff_hot
     - -14.91 (-15.04)
     - -14.62 (-14.79)
     - 65.2 (64.8)
     - 67.2 (66.7)

The figures are from the variants run with the mended card, the plain stage
at tt from one study point run with the plain stage's held network of that
run; the fitted law's are in brackets (the second variants run and
sweep.csv). With the card the stage costs at most 0.29 dB (ff_hot) and
5.4 us (ss_cold).

Junction figures with the mended card
-------------------------------------

``python -m study.variants --kinds isolated pfet compensated auxiliary --jobs
6`` ran every kind that carries a junction again with the netlists and tubs of
`The tub junction`_, 24 runs in 29.1 min on 8 cores. The two runs with the
fitted law took 22.0 and 7.6 min for 58 runs at 4 at once, and a point takes
about twice as long with the card (4.1 min against about 1.9 min for 2 stages
at ss_cold). Each kind's best point, with the held network, the fitted law's
figure in brackets (study/results/variants.csv of this commit and of the
commit before it):

.. list-table::
   :header-rows: 1
   :widths: 22 12 13 13 13 13 14

   * - Kind, corner (stages, W um)
     - pin_fixed_dbm
     - startup_fixed_us
     - cin_ff
     - Top stage over start-up (%)
     - Every stage over start-up (%)
     - Note
   * - isolated, ss_cold (2, 40)
     - -14.20 (-14.19)
     - 92.4 (89.4)
     - 213.0 (219.8)
     - 0.0006 (0.0010)
     - 0.0020 (0.0034)
     -
   * - isolated, ff_hot (2, 40)
     - -14.91 (-15.04)
     - 65.2 (64.8)
     - 186.8 (196.4)
     - 8.76 (9.53)
     - 24.2 (26.4)
     -
   * - auxiliary, ss_cold (2, 40)
     - -14.18 (-14.17)
     - 97.8 (92.6)
     - 241.0 (252.4)
     - 0.0000 (0.0000)
     - 0.0012 (0.0022)
     -
   * - auxiliary, tt (2, 40)
     - -14.76 (-14.79)
     - 75.5 (74.5)
     - 227.4 (241.4)
     - 0.0033 (0.0044)
     - 0.47 (0.65)
     -
   * - auxiliary, ff_hot (2, 40)
     - -14.62 (-14.79)
     - 67.2 (66.7)
     - 209.5 (224.6)
     - 0.100 (0.105)
     - 14.9 (16.7)
     -
   * - pfet, ss_cold (2, 80)
     - -14.73 (-14.72)
     - 83.2 (81.1)
     - 244.1 (249.4)
     - 0.0001 (0.0000)
     - 0.0001 (-0.0001)
     -
   * - pfet, ff_hot (2, 80)
     - -17.06 (-17.13)
     - 44.6 (44.9)
     - 230.5 (242.5)
     - 0.0002 (0.0002)
     - -0.006 (-0.013)
     -
   * - compensated, ss_cold (2, 40)
     - -14.47 (-14.42)
     - 122.8 (123.4)
     - 396.4 (401.4)
     - 0.0006 (0.0009)
     - 0.0012 (0.0018)
     -
   * - compensated, ff_hot (2, 40)
     - -12.33 (-12.50)
     - none (none)
     - 316.5 (324.3)
     -
     -
     - no start-up with the held network

* The decisions stand. The body and device table keeps its order (pfet,
  isolated, substrate), the compensated stage still fails start-up at ff_hot,
  and the top stage's share at ff_hot without the auxiliary stage, 8.76 %,
  stays above 5 %, so the auxiliary stage stays and no change to the layout
  follows from this run.
* Each tub's capacitance now follows its bias. At the reverse bias of the
  sensitivity point a tub holds less than at 0 V, so the capacitance at the RF
  pin falls by 5 fF to 15 fF. Early in start-up the first stage's tubs are
  forward biased and hold more (finding T2), and start-up at ss_cold takes
  3.0 us (plain) and 5.2 us (auxiliary) longer.
* The junction shares fall by 5 % to 11 % of their value at ff_hot. The fitted
  law carried each perimeter as extra area at the capacitance's ratio, which
  overstated the current (`The tub junction`_).
* The pfet's rows at 4 and 5 stages moved by up to 1.07 dB (5 stages of W 10 um,
  -14.04 against -15.11 dBm own network), and these moves are not the
  junction's. A run held at 0.674 V for 8 us on that point, with and without
  the pfet's well junctions, delivers 2.687 uA after 4 us either way, but with
  the junctions 2.05 uA after 1 us against 2.69 uA. The operating point that
  starts each run puts the stage nodes at 0.2, 0.4, 0.6 and 0.8 V without the
  junctions and at 0.002 to 0.18 V with them, because ngspice adds its gmin
  across every diode, and the staircase's steps of 0.69 us do not let five
  stages settle from there. Both runs were made once outside the repository.
  The 2-stage points that the decisions rest on moved by at most 0.17 dB.

Layout budget
-------------

``python -m study.budget`` takes the chosen design of study/results/chosen.toml,
2 stages of W 40 um and L 0.3 um with the auxiliary stage, adds a capacitor to
ground at the RF pin, or at every pump node of the two stages, at ss_cold, and
runs sensitivity and start-up with the design's network held and with a
network centred afresh on the loaded rectifier. The run was ``python -m
study.budget --stages 2 --width 40 --length 0.3 --kind auxiliary --part
budget``, 9 runs in 3.4 min on 8 cores (study/results/budget.csv). Its row
without added capacitance gives -14.17 dBm and 92.62 us, equal to the
design's.

* RF pin: 10 fF costs 0.25 dB and 12.9 us with the held network, and 30 fF
  costs 1.37 dB and 119.1 us. At 211.7 us, that misses the 200 us limit. The
  loss grows faster than linearly, because the held network falls further
  off the match.
* Pump node: 10 fF at each pump node costs 0.63 dB and 34.2 us with the held
  network, and with 30 fF at each it no longer starts up.
* With the network centred afresh, neither costs more than 0.03 dB or 0.4 us
  up to 30 fF.

The layout must therefore be extracted and the network centred on the
extracted netlist at ss_cold, as finding 3 of *Design review* asks. Without
that, 10 fF at the RF pin is the budget for a quarter of a dB.

Efficiency against width
------------------------

The reference paper's Fig. 6 gives the rectifier's efficiency against diode
area at a fixed input amplitude of 0.4 V. ``python -m study.budget`` also holds
2 stages at tt with the output at 1.0 V, at pin amplitudes of 0.6, 0.8 and
1.0 V, over every width and both lengths (10 runs in 0.4 min on 8 cores,
study/results/width.csv). The efficiency is the DC power delivered at 1.0 V
over the RF power absorbed. The nfet needs more amplitude than the paper's
Schottky diodes before it conducts.

* At 0.6 V, just above conduction, efficiency has an optimum width. At L 0.3 um
  it falls from 28.9 % at W 10 um to 15.6 % at W 80 um, and at L 0.15 um it
  peaks at 20.0 % at W 20 um. This is the paper's trend, where a small diode
  gives too little forward current and a large one loses through its
  capacitance.
* At 0.8 and 1.0 V the efficiency is flat with width, 33.6 % to 34.4 % and
  26.4 % to 28.7 %, because the current grows with width as fast as the
  capacitive loss.

.. figure:: study/width.png

   Rectifier efficiency against device width at fixed pin amplitude, 2
   stages, tt, output held at 1.0 V, as in the reference paper's Fig. 6. Made
   by ``python -m study.report`` from the width run named above.

Chosen design
-------------

``python -m study.chosen`` chooses the point with the fewest rows missed at the
three corners with the held network, then the shortest start-up at its worst
corner, then the least available power at its worst corner. That is 2 stages
of W 40 um and L 0.3 um, in 8 fingers of 5 um, whose slowest start-up is
89.4 us at ss_cold. The next is 2 stages of W 20 um and L 0.3 um, at 91.4 us, and
it needs -14.27 dBm at its worst corner against -14.19 dBm. Because the
top stage's junction share exceeds 5 % at ff_hot, it takes the auxiliary
stage, and its figures are those of the auxiliary rows of the second variants
run, each with the network centred at ss_cold, which is 94.17 nH and
0.1011 pF in the L form.

The output capacitor is sized from feedthrough, as finding 10 of *Design
review* asks. The last device's capacitance from the top pump node to OUT is
63.2 fF, the largest at biases of 1.0 to 2.5 V over the three corners, from an
AC run. A first ripple run at -12 dBm into 500 kohm with only the top storage
array (6 units, 1552 fF) gave 60.2, 61.8 and 57.8 mV at ss_cold, tt and
ff_hot, over the 50 mV limit, and a largest RF amplitude of 0.983 V. With
2 A Cf / (Cf + C) held to 25 mV, the script adds 14 units (3622 fF) as the
output array. The second run gives the ripple below. The feedthrough run now
takes the tub's capacitance at 0 V from ``measure.tubs.zero_bias`` on the tub's
area and perimeter, where the run above carried the perimeter as area at its
ratio at tt. It gives 63.95 fF at ss_cold, 59.07 fF at tt and 52.20 fF at
ff_hot, run once with ``study.chosen.feedthrough_ff``; 63.95 fF asks for the
same 14 units.

The area estimate adds the bounding boxes of gwarn's drawn cells at these
sizes. It is 4563 um2 for each of the two Dickson stages from ``gwarn.dickson``,
3029 um2 for the output array from ``gwarn.mim`` and 1891 um2 for the
auxiliary stage, 14,047 um2 in all against 100,000 um2. Buses, rings and the
space between cells are not in it.

The run was ``python -m study.chosen --jobs 4``, whose first line in
study/results/chosen.toml gives its time. It also writes the auxiliary
stage's width, finger count and units, and the rows of every array, which
the rectifier's layout and schematic read. Every figure of the two tables below
comes from chosen.toml. Its pin_dbm and startup_us are those of the
auxiliary rows of variants.csv, and ripple_mv, vout_max_v and the efficiency
at -12 dBm come from its ripple run.

.. include:: study/chosen.rst

Every row of the specification is met at schematic level with the held
network. The least margins are 2.17 dB on sensitivity and 107.4 us on start-up,
both at ss_cold, 29.996 mV on ripple at tt and 0.052 V on vout_max at tt.
These are schematic figures before layout. The layout budget above gives the
loss of layout capacitance, and the network is to be centred on the
extracted netlist.

Efficiency
~~~~~~~~~~

The harvester's efficiency, the 2 uW delivered at 1.0 V over the available
power at the sensitivity point with the held network, is 5.23 % at ss_cold,
6.02 % at tt and 6.03 % at ff_hot. The best of any studied point with a
network designed for it is 7.52 % (2 stages, W 40 um, L 0.3 um, ss_cold,
-15.75 dBm). The specification's 10 % stretch figure is missed at schematic
level with every point studied. The study tried 2 to 7 stages, W of 5 to
80 um and L of 0.15 and 0.3 um with the isolated nfet, the substrate-body nfet
and the pfet at 2 to 5 stages and W of 10 to 80 um, and the compensated stage.
The pfet's best, with a network designed for it at ss_cold, is -16.19 dBm, or
8.32 %, and 5.93 % with the held network. The 10 % needs -16.99 dBm or less at
every corner. The row is a stretch row of the specification, which signoff
prints and which gates nothing, so it stands in no pending row. At -12 dBm into 500 kohm the efficiency is the load power over
the available power, 8.73 %, 9.57 % and 8.36 % at ss_cold, tt and ff_hot.

Tables of the corners, variants and budget
------------------------------------------

Written by ``python -m study.report`` from study/results.

.. include:: study/corners.rst
