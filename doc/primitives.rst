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
