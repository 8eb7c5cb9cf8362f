Primitive library
=================

The gwarn package draws every device of the front end with klayout.db. Each
generator checks its parameters against the kit's rules and model bins before
it draws anything, so a refused value raises ``gwarn.tech.RuleError`` with the
value and the limit named, and no file is written. Every coordinate is a whole
number of database units (1 nm), and the drawing canvas refuses a box whose
edge lies off the 5 nm grid. Drawn sizes against the request are judged by
signoff's LVS with sizes, and the grid by its DRC decks. Layer numbers and
rule values are stated once, in ``gwarn.tech``.

MOS devices
-----------

``gwarn.mos.draw_device`` draws nfet_01v8, nfet_01v8_lvt, pfet_01v8 and
pfet_01v8_lvt from a total width W, a length L and a finger count. The fingers
share one diffusion, with source and drain regions alternating from a source
at the left end. Each region carries a column of diffusion contacts, a local
interconnect strip and a metal1 strip. Source strips run down to a metal1
source bus below the diffusion, and drain strips run up over the poly bar to a
metal1 drain bus above it. The gates join in a poly bar above the diffusion,
contacted once at its left end. An lvt device carries lvtn 0.18 um beyond its
diffusion on every side.

Each device sits in the guard ring of its kind: a p-tap ring for an nfet in
the substrate, an n-tap ring inside one n-well with the device for a pfet, and
deep n-well isolation for an isolated nfet, whose cell also carries a substrate
tie around its n-well ring.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - D
     - drain bus, metal1
   * - G
     - gate contact at the left end of the poly bar, metal1
   * - S
     - source bus, metal1
   * - B
     - body: the p-tap ring, the n-tap ring, or the inner p-tap ring of an
       isolated p-well
   * - ISO
     - n-tap ring of the deep n-well tub, isolated nfet only
   * - SUB
     - substrate tie, a p-tap ring outside the n-well ring, isolated nfet only

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - W per finger
     - 0.42 um to 100 um
   * - L
     - 0.15 um (0.35 um for pfet_01v8_lvt) to 20 um
   * - Fingers
     - 1 to 64, and W must split into fingers on the grid

The reference netlist holds one kit subcircuit instance for each finger, with
w set to the width of one finger. It is written from the parameters, never from
the drawn shapes.

Guard rings
-----------

A tap ring is 0.41 um of tap under its implant, with licon and mcon rows along
its whole length, a 0.33 um local interconnect ring and a 0.29 um metal1 ring.
Its inner edge lies 0.3 um from everything the ring guards.

Deep n-well isolation adds, outside the inner p-tap ring, an n-well ring of
1.57 um that lies 1.1 um inside the deep n-well edge and 0.47 um outside it,
with an n-tap ring in its middle. The p-well inside is the body (B) and the
tub is ISO. Magic extracts no junction between them, only a capacitance
(7.4 fF for nfet_01v8_lvt_iso_w30_l0p15_f6, from ``signoff extract``).

An isolated device's cell carries a third ring, a p-tap ring on the substrate
0.3 um outside the n-well ring, as the port SUB. It is there so that LVS can
tell the body from the substrate. Without it the body ring is the cell's only
contact to p-type silicon, and a cell whose deep n-well is gone still passes
the kit's DRC, LVS and the guard-ring rule below: its device then sits in the
substrate with its body ring around it, which is a valid nfet in its own
ring. With SUB, a missing deep n-well joins B and SUB in one net, and LVS
fails. The fault dnwell_deleted of signoff/primitives.toml deletes the deep
n-well from ``gwarn.guard.dnwell_guard`` in a copy of the project, and
``signoff run signoff/primitives.toml --only faults`` reported it caught in
nfet_01v8_lvt_iso_w0p84_l0p15_f2: "the ports B and SUB are shorted (that net
is the substrate's)". A cell that ties the substrate around its isolated
devices itself, as the Dickson stage does with its ring on GND, draws them
with ``substrate=False``, and its own ring plays that part.

Guard-ring rule
---------------

Neither the kit's DRC decks nor LVS judge whether a device is guarded, so
``gwarn.rings`` does (``make check-rings``, part of ``make check``). It reads
each GDS with one top cell, flattens and merges the layers it needs, and
judges them with klayout.db region operations.

Every tap is a ring. A p-tap is tap under psdm outside n-well, and an n-tap is
tap under nsdm inside n-well. Tap of any other kind is a fault. Each merged tap
polygon must have a hole, and every point of it must lie within 0.5 um of a
licon under local interconnect and within 0.5 um of an mcon between local
interconnect and metal1, so no two neighbouring cuts are more than 1.0 um
apart. A ring that meets both is closed and contacted.

A MOS gate is poly over diffusion. The implant that covers the whole gate
names the device, and the device must lie in the hole of a closed, contacted
ring of its body:

.. list-table::
   :header-rows: 1

   * - Device
     - Ring around the gate
   * - nfet in the substrate
     - p-tap ring outside deep n-well
   * - nfet over deep n-well
     - p-tap ring on the same deep n-well, and an n-tap ring in n-well that
       touches that deep n-well
   * - pfet
     - n-tap ring inside the n-well of the gate

A gate across an n-well or deep n-well edge, an nfet in n-well, a pfet outside
n-well and a gate under neither implant are faults. A lone ring cell passes
when its rings are closed and contacted.

The rule prints one line per layout, with the number of gates guarded and
rings judged, or the faults with the device's gate centre and the missing
ring, and ends with the count of layouts that pass. It exits non-zero when any
layout fails, including a missing or unreadable file.

The rule does not judge the distance between a ring and what it guards, the
well and latch-up spacing (DRC's), or which net a ring carries (LVS's, and
the ring connectivity test for the lone ring cells). A gate inside several
good rings of its body passes on any one of them, and a ring that guards no
gate, such as the rectifier's block ring, is judged only as a ring. On the 31
layouts that ``make views`` writes, every one passes, the rectifier with 34
gates and 16 rings (``make check-rings`` on this commit's build).

Finger rows
-----------

The matched pair and the current mirror are drawn by ``gwarn.row`` as one row
of fingers on one diffusion. Every device is made of units of two fingers
around a shared drain, and neighbouring units share a source. A dummy finger
of the same W and L stands at each end of the row, with its gate, source and
drain all on the source net. Its gate is contacted below the diffusion at the
left end and above it at the right end, where no gate bar passes.

The gates of one net join in a poly bar. The bar above the diffusion is
contacted at its left end and the bar below at its right end. Sources run down
to a metal1 bus below the lower bar. Each drain net runs up to a metal2 track
of its own above the upper bar, through a via at the top of each of its metal1
strips. The row sits in the guard ring of its device type. The reference
netlist holds one kit device for each finger, the dummies included.

Matched pair
------------

``gwarn.pair.draw_pair`` draws two equal devices of any of the four MOS types.
W and the finger count are those of one device. In the interdigitated style
the units alternate A B A B. In the common-centroid style they run A B B A,
repeated, so both devices share one centroid. The A gates join in the upper
bar and the B gates in the lower one. DA takes the lower metal2 track and DB
the upper one.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - DA, DB
     - drains of devices A and B, metal2 tracks
   * - GA
     - gates of A, metal1 pad at the left end of the upper bar
   * - GB
     - gates of B, metal1 pad at the right end of the lower bar
   * - S
     - common source bus, metal1
   * - B
     - body, the guard ring

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - W per finger, L
     - as for the MOS devices
   * - Fingers of each device
     - even for interdigitated, a multiple of 4 for common centroid
   * - Style
     - interdigitated or centroid

Current mirror
--------------

``gwarn.mirror.draw_mirror`` draws a 1:N mirror of any of the four MOS types,
with N from 1 to 8. W and the finger count are those of the input device, and
the output device has N times as many fingers. The finger count must be a
multiple of 4, because each half of the row holds half of the input units,
spread evenly among its output units, and the right half repeats the left in
reverse. Input and output therefore share one centroid. All gates join in the
upper bar, whose pad is tied to the IN track through a via, so the gate has no
pin of its own. OUT takes the lower metal2 track and IN the upper one.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - IN
     - input drain and every gate, metal2 track
   * - OUT
     - output drain, metal2 track
   * - S
     - common source bus, metal1
   * - B
     - body, the guard ring

Reference pair and mirror
-------------------------

The rows mirror_error, mirror_mismatch and pair_offset are judged on two
reference cells. The kit models mismatch as a threshold shift of
3.356 mV um over the square root of each finger's area for nfet_01v8, raised
by a narrow-width factor of 0.965 + 0.245 / W (W in um) and two smaller
length and area factors.

The reference mirror, mirror_nfet_01v8_w8_l20_f4_n1, has four fingers of 2 um
by 20 um in each device. In strong inversion at a fixed current, the current
mismatch of a mirror falls as 1 / L and does not depend on W. L is therefore
the model's maximum of 20 um. The devices sit in moderate inversion (a gm / Id
of 12.6 per volt at tt), where a wider device raises gm / Id and gains less.
Fingers of 2 um keep the narrow-width factor at 1.09 (1.55 at 0.42 um). Wider
fingers also raise the ratio error at ff_hot, to 1.17 % with fingers of 4 um
on the schematic.

The reference pair, pair_nfet_01v8_w8_l4_f4_cc, is common centroid with four
fingers of 2 um by 4 um in each device.

The mirror bench (benches/mirror.spice) feeds 1 uA from {vdd} into IN, holds
OUT at half of {vdd} and prints ratio_err_pct, the output current over 1 uA
less one, in percent. It then steps the input current by 1 % and prints gm_id,
the input's gm / Id, which no row judges. The pair bench (benches/pair.spice)
feeds 1 uA from {vdd} into each drain, with each device's drain tied to its
gate, and prints offset_mv, V(GA) - V(GB). The drains therefore sit at their
gate voltages, which differ only by the offset. A first pair bench held both
drains at half the supply through an ideal amplifier on each gate, and in one
of 30 samples it settled at a false operating point with a gate near -8.7 kV,
so the bench uses diode connection, which has one operating point.

Both benches are tested in tests/test_benches.py on stand-in cells at tt. A
pair with 2.1 mV planted in the gate of B, then of A, gives +2.09 mV and
-2.09 mV. A mirror whose output copies the input current times 1.021, then
0.979, gives +2.1 % and -2.1 %. A mirror whose input is 100 kohm gives a
gm_id of 10 per volt. A missing or truncated cell prints no figure.

The figures below come from ``signoff run signoff/primitives.toml`` on the
views of the commit that added this section, on the extracted netlists. The
rows are judged at tt for mismatch and at every corner for the ratio error.
The sigmas at ss_cold and ff_hot, in parentheses, come from
``signoff sim signoff/primitives.toml mirror pair --corner tt,ss_cold,ff_hot``
and judge nothing.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Margin
   * - mirror_error (%)
     - -2 to 2
     - -0.23
     - -0.82
     - 0.66
     - 2.4 times, at ss_cold
   * - mirror_mismatch, sigma of 30 samples (%)
     - at most 1
     - 0.65
     - (0.75)
     - (0.60)
     - 1.5 times
   * - pair_offset, sigma of 30 samples (mV)
     - at most 2
     - 0.92
     - (0.93)
     - (0.92)
     - 2.2 times

The pair's offset without mismatch is below 1e-9 mV at every corner on the
extracted netlist (``signoff sim ... --samples 0``), since the extraction
holds capacitance only and the pattern is symmetric.

The hand calculation below takes the kit's mismatch parameters for the drawn
finger area. For the pair, one finger of 2 um by 4 um has a threshold sigma of
3.356 x 1.0875 x 1.008 x 1.006 / 8 ** 0.5 = 1.309 mV, one device of four
fingers has half of that, and the difference of two devices has 2 ** 0.5 times
that. For the mirror, one finger of 2 um by 20 um gives 0.575 mV, the
difference of two devices 0.406 mV, and the gm_id of 12.6 per volt that the
mirror bench prints at tt turns it into a current sigma. The 30 fixed samples
of the sign-off run measure sigma to about 13 % (one standard error), so a run
of 300 samples at tt (``signoff sim signoff/primitives.toml mirror pair
--corner tt --samples 300``) is listed beside it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand calculation
     - 30 samples (sign-off)
     - 300 samples
   * - Pair offset sigma (mV)
     - 0.925
     - 0.924
     - 0.926
   * - Mirror ratio sigma (%)
     - 0.512
     - 0.654
     - 0.525

MIM capacitor arrays
--------------------

``gwarn.mim.draw_array`` draws cap_mim_m3_1 units of w by l in rows and
columns. One metal3 sheet under the whole array and its buses is the bottom
plate. Each unit's capm carries via3 at the minimum pitch, 0.14 um inside its
edge, under a metal4 top plate. Units are 0.84 um apart in a column, and a
channel of two 1 um metal4 buses runs between columns. A unit's top plate
reaches one bus, in the channel to its right or to its left in a
checkerboard, so every bus meets a plate only on every other row. Magic's
wide-metal spacing rule (met4.5a) flags a bus that meets plates on two rows
running. The channel buses gather into a metal4 bus above the array and one
below it, which carry the top-plate pins. The bottom-plate pin is the strip
of the metal3 sheet under the lower bus.

A split array is a checkerboard of two capacitors, TA and TB, on the shared
bottom plate. The TA buses reach only the upper bus and the TB buses only the
lower one. Rows and columns must both be even, which puts both capacitors on
one centroid, and each channel holds one TA and one TB bus, so both
capacitors see the same top-plate metal.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - TOP (TA, TB when split)
     - top plate, metal4 buses above and below the array
   * - BOT
     - bottom plate, metal3

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Unit w and l
     - 1.0 um to 50 um
   * - Rows, columns
     - 1 to 16, both even when split

The reference netlist holds one kit instance for each unit, top plate first.

MOS-capacitor arrays
--------------------

``gwarn.moscap.draw_array`` draws units of one gate of w by l, of any of the
four MOS types, in rows and columns. The gate is one plate, and source, drain
and body tied together are the other. Each row is a diffusion strip, 0.27 um
from the next, and each column of gates is one poly strip across every row.
The strips end in a poly bar above the top row, contacted along its length
under a metal1 bus, which is G. Every source and drain column runs down on
metal1 into the metal1 of the guard ring, which is B. For an nfet, B is the
p-tap ring and the substrate, so the array suits a capacitor to ground. For a
pfet, B is the n-tap ring and the n-well inside it.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - G
     - gates, metal1 bus above the array
   * - B
     - sources, drains and body, the guard ring

W and L follow the ranges of the MOS devices, and rows and columns run from 1
to 16. The reference netlist holds one kit device for each unit, with drain,
source and body on B.

Dickson stage
-------------

``gwarn.dickson.draw_stage`` draws one stage of the rectifier. D1 runs from
IN to the pump node P and D2 from P to OUT. Each is an nfet_01v8_lvt with
drain, gate and body tied as the anode and the source as the cathode, in its
own deep n-well tub. The pump array CP has its top plate on RF and its bottom
plate on P. The storage array CS has its top plate on OUT and its bottom
plate on GND. A p-tap ring on GND surrounds the stage and ties the substrate.
No body of the stage is on GND, so GND is the stage's substrate port of its
own: a diode without its deep n-well would join IN or P to GND, which LVS
finds.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - IN
     - output of the previous stage, metal2
   * - RF
     - RF input, top plate of the pump array, metal4
   * - OUT
     - stage output, metal2
   * - ISO
     - both deep n-well tubs, to be tied to the rectifier's OUT, metal1
   * - GND
     - ground and substrate, the outer p-tap ring

Each diode is the isolated device of `MOS devices`_ with metal1 straps from
its drain bus and gate pad up into its body ring. Its poly bar also carries a
contact above every finger under the drain bus, which spans all of them, so
that each finger's gate meets the anode at its own end. On the R and C
extraction that halves the resistance from a finger's gate to the anode, from
about 1.05 kohm to 0.50 kohm. The anode leaves on metal2
from the lower side of the body ring and the cathode from the source bus. The
two tubs stand side by side, with their deep n-wells 6.3 um apart, and their
n-tap rings are joined on metal1 as ISO. A metal2 track below the diodes
carries IN to the left, P between them and OUT to the right. P carries the
whole pump current and rises on metal2 1.8 um wide between the tubs to the
pump array's bottom-plate bus, where it lands through a block of via2 cuts. OUT
rises between the two arrays to a metal3 island, 1.2 um from each bottom
plate, and crosses on metal4 into the storage array's lower bus. The storage
array's bottom plate reaches the GND ring through a metal3 tab, via2 and via1.
The diodes and arrays are drawn without labels, since LVS reads every label
of the flattened cell as a net of its own. The rectifier draws its stages
without labels too, and its top stage with split set, which leaves out the
join of the two n-tap rings and brings them out as ISO (D1) and ISOB (D2).
The stage's sizes are those of the chosen design in
study/results/chosen.toml, from which ``make views`` draws it.

The pump array's bottom plate is on P, so its capacitance to the substrate
(25.6 fF) loads the pump node, where it costs about 1.4 % of the pump swing.
On RF it would add to the capacitance that the boost network must absorb,
which *Design review* prices at 1.5 dB for 22 fF (finding 3).

The schematic xschem/dickson_stage.sch carries W, L and finger count on each
diode and w, l and count on each array. ``make views`` netlists it with xschem
into build/netlist/dickson_stage.spice, which is the stage's LVS reference in
signoff/primitives.toml. No netlist written by a generator is. LVS merges
parallel devices before it compares sizes, so it judges total W and total
capacitor area but neither the finger count nor the unit size. A schematic of
W 20 um fails against the layout, and one of W 40 um in one finger passes.

Beside the signed-off stage, a sweep drew 46 cells outside the repository,
with fixed seeds, and ran them through ``signoff run --only drc,lvs``. It held
20 MIM arrays (1 um to 50 um units, 1 by 16 to 16 by 1, and split ones), 20
MOS-capacitor arrays of all four device types, and six stages (W 4 um to 60 um
in 1 to 12 fingers, L 0.15 um and 0.5 um, arrays of 1 by 1 to 3 by 3 units of
5 um to 20 um). It found four faults. The metal1 bus of a MOS capacitor's gate
bar did not enclose its end contacts by 0.06 um. A stage whose pump array was
narrower than the diodes could not be drawn. The anode and cathode exits of a
one-finger diode overlapped, which shorted IN to OUT. The drain strap of a
diode with narrow fingers started below its drain bus and came within 0.14 um
of a source strip. After the fixes all 46 cells are clean. One of the failing
MOS-capacitor arrays joined the sign-off list, and tests/test_capacitors.py
draws the two failing stages.

.. list-table::
   :header-rows: 1

   * - Part
     - Signed-off size
   * - D1, D2
     - nfet_01v8_lvt, W 40 um in 8 fingers, L 0.3 um
   * - CP
     - 6 units of 12 um by 12 um, 2 rows of 3
   * - CS
     - 6 units of 12 um by 12 um, 2 rows of 3
   * - Area
     - 4563 um2

Pump capacitor sizing
~~~~~~~~~~~~~~~~~~~~~

The pump array is sized to at least ten times the parasitic capacitance of P,
and the project's own row pump_ratio in signoff/primitives.toml holds it
there at every corner. The pump bench (benches/pump_node.py) runs on the
extracted stage. It adds P to the stage's ports, drives P with a small signal
at 1 MHz, and holds IN, OUT, RF and GND at 0 V and ISO at the 1.0 V output.
Magic extracts no pw2dn junction, so the bench adds the kit's pw2dn diode
from P to ISO with the area (60.22 um2) and perimeter (31.05 um) of the
p-well that ``gwarn.dickson.tub`` measures on the drawn diode (its deep n-well
is measured by ``gwarn.dickson.deep_nwell``, and an array's metal3 bottom plate
by ``gwarn.mim.bottom_plate``, for the study's netlists). The DC level of
P is stepped from -0.4 V, where D1 conducts, to +0.4 V, where D2 conducts.
The current into RF is the pump capacitance, the rest of the current into P
is the parasitic, and the largest parasitic of the five steps is kept. Magic
already extracts 8.8 fF from P to ISO, part of which the added junction
counts again, which errs on the safe side.

At the stage's earlier size (W 30 um in 6 fingers, L 0.15 um, CS of 4
units, a tub of 43.65 um2 and 26.89 um) the largest parasitic at tt,
121.13 fF at +0.4 V in ``signoff run signoff/primitives.toml`` on the views
of the commit that added this section, split as below. The extracted capacitances come from ``signoff extract
signoff/primitives.toml dickson_stage`` on the same views. The sum equals the
bench's figure. The pump capacitance of 1884.9 fF is the kit's 6 x 2.0 fF/um2
x (12 + 0.15) um x (12 + 0.15) um = 1771.5 fF plus Magic's 113.4 fF of metal4
over metal3 between the plates.

.. list-table::
   :header-rows: 1

   * - Part
     - fF
     - Source
   * - Devices D1 and D2
     - 50.1
     - the bench's deck at tt on the extracted netlist without its capacitors, run once outside the repository
   * - Bottom plate and wiring to GND
     - 25.6
     - extracted capacitance
   * - Wiring to IN, OUT and ISO
     - 23.8
     - extracted capacitance (7.5, 7.5 and 8.8)
   * - Tub junction
     - 21.6
     - pw2dn card at 0.6 V reverse: 0.3824 fF/um2 x 43.65 um2 / (1 + 0.6 / 0.5876) ^ 0.340 + 0.3743 fF/um x 26.89 um / (1 + 0.6 / 0.5348) ^ 0.234
   * - Sum
     - 121.1
     -

Figures of the capacitors and the stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The moscap bench (benches/moscap.spice) biases the reference array
moscap_nfet_01v8_w10_l10_r2_c2 with G at {vdd} and B at 0 V and prints
cap_ff, the small-signal capacitance at 1 MHz. Its post script
(benches/density.py) divides it by the area of the cell's bounding box, read
from its GDS, and prints density_ff_um2. The mim bench (benches/mim.spice)
holds the top plate of mim_w12_l12_r2_c2 at {vdd}, drives the bottom plate
with a small signal at 1 MHz, and prints cap_ff from the current into the top
plate and bottom_pct from the rest of the bottom plate's current. Every
figure below comes from ``signoff run signoff/primitives.toml`` on the views
of the commit that added this section, on the extracted netlists, except the
pump figures, which come from the same command on the views of the commit
that set the stage to the chosen sizes.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Margin
   * - moscap_density (fF/um2)
     - at least 4
     - 6.08
     - 6.03
     - 6.20
     - 1.51 times, at ss_cold
   * - mim_bottom (%)
     - at most 5
     - 1.31
     - 1.17
     - 1.49
     - 3.4 times, at ff_hot
   * - pump_ratio
     - at least 10
     - 11.51
     - 12.81
     - 10.58
     - 1.06 times, at ff_hot

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - MOS-capacitor array, cap_ff (fF)
     - 3099.6
     - 3074.0
     - 3156.7
   * - MIM array, cap_ff (fF)
     - 1257.1
     - 1413.6
     - 1110.8
   * - Pump capacitance, pump_ff (fF)
     - 1884.9
     - 2119.6
     - 1665.5
   * - Pump node parasitic, node_ff (fF)
     - 163.8
     - 165.5
     - 157.4

The MIM array's capacitance at tt was compared with a hand calculation. The
kit's cap_mim_m3_1 card gives 2.0 fF/um2 over (w + 0.15 um) by (l + 0.15 um)
for each unit. For the four 12 um units, with 576 um2 of drawn area and 192 um
of drawn perimeter, that is 1152 fF of area, 28.8 fF of perimeter (2.0 fF/um2
x 0.15 um x 192 um / 2) and 0.2 fF of corners, 1181.0 fF in all. The bench
gives 1257.1 fF. The difference of 76.1 fF is Magic's metal4 over metal3
between the plates in ``signoff extract signoff/primitives.toml
mim_w12_l12_r2_c2``, and 48.4 fF of it (576 um2 x 84.03 aF/um2) lies over the
capm, where the top plate itself screens the bottom plate. The extraction
therefore overstates the array by about 4 %, and bottom_pct is low by the same
share (1.37 % against 1.31 % at tt). The bottom plate's 16.5 fF equals Magic's
12.37 aF/um2 over the 928.7 um2 metal3 sheet plus 40.99 aF/um along its 122.5
um of edge.

The MOS capacitor's density at tt was compared with the oxide capacitance.
The kit's nfet_01v8 card has an oxide of 4.148 nm, so 3.9 x 8.854e-12 F/m /
4.148 nm = 8.33 fF/um2. The four gates of 100 um2 would give 3330 fF, or
6.54 fF/um2 over the 509.4 um2 cell. The bench's 3099.6 fF holds 16.1 fF of
wiring, so the gates give 3083.5 fF, 92.6 % of the oxide capacitance, which
poly depletion and the depth of the inversion layer account for. That makes
6.08 fF/um2.

tests/test_capacitor_benches.py runs each bench in ngspice on stand-in cells
of ideal capacitors, with a value planted just past each limit on either
side. A MOS capacitor of 798 fF and one of 802 fF, each on a 200 um2 layout,
give 3.99 and 4.01 fF/um2. A 1 pF MIM array with 49.5 fF and with 50.5 fF on
its bottom plate gives 4.95 % and 5.05 %, and one with 100 fF on its top plate
gives 0 %. A 1 pF pump capacitor on a node of 101 fF and of 99 fF gives a
ratio of 9.90 and 10.10. The tub junction alone agrees with the formula in
the table above within 2 %. A missing, garbled or doubled figure, a missing
or garbled layout, and a pump-node run with a bias missing, a number garbled
or a negative parasitic all give no figure.

Crossings
---------

``make crossings`` runs every bench of signoff/primitives.toml on the
extracted netlists at the crossings that the ranges allow, outside CI, from
the corners of signoff/primitives-crossings.toml. Every row holds at every
crossing. The mirror and pair figures below come from that command on the
views of the commit that added the pair and the mirror. The sigmas are of 30
samples and judge nothing away from tt.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, temperature, supply, passives
     - mirror_error (%)
     - Mirror sigma (%)
     - Pair sigma (mV)
   * - ss_cold_lowrc
     - ss, -40 C, 1.0 V, low
     - -0.82
     - 0.75
     - 0.93
   * - ff_hot_highrc
     - ff, 85 C, 1.8 V, high
     - 0.66
     - 0.60
     - 0.92
   * - ff_hot_lowvdd
     - ff, 85 C, 1.0 V, low
     - -0.36
     - 0.59
     - 0.92
   * - ss_hot
     - ss, 85 C, 1.0 V, high
     - -0.46
     - 0.58
     - 0.93
   * - sf_cold
     - sf, -40 C, 1.0 V, typical
     - -0.65
     - 0.76
     - 0.92
   * - sf_hot
     - sf, 85 C, 1.8 V, typical
     - 0.68
     - 0.59
     - 0.92
   * - fs_cold
     - fs, -40 C, 1.0 V, typical
     - -0.86
     - 0.76
     - 0.93
   * - fs_hot
     - fs, 85 C, 1.8 V, typical
     - 0.53
     - 0.59
     - 0.93

The capacitor figures below come from ``make crossings`` on the views of the
commit that added the arrays and the stage. The pump_ratio column comes from
the crossings command run on the pump bench alone, on the views of the commit
that set the stage to the chosen sizes. At ss_cold with low passives it holds
by 0.6 %. The kit's MIM model
depends on the passives corner alone, so the mim figures repeat those of the
three corners.

.. list-table::
   :header-rows: 1

   * - Crossing
     - moscap_density (fF/um2)
     - mim_bottom (%)
     - pump_ratio
   * - ss_cold_lowrc
     - 6.03
     - 1.49
     - 10.06
   * - ff_hot_highrc
     - 6.20
     - 1.17
     - 13.47
   * - ff_hot_lowvdd
     - 5.96
     - 1.49
     - 10.58
   * - ss_hot
     - 5.93
     - 1.17
     - 12.01
   * - sf_cold
     - 6.06
     - 1.31
     - 12.91
   * - sf_hot
     - 6.20
     - 1.31
     - 12.36
   * - fs_cold
     - 6.03
     - 1.31
     - 11.11
   * - fs_hot
     - 6.19
     - 1.31
     - 10.39

Sign-off cells
--------------

The cells below are listed in signoff/primitives.toml. Areas are the area_um2
figures of ``signoff run signoff/primitives.toml`` on the views of the commit
that added each cell, for the Dickson stage of the commit that set it to the
chosen sizes, and for the two isolated devices of the commit that added their
substrate tie. DRC is clean in the kit's KLayout deck and in Magic's
full rules for every cell. Every device, pair, mirror and array cell matches
its reference netlist in LVS with sizes, and the Dickson stage matches its
xschem schematic. The lone rings hold no device, which the lvs check refuses,
so their lvs items stand as tool rows of signoff/pending and the ring
connectivity test of tests/test_rings.py stands in.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
   * - nfet_01v8_w1_l0p15_f1
     - 10.65
   * - nfet_01v8_w4_l0p5_f4
     - 20.54
   * - nfet_01v8_lvt_w0p42_l0p15_f1
     - 8.75
   * - nfet_01v8_lvt_w12_l0p15_f6
     - 23.98
   * - pfet_01v8_w1_l0p15_f1
     - 11.38
   * - pfet_01v8_w6_l0p3_f3
     - 20.91
   * - pfet_01v8_lvt_w1_l0p35_f1
     - 12.13
   * - pfet_01v8_lvt_w4_l0p5_f2
     - 20.00
   * - nfet_01v8_w0p42_l20_f1
     - 68.00
   * - pfet_01v8_w8_l1_f16
     - 72.86
   * - nfet_01v8_lvt_iso_w30_l0p15_f6
     - 131.45
   * - nfet_01v8_lvt_iso_w0p84_l0p15_f2
     - 69.48
   * - ptap_ring (4 um by 3 um inside)
     - 20.63
   * - ntap_ring (4 um by 3 um inside)
     - 21.65
   * - dnwell_ring (6 um by 5 um inside)
     - 100.95
   * - pair_nfet_01v8_w8_l4_f4_cc
     - 305.83
   * - pair_pfet_01v8_w4_l1_f4_id
     - 92.49
   * - pair_nfet_01v8_lvt_w2_l0p15_f2_id
     - 32.04
   * - pair_nfet_01v8_lvt_w1p68_l0p15_f4_cc
     - 37.69
   * - mirror_nfet_01v8_w8_l20_f4_n1
     - 1367.9
   * - mirror_nfet_01v8_w4_l2_f4_n4
     - 299.24
   * - mirror_pfet_01v8_lvt_w2_l1_f4_n2
     - 108.88
   * - mirror_nfet_01v8_w1p68_l0p15_f4_n8
     - 97.59
   * - mim_w12_l12_r2_c2
     - 928.70
   * - mim_w5_l5_r4_c4_cc
     - 911.52
   * - moscap_nfet_01v8_w10_l10_r2_c2
     - 509.40
   * - moscap_nfet_01v8_w4_l2_r3_c4
     - 165.41
   * - moscap_pfet_01v8_w4_l4_r2_c3
     - 160.08
   * - moscap_pfet_01v8_lvt_w1p29_l5p03_r6_c3
     - 207.89
   * - dickson_stage
     - 4563
