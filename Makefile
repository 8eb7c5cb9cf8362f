PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
SIGNOFF ?= signoff

.PHONY: all views test check signoff-primitives signoff-rectifier crossings clean

all: views signoff-rectifier

# project's own python, with the kit-facing klayout of the system when present
$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

# xschem needs a .xschem folder in HOME before it runs
views: $(VENV)/installed
	mkdir -p "$(HOME)/.xschem"
	$(PY) -m gwarn.views build

test: views
	cd $(CURDIR) && $(PY) -m pytest -q

signoff-primitives: views
	$(SIGNOFF) run signoff/primitives.toml

signoff-rectifier: views
	$(SIGNOFF) run signoff/rectifier.toml

check: test signoff-primitives signoff-rectifier

# corners that the ranges allow beyond the signed-off three, run outside CI
CROSSINGS := ss_cold_lowrc,ff_hot_highrc,ff_hot_lowvdd,ss_hot,sf_cold,sf_hot,fs_cold,fs_hot
crossings: views
	$(SIGNOFF) sim signoff/primitives-crossings.toml mirror pair --corner $(CROSSINGS) --out build/crossings

clean:
	rm -rf build
