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
this page passed drc, lvs, pex, rebuilt, lock and faults, and ended SIGNOFF
OPEN with only the rows of the sens, ripple and startup benches failing, each
in signoff/pending.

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
     - half_width caught by lvs (A1, B1, A2 and B2 at W 20 um against 40 um)

The planted fault tests/faults/half_width.patch halves W in the call of
``gwarn.rectifier`` that draws the stage diodes, and nothing else. Its first
lines say that it is a deliberate test bug. The extracted netlist holds 32
fingers of W 5 um and L 0.3 um in the two stages (4 devices of W 40 um in 8
fingers), 2 of W 5 um in the auxiliary stage, and 42 MIM units of 12 um, in
the chosen stage count and sizes.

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
The 10.8 fF across B2 adds to its 63.2 fF of feedthrough, from which the
output array was sized. If the ripple scales with that capacitance, it rises
by about a sixth over the study's 18.8 to 20.0 mV on the extracted netlist.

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
