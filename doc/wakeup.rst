Wake-up path
============

The wake-up path recovers the reader's on-off keyed commands at the RF pin as
a full-swing signal, DATA, and is supplied from the rectifier's OUT, between
1.0 V and 1.8 V. It is built from an envelope detector, a threshold, a
comparator, a supply clamp and the current reference that biases them. Only
the reference is built so far. The other blocks, the whole wakeup cell, the
front end and every bench of the locked rows stand in signoff/pending.

Current reference
-----------------

Circuit
~~~~~~~

The reference is a self-cascode current source in the form of Oguey and
Aebischer. It needs no resistor, and its current follows the mobility and the
square of the thermal voltage rather than a threshold voltage.

A pfet_01v8_lvt mirror with its diode MP1 on PB feeds three equal branches
through MP1, MP2 and MP3. MN1, an nfet_01v8_lvt diode on G, and MN2, eight
times its width with its source on X, run in weak inversion at equal currents,
so X sits at the source coefficient of MN2 times UT ln 8 above GND, 63 mV at
tt. The self-cascode between Y and GND sets the current from that voltage.
Stack MA, four nfet_01v8_lvt devices of W 0.42 um and L 20 um in series, is a
diode from Y down to X and runs saturated. Stack MB, four more of the same
with the same gate, runs in conduction from X to GND and carries the currents
of MN2 and MA. With both stacks in moderate inversion, the voltage across MB
fixes their inversion level, and the branch current is that level times the
specific current of a stack.

Mismatch in MN1, MN2, MP1 and MP2 moves X, and the current follows X to about
its third power, so these devices are large: 36 um2 to 288 um2 of gate each
(table below). The outputs copy MN1. A sink output is a drain on G. The
source outputs copy a second diode, MP4 on PS, which MN3 feeds with one more
copy of MN1, so that the large pfet core carries no outputs.

The loop also holds at zero current, so a start-up path is added. The moscap
MC, a pfet_01v8 of 4 um by 4 um with its gate on ST and its channel on OUT,
couples ST up with OUT as the supply rises. ST turns on the kick device MK,
which pulls PB down and starts the mirror. Once the reference runs, MS, a
weak nfet_01v8_lvt copy of MN1, discharges ST, and MK is left off with its
gate at GND, so the path draws no current in operation. After a loss of
supply ST sits at GND, ready for the next rise of OUT.

.. list-table::
   :header-rows: 1

   * - Device
     - Kind
     - Finger W x L (um)
     - Fingers
     - Between
   * - MP1, MP2, MP3
     - pfet_01v8_lvt
     - 2 x 20
     - 2 each
     - OUT to PB (diode), G, Y
   * - MN1
     - nfet_01v8_lvt
     - 3 x 6
     - 2
     - G (diode) to GND
   * - MN2
     - nfet_01v8_lvt
     - 6 x 6
     - 8
     - PB to X, gate G
   * - MA, MB
     - nfet_01v8_lvt
     - 0.42 x 20
     - 4 in series each
     - Y to X (gate Y), X to GND (gate Y)
   * - MN3, MN5, MN6, MN7
     - nfet_01v8_lvt
     - 3 x 6
     - 2, 8, 4, 4
     - PS, IBLEED, IPEAK, ICLAMP to GND, gate G
   * - MP4, MP5, MP6
     - pfet_01v8_lvt
     - 0.5 x 6
     - 2, 4, 8
     - OUT to PS (diode), IVALLEY, ICOMP
   * - MK
     - nfet_01v8
     - 0.42 x 4
     - 1
     - PB to GND, gate ST
   * - MS
     - nfet_01v8_lvt
     - 0.42 x 16
     - 1
     - ST to GND, gate G
   * - MC
     - pfet_01v8
     - 4 x 4
     - 1
     - gate ST, channel and body OUT

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - OUT
     - supply
     - the rectifier's output, 1.0 V to 1.8 V
   * - GND
     - supply
     - ground and substrate
   * - IBLEED
     - sink, 4 times MN1
     - the envelope detector's bleed current
   * - IPEAK
     - sink, 2 times MN1
     - the peak follower's discharge current
   * - ICLAMP
     - sink, 2 times MN1
     - bias of the supply clamp's comparison of OUT with its level
   * - IVALLEY
     - source, 2 times MN1
     - the valley follower's charge current
   * - ICOMP
     - source, 4 times MN1
     - the comparator's tail, for a pfet input pair near GND

A sink keeps within 10 % of its current above 0.1 V and a source below OUT
less 0.1 V, and the output resistance adds about 3 % per 100 mV (DC sweeps of
IBLEED and ICOMP on the schematic at ss_cold and ff_hot, OUT at 1.0 V). The schematic,
xschem/reference.sch, is typed by xschem/reference.py from a device table of
its own, and it lists each finger as one device, as Magic extracts it.
ngspice picks a kit bin by the whole width of a device, so a many-finger
device would take another bin than its fingers. The bin of nfet_01v8_lvt for
W 3 um to 5 um at L 2 um to 4 um even fails BSIM4's parameter check at 27 C.

Layout
~~~~~~

``gwarn.reference`` draws the block from the library's rows and guard rings.
The copies of MN1 share one row in a p-tap ring, MN2 has a row of its own with
its source on X, the pfet core shares one row in an n-tap ring, and so do the
pfet outputs. Each self-cascode stack is one diffusion with four gates and
contacts only at its ends, and MK and MS are single gates of the same kind,
each in its p-tap ring. ``gwarn.route`` joins the parts: every port rises on
its own metal4 column to a metal3 track in the channel above its shelf, and
nets on more than one shelf meet on metal4 spines to the right. The ports are
labelled on metal3.

The cell measures 184 um by 52 um, 9650 um2, and is clean in the kit's DRC and
in LVS against its schematic (59 devices after merging, 7 ports). The own
guard-ring rule finds 67 gates guarded by 9 closed, contacted rings. About
half of the area is routing channel, which the wakeup cell may pack tighter.

Budget of the current row
~~~~~~~~~~~~~~~~~~~~~~~~~

The current row allows 200 nA from OUT at 1.0 V for the whole wake-up path.
The reference's currents are highest at ff_hot, so the shares below are set
there. Every block must also work at the ss_cold currents, about half of them.
The margin covers the reference's mismatch, whose worst of 30 samples at
ff_hot adds 21 nA to the reference and its outputs.

.. list-table::
   :header-rows: 1

   * - Block
     - Share at ff_hot (nA)
     - Reference current at ff_hot (nA)
   * - Reference core and start-up
     - 25
     - 19.9
   * - Envelope detector (bleed)
     - 30
     - 20.8
   * - Threshold (peak and valley followers)
     - 30
     - 21.7
   * - Comparator (tail, output stage, hysteresis)
     - 55
     - 22.7
   * - Supply clamp (sense, drive, shunt leakage)
     - 35
     - 10.4
   * - Margin
     - 25
     -
   * - Total
     - 200
     - 95.5

Figures
~~~~~~~

The reference bench (benches/reference.py) ramps OUT from 0 V to the supply
in 10 us and holds every output at half of OUT. It runs 600 us, takes each
current as the mean of the last 20 us, and refuses a current that moved by
more than 1 % from the 20 us before. Start-up is the time after which every
output stays above 90 % of its settled current, and an output that settles
below 0.5 nA gives no figure, because the reference then stayed in its
zero-current state. The supply current is OUT's current less the two source
outputs, and the total adds the sink outputs, whose current the blocks draw
from OUT as well. The bench is a full transient with no quasi-static step, so
it has no long form of its own.

The figures come from ``signoff run signoff/wakeup.toml`` on the extracted
netlist (C only, 738 fF of wiring), at each corner with OUT at 1.0 V and
1.8 V. Own rows hold the supply current at 1.0 V to 25 nA, the start-up to
50 us, and the total at tt to 120 nA in each of 30 mismatch samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt 1.0 V
     - tt 1.8 V
     - ss_cold 1.0 V
     - ss_cold 1.8 V
     - ff_hot 1.0 V
     - ff_hot 1.8 V
   * - IBLEED (nA)
     - 15.41
     - 22.32
     - 11.16
     - 18.58
     - 20.77
     - 27.85
   * - IPEAK, ICLAMP (nA)
     - 7.71
     - 11.16
     - 5.58
     - 9.29
     - 10.38
     - 13.92
   * - IVALLEY (nA)
     - 8.01
     - 12.66
     - 5.40
     - 10.17
     - 11.36
     - 16.23
   * - ICOMP (nA)
     - 16.03
     - 25.32
     - 10.80
     - 20.34
     - 22.73
     - 32.47
   * - Supply, core and start-up (nA)
     - 14.77
     - 20.42
     - 10.70
     - 16.76
     - 19.89
     - 25.58
   * - Total with outputs (nA)
     - 69.6
     - 103.0
     - 49.2
     - 84.4
     - 95.5
     - 130.0
   * - Start-up (us)
     - 11.3
     - 6.8
     - 13.2
     - 7.3
     - 10.1
     - 6.2
   * - Peak over settled output
     - 103
     - 224
     - 94
     - 320
     - 91
     - 149

The kick drives the mirror hard for a few microseconds at the top of the
ramp, so an output peaks at up to 320 times its settled current, a few
microamperes, before it settles from above over some hundred microseconds.
The currents rise by 34 % to 88 % from 1.0 V to 1.8 V, most at ss_cold,
because the mirrors are not cascoded. A cascode would leave about 0.1 V
across each pfet at 1.0 V and ss_cold, with Y at 0.62 V and the pfet diode at
0.59 V, and was not tried. The current row is judged at 1.0 V only.

The schematic netlist gives currents within 1.2 % of the extracted ones at
every corner and supply end (benches/reference.py run on
build/netlist/reference.spice), the schematic's being the lower.

Mismatch
~~~~~~~~

The kit's mismatch model with 30 fixed seeds gives, for the total of the
reference and its outputs at 1.0 V:

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal (nA)
     - Least and greatest of 30 (nA)
     - Sigma
   * - tt
     - 69.6
     - 58.0 to 88.5
     - 10.3 %
   * - ss_cold
     - 49.2
     - 39.2 to 67.0
     - 13.4 %
   * - ff_hot
     - 95.5
     - 82.3 to 116.2
     - 8.5 %

The tt run is signoff's (row reference_mismatch), and the other two are
``signoff sim signoff/wakeup.toml reference --samples 30`` at those corners.
The least ICOMP over the samples is 8.2 nA at ss_cold. A first sizing with
every mirror unit of two 0.5 um fingers (2 um2 to 3 um2 of gate per finger)
gave a sigma of 33 % at tt on the schematic. DC runs with 1 mV on the gate of
each device showed MN1, MN2, MP1 and MP2 at 3.9 % to 5.3 % of the total per
millivolt against 0.3 % to 2.2 % for the rest, so those four were enlarged.

Hand calculation at tt
~~~~~~~~~~~~~~~~~~~~~~

The pair sets X. A finger of MN2 (W 6 um, L 6 um) at 0.27 V on its gate gives
a subthreshold slope factor of 1.30 against its gate and 1.05 against its
source in a DC step of 5 mV at tt. With equal currents in MN1 and MN2,
X = 1.05 UT ln 8 = 1.05 x 25.86 mV x 2.079 = 56.5 mV. The simulated X is
63.4 mV. MN2's drain sits 0.29 V higher than MN1's, which adds 1.6 mV, and
MP2 gives 2.2 % more current than MP1, whose drain sits lower, which takes
0.6 mV off. The remaining 6 mV is the source coefficient taken over a step of
5 mV against the 63 mV that MN2's source really moves.

The self-cascode is worked in the ACM model, in which the voltage from
pinch-off to a terminal is UT (sqrt(1 + i) - 2 + ln(sqrt(1 + i) - 1)) for an
inversion level i at that terminal. MA carries one branch current and MB two,
so MB's level at GND is three times its level at X, which is MA's level i.
X / UT = 2.183 then gives i = 4.41. The specific current of a stack is
n u0 Cox UT^2 / 2 times W / L, with u0 = 0.0312 m2/Vs and tox = 4.148 nm from
the kit's model card (Cox = 8.33 fF/um2), W / L = 0.42 / 80 and n = 1.62 from
the stack's subthreshold slope, which gives 739 pA. The branch current is then
4.41 x 739 pA = 3.3 nA, against 3.85 nA simulated (IBLEED / 4). With the
simulated X in place of the hand one, the same steps give 4.6 nA, because the
ACM specific current takes the mobility at low field and ignores its fall in
moderate inversion.

Spread over corners
~~~~~~~~~~~~~~~~~~~

The branch current is 2.79 nA at ss_cold, 3.85 nA at tt and 5.19 nA at ff_hot.
Runs of the bench on the extracted netlist with the tt models at -40 C and
85 C, and with the ss and ff models at 27 C, split it into two factors that
multiply to the corners' own:

.. list-table::
   :header-rows: 1

   * - Cause
     - Low end
     - High end
   * - Temperature, tt models at -40 C and 85 C
     - 0.86
     - 1.15
   * - Process, ss and ff models at 27 C
     - 0.84
     - 1.17
   * - Product against the corner
     - 0.73 against 0.72
     - 1.34 against 1.35

The current follows u0 UT^2 through the specific current. The kit's mobility
falls as T to the power -1.18 (ute), so u0 UT^2 rises as T to the power 0.82,
which gives 0.81 and 1.16 for the two temperatures. The process factor is the
ss and ff models' mobility, oxide and slope factors.

An earlier sizing of the pfet core, W 6 um by L 7 um per finger, gave 1.76 at
ff_hot, not the product of its two factors: PB sat only 56 mV below OUT, so
the diode MP1 was no longer saturated and the mirror gained current. The core
now has a W / L of 0.2 per device and PB sits 0.19 V below OUT at ff_hot.

Runs
~~~~

.. list-table::
   :header-rows: 1

   * - Run
     - What it gave
   * - ``signoff run signoff/wakeup.toml``
     - DRC, LVS and extraction of the reference, the reference bench at
       every corner and supply end and over 30 mismatch samples at tt, and
       SIGNOFF OPEN with the rows of the blocks not built yet listed in
       signoff/pending
   * - ``signoff sim signoff/wakeup.toml reference --samples 30`` at
       ss_cold and ff_hot
     - the mismatch figures at those corners
   * - benches/reference.py on the schematic netlist, each corner and
       supply end
     - the comparison of schematic and extraction
   * - benches/reference.py on the extracted netlist with the tt models at
       -40 C and 85 C and the ss and ff models at 27 C
     - the split of the corner spread
   * - DC runs of one MN2 finger, one MP1 and one stack device at tt, and of
       the first sizing with 1 mV on each gate
     - the slope factors and drain effects of the hand calculation, and the
       mismatch sensitivities
