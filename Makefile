PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
SIGNOFF ?= signoff

.PHONY: all views test check signoff-primitives signoff-rectifier clean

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

clean:
	rm -rf build
