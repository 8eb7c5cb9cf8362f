# Gwarn

Gwarn makes batteryless sensor tags. This repository holds the tag's SKY130
layout library, gwarn, written in Python on klayout.db, and the 868 MHz
RF-to-DC front end built on it: a Dickson rectifier first, then an OOK wake-up
path, later a backscatter modulator and an input limiter. Schematics and
testbenches are xschem, simulation is ngspice, and the process is sky130A
under `PDK_ROOT`.

## Set-up

On a fresh machine of the project's kind these two commands do all the set-up.

| Command | What it does |
|---|---|
| `make` | builds every view and runs the sign-off of the rectifier |
| `make check` | builds every view, runs the unit tests and the guard-ring rule, and signs off every configuration |

The stage and size study runs outside CI. `make study` types the study's
netlists, runs the sweep at ss_cold and its leading points at tt and ff_hot
with one ngspice process per core, runs the body and device variants, chooses
the design into study/results/chosen.toml, runs its layout budget and the
efficiency against width, checks the method against a full bench and writes
the tables and plots of doc/study.rst. On 8 cores it took about 75 min with
the study's earlier fitted junction law; a point with the tubs of the benches
takes about twice as long. It
installs matplotlib from PyPI into build/venv for the plots.
`make study-point STAGES=4 WIDTH=40 LENGTH=0.15 CORNER=ss_cold` reruns one
point and prints `pin_dbm` and `startup_us`.

Both create a virtual environment in build/venv that installs gwarn with its
test extra (klayout, pytest) and sees the system's packages. CI runs
`.ci/run`, which calls `make check` and prints signoff/pending last.

## Tools

The project needs the machine's `signoff` command, with Magic, Netgen,
KLayout, ngspice and xschem on PATH and the sky130A kit under `PDK_ROOT`.
`signoff run signoff/NAME.toml` judges a configuration. Only a run whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item stands in signoff/pending, which lists what is not met yet, every part of
the specification not built yet (rows under plan) and every own test case that
fails (rows under tests).

The specification is a locked copy in signoff/*.limits.toml and is never
edited here. `make check-rings` runs the project's own guard-ring rule over
every built layout, because neither the kit's DRC decks nor LVS judge whether
a device is guarded. `make crossings` runs every bench of the primitives and
the rectifier's three benches at the corners that the ranges allow beyond the
signed-off three, outside CI, `CROSSING_JOBS` runs at once (one per core by
default), the rectifier's on the R and C extraction with its tubs. The
rectifier's seven crossings took 48.7 min on C only with two runs at once on
8 cores, before they moved to R and C.

## Layout

| Path | Contents |
|---|---|
| gwarn/ | the layout library: tech, mos, guard, row, pair, mirror, mim, moscap, dickson, rectifier, the banks and stacks of the wake-up path (bank), its current reference (reference) and comparator (comparator), the shelf router that wires them (route), the views writer and the guard-ring rule (rings) |
| xschem/ | block schematics and symbols, the scripts that type the rectifier's, the reference's and the comparator's schematics, and the project's xschemrc |
| benches/ | ngspice bench decks that signoff runs on the extracted cells, their scripts and the boost network |
| tests/ | unit tests, with their inputs in tests/cases and the planted faults in tests/faults |
| measure/ | the bench methods that the study and the rectifier's benches share: ngspice runs, corner headers, the signal and network methods, sensitivity, the current table and start-up, the ripple transient, the network centring (centre), the tubs that Magic leaves out and their capacitance at 0 V (tubs) and the tolerance of a short form against its second simulation (compare) |
| study/ | the stage and size study: netlist writer and its netlists, sweep, variants, budget, chosen design, results |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheets and the design review table |
| build/ | every built view (GDS, reference netlists, sign-off runs), never committed |

`make views` writes each cell of signoff/primitives.toml, the rectifier and
the wake-up path's current reference and comparator as build/gds/CELL.gds, with the reference netlist of what its generator was asked
to draw in build/reference/CELL.spice. The Dickson stage and the rectifier
take their sizes from study/results/chosen.toml, and a chosen.toml that can't
be read or drawn stops the build with no view written. Neither has a generator
netlist. xschem netlists their schematics, xschem/dickson_stage.sch and
xschem/rectifier.sch, into build/netlist, where they are the LVS references.
xschem/rectifier.sch is typed from chosen.toml by xschem/rectifier.py, and
the sign-off's rebuilt check holds the committed copy to the one typed now.
The reference and the comparator have no generator netlist either:
xschem/reference.sch and xschem/comparator.sch, each typed by its script in
xschem/ from a device table of its own, are their LVS references.

signoff/wakeup.toml signs off the wake-up path. It holds every row of the
locked specification, the DRC, LVS and extraction of the reference and the
comparator, the reference bench (benches/reference.py), and the comparator's
offset and figures benches (benches/comparator.py), each at every corner with
OUT at 1.0 V and 1.8 V, the reference bench and the offset bench also over 30
mismatch samples at tt. The blocks and benches not built yet stand in
signoff/pending, so the run ends SIGNOFF OPEN. Its spec check took 185 s on
8 cores. doc/wakeup.rst is the wake-up path's datasheet.

`make comparator-sheet`, outside CI, runs the comparator's datasheet figures
of doc/wakeup.rst on the extracted reference and comparator: the offset over
30 samples at ss_cold and ff_hot and over 300 at tt, the trip points against
REF's level, and the delays and currents at every corner and supply end,
`CHECK_JOBS` runs at once. It took about 10.5 min with seven at once on 8
cores. A level of REF beyond the comparator's range gives no figure, so the
range run's failures are its result and do not stop the target.

`make rectifier-sheet`, outside CI, extracts the rectifier with wiring as C
only and as R and C, and writes the extracted capacitance and the netlists'
sizes and transient times into doc/rectifier/extraction.rst, and the layout
picture doc/rectifier/layout.png.

The rectifier's benches, sens, ripple and startup, are commands in
benches/rectifier.py that signoff runs on the extracted netlist at every
corner. Each first adds the deep n-well tubs that Magic does not extract,
read from build/gds/rectifier.gds and modelled from the kit's pw2dn card
(measure.tubs). They drive the block from a 50 ohm source through the boost
network of benches/network.toml, which `make network` centres on the R and C
extraction with its tubs at ss_cold (24.5 min on one core, outside CI).
`python -m measure.centre --wiring c` centres on the C-only extraction
instead. A change to the rectifier's layout or sizes needs `make network`
again. CI signs the rectifier off on the C-only extraction with its tubs,
selected by `wiring = "c"` under [vars] in signoff/rectifier.toml, and
`-D wiring=rc` runs any signoff command on R and C.
`make rectifier-checks`, outside CI, compares the benches' figures with second
simulations and hand estimates, runs them once on the R and C extraction,
which carries no tub, and finds the input power for 1.8 V at OUT, into
doc/rectifier/checks.rst. It runs eight jobs, one ngspice thread each,
`CHECK_JOBS` at once, and took 51 min with two at once, most of it the full
start-up transient.

`make resistance`, outside CI, runs the sens bench at ss_cold on the R and C
extraction with its tubs, once with every wiring resistor, once with none and
once with each group of them alone (the main diodes' gates, their diffusions
and contacts, RF and the pump nodes, OUT and GND, the rest), and takes the
power that each resistor dissipates in one held-output run, into
doc/rectifier/resistance.rst. It runs nine jobs, `CHECK_JOBS` at once, and
took 20.2 min with five at once on 8 cores.

`make long`, outside CI, runs on the R and C extraction with its tubs the long
form of each rectifier bench beside its short form at tt, ff_hot and ss_cold, the three short forms on Magic's
netlist alone for comparison, and the layout budget, the full 50 ohm bench at
ss_cold with 10, 20 and 30 fF added to the RF pin and taken from it, into
doc/rectifier/long.rst. Every run but Magic's carries the tubs. It runs 40
jobs, one ngspice thread each, `LONG_JOBS` at once (one per core by default),
and took 83 min with five at once on 8 cores on C only, before it moved to
R and C. It exits 1 while any job gives no figure.
