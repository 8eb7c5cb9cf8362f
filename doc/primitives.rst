Primitive library
=================

The gwarn package draws every device of the front end with klayout.db. Each
generator checks its parameters against the kit's rules and model bins before
it draws anything, so a refused value raises ``gwarn.tech.RuleError`` with the
value and the limit named, and no file is written. Every coordinate is a whole
number of database units (1 nm) on the 5 nm grid. Layer numbers and rule
values are stated once, in ``gwarn.tech``.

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
deep n-well isolation for an isolated nfet.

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

Crossings of the pair and the mirror
------------------------------------

``make crossings`` runs the mirror and pair benches on the extracted netlists
at the crossings that the ranges allow, outside CI, from the corners of
signoff/primitives-crossings.toml. Every row holds at every crossing. The
figures below come from that command on the views of the commit that added
this section. The sigmas are of 30 samples and judge nothing away from tt.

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

Sign-off cells
--------------

The cells below are listed in signoff/primitives.toml. Areas are the
area_um2 figures of ``signoff run signoff/primitives.toml`` on the views of
the commit that added this table. DRC is clean in the kit's KLayout deck and
in Magic's full rules for every cell, and every device cell matches its
reference netlist in LVS with sizes. The lone rings hold no device, which the
lvs check refuses, so their lvs items stand as tool rows of signoff/pending
and the ring connectivity test of tests/test_rings.py stands in.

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
     - 95.73
   * - nfet_01v8_lvt_iso_w0p84_l0p15_f2
     - 44.42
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
