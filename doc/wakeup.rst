Wake-up path
============

The wake-up path recovers the reader's on-off keyed commands at the RF pin as
a full-swing signal, DATA, and is supplied from the rectifier's OUT, between
1.0 V and 1.8 V. It is built from an envelope detector, a threshold, a
comparator, a supply clamp and the current reference that biases them. The
reference and the comparator are built so far. The other blocks, the whole
wakeup cell, the front end and the benches of the other locked rows stand in
signoff/pending.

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
source output copies a second diode, MP4 on PS, which MN3 feeds with one more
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
   * - MN3, MN5, MN6, MN7, MN8
     - nfet_01v8_lvt
     - 3 x 6
     - 2, 8, 4, 4, 2
     - PS, IBLEED, IPEAK, ICLAMP, ICOMP to GND, gate G
   * - MP4, MP5
     - pfet_01v8_lvt
     - 0.5 x 6
     - 2, 4
     - OUT to PS (diode), IVALLEY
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
     - sink, 1 times MN1
     - the comparator's bias, the current of its pfet diode

A sink keeps within 10 % of its current above 0.1 V and a source below OUT
less 0.1 V, and the output resistance adds about 3 % per 100 mV (DC sweeps of
IBLEED and of a source output of the PS bank on the schematic at ss_cold and
ff_hot, OUT at 1.0 V). ICOMP was a source of four units until the comparator
was designed, which takes one bias wire into its own pfet diode and makes its
tail and second-stage load there (Comparator, below). The schematic,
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

The cell measures 197 um by 53 um, 10411 um2, and is clean in the kit's DRC
and in LVS against its schematic (30 devices after netgen's merging, 7 ports,
in ``signoff run signoff/wakeup.toml``). The own guard-ring rule finds 61
gates guarded by 9 closed, contacted rings. About half of the area is routing
channel, which the wakeup cell may pack tighter.

Budget of the current row
~~~~~~~~~~~~~~~~~~~~~~~~~

The current row allows 200 nA from OUT at 1.0 V for the whole wake-up path.
The reference's currents are highest at ff_hot, so the shares below are set
there. Every block must also work at the ss_cold currents, about half of them.
The margin covers the reference's mismatch, whose worst of 30 samples at
ff_hot adds 9.5 nA to the reference and its outputs. The comparator draws ten
times ICOMP, whose greatest sample there is 6.06 nA against 5.19 nA, which
adds up to 7.8 nA more.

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
   * - Comparator (bias diode, tail, second stage; 52.4 nA measured)
     - 55
     - 5.2
   * - Supply clamp (sense, drive, shunt leakage)
     - 35
     - 10.4
   * - Margin
     - 25
     -
   * - Total
     - 200
     - 78.0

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
netlist (C only, 699 fF of wiring), at each corner with OUT at 1.0 V and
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
     - 22.33
     - 11.17
     - 18.58
     - 20.77
     - 27.85
   * - IPEAK, ICLAMP (nA)
     - 7.71
     - 11.16
     - 5.59
     - 9.29
     - 10.38
     - 13.93
   * - IVALLEY (nA)
     - 8.02
     - 12.66
     - 5.40
     - 10.17
     - 11.36
     - 16.23
   * - ICOMP (nA)
     - 3.85
     - 5.58
     - 2.79
     - 4.64
     - 5.19
     - 6.96
   * - Supply, core and start-up (nA)
     - 14.78
     - 20.42
     - 10.70
     - 16.76
     - 19.89
     - 25.58
   * - Total with outputs (nA)
     - 57.5
     - 83.3
     - 41.2
     - 68.7
     - 78.0
     - 104.5
   * - Start-up (us)
     - 11.4
     - 6.8
     - 13.3
     - 7.3
     - 10.1
     - 6.3
   * - Peak over settled output
     - 97
     - 227
     - 90
     - 326
     - 87
     - 151

The kick drives the mirror hard for a few microseconds at the top of the
ramp, so an output peaks at up to 326 times its settled current, a few
microamperes, before it settles from above over some hundred microseconds.
The currents rise by 34 % to 88 % from 1.0 V to 1.8 V, most at ss_cold,
because the mirrors are not cascoded. A cascode would leave about 0.1 V
across each pfet at 1.0 V and ss_cold, with Y at 0.62 V and the pfet diode at
0.59 V, and was not tried. The current row is judged at 1.0 V only.

The schematic netlist gives currents within 1.1 % of the extracted ones at
every corner and supply end (``signoff sim signoff/wakeup.toml reference
--schematic`` at the three corners), the schematic's being the lower.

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
     - 57.5
     - 45.9 to 66.6
     - 9.1 %
   * - ss_cold
     - 41.2
     - 31.0 to 50.4
     - 11.8 %
   * - ff_hot
     - 78.0
     - 64.9 to 87.5
     - 7.3 %

The tt run is signoff's (row reference_mismatch), and the other two are
``signoff sim signoff/wakeup.toml reference --samples 30`` at those corners,
each sigma taken about the samples' mean. The least ICOMP over the samples is
2.10 nA at ss_cold, where the comparator's tail is then 12.6 nA. A first
sizing with every mirror unit of two 0.5 um fingers (2 um2 to 3 um2 of gate
per finger) gave a sigma of 33 % at tt on the schematic. DC runs with 1 mV on the gate of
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
   * - ``signoff sim signoff/wakeup.toml reference --schematic`` at the
       three corners
     - the comparison of schematic and extraction
   * - benches/reference.py on the extracted netlist with the tt models at
       -40 C and 85 C and the ss and ff models at 27 C
     - the split of the corner spread
   * - DC runs of one MN2 finger, one MP1 and one stack device at tt, and of
       the first sizing with 1 mV on each gate
     - the slope factors and drain effects of the hand calculation, and the
       mismatch sensitivities

Comparator
----------

Circuit
~~~~~~~

The comparator is a two-stage amplifier with hysteresis in its first stage.
A pfet_01v8_lvt pair, M1 on ENV and M2 on REF, takes its tail from MT, and
its n-well is on OUT rather than on the common source T. At low common mode
the body effect then raises the pair's source-gate voltage and keeps it
saturated over the mirror below it. In schematic runs of an earlier sizing
at ff_hot with REF at 0.2 V, the centre of the trip points lay 7.0 mV from
REF with the well on T and 0.4 mV with it on OUT. The built cell's lies
0.5 mV from its place at REF of 0.3 V there (Input range, below). The pair's load is an nfet_01v8 mirror,
M3 a diode on A and M4 from B. The second stage M5, an nfet_01v8_lvt, pulls
O1 low against the stage load M6, and one inverter drives DATA from O1, so
DATA is high while ENV is above REF.

The hysteresis sits in the mirror. M3x, half of M3, joins the diode while
DATA is high, and M4x, half of M4, joins M4 while DATA is low, so either trip
point needs the pair's currents to differ by a ratio of 1.5. In weak inversion
that is n UT ln 1.5 at the input either side of the centre. The switches S3
and S4 ground the sources of M3x and M4x. A switch in the drain, on A or B,
takes its channel charge from the node that decides when it turns on, and a
first version with the switches there and their gates driven by fast inverter
outputs chattered at 1.8 V (design review, finding C3). In the source the
charge lands on the unit's own source, and A and B move the way the new state
needs.

The reference's sink ICOMP draws one unit of its current through MD, a pfet
diode. MT copies it six times as the tail and M6 three times as the stage
load, so the comparator carries ten units with DATA high and seven with DATA
low. ICOMP is the only bias wire, and O1, the high-impedance node of the
second stage, stays inside the cell.

.. list-table::
   :header-rows: 1

   * - Device
     - Kind
     - Finger W x L (um)
     - Fingers
     - Between
   * - MD, MT
     - pfet_01v8_lvt
     - 0.5 x 3
     - 2, 12
     - OUT to ICOMP (diode), T; gate ICOMP
   * - M6
     - pfet_01v8_lvt
     - 1.5 x 3
     - 2
     - OUT to O1, gate ICOMP
   * - M1, M2
     - pfet_01v8_lvt
     - 4 x 3
     - 4 each, common centroid
     - T to A (gate ENV), T to B (gate REF); n-well OUT
   * - M3, M4
     - nfet_01v8
     - 3 x 1
     - 4 each, common centroid
     - A (diode), B to GND; gate A
   * - M3x, M4x
     - nfet_01v8
     - 3 x 1
     - 2 each
     - A to A3, B to B4; gate A
   * - S3, S4
     - nfet_01v8
     - 0.5 x 1
     - 2 each
     - A3 to GND (gate DATA), B4 to GND (gate O1)
   * - M5
     - nfet_01v8_lvt
     - 0.5 x 1
     - 2
     - O1 to GND, gate B
   * - MIN, MIP
     - nfet_01v8_lvt, pfet_01v8
     - 0.5 x 1
     - 2 each
     - DATA to GND and to OUT, gate O1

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
   * - ENV
     - in
     - the envelope detector's output
   * - REF
     - in
     - the threshold, the midpoint of ENV's peak and valley
   * - DATA
     - out
     - high while ENV is above REF, from GND to OUT
   * - ICOMP
     - bias
     - the reference's ICOMP sink, one unit, into MD

The schematic, xschem/comparator.sch, is typed by xschem/comparator.py from a
device table of its own, each finger one device.

Layout
~~~~~~

``gwarn.comparator`` draws the pair with ``gwarn.pair`` and every other part
as a bank of two-finger units on one diffusion or as a single unit, each in
its guard ring (``gwarn.bank``). All parts stand on one shelf, so A, B and O1
run only between neighbours and need no spine, and ``gwarn.route`` lays their
tracks with a supply or an empty track beside them and takes their columns at
the end of each port nearest the loads. The cell measures 191 um by 21 um,
4045 um2, and is clean in the kit's DRC and in LVS against its schematic (20
devices after netgen's merging, 6 ports). It is a cell of its own, as the
reference is, and its benches join the two extracted cells at ICOMP. The
wakeup cell will place them side by side, with the other blocks that the
reference biases. The own guard-ring rule finds 68
gates guarded by 11 closed, contacted rings. Magic's netlist (C only) holds
274 fF of wiring, of which A carries 28 fF, B 19 fF, O1 19 fF and T 30 fF.
The wiring still sets most of the rising delay. At ss_cold with OUT at
1.0 V the cell's schematic gives 1.48 us rising and 1.29 us falling, against
3.67 us and 1.85 us extracted (``signoff sim signoff/wakeup.toml comparator
--schematic``). A first layout with the parts on three shelves and the nets
joined by spines gave 6.9 us and 5.3 us there, against 2.6 us and 2.1 us on
its schematic.

Hysteresis
~~~~~~~~~~

The hysteresis is set against two figures. ENV carries the carrier's ripple.
A stand-in detector at ss_cold, doc/wakeup/detector_standin.spice (an ideal
pin at 0.83 V, the amplitude of finding W3, a 100 fF pump and a 100 fF hold
capacitor, an 11 nA bleed and the comparator's pair as load), gives ENV of
0.541 V with 1.84 mV of ripple peak to peak. The comparator averages a ripple
at 868 MHz, so this bounds what it can see. The smallest step of ENV in a
binding row is at -6 dBm at ff_hot with 80 % sent, where ENV's low level is
0.57 of its high (finding W5) and the high is above the 0.90 V that -12 dBm
gives (finding W4), so the step is at least 0.39 V. With REF at the midpoint,
ENV passes REF by at least 0.19 V each way.

The trip points are 17 mV to 22 mV either side of the centre, 35 mV to 42 mV
apart (table below). That is about 19 times the ripple and 14 times the
offset's sigma, and leaves more than 170 mV of each half-step as overdrive. A
slow ramp gives one clean edge each way in every run of the offset bench,
which refuses a DATA that crosses more than once.

The hand value is 2 n UT ln 1.5. A DC sweep of one input finger at tt, its
source at 0.75 V and its well at 1.0 V, gives n = 1.73 at its operating current
of 2.9 nA, so 2 x 1.73 x 25.85 mV x 0.405 = 36.3 mV against 38.5 mV from the
bench at tt with OUT at 1.0 V.

Figures
~~~~~~~

The offset bench (``benches/comparator.py offset``) places the extracted
reference beside the extracted comparator, joined at ICOMP, with the
reference's other outputs held at half of OUT and 10 fF on DATA. It ramps OUT
from 0 V in 10 us, holds REF at 0.3 V, and from 300 us ramps ENV at 0.1 mV/us from
60 mV below REF to 60 mV above and back, in time steps of at most 0.2 us,
0.02 mV of ENV. The trip points are ENV where DATA
crosses half of OUT on each half of the ramp, offset_mv is their centre
against REF and hysteresis_mv their distance. At 0.1 mV/us a delay of 2 us
moves each trip point by 0.2 mV along the ramp, which widens the hysteresis.
The centre moves by half the difference of the two delays, 0.13 mV against
a ramp ten times slower in a schematic run of an earlier sizing at ff_hot.
The figures bench (``figures``)
steps ENV by 0.4 V about REF, up at 500 us and down at 600 us, each edge
linear over 1 us, and times DATA's edges from the middle of ENV's edges, where
ENV crosses REF. It takes the supply current from OUT, MD's included, over
the 20 us before each edge, ENV's capacitance from the charge that ENV's source
takes back over 10 us of its fall, and the largest charge that REF's source
gives over the same span. Own rows of signoff/wakeup.toml hold the supply at
1.0 V to 55 nA, the delays to 4 us rising and 2 us falling, and the
hysteresis to 20 mV to 80 mV.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt 1.0 V
     - tt 1.8 V
     - ss_cold 1.0 V
     - ss_cold 1.8 V
     - ff_hot 1.0 V
     - ff_hot 1.8 V
   * - Rising trip point (mV)
     - 18.9
     - 18.7
     - 17.4
     - 17.4
     - 20.4
     - 20.2
   * - Falling trip point (mV)
     - -19.6
     - -19.4
     - -18.0
     - -17.8
     - -21.8
     - -21.4
   * - Hysteresis (mV)
     - 38.5
     - 38.1
     - 35.4
     - 35.2
     - 42.2
     - 41.6
   * - Offset, nominal (mV)
     - -0.33
     - -0.34
     - -0.26
     - -0.23
     - -0.72
     - -0.59
   * - Offset, sigma of 30 samples (mV)
     - 2.53
     - 2.52
     - 2.64
     - 2.66
     - 2.49
     - 2.47
   * - Delay, rising (us)
     - 1.91
     - 1.14
     - 3.67
     - 1.55
     - 1.19
     - 0.86
   * - Delay, falling (us)
     - 1.56
     - 1.68
     - 1.85
     - 1.55
     - 1.39
     - 1.79
   * - Supply, DATA low (nA)
     - 28.8
     - 48.0
     - 18.5
     - 37.6
     - 43.0
     - 63.1
   * - Supply, DATA high (nA)
     - 37.9
     - 64.4
     - 22.6
     - 57.3
     - 52.4
     - 78.1
   * - ENV's capacitance on its fall (fF)
     - 87.5
     - 73.8
     - 92.7
     - 76.4
     - 84.4
     - 71.9
   * - Largest charge from REF on ENV's fall (fC)
     - 9.0
     - 9.8
     - 6.0
     - 8.0
     - 11.6
     - 12.1

The offset sigma at tt is signoff's (row offset). At ss_cold and ff_hot it is
``signoff sim signoff/wakeup.toml offset --corner ss_cold,ff_hot --samples 30``,
and the other figures are ``signoff sim signoff/wakeup.toml comparator offset
--samples 0`` at the three corners, each on Magic's netlists. The worst corner
for delay and the lowest current is ss_cold at 1.0 V, where the bias unit is
2.79 nA: the offset's sigma there is 2.64 mV, the hysteresis 35.4 mV, the
delays 3.67 us rising and 1.85 us falling, and the current 22.6 nA. The
highest current at 1.0 V is 52.4 nA at ff_hot with DATA high, within the 55 nA
share of the current row.

The rising delay is the longer. When ENV rises, M1 turns off at once, but M4
lets go of B only as A discharges through the diode, whose current falls as
it goes, and B must then rise by about 0.55 V at ss_cold before M5 sinks
more than M6 gives. The falling delay is mostly O1's rise, M6's three units
up to the inverter's threshold, about 0.45 V, into about 40 fF (19 fF of
wiring and the gates of the inverter and S4): at tt with OUT at 1.0 V that is
0.45 V x 40 fF / 11.6 nA = 1.6 us, against 1.56 us from the bench. The supply
current is the ten or seven units of the bias mirror. At tt with OUT at
1.0 V that is 10 x 3.85 nA = 38.5 nA and 7 x 3.85 nA = 27.0 nA, against
37.9 nA and 28.8 nA from the bench.

Offset against the hand calculation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's mismatch model varies only each device's threshold, by A / sqrt(W L)
for one finger, with A of 10.89 mV um for pfet_01v8_lvt and 3.356 mV um for
nfet_01v8 (the kit's combined models, models_global.spice). The centre of the
trip points moves with M1 against M2, with M3 against M4, and with half of M3x
against M4x, since each of those decides one trip point only. The second stage
and the bias mirror move it by their own offset over the first stage's gain,
which is negligible. Taking the mirror's threshold to the input at a ratio of
1, as in weak inversion with like slope factors:

.. list-table::
   :header-rows: 1

   * - Part
     - Gate area per device (um2)
     - Variance of the centre (mV2)
   * - M1, M2
     - 48
     - 2 x 10.89^2 / 48 = 4.94
   * - M3, M4
     - 12
     - 2 x 3.356^2 / 12 = 1.88
   * - M3x, M4x, at half weight
     - 6
     - 2 x 3.356^2 / 6 / 4 = 0.94
   * - Total
     -
     - 7.76, a sigma of 2.79 mV

The 30 samples give 2.53 mV at tt, 2.64 mV at ss_cold and 2.49 mV at ff_hot,
and one run of 300 samples at tt with OUT at 1.0 V, outside CI, gives
2.48 mV, the centre ranging from -8.60 mV to 7.60 mV and the hysteresis from
36.0 mV to 41.5 mV (``signoff sim signoff/wakeup.toml offset --corner tt
--samples 300 --at vdd=1.0``). The samples lie between the pair alone,
2.22 mV, and the estimate above, so the mirror counts for less than its
threshold: the 300 samples put its share near 1.1 mV against 1.68 mV. DC
sweeps of one finger of each at tt give slope factors of 1.73 for the pair and
1.43 for the mirror, whose ratio would raise the mirror's share rather than
lower it, so the difference is not explained here.

Input range
~~~~~~~~~~~

Only REF fixes the common mode at a trip point, because ENV passes REF there,
and ENV may go from 0 V to OUT at other times. The offset bench run at REF of
0.1 V to 1.2 V (``signoff sim signoff/wakeup.toml offset --samples 0 --at
vdd=1.0,1.8 --at ref=...``) gives the range over which the trip points' centre
stays within 1.2 mV of its value at 0.3 V and the hysteresis within 10 %:

.. list-table::
   :header-rows: 1

   * - Corner
     - OUT at 1.0 V
     - OUT at 1.8 V
   * - tt
     - 0.1 V to 0.7 V
     - 0.1 V to 1.2 V
   * - ss_cold
     - 0.1 V to 0.5 V
     - 0.1 V to 1.2 V
   * - ff_hot
     - 0.2 V to 1.0 V
     - 0.1 V to 1.2 V

At ss_cold with OUT at 1.0 V, REF of 0.6 V moves the centre by 1.3 mV and
widens the hysteresis to 46 mV, and from 0.7 V DATA never rises, because
the tail has no headroom left. At ff_hot REF of 0.15 V moves the centre by
1.5 mV and 0.1 V by 4.9 mV. The threshold must therefore keep REF between
0.2 V and 0.5 V while OUT is at 1.0 V.

Delay against the detector
~~~~~~~~~~~~~~~~~~~~~~~~~~

The delay row counts from the carrier's edge at the source, so the
detector's response adds to the comparator's. The detector's ENV rises with
its pump within about a microsecond, and falls with its bleed. The stand-in
detector above, with a 100 fF hold capacitor and the pair as load, takes
3.66 us after the middle of the carrier's falling edge to bring ENV from
0.541 V down to 0.3 V, so with the comparator's 1.85 us at ss_cold it misses
the 5 us row. The comparator's 84 fF to 93 fF at ENV at 1.0 V is part of ENV's
hold capacitance, and the detector sizes its own capacitor and its bleed for
a fall to REF within 3 us (design review, finding C1). On the same falling
edge the comparator gives REF up to 12.1 fC, which moves a REF held on 1 pF by
12 mV, a third of the hysteresis, and more for a step that takes ENV further
below REF (finding C2).

Two second runs check these figures at tt with OUT at 1.0 V, on the netlists
of ``make comparator-sheet``. An AC run of ENV's small-signal capacitance
(doc/wakeup/env_capacitance.spice) gives 83 fF to 92 fF for ENV from 0.1 V to
0.5 V, against 87.5 fF from the bench. REF held on 1 pF through 1 Gohm
(doc/wakeup/ref_capacitor.spice) dips by 6.4 mV on ENV's fall, against the
bench's 9.0 fC, which would move 1 pF by 9.0 mV less what REF's own
capacitance takes. The same run shows REF pulled up by 59 mV as OUT rises
from 0 V to 1.0 V, about 60 fF from REF to OUT through the pair's gate and
its n-well, so OUT's ripple reaches REF and ENV in that ratio to the
capacitance that holds each.

Runs
~~~~

.. list-table::
   :header-rows: 1

   * - Run
     - What it gave
   * - ``signoff run signoff/wakeup.toml``
     - DRC, LVS and extraction of the comparator, the offset row at tt over
       30 samples with OUT at 1.0 V and 1.8 V, and the own rows
   * - ``make comparator-sheet``, whose four ``signoff sim`` runs follow
     - the runs below, outside CI
   * - ``signoff sim signoff/wakeup.toml offset --corner ss_cold,ff_hot
       --samples 30``
     - the offset's sigma at those corners
   * - ``signoff sim signoff/wakeup.toml comparator offset --samples 0`` at
       three corners and both supply ends
     - the table of figures
   * - ``signoff sim signoff/wakeup.toml offset --samples 0`` with ``--at
       ref`` from 0.1 V to 1.2 V
     - the input range
   * - ``signoff sim signoff/wakeup.toml offset --corner tt --samples 300
       --at vdd=1.0``
     - the 300-sample sigma
   * - ngspice on doc/wakeup/detector_standin.spice with the ss_cold header
     - ENV's level, ripple and fall in the stand-in detector
   * - a DC sweep of one input finger and one mirror finger at tt
     - the slope factors of the hysteresis' hand value and of the offset's
   * - ngspice on doc/wakeup/env_capacitance.spice and
       doc/wakeup/ref_capacitor.spice from the project root
     - ENV's capacitance and REF's dip against the bench
