Design review
=============

The first table holds the findings on the first-release plan of reviewers who
had no part in it, reading the requirements, *Gwarn tag front end: architecture*
and the locked specification. Findings 1 to 10 come from the first review,
reported in *Design review of the first-release plan*, and their fixes stand
in the architecture under Rectifier, Primitive library, Benches, Study,
Specification and corners, and Faults and own checks. Finding 11 comes from a
second review, which read the plan without simulating. Each part named below
as not built yet stands as a ``plan`` row of ``signoff/pending`` until it is
built.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - No.
     - Fault and failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 1
     - The plan chose the design by sensitivity, but start-up binds. A
       rectifier that just meets sensitivity settles at exactly 1.0 V into
       500 kohm and never crosses it. A design with a sensitivity of
       -15.0 dBm (3 dB inside the row) needs 196 us against 200 us at tt
       before layout. Start-up needs about 5 uA of net charging current,
       which lies 2.6 dB above the sensitivity point.
     - high
     - Each study point is scored by quasi-static start-up at -12 dBm at
       ss_cold, with sensitivity as a constraint. The network is matched at
       the start-up operating point.
     - The start-up column of the study at ss_cold, and the chosen design
       of *Stage and size study*, chosen by its slowest start-up over the
       three corners with the held network: 107.4 us of margin on start-up
       and 2.17 dB on sensitivity at ss_cold, at schematic level
       (``python -m study.chosen``). On the extracted rectifier with its tubs
       and the one network centred on them, signoff's sens and startup
       benches give 97.4 us (102.6 us of margin) and -14.23 dBm (2.23 dB) at
       ss_cold, the worst corner of both (``signoff run
       signoff/rectifier.toml``, *Rectifier*, Figures).
   * - 2
     - The quasi-static start-up returns a finite time when the net charging
       current turns negative. For a rectifier that gives 1.9 uA at 1.0 V,
       the trapezoid rule returns 45 us, although the output never reaches
       1.0 V.
     - high
     - The startup bench prints no start-up figure when the net current is
       zero or negative at any step, and the row then fails.
     - Unit tests in tests/test_measure_methods.py in which a current table
       that turns negative at the last step gives no figure, and one that
       stays just positive gives the hand-computed time. The startup bench
       (benches/rectifier.py) calls the same method, and
       tests/test_rectifier_benches.py runs it on a stand-in rectifier whose
       net current is -0.1 uA at 1.0 V. It prints no figure and exits 1.
   * - 3
     - The boost network was sized on the schematic admittance and then held
       fixed on the extracted netlist. With a match of Q near 24, 22 fF at the
       RF pin costs 1.5 dB and 50 fF costs 5 dB. Five 1 pF MIM pump
       capacitors bring about 50 fF of bottom plate.
     - high
     - L and C are centred on the admittance of the extracted netlist at
       ss_cold. The study reports the loss per 10 fF at the RF pin as a
       layout budget.
     - The layout budget of the study (``python -m study.budget``): 10 fF at
       the RF pin costs 0.25 dB with the network held and at most 0.03 dB
       with it centred afresh. The rectifier as built carries 16.4 fF from
       RF to GND and 19.7 fF with OUT, AUX and O1 counted as AC ground,
       with its RF bus on metal5 over the pump arrays (*Rectifier*,
       Extracted capacitance, ``make rectifier-sheet``). ``make network``
       centres the network on the extracted netlist with its tubs at ss_cold,
       96.338 nH and 35.2 fF against the schematic's 94.169 nH and 101.1 fF,
       into benches/network.toml, which every bench reads. The full 50 ohm
       bench through it needs -14.04 dBm, 0.19 dB more than the sens bench's
       -14.23 dBm (``make rectifier-checks``, *Rectifier*, Checks). The
       layout budget with the tubs, from the full bench at ss_cold, costs
       0.30 dB for 10 fF added and 1.57 dB for 30 fF (``make long``, finding
       T5).
   * - 4
     - The fallback network (shunt inductor, series capacitor) costs about
       2 dB against a retuned series inductor when the input capacitance
       exceeds the shunt value. At 0.26 pF it gives -5.6 dB against -3.4 dB.
     - medium
     - The series inductor is kept and retuned, and a shunt capacitor is
       added on the 50 ohm side.
     - The network-form columns (form, startup_form) of study/results/sweep.csv,
       and a unit test of the pi form's match. Centred on the extracted
       rectifier, the network is again the L form, because the block's
       259.8 fF at the start-up operating point lies below the 356.4 fF that
       the match needs (``make network``).
   * - 5
     - The plan held that every p-well stays reverse biased to its deep
       n-well. The pump node of the top stage peaks 0.43 to 0.48 V above OUT.
       The pw2dn model of the kit gives 2.6 uA peak at ff_hot for a 60 um2
       p-well, and part of it is lost to the substrate through the vertical
       pnp. Magic extracts no junction and only part of the tub capacitance,
       and about 25 fF per pump node is missing.
     - high
     - Every deep n-well is tied to OUT. The study carries the pw2dn diode
       and the tub capacitance for every device. The top stage gets an
       auxiliary bias where its loss exceeds 5 % of the load at ff_hot. A
       long-form run adds the junctions to the extracted netlist and compares
       every figure.
     - The body and device table of the study with its junction currents to
       ground (``python -m study.variants``). On the extracted rectifier
       Magic sees 10.5 fF to 11.9 fF of each main tub against the study's
       34.6 fF at zero bias (*Rectifier*, Extracted capacitance). The first
       junction run of ``make long`` missed sensitivity at ss_cold
       (-10.87 dBm) and start-up at ss_cold and tt with the network centred
       without the tubs. Every bench now carries the tubs from the mended
       card (``measure.tubs``, *Rectifier*, Tubs), the network is centred on
       them, and every binding row holds at the three corners and the seven
       crossings (findings T1 to T5).
   * - 6
     - The guard-ring rule passes an isolated nfet whose n-tap ring is deleted
       while its n-well stays, because the gate still lies inside a closed
       p-tap ring. LVS sees no change either.
     - high
     - Over deep n-well the rule requires both the inner p-tap ring and a
       closed n-tap ring around the deep n-well.
     - ``tests/test_ring_rule.py`` erases the n-tap ring of an isolated nfet,
       keeping its n-well, and the rule must fail on both gates. The fault
       ``ring_deleted`` of the rectifier's sign-off erases one main diode's
       n-tap ring the same way, and the rule fails on it in signoff's faults
       check. With that patch applied, signoff's LVS of the rectifier still
       passes and its DRC fails only on nwell.4, an n-well with no tap
       (``signoff run signoff/rectifier.toml --only lvs,drc`` on a patched
       copy).
   * - 7
     - The half-width fault cannot fail LVS when the layout and the reference
       netlist take W from the same parameter. Generator netlists and xschem
       netlists were also both written to ``build/netlist``.
     - high
     - The xschem schematic, with sizes on every device, is the only LVS
       reference of the Dickson stage and the rectifier. Generator netlists go
       to ``build/reference`` and serve the primitives only. The patch changes
       only the drawing call.
     - The Dickson stage and the rectifier are compared in LVS with their
       xschem netlists in ``build/netlist`` (signoff/primitives.toml and
       signoff/rectifier.toml). The faults check of ``signoff run
       signoff/rectifier.toml`` applies tests/faults/half_width.patch, which
       halves W in the drawing call of ``gwarn.rectifier`` only, and lvs
       fails on A1, B1, A2 and B2 at W 20 um against 40 um (*Rectifier*,
       Sign-off).
   * - 8
     - At -12 dBm into 500 kohm the output of a design that meets start-up
       settles near 2.1 V. This is above the 1.8 V rating of the tag's
       devices, although the rectifier's own devices see at most about 1.2 V.
     - high
     - The lock carries the stretch row vout_max. The datasheet gives the
       input power for 1.8 V at OUT, loaded and unloaded, at ff_hot. No block
       is signed off on this supply until its specification allows it or a
       clamp or limiter is in place.
     - ``vout_max_v`` from the ripple bench at every corner, with the tubs:
       1.647, 1.667 and 1.480 V at tt, ss_cold and ff_hot (``signoff run
       signoff/rectifier.toml``), and 1.880 V at ss at 85 C (``make
       crossings``). At ff_hot OUT holds 1.8 V from -10.84 dBm into
       500 kohm and from -13.01 dBm with no load (``make
       rectifier-checks``, *Rectifier*, Checks).
   * - 9
     - The crossings left out fast and hot at low supply, and the benches of
       the primitives therefore never ran ff at 85 C and 1.0 V.
     - low
     - ff at 85 C at the lowest supply is added for every block with a
       supply.
     - ``make crossings`` runs the primitives' benches at eight crossings,
       ff at 85 C and 1.0 V among them, and every row holds (*Primitive
       library*, Crossings). It runs the rectifier's three benches at the
       seven crossings that apply to a block with no supply, and every
       binding row holds (*Rectifier*, Crossings).
   * - 10
     - Ripple comes from the capacitance of the last device feeding the pump
       swing through to the output (28 mV against 3 mV from I / (f C) in one
       case). The quasi-static argument was stated by capacitor ratio.
     - medium
     - The output capacitor is sized from feedthrough at ff_hot. Pump
       capacitors are at least ten times the parasitic capacitance of their
       node. The quasi-static argument rests on settling time (about 2 us
       against a ramp of up to 200 us).
     - The pump ratio of the Dickson stage at the chosen sizes, at least 10
       at every corner in the project's row pump_ratio of
       signoff/primitives.toml (10.58 at ff_hot, and 10.06 at ss_cold with
       low passives in ``make crossings``). In the extracted rectifier each
       pump node carries 12.4 fF to 32.5 fF to GND and each main diode's
       metal 8.6 fF to 10.8 fF from anode to cathode (*Rectifier*, Extracted
       capacitance). The last device's feedthrough on the extracted netlist
       with its tubs is 35.1 fF at ff_hot with P2 0.2 V below OUT, the
       10.8 fF across B2 included. The study sized the output array of the
       chosen design from 63.2 fF at 0.983 V, which counted B2's tub from P2
       to OUT, though the auxiliary stage puts that tub on AUX. Its ripple
       run at -12 dBm into 500 kohm at every corner (``python -m
       study.chosen``) gave 57.8 to 61.8 mV without the array and 18.8 to
       20.0 mV with it. On the extracted rectifier with its tubs the ripple
       bench gives 19.3 to 21.2 mV, and at ff_hot the charge that the last
       device and the wiring feed through gives 14.99 mV against the bench's
       19.28 mV, an estimate that counts no tub (``make rectifier-checks``).
       Quasi-static against full-transient start-up from 0 V with the tubs
       is 4.3 %, 2.1 % and 0.4 % on the safe side at ss_cold, tt and ff_hot,
       and the ripple long form, with a longer window at a finer step, reads
       within 0.6 % of the ripple bench at the three corners (``make long``,
       *Rectifier*, Long forms, Magic's netlist and the layout budget).
   * - 11
     - The junction loss test of the top stage counts the lost current as
       delivered to OUT. The pw2dn diode of the kit has two terminals
       (p-well and deep n-well), and because every deep n-well is tied to OUT,
       all junction current in the model arrives at OUT. In silicon the
       vertical pnp (p-well emitter, deep n-well base, substrate collector)
       sends part of it to ground. At ff_hot, 0.3 uA of an average junction
       current of 0.4 uA goes to ground through the pnp. The true loss is
       15 % of the 2 uA load, yet the simulation shows 0.4 uA delivered. The
       long-form run has the same error. During start-up from 0 V the crest
       of every pump node lies above OUT, and the lower stages are affected
       too. This case was not simulated, because the study does not exist
       yet. It holds by current conservation at the two-terminal diode.
     - high
     - In every stage the study and the long-form run draw a current equal to
       the junction current of each tub from its deep n-well node to ground.
       The 5 % test applies to that drawn current, during start-up too.
     - The study's netlists draw each tub's junction current from its p-well
       to ground, and the sweep reports the top stage's share at the
       sensitivity point and over start-up (*Stage and size study*). The 5 %
       test at ff_hot (``python -m study.chosen`` on the ff_hot rows): 9.53 %
       over start-up for the chosen point, so it takes the auxiliary stage,
       with which the share is 0.11 %. Every bench of the rectifier draws
       a current equal to each tub's junction current from its deep n-well
       to GND (``measure.tubs``, *Rectifier*, Tubs), and
       tests/test_measure_tubs.py holds the deep n-well's own current at
       zero with the tub forward biased. Taken again with the mended card,
       the share is 8.76 % over start-up without the auxiliary stage and
       0.10 % with it (``python -m study.variants --kinds isolated pfet
       compensated auxiliary --jobs 6``, *Stage and size study*, Junction
       figures with the mended card), so the auxiliary stage stays.

Figure that did not hold
------------------------

The first review reported that a hold capacitor a thousand times the internal
capacitors implies 0.1 pF capacitors. This misread the ratio, because 1 nF is
a thousand times the planned 1 pF units. The point behind it stands as
finding 10.

Wake-up path plan
-----------------

Findings W1 to W8 come from *Design review of the wake-up path plan*. W1 to W5
come from two reviewers who probed the schematic rectifier, and W6 to W8 from
a third, who read the final plan against the project's recorded bench times.
Their fixes stand in the architecture under Wake-up path. A part named as not
built yet stands as a ``plan`` or ``wakeup:spec`` row of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - No.
     - Fault and failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - W1
     - A passive shunt clamp cannot meet both clamp rows. Held at 1.8 V, the
       extracted rectifier pushes 39.7 uA into OUT at -6 dBm at ss_cold and
       43.7 uA at ff_hot, while a diode stack sized to leak 20 nA at 1.0 V at
       ff_hot carries 1.5 nA to 1.6 uA at 1.8 V at ss_cold.
     - high
     - The clamp is a shunt regulator set from the reference, and its bias
       and leakage count in the current row. clamp_max runs at every corner
       from power-up.
     - Not built yet: the clamp and its bench (``plan:supply-clamp``,
       ``plan:bench-clamp``, ``wakeup:spec:clamp_max``). The reference gives
       the clamp its bias, ICLAMP (10.4 nA at ff_hot), and the budget of the
       current row gives the clamp 35 nA (*Wake-up path*, Current
       reference).
   * - W2
     - The wake-up benches as first drafted do not fit the CI budget. 20 us of
       868 MHz transient on the schematic rectifier took 25.6 s of one core,
       and an RF start-up short form alone needs about 6.2 min per corner.
     - high
     - No short form runs a whole pattern at RF. Start-up and clamp benches
       run from the rectifier's current table, the comparator from a
       piecewise-linear ENV, and the detector from steps of about 25 us.
     - Not built yet: the pattern, clamp and first_symbol benches. The
       current-table method exists in ``measure.charging`` with its tests.
       The reference bench runs no carrier, and its 39 runs in
       ``signoff run signoff/wakeup.toml`` took 8 min of core time in all.
   * - W3
     - A detector bench with OUT held at 1.0 V understates the pin amplitude.
       OUT rises to the clamp in operation, and at -12 dBm and 1.8 V the pin
       amplitude rises from 0.83 V to 1.04 V at ss_cold.
     - medium
     - Detector and comparator benches run with OUT at 1.0 V and 1.8 V, and
       the comparator's ENV is built from the extreme pair.
     - The comparator's offset and figures benches run with OUT at 1.0 V and
       1.8 V at every corner, and the offset row over 30 samples at both
       (*Wake-up path*, Comparator). Not built yet: the detector bench
       (``plan:envelope-detector``). The reference bench runs at both supply
       ends, and its bias currents are given at both.
   * - W4
     - A detector of a few femtofarads at the RF pin gives no output. With a
       4.5 fF pump capacitor ENV never built up at -12 dBm, while 100 fF gives
       0.60 V at ss_cold and presents 9.3 fF at the pin before wiring.
     - medium
     - The detector's pump capacitor is about 100 fF, the network is centred
       again on the front end, and rows frontend_sens and frontend_startup
       measure the rectifier with it.
     - Not built yet: the detector, the front end and the frontend bench
       (``plan:envelope-detector``, ``plan:frontend-cell``,
       ``plan:bench-frontend``).
   * - W5
     - The clamped rectifier compresses the depth at the pin, so a REF at a
       fixed fraction of mean ENV has almost no window. 80 % sent stays near
       100 % at the pin at -12 dBm at ss_cold, but falls to 49 % at -6 dBm at
       ff_hot and to 17 % at 0 dBm.
     - medium
     - REF is the midpoint of a peak and a valley follower of ENV, the
       detector bench reports the depth at the pin, and the clamp is sized
       for the highest input of any row.
     - Not built yet: the threshold and the detector bench. The reference
       gives the followers their currents, IPEAK and IVALLEY.
   * - W6
     - The RF cost was taken from the schematic. On the extracted rectifier a
       transient costs about 20 s of a core per microsecond, and 3.8 times
       that on R and C, so ENV steps at RF for every level, depth, supply and
       corner would take about 95 min on two cores.
     - high
     - The front end runs at RF only for two shared tables per corner (pin
       amplitude and current into OUT) and one short RF step per corner and
       supply end. The detector, threshold and comparator run on the wakeup
       cell alone with an ideal RF source.
     - Not built yet: the pin table and the current table
       (``plan:pin-table``, ``plan:current-table``). The CI time is to be
       recorded when the detector and clamp are built.
   * - W7
     - The current row cannot be measured on the flat front end, because the
       source that holds OUT also carries the rectifier's output, about
       7.9 uA at 1.0 V at -12 dBm at ss_cold.
     - high
     - The current bench runs on the extracted wakeup cell alone, RF at the
       pin amplitude of -12 dBm and at zero, printing the larger, and its
       tests include a case in which the carrier-on current is the larger.
     - Not built yet: the current bench (``plan:bench-current``,
       ``wakeup:spec:current``). The reference's own supply current is
       measured the same way, on the reference cell alone with OUT held by
       the measuring source (row reference_supply).
   * - W8
     - pattern_wide at -15 dBm with OUT held at 1.8 V judges a state that
       never occurs. Unloaded, the extracted rectifier reaches 1.8 V only
       from -14.78 dBm at ff_hot.
     - low
     - The upper supply end of a stretch level below that runs at the OUT
       that the current table gives with the wake-up path as the only load,
       and the bench says so.
     - Not built yet: the pattern bench and its long form
       (``plan:bench-pattern``).

Tub change
----------

Findings T1 to T5 come from *Design review of the tub change*, in which one
reviewer who had no part in the change read the requirements, the changed plan
and the measured figures, and probed the kit's pw2dn card in DC, AC and
transient runs. Their fixes stand in the architecture under Rectifier and
Benches, and the tub method that carries them is ``measure.tubs``. T6 was found
after that review, and is stated in the issue *The mended tub card in the study,
and isolation proved in every cell that holds an isolated device*; the failing
case below was run again here on the commit before its fix.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - No.
     - Fault and failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - T1
     - The kit's pw2dn card writes its series resistance as 900e-12 while
       its capacitances take the area in um2, so a main tub carries about
       1e-11 ohm. Rounding across it gives a false current in fixed steps,
       7.63 uA at 1.0 V of reverse bias at ss_cold, and the transient stops.
       A forward law fitted to those currents is unsound.
     - high
     - The forward current is the card read from PDK_ROOT with its
       capacitance set to zero and its series resistance set to 900 ohm um2.
       The capacitance is a capacitor that follows the card's area and
       sidewall law with bias. A card that no longer holds the expected
       series-resistance line stops the bench.
     - tests/test_measure_tubs.py: the added current at 0.55 V forward on
       200 um2 and 20 um against the card's diode law computed in the test
       from the card's parameters (within 2 %, and 43 % off with area and
       perimeter swapped), the added capacitance at 0 V, -2 V and +0.4 V on
       10 um2 and 100 um against its area and sidewall terms computed the
       same way (within 0.5 %, and 11 % off at -2 V with area and perimeter
       swapped), the capacitance against the card's own small-signal
       capacitance at -1 V at tt, ss_cold and ff_hot (within
       0.1 %), and a card without its series-resistance line, with it
       changed, or without mjsw, each refused. The study carries the same
       method, and its body and device table, junction losses and top-stage
       junction current at ff_hot were taken again with it by ``python -m
       study.variants --kinds isolated pfet compensated auxiliary --jobs 6``,
       24 runs in 29.1 min on 8 cores (*Stage and size study*, Junction
       figures with the mended card). There the tub current averaged over
       the first start-up step at ss_cold, 12.46 pA, stands against 12.8 pA
       from the card's diode law at the top pump node's crest. The sweep and
       the chosen design's figures still rest on the fitted law
       (``plan:study-pw2dn-card``).
   * - T2
     - A capacitance fixed at the tubs' bias with OUT at 1.0 V is 10 fF to
       15 fF too small in the first steps of start-up, where B1's tub is
       0.3 V to 0.5 V forward.
     - low
     - Each tub's capacitor follows its bias at every time step and is held
       at its value at the card's forward limit above it.
     - The startup bench against its long form from 0 V at three corners,
       doc/rectifier/long.rst (``make long``).
   * - T3
     - A lower bound that leaves the tubs out is no credible tub value, and
       fails both rows on the centred network.
     - low
     - Magic's netlist alone is printed for comparison only, and the tubs'
       spread over process is covered by the sf and fs crossings.
     - The Magic-only table of doc/rectifier/long.rst and the crossings of
       doc/rectifier.rst, both with the tubs.
   * - T4
     - Bounds at ss_cold and Magic-only figures at three corners in CI would
       take CI to about 69 min against its 60 min.
     - low
     - Both run in ``make long``. CI runs only the short forms, with the
       tubs.
     - ``make long``, and the time of .ci/run on two cores in
       doc/rectifier.rst.
   * - T5
     - A budget in decibels per 10 fF misstates the loss at the RF pin, which
       is neither linear nor symmetric.
     - low
     - The datasheet gives the sensitivity at ss_cold against 10, 20 and
       30 fF added to the RF pin and taken from it, from the full bench.
     - The layout budget table of doc/rectifier/long.rst (``make long``).
   * - T6
     - An isolated nfet's cell has no contact to p-type silicon besides its
       body ring, so LVS cannot tell its body from the substrate. With the
       deep n-well deleted from ``gwarn.guard.dnwell_guard``, both isolated
       primitives still passed the kit's DRC, signoff's LVS
       (nfet_01v8_lvt_iso_w0p84_l0p15_f2: "2 devices and 5 ports match") and
       the own guard-ring rule, on the commit before the fix.
     - medium
     - Every isolated nfet cell carries a p-tap ring on the substrate outside
       its n-well ring as the port SUB (*Primitive library*, Guard rings).
       The Dickson stage and the rectifier tie the substrate with their own
       ring on GND, which no body of the stage is on.
     - The fault dnwell_deleted of signoff/primitives.toml, which deletes the
       deep n-well from the drawing code in a copy and which lvs must fail in
       nfet_01v8_lvt_iso_w0p84_l0p15_f2 ("the ports B and SUB are shorted").
       The same patch run on the rectifier's build (``signoff run
       signoff/rectifier.toml --only drc,lvs`` in a copy) passed DRC and failed
       lvs with "the ports OUT and GND are shorted", since the auxiliary stage's
       first device has its body on OUT.

Comparator plan
---------------

Findings C1 and C2 come from a review of the comparator's plan, in which one
reviewer who had no part in it read the wake-up path's requirements and the
plan with its schematic, and ran ngspice probes of it with a stand-in
detector. The plan then had an input pair of W 2 um and L 6 um fingers, an
nfet_01v8 mirror of W 2 um and L 2 um fingers, a tail of four units and
switches in the drains of the hysteresis units. The built comparator
(*Wake-up path*, Comparator) differs in those sizes and currents, so each
entry gives the figures of the built cell beside the reviewer's. C3 was found
while the layout was built.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - No.
     - Fault and failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - C1
     - The comparator's input capacitance, about 90 fF at ENV during its
       fall, is as large as the hold capacitor that the detector was to have,
       so a bleed of 11 nA at ss_cold lets ENV fall too slowly. With a 100 fF
       hold capacitor DATA fell 7.09 us after the carrier's falling edge at
       ss_cold with OUT at 1.0 V, 5.97 us at tt and 5.04 us at ff_hot,
       against the 5 us of the delay row. The built cell takes 84 fF to 93 fF
       at ENV over its fall at OUT of 1.0 V, and the stand-in detector of the
       datasheet brings ENV to REF 3.66 us after the carrier's falling edge at
       ss_cold, which with the comparator's 1.85 us makes 5.5 us.
     - high
     - No change in the comparator, whose offset row needs the pair's area.
       The comparator's input capacitance counts as part of ENV's hold
       capacitance, and the detector sizes its added hold capacitor and its
       bleed for the fall. The comparator bench prints ENV's capacitance over
       its falling edge (env_fall_ff), and the detector stand-in of the
       datasheet gives the time that ENV takes to reach REF. The delay row
       stays open until the pattern bench measures it.
     - The figures bench's env_fall_ff at every corner and supply end, and
       the stand-in detector run (*Wake-up path*, Comparator). The delay row
       stands in signoff/pending (``wakeup:spec:delay``), and the detector in
       ``plan:envelope-detector``.
   * - C2
     - While DATA is high, M1 is off, so B and the pair's common source T
       rise almost to OUT (0.98 V at OUT of 1.0 V). When ENV falls, T falls
       by about 0.3 V and couples through M2's gate into REF. REF held on
       1 pF and refreshed through 100 Mohm dipped by 42 mV at ff_hot, the
       size of the hysteresis, and DATA fell 0.32 us later, for ENV falling
       from 0.90 V to 0 V. The built cell gives REF up to 12.1 fC when ENV
       falls 0.4 V about REF, 12 mV on 1 pF.
     - medium
     - No change in the comparator. A clamp on B's high level was tried in
       a schematic run and moved the trip points' centre by 1 mV to 4 mV
       between corners, and with a clamp on A as well it chattered at ff_hot
       with OUT at 1.8 V. The threshold must hold REF at a low impedance or
       on a capacitor that the charge it gives over ENV's fall moves by much
       less than the hysteresis. The comparator bench prints that charge
       (ref_charge_fc).
     - The figures bench's ref_charge_fc at every corner and supply end; the
       threshold in ``plan:threshold``.
   * - C3
     - With the hysteresis switches in the drains of M3x and M4x, on A and B,
       and S3's gate driven by DATA, a fast inverter output, DATA rose, fell
       and rose again within 0.6 us on the slow ramp at tt and ss_cold with
       OUT at 1.8 V (schematic runs). A switch turning on draws its channel charge
       from A or B, which pushes the deciding node back across its trip
       point.
     - high
     - The switches ground the sources of M3x and M4x instead, so the charge
       lands on the hysteresis unit's own source and drives A and B the way
       the new state needs. One inverter drives DATA, and S4's gate is O1.
       In schematic runs this form gave one clean edge each way at every
       corner and supply end, also with switches of twice the width.
     - The offset bench, which gives no figure for a DATA that crosses more
       than once on either half of its ramp, at every corner and supply end
       and over 30 samples at tt in ``signoff run signoff/wakeup.toml``; its
       test of a ramp with a chattering DATA.

R and C sign-off
----------------

Findings R1 to R5 come from *Design review of the R and C sign-off*, in which
one reviewer who had no part in the change read the requirements, the plan,
the work order and the project's bench and tub code, and recomputed the
budgets from the recorded bench times. Their fixes stand in the architecture
under Benches and CI.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - No.
     - Fault and failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - R1
     - R and C does not fit CI with the methods of the first release. The
       nine rectifier runs simulate about 27 us a corner at about 30 s of a
       core per microsecond on C only and about 115 s on R and C, about
       77 min on two cores against a 20 min line.
     - high
     - Budgets are written as simulated microseconds. R and C goes into CI
       only where a measured spec check fits its line. Otherwise CI signs off
       on C only with the tubs, and ``make long`` and ``make crossings`` hold
       every row to R and C with the tubs.
     - The spec check took 15.5 min on two cores on C only in .ci/run with
       the shared table (*Rectifier*, Benches). On R and C with the tubs the
       same nine runs took more than 160 min of one core in ``signoff sim
       signoff/rectifier-crossings.toml sens ripple startup -D wiring=rc``,
       so R and C stays out of CI and stands in ``signoff/pending``
       (``plan:rectifier-rc-in-ci``). Two of the three benches of the first
       release did not finish within signoff's 15 min limit on R and C at
       ss_cold on a loaded 8-core machine, so the limit is now 60 min.
   * - R2
     - With R and C kept out of CI the crossings would run on C only, where
       sf_cold holds -12.60 dBm with 0.60 dB of margin, while R and C costs
       about 1.5 dB at ss_cold.
     - high
     - ``make long`` and ``make crossings`` run on R and C with the tubs, and
       every miss there stands in ``signoff/pending`` with its figure.
     - The sens bench on R and C with the tubs at sf_cold gave -11.95 dBm
       on the layout before the mend, past the limit of -12 dBm, as the
       finding expected, and -12.49 dBm after the mend on the network
       centred on R and C (*Rectifier*, Wiring resistance and Crossings).
       ``make crossings`` passes ``-D wiring=rc``. Its one miss, start-up at
       fs_hot with 202.3 us, stands in ``signoff/pending``.
   * - R3
     - Start-up on R and C leaves less room for the wake-up path: about
       143 us at ss_cold from a quasi-static run on R and C with the tubs,
       against about 97 us on C only.
     - medium
     - The layout mend's start-up target stays binding (within 10 us of C
       only), and frontend_startup is judged on R and C with the tubs and the
       wake-up path loaded.
     - The startup bench on R and C with the tubs at ss_cold gave 165.2 us
       on the layout before the mend and 128.9 us after it, against 97.4 us
       on C only, so the 10 us target is missed (*Rectifier*, Wiring
       resistance). On the network centred on R and C it gives 125.2 us at
       ss_cold and 148.0 us at sf_cold. frontend_startup stands in
       ``plan:bench-frontend``.
   * - R4
     - A ripple run started near its settled output has no table to start
       from, because the current table stops at 1.0 V, and on a split net
       ``.ic`` reaches the other pieces only without ``uic``.
     - medium
     - One current table from 0 V to 2 V a corner, shared by every bench
       that needs it. Storage nodes start without ``uic``. The ripple short
       form agrees with its long form within 2 mV where the margin is under
       5 mV.
     - The ripple and startup benches of *Rectifier*, Benches, and their
       tests in tests/test_measure_charging.py and
       tests/test_rectifier_benches.py.
   * - R5
     - A tub's deep n-well side often has no piece inside the tub on an R and
       C netlist, and Magic's overlap, which signoff spreads over pieces of
       p1 and OUT, would be subtracted in the wrong place.
     - low
     - The deep side is attached to the named piece of its tie net where
       none lies inside, and the overlap is subtracted where signoff put it.
     - tests/test_measure_tubs.py on the committed R and C netlist of the
       Dickson stage: its tubs on the body pieces inside them, shared in
       equal parts, tied to ISO's named piece, the overlap taken off the
       capacitors between IN, p and ISO on their pieces, a tie found on a
       device inside a tub before the named piece, and each refusal (a
       wiring resistor across two nets, a DC path to a node other than
       ground, a body on another net, a tie with no piece) with its message.
