PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
SIGNOFF ?= signoff
XSCHEM ?= xschem

SCHEMATICS := dickson_stage rectifier reference comparator

.PHONY: all views test check check-rings signoff-primitives signoff-rectifier signoff-wakeup crossings long rectifier-sheet comparator-sheet network rectifier-checks resistance study study-point clean

all: views signoff-rectifier

# project's own python, with the kit-facing klayout of the system when present
$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

# xschem needs a .xschem folder in HOME before it runs. With -r it keeps its messages
# when make's output is piped, and lvs_netlist writes each schematic's top level as a
# .subckt in the symbols' LVS format.
# The rectifier's schematic is typed from the chosen design by xschem/rectifier.py, and the
# reference's and the comparator's by xschem/reference.py and xschem/comparator.py: the copies in build/xschem are what the sign-off's rebuilt
# checks compare with the committed ones.
views: $(VENV)/installed
	mkdir -p "$(HOME)/.xschem"
	$(PY) -m gwarn.views build
	$(PY) xschem/rectifier.py build/xschem/rectifier.sch
	$(PY) xschem/reference.py build/xschem/reference.sch
	$(PY) xschem/comparator.py build/xschem/comparator.sch
	for cell in $(SCHEMATICS); do \
	  rm -f build/netlist/$$cell.spice; \
	  $(XSCHEM) -n -s -q -x -r --tcl 'set undo_type memory; set lvs_netlist 1' --rcfile xschem/xschemrc \
	    -o build/netlist -N $$cell.spice xschem/$$cell.sch || exit 1; \
	  grep -q "^\.subckt $$cell " build/netlist/$$cell.spice || exit 1; \
	done

test: views
	cd $(CURDIR) && $(PY) -m pytest -q

signoff-primitives: views
	$(SIGNOFF) run signoff/primitives.toml

signoff-rectifier: views
	$(SIGNOFF) run signoff/rectifier.toml

signoff-wakeup: views
	$(SIGNOFF) run signoff/wakeup.toml

# the own guard-ring rule over every built layout (gwarn/rings.py)
check-rings: views
	$(PY) -m gwarn.rings build/gds/*.gds

check: test check-rings signoff-primitives signoff-rectifier signoff-wakeup

# corners that the ranges allow beyond the signed-off three, run outside CI with CROSSING_JOBS
# runs at once; the rectifier has no supply, so it leaves out ff at 85 C at the lowest supply,
# and runs on the R and C extraction
CROSSINGS := ss_cold_lowrc,ff_hot_highrc,ff_hot_lowvdd,ss_hot,sf_cold,sf_hot,fs_cold,fs_hot
RECTIFIER_CROSSINGS := ss_cold_lowrc,ff_hot_highrc,ss_hot,sf_cold,sf_hot,fs_cold,fs_hot
CROSSING_JOBS ?= $(shell nproc)
crossings: views
	$(SIGNOFF) sim signoff/primitives-crossings.toml mirror pair moscap mim pump --corner $(CROSSINGS) \
	  -j $(CROSSING_JOBS) --out build/crossings
	$(SIGNOFF) sim signoff/rectifier-crossings.toml startup sens ripple --corner $(RECTIFIER_CROSSINGS) \
	  -D wiring=rc -j $(CROSSING_JOBS) --out build/crossings-rectifier

# the rectifier's datasheet figures, outside CI: extracted capacitance and netlist size
# (C only against R and C, with one timed transient each), and the layout picture
rectifier-sheet: views
	$(PY) benches/extraction.py doc/rectifier/extraction.rst
	$(PY) doc/picture.py build/gds/rectifier.gds doc/rectifier/layout.png

# the comparator's datasheet runs, outside CI with CHECK_JOBS runs at once: the offset over 30
# samples at the extreme corners and over 300 at tt, and the trip points against REF's level
REFS := 0.1,0.15,0.2,0.3,0.4,0.5,0.6,0.7,0.8,1.0,1.2
comparator-sheet: views
	$(SIGNOFF) sim signoff/wakeup.toml offset --corner ss_cold,ff_hot --samples 30 -j $(CHECK_JOBS) \
	  --out build/offset-corners
	$(SIGNOFF) sim signoff/wakeup.toml offset --corner tt --samples 300 --at vdd=1.0 -j $(CHECK_JOBS) \
	  --out build/offset-300
	$(SIGNOFF) sim signoff/wakeup.toml comparator offset --corner ss_cold,tt,ff_hot --samples 0 \
	  --at vdd=1.0,1.8 -j $(CHECK_JOBS) --out build/comparator-figures
	@# a level of REF beyond the comparator's range gives no figure, which is what this run looks for
	-$(SIGNOFF) sim signoff/wakeup.toml offset --corner ss_cold,tt,ff_hot --samples 0 --at vdd=1.0,1.8 \
	  --at ref=$(REFS) -j $(CHECK_JOBS) --out build/comparator-range

# the boost network centred on the extracted rectifier with its tubs at ss_cold, which every rectifier bench
# reads from benches/network.toml, and the benches' figures against second simulations and hand
# estimates in doc/rectifier/checks.rst, both outside CI with CHECK_JOBS runs at once
CHECK_JOBS ?= $(shell nproc)
network: views
	$(PY) -m measure.centre

rectifier-checks: views
	$(PY) benches/checks.py --jobs $(CHECK_JOBS) doc/rectifier/checks.rst

# sensitivity on the R and C extraction with its tubs, one group of wiring resistors kept at a
# time, outside CI with CHECK_JOBS runs at once
resistance: views
	$(PY) benches/resistance.py --jobs $(CHECK_JOBS) doc/rectifier/resistance.rst

# the rectifier's long forms against its short forms, its short forms on Magic's netlist alone and
# the layout budget at the RF pin, with the tubs, outside CI, LONG_JOBS runs at once
LONG_JOBS ?= $(shell nproc)
# on the R and C extraction, whichever wiring CI signs off
long: views
	$(SIGNOFF) extract signoff/rectifier.toml -D wiring=rc rectifier --to build/extracted-rc --out build/extracted-rc/log
	$(PY) benches/long.py --jobs $(LONG_JOBS) --netlist build/extracted-rc/rectifier.spice doc/rectifier/long.rst

# stage and size study, outside CI; STUDY_JOBS points run at once, one ngspice thread each
STUDY_JOBS ?= $(shell nproc)
STAGES ?= 4
WIDTH ?= 40
LENGTH ?= 0.15
CORNER ?= ss_cold

$(VENV)/study-installed: $(VENV)/installed
	$(PY) -m pip install --quiet --disable-pip-version-check -e ".[test,study]"
	touch $@

# the sweep at ss_cold, its leading points at tt and ff_hot, the body and device variants, the
# chosen design, its layout budget and the efficiency against width, then the checks and pages;
# the budget takes the chosen design from study/results/chosen.toml

study: $(VENV)/study-installed
	$(PY) -m study.netlists
	$(PY) -m study.sweep --jobs $(STUDY_JOBS)
	$(PY) -m study.sweep --corner tt --leading --jobs $(STUDY_JOBS)
	$(PY) -m study.sweep --corner ff_hot --leading --jobs $(STUDY_JOBS)
	$(PY) -m study.variants --kinds isolated substrate pfet compensated --jobs $(STUDY_JOBS)
	$(PY) -m study.variants --kinds auxiliary --jobs $(STUDY_JOBS)
	$(PY) -m study.chosen --jobs $(STUDY_JOBS)
	$(PY) -m study.budget --part budget --jobs $(STUDY_JOBS)
	$(PY) -m study.budget --part width --jobs $(STUDY_JOBS)
	$(PY) -m study.crosscheck
	$(PY) -m study.crosscheck --stages 2 --width 40 --length 0.3 --corner ff_hot --held
	$(PY) -m study.report

study-point: $(VENV)/installed
	$(PY) -m study.point --stages $(STAGES) --width $(WIDTH) --length $(LENGTH) --corner $(CORNER)

clean:
	rm -rf build
