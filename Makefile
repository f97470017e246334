export PDK := ihp-sg13g2

# PYTHON ENVIRONMENT
# Every target runs in build/venv. PYTHONPATH stays relative, so that signoff's copy of the tree under a planted fault
# imports its own patched src and not the editable install of this one.
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PYTHONPATH := src

.PHONY: all venv gallery extract tank views test remeasure wideline ringcheck latchup signoff check study clean

all: extract tank

# The environment is made again when pyproject.toml differs from the copy kept inside it or its Python is gone.
# Its own python3.11 comes first on the PATH and is skipped as a base, since the rebuild removes it. A Python without
# ensurepip (Debian 12's python3.11 on Debian 13) takes pip from Debian's python3-pip-whl.
PIP_WHEEL = $(lastword $(sort $(wildcard /usr/share/python-wheels/pip-*.whl)))

venv:
	@cmp -s pyproject.toml $(VENV)/pyproject.toml && $(PYTHON) -c 'import gdstk, klayout.db' 2>/dev/null || { \
	    base=$$(for candidate in $$(which -a python3.11); do \
	        case $$candidate in $(CURDIR)/$(VENV)/*) continue;; esac; \
	        $$candidate -c 'import venv' 2>/dev/null && { echo $$candidate; break; }; done); \
	    [ -n "$$base" ] || { echo "make: no Python 3.11 with venv (Debian: python3.11-venv)"; exit 1; }; \
	    echo "make: $(VENV) from $$base"; \
	    rm -rf $(VENV) && \
	    if $$base -c 'import ensurepip' 2>/dev/null; then $$base -m venv $(VENV); \
	    elif [ -n "$(PIP_WHEEL)" ]; then $$base -m venv --without-pip $(VENV) && \
	        $(PYTHON) $(PIP_WHEEL)/pip install -q --disable-pip-version-check --no-index $(PIP_WHEEL); \
	    else echo "make: $$base has no ensurepip, and no pip wheel is in /usr/share/python-wheels"; exit 1; fi && \
	    $(PYTHON) -m pip install -q --disable-pip-version-check -e '.[test]' && \
	    cp pyproject.toml $(VENV)/pyproject.toml; }

gallery: venv
	$(PYTHON) -m dubtank.gallery build --out build
	$(PYTHON) -m dubtank.inductor.subckt --out build/models/inductor2.spice

# Each spiral's own extracted netlist, from its GDS as re-measured
extract: gallery
	$(PYTHON) -m dubtank.gallery extract --out build

# The tank spiral for specs/vco_core.toml, by the optimiser on the kit's stack
tank: venv
	$(PYTHON) -m dubtank.vco.tank --out build/tank

# Refresh the committed schematics and the spiral model from a fresh build
views: gallery
	cp build/cells/*.spice cells/
	cp build/models/inductor2.spice models/

test: venv
	$(PYTHON) -m pytest

remeasure: gallery
	$(PYTHON) -m dubtank.gallery remeasure --out build

# Our own wide-line spacing check, with TM2.bR applied inside the IND area too
wideline: gallery
	$(PYTHON) -m dubtank.rules.wide_line build/gds/*.gds

# Our own check that a closed tie ring with Cont surrounds each device group a gallery cell names
ringcheck: gallery
	$(PYTHON) -m dubtank.gallery ringcheck --out build

# Our own LU.b check: every N+ area outside a well within reach of a substrate tie
latchup: gallery
	$(PYTHON) -m dubtank.rules.latchup build/gds/*.gds

signoff: extract
	signoff run signoff/gallery.toml
	signoff run signoff/vco_core.toml

check: test remeasure wideline ringcheck latchup signoff

# The generated notes of doc/; the optimiser study gates nothing
study: venv
	$(PYTHON) benches/optimiser_study.py --out doc/optimiser_study.md
	$(PYTHON) benches/jenei_greenhouse.py --out doc/jenei_greenhouse.md

clean:
	rm -rf build
