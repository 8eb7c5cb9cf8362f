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

The RF bus runs on metal5, 4 um wide, straight up over the pump arrays, whose
metal4 top plates lie under it on RF and shield it from the substrate. It lands
on each pump array's upper bus through a metal4 pad as wide as the bus and a
row of via4 cuts, and ends at the block's top edge, where RF is labelled. Between the pump arrays it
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

The pump current returns through GND, so GND is drawn for it. The gap between
two stages is filled with metal1 from the GND bus across the width of the
narrower stage ring, which joins the rings along their whole sides. The output
array's bottom plate reaches the first stage's ring along its upper edge and
the block ring along its lower edge, each through a metal2 strip with a row of
via2 cuts inside the plate and a row of via1 cuts on the ring. Each diode's
poly bar carries a contact above every finger, under the drain bus, which runs
over all of them, so each finger's gate meets the anode at its own end and not
at the far end of the bar.

The area is the bounding box of the block, 20,910 um2 against the
specification's 100,000 um2. The study's estimate from the drawn stages and
arrays alone was 14,047 um2, and the rings, gaps and side buses add the rest.

Sign-off
--------

``signoff run signoff/rectifier.toml`` on the views of the commit that added
the tubs passed drc, lvs, pex, rebuilt, lock, faults and every binding row of
the specification, with the tubs carried by every bench. The stretch row
efficiency is missed, and vout_max is met (see Figures).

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
       extracted netlist with its tubs, efficiency missed and vout_max met
       (stretch)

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
0.382 fF/um2 and 0.374 fF/um of perimeter at zero bias at tt. On the rectifier that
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

On the R and C extraction a net is split into pieces (NET__*), and signoff
keeps only device terminals, ports, each net's named piece and a few pieces
that carry Magic's capacitance. The match is made on the nets with every
piece folded into its net and signoff's wiring resistors left out. A tub is
then shared over the body pieces of the devices that the layout puts inside
it, in equal parts of its area and perimeter, eight on a main tub. Its deep
n-well side is the piece of its tie net on a device inside the tub where
there is one (only BX's source on AUX), and otherwise the tie net's named
piece, since no other piece of OUT or AUX lies inside a main tub (finding
R5). signoff spreads each pair of nets' capacitance over four pairs of
pieces, and Magic's overlap comes off those. A wiring resistor that joins two
nets, a resistor to a node other than ground among signoff's DC paths
(Rfloat, Rsubstrate), a device inside a tub whose body is on another net and
a tie net with no piece inside the tub and none of its own name each stop
the bench with a message that names them.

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
       each held at its value at half its built-in potential above it. The
       capacitor follows the tub's bias at every time step (finding T2). A
       unit capacitor on a copy of the tub's voltage gives its rate of
       change, and a behavioural source multiplies it by the law. Magic's
       overlap of 0.12 fF/um2 on the tub's area, read from Magic's technology
       file, is taken off Magic's own capacitors between the tub's two nets,
       in proportion to their values, and a pair of nets whose capacitors
       hold less than that overlap stops the bench.

The card's own capacitance is not used, because it stops or stalls an
868 MHz transient once a tub is forward biased. ngspice takes the card's
capacitance temperature terms about its nominal 27 C and its current's about
the card's 30 C, and the law follows it. At -1 V the law gives the card's
own small-signal capacitance within 0.1 % at tt, ss_cold and ff_hot
(tests/test_measure_tubs.py). The tests also hold the added current at
0.55 V forward to the card's diode law, computed in the test from the
card's parameters, within 2 %, where area and
perimeter swapped would be 43 % off, and the added capacitance at 0 V, -2 V
and +0.4 V to the area and sidewall terms computed the same way within 0.5 %, where a swap
would be 11 % off at -2 V. At zero bias the card gives a main tub 34.6 fF at
tt, 38.2 fF at ss_cold and 29.4 fF at ff_hot, of which Magic holds 7.2 fF.

Boost network
-------------

The boost network lies in the benches as ideal elements, never in the block.
A series inductor runs from the 50 ohm source to RF, with a series resistance
of 2 pi f L / 20 for its Q of 20, and a shunt capacitor runs from RF to GND.
One set of values serves every bench at every corner.

``make network`` (``python -m measure.centre``) extracts the rectifier with
``signoff extract``, wiring as R and C, as signoff hands it to the benches
with ``-D wiring=rc``, and adds the tubs of its layout as the benches do. At
ss_cold it holds OUT at 1.0 V and steps the pin amplitude on that netlist,
and matches the network where -12 dBm through it gives the amplitude of that
step, the start-up operating point. It writes benches/network.toml, which
every bench reads, on C only as on R and C. The run on the views of the
commit that mended the wiring took 24.5 min on one ngspice thread, against
4.3 min on C only for the commit that added the tubs.

.. list-table::
   :header-rows: 1

   * - Quantity
     - R and C extraction with the tubs, mended layout (benches/network.toml)
     - C-only extraction with the tubs, layout before the mend
     - Magic's netlist alone, before the tubs
     - Schematic (study/results/chosen.toml)
   * - Form
     - L
     - L
     - L
     - L
   * - Series inductor
     - 95.515 nH
     - 96.338 nH
     - 94.131 nH
     - 94.169 nH
   * - Shunt capacitor at RF
     - 35.9 fF
     - 35.2 fF
     - 96.6 fF
     - 101.1 fF
   * - Pin amplitude for 2 uA at 1.0 V
     - 0.7968 V
     - 0.7951 V
     - 0.7873 V
     - 0.7878 V
   * - Start-up operating point
     - 0.8445 V, 11.35 kohm in parallel with 315.3 fF
     - 0.8506 V, 11.66 kohm in parallel with 313.1 fF
     - 0.8445 V, 10.86 kohm in parallel with 259.8 fF
     - not recorded

The tubs add 53.3 fF to the rectifier's input at the start-up operating
point, and the shunt capacitor gives up 61.4 fF of its 96.6 fF. The
wake-up path's detector, about 10 fF at the pin before wiring, must fit in
the 35.9 fF that remain on the network centred on R and C, or the network
takes the pi section. The network is centred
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
     - OUT held at 1.0 V through 1 ohm and 10 nF, the pin amplitude held at
       two levels 0.1 dB apart about the sensitivity amplitude of the
       network's centring, 680 cycles each. Where they do not bracket 2 uA,
       the next pair is centred where the secant through them on log current
       against log amplitude meets 2 uA, in at most four runs, after which
       0.6 dB and then 0.2 dB staircases find the bracket. The amplitude for
       2 uA is interpolated on log current, and the admittance there is read
       from the fundamentals of pin voltage and current. The available power
       is worked back through the network from that amplitude and
       admittance. eff_pct is 2 uW over it.
   * - ripple
     - ripple_mv, vout_max_v
     - -12 dBm through the network into 500 kohm with no hold capacitor, for
       5 us from OUT at the current table's settled output, where the table's
       current equals V / 500 kohm, and O1 and AUX at their means there. Peak
       to peak and peak of OUT over the last 200 cycles. A run whose mean of
       those cycles differs by more than 2 mV from the mean of the 200 cycles
       that end 2 us earlier runs again from where it ended, and after six
       runs there is no figure.
   * - startup
     - startup_us
     - The current table's rows from 0 V to 1.0 V. The time is the trapezoid
       sum of C dV / (I - V / R) with 1 nF and 500 kohm. No figure if the net
       current is zero or negative at any step (finding 2), or if the sum
       over the earlier window of each step differs from it by more than 5 %.

The current table is -12 dBm through the network with OUT held from 0 V to
2.0 V in 0.1 V steps, one run a corner that startup and ripple share. The
first of the two to ask runs it under build/tables, in a folder named by a
digest of its deck with the netlist's and header's text in place of their
includes, and the other waits on that folder's lock and reads the run. The
digest does not cover the kit's model files, so a kit changed in place needs
build/tables removed. A largest step of 1/40 of the period was tried and
not taken. At ss_cold it lowered the table's current at 1.0 V by 7 %, which
lengthens start-up by 9.6 %, and raised sens by 0.06 dB through the
admittance. At fs_hot, in a 10 us ripple run with AUX started at 3.6 V, AUX
rose by 16 mV/us against 1 mV/us at 1/100 of the period, and the peak output
read 34 mV lower.

The benches of the first release ran a 0.6 dB and a 0.2 dB staircase for
sens, an 11-step table to 1.0 V for startup and 15 us from 0 V for ripple,
about 27 us a corner. The present ones simulate 13.8 us at ss_cold, 20.4 us
at tt and 21.9 us at ff_hot, of which the shared table is 7.2 us, and use
about 30 % less compute. Each was compared with the bench it replaced in
``signoff sim`` on the C-only extraction with its tubs, the layout and
network of the commit before the wiring mend, on an 8-core machine shared
with other runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - sens (dBm), new against old
     - startup (us)
     - ripple (mV)
     - peak output (V)
     - simulated us a corner, new against old
   * - ss_cold
     - -14.2192 against -14.2335
     - 97.3801, the same
     - 21.151 against 21.157
     - 1.66802 against 1.66733
     - 13.8 against 26.4
   * - tt
     - -14.7638 against -14.7687
     - 75.2955, the same
     - 20.917 against 20.882
     - 1.6462 against 1.6466
     - 20.4 against 27.2
   * - ff_hot
     - -14.5454 against -14.5268
     - 67.9631, the same
     - 19.332 against 19.283
     - 1.4821 against 1.4803
     - 21.9 against 27.2

sens moves by at most 0.02 dB, against its 2.2 dB of margin, because each
search run starts cold and the chain has less settling history at the
bracket than in the staircase. tt and ff_hot need a second ripple run,
because AUX settles slowly there and OUT follows it by about 1 mV/us. The
ripple short form against its long form (30 us from 0 V at 1/400 of the
period) gave 21.151 against 21.134 mV at ss_cold, and at fs_hot, where the
old bench gave no figure, 25.447 against 25.606 mV after three runs, with
a peak output of 1.7965 against 1.8043 V.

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

CI signs the rectifier off on the C-only extraction with its tubs. In
.ci/run on a clean clone of the commit that moved the benches to the shared
table, pinned to two cores with an empty HOME while other runs held the
machine's other six cores, the nine runs took 15.5 min of signoff's spec
check, two at a time, against 19.9 min with the benches of the first release
and the 20 min line of the architecture's CI table. The whole of .ci/run took
27.0 min against its 60 min. On R and C with the tubs the same benches cost
far more per simulated microsecond (see Wiring resistance), so R and C stays
out of CI and stands in signoff/pending, and ``make long`` and ``make
crossings`` run on it.

Figures
-------

``signoff run signoff/rectifier.toml`` on the C-only extraction with its tubs,
which is what CI signs off, beside ``signoff sim signoff/rectifier-crossings.toml
sens ripple startup -D wiring=rc`` on the R and C extraction with its tubs at
the same corners, both on the views of the commit that moved the benches to the
shared table and through the network centred on R and C (see Boost network).
Every figure meets its row, bar the stretch row efficiency. The ripple bench
on R and C at tt gave no figure: OUT still drifted in each of its first three
runs, and signoff's 60 min time-out stopped the bench in its fourth (see
Crossings).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - C only, tt
     - C only, ss_cold
     - C only, ff_hot
     - R and C, tt
     - R and C, ss_cold
     - R and C, ff_hot
   * - Sensitivity (dBm)
     - at most -12
     - -14.76
     - -14.15
     - -14.60
     - -14.26
     - -13.59
     - -14.25
   * - Ripple (mV)
     - at most 50
     - 21.2
     - 21.4
     - 19.7
     - no figure
     - 21.0
     - 19.5
   * - Start-up (us)
     - at most 200
     - 75.7
     - 99.3
     - 67.5
     - 88.7
     - 125.2
     - 76.9
   * - Efficiency (%), stretch
     - at least 10
     - 5.98
     - 5.21
     - 5.77
     - 5.33
     - 4.57
     - 5.32
   * - Peak output (V), stretch
     - at most 1.8
     - 1.656
     - 1.662
     - 1.501
     - no figure
     - 1.487
     - 1.435

The rest of this section and the sections Checks and Long forms give the
layout before the wiring mend, on C only, through the network centred on it.

On Magic's netlist alone through the network centred with the tubs the
rectifier misses sensitivity at every corner and never starts up, because the
network then resonates 53 fF too little capacitance. Before the tubs, the
same netlist through its own network gave -14.20 dBm, 15.4 mV and 92.1 us at
ss_cold. Once the network is centred on the tubs, the rectifier with its tubs
is 0.03 dB more sensitive there and starts up 5.3 us later. The net charging current of the
start-up on Magic's netlist alone turns negative at 0.9 V to 1.0 V, so those
runs give no figure.

The efficiency row is missed at every corner, as it was before the tubs. The
peak output now stays below 1.8 V at every corner, where Magic's netlist with
its own network gave 1.883 V at ff_hot. At ff_hot OUT settles at 1.470 V into
500 kohm at -12 dBm, 0.19 V below ss_cold. A ripple run at ff_hot with AUX, PX and P2 probed,
held apart from the project, shows the top stage's tubs reverse biased there,
AUX at 2.48 V to 2.59 V against OUT's 1.48 V peak and P2 at most 1.86 V, so
they draw next to nothing, and RF swings 0.82 V peak. The card gives the
tubs about a quarter less capacitance at ff_hot than at ss_cold, 29.4 fF
against 38.2 fF on a main tub at zero bias, so the network centred at
ss_cold lies further from ff_hot than it did without the tubs. The cause of
the lower output was not traced further. The first release has no
clamp, so the supply still reaches 1.8 V at higher input, and no block may
be signed off on this supply (finding 8). Under Checks, OUT holds 1.8 V at
ff_hot from -10.84 dBm into 500 kohm and from -13.01 dBm with no load.

Checks
------

.. include:: rectifier/checks.rst

The figures come from ``make rectifier-checks`` on the views of the commit
that added the tubs. The full 50 ohm bench steps the source's available power
in 0.5 dB steps about the sens bench's figure with OUT held at 1.0 V, and
interpolates 2 uA as the bench does. It needs 0.19 dB more than the sens
bench, within the 0.5 dB that the architecture allows, so the sens bench errs
by that much on the optimistic side at ss_cold. The quasi-static start-up is
4.3 % longer than the full transient from 0 V into 1 nF and 500 kohm, so it
errs on the safe side. eff_pct is 2 uW over the available power, and
-14.2343 dBm is 37.720 uW, which gives 5.3022 % against the printed
5.30225 % (recomputed from the printed pin_dbm).

Before the tubs, the ripple's charge estimate came within 3 % of the bench.
With the tubs it reads 14.99 mV against the bench's 19.28 mV at ff_hot,
22 % low, and the architecture's 2 A Cf / (Cf + C) reads 10.01 mV. The
estimate counts the last device's feedthrough, 30.6 fF to 72.2 fF over P2's
swing, and the wiring from P1, PX and RF to OUT, but no tub. The tubs on OUT
add little charge there, since A1's lies on GND and AX's on AUX, which swings
0.10 V peak to peak in a ripple run at ff_hot held apart from the project.
The difference was not traced further.

The R and C runs take Magic's R and C netlist alone, because the tub method
reads no resistor, through the network centred with the tubs. That network
resonates 53 fF that this netlist lacks, so the runs are detuned as Magic's
C-only netlist alone is (see Figures), and they miss sensitivity (-11.04 dBm)
and start-up at ss_cold. They say nothing of the resistive loss. Before the
tubs, with the network centred on Magic's netlist, the R and C extraction cost
0.80 dB of sensitivity, 13.3 mV of ripple and 34.3 us of start-up at ss_cold
against C only.

At ff_hot OUT holds 1.8 V from -10.84 dBm into 500 kohm. The ripple bench's
transient at that power settles at a mean of 1.750 V, 50 mV below, with a
peak of 1.761 V. With no load OUT holds 1.8 V from -13.01 dBm. Before the
tubs the two figures were -12.33 dBm and -14.78 dBm.

Wiring resistance
-----------------

At 868 MHz the wiring's resistance sits in series with the current that
charges the pump nodes' capacitance, about 1.35 mA at the pin at the
sensitivity point, so a few ohms in that loop cost microwatts against the
2 uW that the load takes. The benches carry the tubs onto the R and C
extraction (see Tubs), and ``make resistance`` measures where the loss arises.
Every figure below is at ss_cold on R and C with the tubs, through the network
of the commit that added the tubs, unless it says otherwise.

On the layout before the mend the sens bench gave -13.06 dBm with every wiring
resistor, against -14.23 dBm with none, which is exactly the C-only figure.
Each group alone cost little and the losses do not add up: 0.06 dB for the
main diodes' gates, 0.10 dB for their diffusions, contacts and bodies, 0.14 dB
for RF and the pump nodes, 0.37 dB for OUT and GND and 0.04 dB for the rest,
0.71 dB in all against 1.18 dB together (``python benches/resistance.py
--jobs 5``, seven runs in 20.2 min on 8 cores). The input conductance grows
with each group, from 19.5 uS with no resistor to 56.8 uS with all, and the
loss through the network grows faster than the conductance. The power that
each resistor dissipates adds up, so it gives the shares. With the output held
at 1.0 V and the pin at 0.808 V, the wiring dissipated 12.96 uW, a third of it
in OUT and GND and another third in RF and the pump nodes.

.. list-table::
   :header-rows: 1

   * - Group
     - Before the mend (uW)
     - After the mend (uW)
   * - OUT and GND (out_gnd)
     - 4.33
     - 1.57
   * - RF and the pump nodes (rf)
     - 3.88
     - 2.15
   * - main diodes' gates (gates)
     - 1.97
     - 0.46
   * - their diffusions, contacts and bodies (diffusions)
     - 1.68
     - 1.68
   * - first stage's output and AUX (other)
     - 1.10
     - 0.78
   * - all
     - 12.96
     - 6.64

The dissipation was read from one held-output transient of 840 cycles, the
last 40 of them written out, on the netlist of the sens bench with every
resistor, by a scratch script run outside the repository on the views of the
commit before the mend and of the commit that made it, with the old network.
``make resistance`` now runs the same method, whose test holds a divider's
dissipation to the hand calculation within 1 %, but it has not been run on
the mended layout yet.

Most of Magic's resistors are artefacts of its mesh. signoff reduces Magic's
network to the nodes that it keeps, and the reduction leaves resistors of
10 kohm to 300 Mohm between pieces that are also joined through a few ohms,
and sub-ohm ones across the MIM plates. None of them dissipates a share that
matters. The real paths are the ones that carry the pump current: each
finger's gate poly and its single contact (1.05 kohm median from a finger's
gate to its anode), the pump node's metal2 from the bottom-plate bus to the
diodes (17 ohm to 26 ohm pieces carrying the whole pump current), the output
array's bottom plate to the GND label through one via stack, the GND bus and
the block ring's thin metal1 (48 ohm to 166 ohm), the RF bus's entry
(0.77 ohm carrying the whole pin current), and the body rings, whose pieces
lie 160 ohm to 190 ohm from their nets in series with each tub's capacitance.

The mend (see Layout) contacted every finger's gate under the drain bus, which
halves the gate's resistance to 0.50 kohm, widened the pump node's metal2 to
1.8 um with a block of via2 cuts, widened the RF bus to 4 um with a row of
via4 cuts, joined the stage rings across every gap and strapped the output
array's bottom plate along both edges. It leaves the diffusions and bodies as
they were, and the auxiliary stage's body path, whose 169 ohm in series with
BX's tub dissipates 0.52 uW, the largest single share after the mend.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - C only, before
     - R and C, before
     - C only, after
     - R and C, after
   * - Sensitivity at ss_cold (dBm)
     - at most -12
     - -14.23
     - -13.06
     - -14.17
     - -13.60
   * - Sensitivity at sf_cold (dBm)
     - at most -12
     - -12.60
     - -11.95
     - -12.86
     - -12.63
   * - Start-up at ss_cold (us)
     - at most 200
     - 97.4
     - 165.2
     - 102.0
     - 128.9
   * - Start-up at sf_cold (us)
     - at most 200
     - 122.4
     - not run
     - 104.4
     - 129.9
   * - Ripple at ss_cold (mV)
     - at most 50
     - 21.2
     - 38.6
     - 21.4
     - 21.1

Each figure is one run of the bench of the commit before the cheaper benches,
on the C-only or the R and C extraction of the layout named, with the tubs,
through the network of the commit that added the tubs. The before figures on
C only are those of Figures and Crossings. The R and C runs at ss_cold before
the mend took 23 min (sens), 13 min (startup, in ``signoff sim``) and 35 min
(ripple) each on one thread of a loaded 8-core machine.

The mend's target was R and C within 0.3 dB of sensitivity, 5 mV of ripple and
10 us of start-up of C only at ss_cold and at sf_cold. The ripple meets it and
sensitivity at sf_cold does (0.23 dB). Sensitivity at ss_cold misses it by
0.27 dB (0.57 dB) and start-up by 17 us (26.9 us). The largest shares left are
RF and the pump nodes, whose remaining path runs through the pump arrays'
plates and their via3 cuts, and the diffusions and body rings of the diodes,
which the diode's cell draws as the primitive library draws every isolated
device. A second round would take the body rings, the auxiliary stage's body
path and the storage arrays' single via stacks.

Long forms, Magic's netlist and the layout budget
-------------------------------------------------

``make long`` (``python benches/long.py``) checks the methods that the
benches rest on against full transients, runs the short forms on Magic's
netlist alone for comparison, and measures the layout budget at the RF pin.
It extracts the rectifier with ``signoff extract``, wiring as capacitors,
adds the tubs of its layout, drives it through the network of
benches/network.toml at tt, ff_hot and ss_cold, and writes
doc/rectifier/long.rst. Each run takes one ngspice thread, ``LONG_JOBS`` runs
go at once (one per core by default), and nothing of it runs in CI.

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
       crossing, as under Checks. Every tub's capacitor follows its bias from
       the first step, where the pump nodes crest above OUT and several tubs
       are forward biased (finding T2).
   * - ripple
     - -12 dBm into 500 kohm for 30 us, at most 1/400 of the RF period per
       step, with peak to peak and peak of OUT over the last 1000 cycles
       against the short form's runs of 5 us from the current table's
       settled output, 1/100 of the period and 200 cycles.
   * - layout budget
     - The full 50 ohm bench at ss_cold, OUT held at 1.0 V and the available
       power stepped in 11 steps of 0.5 dB about the sens short form's
       figure, with 10, 20 and 30 fF added to the RF pin and taken from it
       by a capacitor from RF to GND, and with none (finding T5).

A short form may err on the optimistic side by at most 0.5 dB of power, 5 %
of start-up time, 10 % of ripple and 0.01 V of peak output. Every row that
the long forms check is a bound from above, so a short form that reads lower
than its long form is optimistic. The 0.5 dB is the architecture's allowance
for the sensitivity method, and the 5 % is the start-up bench's own settling
test.

.. include:: rectifier/long.rst

Every short form agrees with its long form with the tubs. The sensitivity
method is optimistic by 0.09 to 0.19 dB at the three corners, because the
500 kohm load settles at 0.967 to 0.976 V at the power that the method found.
The quasi-static start-up is 0.4 % to 4.3 % longer than the full transient
from 0 V, and the short ripple run reads 0.1 % to 0.6 % more ripple and 8 to
13 mV more peak output than the long one, all on the safe side. No method
needed a change.

Magic's netlist alone through the same network misses sensitivity at every
corner (-11.62 dBm at ss_cold) and never starts up, because the net charging
current turns negative at 0.9 V to 1.0 V. That netlist is never a bound
(finding T3). It shows what the network would lose if it were centred
without the tubs.

The layout budget holds the sensitivity row for every case, 0.47 dB inside
it with 30 fF added. The loss is neither linear nor symmetric. Taking 10 fF
away costs nothing (0.02 dB better), and 20 fF and 30 fF away cost 0.25 dB
and 0.77 dB. Adding 10, 20 and 30 fF costs 0.30, 0.85 and 1.57 dB. The
optimum lies a little below the centred value, because the network is
centred at the start-up operating point and the sensitivity point draws
slightly less capacitance. With nothing added the full bench needs
-14.04 dBm, 0.20 dB more than the sens short form, within the 0.5 dB that the
method may differ by, as under Checks. The wake-up path's detector adds its
own capacitance at the pin, and the network is centred again on the front
end with it, as the architecture plans.

Crossings
---------

``make crossings`` runs the three benches of signoff/rectifier.toml on the R
and C extraction with its tubs, through the one network, at the crossings that
the ranges allow beyond the three corners of the specification, outside CI.
The corners come from signoff/rectifier-crossings.toml. The rectifier has no
supply, so the crossing of ff at 85 C at the lowest supply does not apply to
it. The card's tub capacitance follows the transistor corner, so the sf and fs
crossings carry the tubs' spread over process (finding T3).

Sensitivity holds at every crossing. sf at -40 C is the worst, with 0.51 dB
of margin, where the card gives the tubs 42 % less capacitance than at
ss_cold and the slow nfet needs more swing, so the network centred at ss_cold
is detuned where the chain is weakest. Start-up misses its limit at fs at
85 C with 202.3 us, where the tubs are largest and the chain leaks most. On C
only, on the layout before the mend, it held 141.9 us there, so the wiring's
resistance costs about 60 us at that crossing. The miss stands in
signoff/pending. fs at -40 C follows with 162.3 us and sf at -40 C with
148.0 us. Ripple holds at every crossing that gave a figure, ss at -40 C with
low passives the worst with 26.1 mV. At tt the ripple runs of 5 us each still
fell by about 2.4 mV over their last 2 us, from 1.5354 V to 1.5304 V over
three runs, where AUX settles slowly, and signoff's time-out of 60 min stopped
the bench in its fourth run. Efficiency is missed at every crossing,
and the peak output stays below 1.8 V at every crossing that gave a figure,
1.665 V at ss at 85 C the highest, where C only before the mend reached
1.880 V.

The figures come from ``signoff sim signoff/rectifier-crossings.toml sens
ripple startup -D wiring=rc`` at the three corners and the seven crossings,
six runs at once on six cores of an 8-core machine, on the views of the commit
that moved the benches to the shared table. A bench that had not finished when
this page was written reads no figure, and stands in signoff/pending.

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
     - -13.51
     - 4.49
     - 26.1
     - 1.422
     - 119.6
   * - ff_hot_highrc
     - ff, 85 C, high
     - -14.63
     - 5.81
     - 15.9
     - 1.536
     - 74.1
   * - ss_hot
     - ss, 85 C, high
     - -13.90
     - 4.91
     - 21.5
     - 1.665
     - 137.7
   * - sf_cold
     - sf, -40 C, typical
     - -12.49
     - 3.55
     - no figure
     - no figure
     - 147.9
   * - sf_hot
     - sf, 85 C, typical
     - -14.05
     - 5.08
     - 15.8
     - 1.379
     - 77.1
   * - fs_cold
     - fs, -40 C, typical
     - -13.21
     - 4.19
     - 24.6
     - 1.408
     - 162.3
   * - fs_hot
     - fs, 85 C, typical
     - -13.29
     - 4.27
     - no figure
     - no figure
     - 202.3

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
cost more than 0.03 dB. The boost network must therefore be centred on the
extracted netlist with its tubs at ss_cold, as the architecture requires,
before any bench figure counts. The layout budget with the tubs is under Long
forms.

Each pump node carries more than the study's netlist gave it. To GND, P1
carries 32.5 fF against 23.0 fF, because the metal of A1's anode, which is
GND, runs beside P1's metal in that diode. The 9.5 fF between them matches
the 8.6 fF that A2's anode O1 gives P2. P2 and PX come within 1 fF and
2.3 fF of the study's bottom-plate estimate. The metal of each main diode
couples its anode to its cathode by 8.6 fF to 10.8 fF (P1 to O1 across B1,
O1 to P2 across A2, P2 to OUT across B2), which the study did not model.
Magic sees 10.5 fF to 11.9 fF between each main tub's nets (P1 and O1 to
OUT, P2 to AUX) where the kit's pw2dn card gives 34.6 fF at zero bias at tt,
which is the partial tub of finding 5. Of it, 7.2 fF is Magic's overlap of
p-well over deep n-well and the rest is wiring, and the benches add the card's
capacitance less that overlap (see Tubs). The 10.8 fF across B2 is part of the
last device's feedthrough, which Checks measures at 35.1 fF at ff_hot with P2
0.2 V below OUT. The study sized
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
