Rectifier
=========

The rectifier turns the 868 MHz carrier at RF into the tag's supply at OUT.
It is the Dickson chain that *Stage and size study* chose, drawn by
``gwarn.rectifier`` from the stages of ``gwarn.dickson`` with every size read
from study/results/chosen.toml. Two stages of isolated nfet_01v8_lvt diodes
pump the output up from GND. The top stage's second diode sits in a deep
n-well fed by a small auxiliary stage above OUT, and an output array on OUT
holds the ripple down.

Circuit
-------

Stage k holds two diode-connected devices, Ak from the previous stage's output
to the pump node Pk and Bk from Pk to the stage output, with drain, gate and
body on the anode. The pump array CPk runs from RF to Pk and the storage array
CSk from the stage output to GND. Every device sits in its own p-well, and
every deep n-well is tied to OUT, except that of B2. Its pump node P2 peaks
above OUT on every crest, so its deep n-well is on AUX, the output of the
auxiliary stage (AX from OUT to PX, BX from PX to AUX, pumped by CPX and held
by CSX). Both deep n-wells of the auxiliary stage are on AUX too. The output
array CO adds to CS2 on OUT.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - RF
     - in
     - RF input from the boost network, metal5 bus over the pump arrays
   * - OUT
     - out
     - rectified output, 1.0 V at 2 uA, metal3 bus on the right-hand side
   * - GND
     - supply
     - ground and substrate, the block's p-tap ring and the GND bus on its
       left side

.. list-table::
   :header-rows: 1

   * - Instance
     - Device
     - Size
   * - A1, B1, A2, B2
     - nfet_01v8_lvt, isolated
     - W 40 um in 8 fingers, L 0.3 um
   * - AX, BX
     - nfet_01v8_lvt, isolated
     - W 5 um in 1 finger, L 0.3 um
   * - CP1, CS1, CP2, CS2
     - cap_mim_m3_1
     - 6 units of 12 um by 12 um, 2 rows of 3
   * - CPX, CSX
     - cap_mim_m3_1
     - 2 units of 12 um by 12 um, 2 rows of 1
   * - CO
     - cap_mim_m3_1
     - 14 units of 12 um by 12 um, 2 rows of 7

The schematic xschem/rectifier.sch is typed by xschem/rectifier.py from
chosen.toml, flat, in the kit's symbols, with W, L and nf on every device and
W, L and MF on every array. ``make views`` netlists it into
build/netlist/rectifier.spice, the rectifier's only LVS reference. The script
reads chosen.toml apart from ``gwarn.rectifier``, so the layout and the
schematic meet only in LVS, and the sign-off's rebuilt check holds the
committed schematic to what the script types from the chosen design.
xschem/rectifier.sym is the block's symbol.

Layout
------

.. figure:: rectifier/layout.png

   The rectifier as built, drawn by doc/picture.py from build/gds/rectifier.gds
   with the kit's layer properties (``make rectifier-sheet``).

The block is one column. From the bottom it holds the output array, stage 1,
stage 2 and the auxiliary stage, each stage in its own p-tap ring on GND, 4 um
apart, inside the block's p-tap ring. Each stage is the cell of *Primitive
library* under Dickson stage, drawn at the chosen sizes and without labels.
The lower stage is that cell as signed off in signoff/primitives.toml. The top
stage is the same cell with the metal1 join between its two tubs left out, so
that the tubs can take OUT and AUX. The auxiliary stage is drawn at its own
sizes.

The RF bus runs on metal5, 2 um wide, straight up over the pump arrays, whose
metal4 top plates lie under it on RF and shield it from the substrate. It lands
on each pump array's upper bus through a 2 um metal4 pad and one via4, and
ends at the block's top edge, where RF is labelled. Between the pump arrays it
crosses the diodes of the next stage and the gaps, and nothing on GND runs
under it.

Each stage's output leaves from the upper bus of its storage array on metal4,
crosses the gap above on metal3 and drops on metal2 into the next stage's
input. The first stage's input lands on its own GND ring. OUT runs up the
right-hand side on metal3 and AUX beside it on metal2. Each tub pair's joined
n-tap ring reaches OUT through via1 and via2 beside the pump node's metal2
column and a metal3 line to the right. In the top stage the first tub does the
same, and the second tub's ring leaves from its right-hand side, 1.5 um higher,
for AUX. The output array's upper bus crosses to OUT on metal4 and its bottom
plate drops to the GND bus, a 2 um metal1 strip along the inner side of the
block ring's left edge. Every stage ring is strapped to the GND bus on metal1
at its lower left corner.

The area is the bounding box of the block, 20,910 um2 against the
specification's 100,000 um2. The study's estimate from the drawn stages and
arrays alone was 14,047 um2, and the rings, gaps and side buses add the rest.

Sign-off
--------

``signoff run signoff/rectifier.toml`` on the views of the commit that added
its benches passed drc, lvs, pex, rebuilt, lock, faults and every binding row
of the specification. The stretch rows efficiency and vout_max are missed
(see Figures).

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - no violation in the kit's KLayout deck or in Magic's rules
   * - lvs
     - 13 devices and 3 ports match the xschem netlist, after parallel
       fingers and units are merged
   * - pex
     - 1156 fF of wiring capacitance, no resistors (wiring as C only)
   * - area
     - 20,910 um2, at most 100,000 um2
   * - faults
     - half_width caught by lvs (A1, B1, A2 and B2 at W 20 um against 40 um),
       ring_deleted caught by the own guard-ring rule
   * - spec
     - sensitivity, ripple and startup met at tt, ss_cold and ff_hot on the
       extracted netlist, efficiency and vout_max missed (stretch)

The planted fault tests/faults/half_width.patch halves W in the call of
``gwarn.rectifier`` that draws the stage diodes, and nothing else. Its first
lines say that it is a deliberate test bug. The extracted netlist holds 32
fingers of W 5 um and L 0.3 um in the two stages (4 devices of W 40 um in 8
fingers), 2 of W 5 um in the auxiliary stage, and 42 MIM units of 12 um, in
the chosen stage count and sizes.

The planted fault tests/faults/ring_deleted.patch erases the n-tap ring of the
top stage's second main diode (tap, implant, licons and mcons) and keeps its
n-well, local interconnect and metal1. The own guard-ring rule then reports
each of the diode's 8 gates without a closed, contacted n-tap ring on its deep
n-well, in the faults check of ``make check`` on the commit that added the
rule. On a patched copy, ``signoff run signoff/rectifier.toml --only lvs,drc``
passed LVS and failed DRC only on Magic's nwell.4, an n-well without a tap.

LVS merges parallel devices before it compares sizes, so it judges total W
and total MIM area but neither the finger count nor the unit size, as for the
Dickson stage.

Beside the chosen design, four others were drawn from edited copies of
chosen.toml outside the repository, each with the schematic that the script
typed from the same copy, and passed drc and lvs in ``signoff run --only
drc,lvs``. They were 3 stages of W 20 um in 4 fingers with no auxiliary stage
(14,524 um2), 7 stages of W 80 um in 16 fingers with an auxiliary stage of
W 10 um in 2 fingers and arrays of 8 and 20 units (68,433 um2), 2 stages of
W 5 um in 1 finger with arrays of 2 units (9,199 um2), and 4 stages of W 40 um
at L 0.15 um with an auxiliary stage of W 0.84 um in 2 fingers (31,783 um2).

Tubs
----

Magic's netlist holds no junction in a deep n-well tub. Between a tub's
p-well and its deep n-well it holds only an overlap capacitance of
0.12 fF/um2, with no sidewall, while the kit's pw2dn card gives about
0.38 fF/um2 and 0.37 fF/um of perimeter at zero bias. On the rectifier that
leaves about 24 fF out of each main pump node, which detunes a network
centred without it by several decibels. Every bench of the rectifier
therefore adds the tubs to the netlist that signoff hands it before it runs
(``measure.tubs``), and the network is centred on that netlist.

Each tub is a deep n-well of build/gds/rectifier.gds less its n-well ring.
Its area and perimeter are those of the p-well that remains, 60.215 um2 and
31.050 um for a main diode and 27.320 um2 and 22.790 um for an auxiliary
one, the same figures that Magic's own extraction gives its p-well nodes.
The nets come from KLayout's extraction of the same layout, with its MOS
and MIM devices, matched to Magic's netlist device by device by KLayout's
netlist comparer. The p-well net is the body of the devices that the tub
holds, and the deep n-well net is the tie of its n-well ring. A tub that
holds p-wells on more than one net, a tub whose nets have no match, a layout
whose devices do not match the netlist's, and a missing or garbled GDS or
netlist each stop the bench with a message that names the tub or the file.

.. list-table::
   :header-rows: 1

   * - Devices
     - P-well
     - Deep n-well
     - Area (um2)
     - Perimeter (um)
   * - A1
     - GND
     - OUT
     - 60.215
     - 31.050
   * - B1
     - P1
     - OUT
     - 60.215
     - 31.050
   * - A2
     - O1
     - OUT
     - 60.215
     - 31.050
   * - B2
     - P2
     - AUX
     - 60.215
     - 31.050
   * - AX
     - OUT
     - AUX
     - 27.320
     - 22.790
   * - BX
     - PX
     - AUX
     - 27.320
     - 22.790

Each tub is added as one subcircuit between its two nets, in three parts,
all read from the pw2dn card under PDK_ROOT when the bench runs.

.. list-table::
   :header-rows: 1

   * - Part
     - Model
   * - Junction current
     - The card's diode with its capacitance set to zero and its series
       resistance set to 900 ohm um2 (15 ohm on a main tub). The card writes
       900e-12 while its capacitances take the area in um2, which leaves a
       main tub with about 1e-11 ohm and a false current of microamperes
       from rounding (finding T1). A card whose series resistance no longer
       reads {900*1e-12} stops the bench.
   * - Substrate current
     - A current equal to the junction current, drawn from the deep n-well
       to GND. It stands for the vertical pnp of p-well, deep n-well and
       substrate, which sends most of a forward tub's current to the
       substrate (finding 11), so the whole junction current is lost from
       the chain.
   * - Capacitance
     - The card's area and sidewall law, area CJ (1 - V/PB)^-MJ plus
       perimeter CJSW (1 - V/PHP)^-MJSW with the card's temperature terms,
       each held at its value at half its built-in potential above it, less
       Magic's overlap of 0.12 fF/um2 on the tub's area, which is read from
       Magic's technology file. The capacitor follows the tub's bias at every
       time step (finding T2). A unit capacitor on a copy of the tub's
       voltage gives its rate of change, and a behavioural source multiplies
       it by the law.

The card's own capacitance is not used, because it stops or stalls an
868 MHz transient once a tub is forward biased. ngspice takes the card's
capacitance temperature terms about its nominal 27 C and its current's about
the card's 30 C, and the law follows it. At -1 V the law gives the card's
own small-signal capacitance within 0.1 % at tt, ss_cold and ff_hot
(tests/test_measure_tubs.py). The tests also hold the added current at
0.55 V forward to the card's diode law by hand within 2 %, where area and
perimeter swapped would be 43 % off, and the added capacitance at 0 V, -2 V
and +0.4 V to the area and sidewall terms by hand within 0.5 %, where a swap
would be 11 % off at -2 V. At zero bias the card gives a main tub 34.6 fF at
tt, 38.2 fF at ss_cold and 29.4 fF at ff_hot, of which Magic holds 7.2 fF.

Boost network
-------------

The boost network lies in the benches as ideal elements, never in the block.
A series inductor runs from the 50 ohm source to RF, with a series resistance
of 2 pi f L / 20 for its Q of 20, and a shunt capacitor runs from RF to GND.
One set of values serves every bench at every corner.

``make network`` (``python -m measure.centre``) extracts the rectifier with
``signoff extract``, wiring as capacitors, as signoff hands it to the benches,
and adds the tubs of its layout as the benches do. At ss_cold it holds OUT at
1.0 V and steps the pin amplitude on that netlist, and matches the network
where -12 dBm through it gives the amplitude of that step, the start-up
operating point. It writes benches/network.toml, which every bench reads. The
run on the views of the commit that added the tubs took 4.3 min on one
ngspice thread.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Extracted netlist with the tubs (benches/network.toml)
     - Magic's netlist alone, before the tubs
     - Schematic (study/results/chosen.toml)
   * - Form
     - L
     - L
     - L
   * - Series inductor
     - 96.338 nH
     - 94.131 nH
     - 94.169 nH
   * - Shunt capacitor at RF
     - 35.2 fF
     - 96.6 fF
     - 101.1 fF
   * - Pin amplitude for 2 uA at 1.0 V
     - 0.7951 V
     - 0.7873 V
     - 0.7878 V
   * - Start-up operating point
     - 0.8506 V, 11.66 kohm in parallel with 313.1 fF
     - 0.8445 V, 10.86 kohm in parallel with 259.8 fF
     - not recorded

The tubs add 53.3 fF to the rectifier's input at the start-up operating
point, and the shunt capacitor gives up 61.4 fF of its 96.6 fF. Of the
35.2 fF that remain, the wake-up path's detector must take its own
capacitance at the pin, about 10 fF before wiring. The network is centred
on the netlist at the start-up operating point, where every tub's capacitor
stands at its bias, not at zero bias. The centring was run once and is not
rerun by CI. A change to the block's layout or sizes needs ``make network``
again before its bench figures count.

Benches
-------

Three command benches in signoff/rectifier.toml run ``python
benches/rectifier.py BENCH`` on the extracted netlist ($SIGNOFF_NETLIST) with
signoff's models at each corner ($SIGNOFF_HEADER). Each first adds the tubs
of build/gds/rectifier.gds to the netlist (see Tubs), then calls the methods
of ``measure`` (``measure.methods``, ``measure.sensitivity``,
``measure.charging``, ``measure.transient``) with the 50 ohm source and the
network of benches/network.toml. ``--magic`` runs a bench on Magic's netlist
alone, for comparison. Every transient takes at most 1/100 of the RF period
per step, in Gear's method, on one ngspice thread.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
     - Method
   * - sens
     - pin_dbm, eff_pct
     - OUT held at 1.0 V through 1 ohm and 10 nF, the pin amplitude stepped,
       first in 0.6 dB steps and then in 0.2 dB steps about the 2 uA bracket.
       The amplitude for 2 uA is interpolated on log current, and the
       admittance there is read from the fundamentals of pin voltage and
       current. The available power is worked back through the network from
       that amplitude and admittance. eff_pct is 2 uW over it.
   * - ripple
     - ripple_mv, vout_max_v
     - -12 dBm through the network into 500 kohm with no hold capacitor, for
       15 us. Peak to peak and peak of OUT over the last 200 cycles. No
       figure if the mean of those cycles differs by more than 2 mV from the
       mean of the 200 cycles that end 2 us earlier.
   * - startup
     - startup_us
     - -12 dBm through the network with OUT held at 0 V to 1.0 V in 0.1 V
       steps. The time is the trapezoid sum of C dV / (I - V / R) with 1 nF
       and 500 kohm. No figure if the net current is zero or negative at any
       step (finding 2), or if the sum over the earlier window of each step
       differs from it by more than 5 %.

A bench that gets no figure writes why to stderr, prints nothing and exits 1,
so its row fails. That holds for a missing or garbled netlist, header or
network file, an ngspice that fails or is missing, a crossing that is not
bracketed and an output that has not settled. tests/test_rectifier_benches.py
runs each bench on stand-in rectifiers whose figures follow from a hand
calculation. Each has one stand-in just inside its limit and one just
outside (-12.05 and -11.95 dBm, 198 and 202 us, 49.5 and 50.5 mV), and the
tests add a start-up that never arrives, an output that has not settled and
each bad input above. The stand-ins are ideal elements with no layout, so
they run with ``--magic``. Four more tests run the bench on Magic's netlist of
the rectifier: the tubs are written into the run's netlist, and a layout that
is not the netlist's, a missing layout and a kit card without its
series-resistance line each stop the bench with the reason before it
simulates.

The benches run on the C-only extraction, because the CI budget gives the
rectifier's benches 20 min on two cores at three corners and the R and C
netlist ran 3.8 times slower (see Extracted capacitance). In .ci/run on a
clean clone pinned to two cores, the nine runs took 14.1 min of signoff's
spec check, two at a time. Each sens run took 169 to 172 s, each ripple run
280 to 293 s and each startup run 82 to 95 s. The whole of .ci/run took
16.5 min. One R and
C run of each bench at ss_cold is under Checks.

Figures
-------

``signoff run signoff/rectifier.toml`` on the extracted netlist, in .ci/run on
a clean clone of the commit that added the benches, pinned to two cores. An
earlier run on the same views gave the same figures.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Margin at the worst corner
   * - Sensitivity (dBm)
     - at most -12
     - -14.87
     - -14.20
     - -15.45
     - 2.20 dB at ss_cold
   * - Ripple (mV)
     - at most 50
     - 16.5
     - 15.4
     - 17.5
     - 32.5 mV at ff_hot
   * - Start-up (us)
     - at most 200
     - 76.0
     - 92.1
     - 65.2
     - 107.9 us at ss_cold
   * - Efficiency (%), stretch
     - at least 10
     - 6.14
     - 5.26
     - 7.02
     - missed by 4.74 points at ss_cold
   * - Peak output (V), stretch
     - at most 1.8
     - 1.809
     - 1.676
     - 1.883
     - missed by 0.083 V at ff_hot

Against the study's schematic figures with its own held network
(study/results/chosen.toml), the extracted block is 0.03 dB more sensitive
at ss_cold, 0.08 dB at tt and 0.66 dB at ff_hot, where the study's tub
junctions conduct most. Start-up moves by 2.3 % at most. Ripple falls from
18.8 to 20.0 mV to 15.4 to 17.5 mV, and the peak output rises by 6 to
249 mV. The extracted netlist has neither the tubs' junction current nor
their full capacitance (finding 5). The junction run under Long forms and the
junction run adds both back.

The efficiency row is missed at every corner. At ss_cold the rectifier
converts 32.3 % of the power that it absorbs at the sensitivity point, and
the network passes 16.3 % of the available power to it. The network is
matched at the start-up operating point, where the rectifier draws 92 uS,
while at the sensitivity point it draws 20.0 uS in parallel with 257.0 fF.
A network matched there would give -15.48 dBm and an efficiency of 7.1 %,
still below the row. These figures were recomputed from the steps of the
sens run at ss_cold. The peak output passes 1.8 V at tt and ff_hot. The
first release has no clamp, so no block may be signed off on this supply
(finding 8).

Checks
------

.. include:: rectifier/checks.rst

The figures come from ``make rectifier-checks`` on the views of the commit
that added the benches. The full 50 ohm bench steps the source's available
power in 0.5 dB steps about the sens bench's figure with OUT held at 1.0 V,
and interpolates 2 uA as the bench does. It needs 0.19 dB more than the sens
bench, within the 0.5 dB that the architecture allows, so the sens bench errs
by that much on the optimistic side at ss_cold. The quasi-static start-up is
2.6 % longer than the full transient from 0 V into 1 nF and 500 kohm, so it
errs on the safe side. eff_pct is 2 uW over the available power, and
-14.2029 dBm is 37.997 uW, which gives 5.2636 % against the printed 5.26406 %
(recomputed from the printed pin_dbm).

The ripple's charge estimate comes within 3 % of the bench. The
architecture's 2 A Cf / (Cf + C) gives two thirds of it, for two reasons. The
feedthrough rises from 29 fF to 72 fF as P2 passes OUT near the crest, and
P1, PX and RF reach OUT through 15.2 fF of wiring, P1 alone through 11.9 fF,
while they swing as far as P2 does.

On the R and C extraction at ss_cold, with the same network, the benches are
worse than on C only by 0.80 dB of sensitivity, 13.3 mV of ripple and 34.3 us
of start-up, and the peak output falls by 0.30 V. Every binding row still
holds there, with 1.40 dB, 21.4 mV and 73.6 us of margin. The signed-off
figures on C only are optimistic by that much at ss_cold, and the R and C
runs at tt and ff_hot were not made. The R and C netlist holds 1547
resistors, the poly of each finger's gate between its contacts among them,
and where the loss arises was not traced.

At ff_hot OUT holds 1.8 V from -12.33 dBm into 500 kohm. The ripple bench's
transient at that power settles at a mean of 1.774 V, 26 mV below, with a
peak of 1.783 V. With no load OUT holds 1.8 V from -14.78 dBm. At the
specification's -12 dBm the loaded peak is 1.883 V (finding 8).

Long forms and the junction run
-------------------------------

``make long`` (``python benches/long.py``) checks the two methods that the
benches rest on against full transients, and adds back the tub junctions that
Magic does not extract. It extracts the rectifier with ``signoff extract``,
wiring as capacitors, drives it through the network of benches/network.toml
at tt, ff_hot and ss_cold, and writes doc/rectifier/long.rst. Each run takes
one ngspice thread, ``LONG_JOBS`` runs go at once (one per core by default),
and nothing of it runs in CI.

.. list-table::
   :header-rows: 1

   * - Bench
     - Long form
   * - sens
     - 500 kohm and no hold capacitor at the short form's power and at
       -0.25, +0.25 and +0.5 dB from it, each for 20 us from 0 V. The mean of
       OUT over the last 1000 cycles, refused if it differs by more than 2 mV
       from that of the 1000 cycles that end 2 us earlier. The power for a
       mean of 1.0 V is interpolated on log voltage.
   * - startup
     - -12 dBm from 0 V into 1 nF and 500 kohm, stopped past the 1.0 V
       crossing, as under Checks.
   * - ripple
     - -12 dBm into 500 kohm for 30 us, at most 1/400 of the RF period per
       step, with peak to peak and peak of OUT over the last 1000 cycles
       against the short form's 15 us, 1/100 of the period and 200 cycles.

A short form may err on the optimistic side by at most 0.5 dB of power, 5 %
of start-up time, 10 % of ripple and 0.01 V of peak output. Every row that
the long forms check is a bound from above, so a short form that reads lower
than its long form is optimistic. The 0.5 dB is the architecture's allowance
for the sensitivity method, and the 5 % is the start-up bench's own settling
test.

.. include:: rectifier/long.rst

Every short form agrees with its long form. The sensitivity method is
optimistic by 0.10 to 0.11 dB at the three corners, because the 500 kohm load
settles at 0.973 to 0.978 V at the power that the method found. The
quasi-static start-up is 1.4 % to 2.6 % longer than the full transient, and
the short ripple run reads 0.1 % to 0.2 % more ripple and 13 to 17 mV more
peak output than the long one, all on the safe side. No method needed a
change.

The junction run runs the three short forms on the extracted netlist with
every tub added as the study carries it (*Stage and size study*). Each tub
holds the study's fitted pw2dn current on its area, drawn from the deep n-well
to GND, and each deep n-well holds the kit's ps2dn junction to the substrate.
Each tub also holds the study's zero-bias pw2dn capacitance, less what Magic
already extracts between the same two nets. The tub of A1 lies between GND
and OUT, where Magic's 483.5 fF holds all of OUT's wiring to the substrate.
The tub's part of it cannot be told apart, so that tub is added whole.
The run adds 22.7 fF to 24.2 fF to each main tub beside OUT or AUX at tt, in
line with the 25 fF per pump node of finding 5.

With the committed network the junction run misses two binding rows.
Sensitivity at ss_cold is -10.87 dBm against the limit of -12 dBm, and the
start-up never arrives at ss_cold, where the net charging current is
-0.535 uA at 0.6 V. At tt the start-up estimate does not settle, and both of
its windows lie past 200 us (434.9 and 501.5 us). Both misses stand in
signoff/pending. At ff_hot every binding row holds, with -14.36 dBm and
97.2 us. The top stage's junction current, with the auxiliary stage, is
0.0144 % of the 2 uA load at the sensitivity point and 0.13 % at most over
start-up at ff_hot. The tubs of every stage together draw 11.4 % of the load
at most over start-up there, in the first steps, where every pump node
crests above OUT. A reverse-biased tub draws its small saturation current the
other way, so the share of every stage can lie just below the top stage's.

The misses come from detuning, not from the junctions' current. Centred on
the netlist with the tubs at ss_cold, the rectifier's input at the start-up
operating point is 314.0 fF in parallel with 11.76 kohm, against 259.8 fF and
10.86 kohm without them, and the amplitude for 2 uA at 1.0 V rises from
0.7873 V to 0.7960 V, about 0.1 dB. With the network held, the study's layout
budget puts 30 fF at the RF pin past the start-up row, and the tubs add 54 fF.
The study carries the tub at zero bias, while at 1 V of reverse bias the kit's
card gives 67 % of that capacitance at ff_hot, 71 % at tt and 75 % at ss_cold
(``study.junction.measure``, run once for this page). The run therefore
overstates the detuning by about a quarter.

Two networks were centred afresh at ss_cold by ``python -m study.centre``,
one on the ss_cold netlist with the tubs that ``make long`` wrote and one on
the mean of the start-up admittances of that netlist and of the netlist that
``make long`` extracted. Their files are in benches/attempts, and their first
lines give the commands. Each network then ran in the junction run alone
(``python benches/long.py --parts junction --netlist NETLIST --network
NETWORK``) on a copy of the same extracted netlist, two runs at once, and
wrote the tables of doc/rectifier/junction_centred.rst and
doc/rectifier/junction_mean.rst in 29 min each.

.. list-table::
   :header-rows: 1

   * - Network
     - Series inductor, shunt capacitor
     - Without the tubs
     - With the tubs
   * - Committed, centred without the tubs
     - 94.131 nH, 96.6 fF
     - every binding row holds
     - sensitivity and start-up missed at ss_cold, start-up at tt
   * - Centred with the tubs (network_tubs.toml)
     - 96.599 nH, 33.4 fF
     - sensitivity missed at every corner (-11.54 to -11.96 dBm), no start-up
     - every binding row holds, at least 2.24 dB and 107.6 us of margin
   * - Centred on the mean admittance of both (network_mean.toml)
     - 95.338 nH, 65.0 fF
     - every binding row holds, at least 1.55 dB and 106.6 us of margin
     - every binding row holds, at least 0.96 dB and 13.4 us of margin

The network matched to the mean of the two start-up admittances meets every
binding row with the tubs and without them, so the misses are within reach of
the network alone. Its thinnest margins lie at ss_cold with the tubs, -12.96
dBm and 186.6 us, where the zero-bias tubs overstate the detuning. A new
network changes the rule by which the architecture centres it, so it waits
for a design review, and the committed network stays.

The figures come from ``make LONG_JOBS=5 long`` on the views of the commit
that added the long forms. It ran 33 jobs, five at once on 8 cores, beside
the two junction runs above for their first 29 min, and took 62 min. An
earlier run on the same views with eight at once took 49.8 min and gave the
same figures to the printed digit. The full start-up transients and the
ripple long forms are the longest jobs, 20 to 36 min each. ``make long``
exits 1 while any job gives no figure, as the junction run's start-up does
at tt and ss_cold.

Crossings
---------

``make crossings`` runs the three benches of signoff/rectifier.toml on the
extracted netlist, through the one network, at the crossings that the ranges
allow beyond the three corners of the specification, outside CI. The corners
come from signoff/rectifier-crossings.toml. The rectifier has no supply, so
the crossing of ff at 85 C at the lowest supply does not apply to it. Every
binding row holds at every crossing. fs at -40 C is the worst crossing for
sensitivity and start-up, with 1.97 dB and 99.8 us of margin, 0.24 dB and
8.1 us less than at ss_cold. ss at -40 C with low passives is the worst for
ripple, with 30.8 mV of margin. The stretch rows are missed as at the three
corners. Efficiency is missed at every crossing, and the peak output passes
1.8 V at ff with high passives, sf at 85 C and ss at 85 C.

The figures come from ``signoff sim signoff/rectifier-crossings.toml startup
sens ripple`` at the seven crossings with six runs at once on 8 cores, beside
eight runs of ``make long``, on the views of the commit that added the long
forms. It took 17.7 min.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, temperature, passives
     - pin_dbm
     - eff_pct
     - ripple_mv
     - vout_max_v
     - startup_us
   * - ss_cold_lowrc
     - ss, -40 C, low
     - -14.09
     - 5.12
     - 19.2
     - 1.622
     - 91.3
   * - ff_hot_highrc
     - ff, 85 C, high
     - -15.63
     - 7.31
     - 14.0
     - 1.955
     - 65.5
   * - ss_hot
     - ss, 85 C, high
     - -14.87
     - 6.14
     - 15.6
     - 1.866
     - 84.6
   * - sf_cold
     - sf, -40 C, typical
     - -14.49
     - 5.62
     - 14.6
     - 1.657
     - 72.8
   * - sf_hot
     - sf, 85 C, typical
     - -15.61
     - 7.27
     - 14.9
     - 1.901
     - 62.7
   * - fs_cold
     - fs, -40 C, typical
     - -13.97
     - 4.98
     - 17.6
     - 1.619
     - 100.2
   * - fs_hot
     - fs, 85 C, typical
     - -14.58
     - 5.74
     - 17.7
     - 1.792
     - 92.4

Extracted capacitance
---------------------

.. include:: rectifier/extraction.rst

The figures come from ``make rectifier-sheet`` on the views of the commit
that added this page. The study's netlist carries no capacitance at RF, so
every femtofarad at RF is new. Of the 16.4 fF from RF to GND, 11.0 fF come
from the edges of the pump arrays' metal4 and 5.4 fF from the metal5 bus. The
first share was read from a Magic extraction of the layout with metal5 and
via4 removed, run once outside the repository, and the second is the
difference. The bus alone over bare substrate
is 200.95 um2 with 204.95 um of edge, which Magic's coefficients (6.32 aF/um2
and 38.85 aF/um) put at 9.23 fF. Magic's extraction of the bus alone, also
run once outside the repository, gives 9.23 fF. Over the pump arrays the
metal4 below shields it, which leaves the 5.4 fF.

With OUT, AUX and O1 counted as AC ground, the RF pin carries 19.7 fF. The
study's layout budget with the network held at its schematic value prices
10 fF at 0.25 dB and 12.9 us of start-up, and 30 fF at 211.7 us, past the
start-up row. Centred afresh on the extracted netlist, no case of the budget
cost more than 0.03 dB. The boost network must therefore be centred on this
netlist at ss_cold, as the architecture requires, before any bench figure
counts.

Each pump node carries more than the study's netlist gave it. To GND, P1
carries 32.5 fF against 23.0 fF, because the metal of A1's anode, which is
GND, runs beside P1's metal in that diode. The 9.5 fF between them matches
the 8.6 fF that A2's anode O1 gives P2. P2 and PX come within 1 fF and
2.3 fF of the study's bottom-plate estimate. The metal of each main diode
couples its anode to its cathode by 8.6 fF to 10.8 fF (P1 to O1 across B1,
O1 to P2 across A2, P2 to OUT across B2), which the study did not model.
Magic sees 10.5 fF to 11.9 fF of each main tub (P1 and O1 to OUT, P2 to AUX)
where the study's pw2dn card gives 34.6 fF at zero bias, which is the partial
tub of finding 5. The long-form junction run must add only the missing part.
The 10.8 fF across B2 is part of the last device's feedthrough, which
Checks measures at 34.0 fF at ff_hot with P2 0.2 V below OUT. The study sized
the output array from 63.2 fF, which counted B2's tub from P2 to OUT, though
the auxiliary stage puts that tub on AUX.

The C-only counts agree with the design. Its 76 devices are the 34 fingers
and 42 MIM units of the chosen sizes, and its 8 nodes are the schematic's 8
nets. The netlist with resistance is 17 times longer and holds 276 nodes. On the 200-cycle transient it ran 3.8 times slower. The
benches choose their extraction from these figures and the CI budget of 20 min
for the rectifier's benches at three corners.

Bad input
---------

``gwarn.rectifier.read`` refuses a chosen.toml that is missing or not TOML, a
key that is missing or of the wrong type, a stage count outside 2 to 7, a
device other than nfet_01v8_lvt, a width per finger below the kit's 0.42 um,
and an array whose units do not fill its rows. ``python -m gwarn.views``
reads the design before it draws anything and writes no view when it is
refused. tests/test_rectifier.py holds a case for each, the cases just inside
each limit, and the 7-stage block drawn with its labels on the top cell only.
