export PDK := ihp-sg13g2
export PYTHONPATH := src

PYTHON ?= python3

.PHONY: all gallery extract views test remeasure wideline signoff check clean

all: extract

gallery:
	$(PYTHON) -m dubtank.gallery build --out build
	$(PYTHON) -m dubtank.inductor.subckt --out build/models/inductor2.spice

# Each spiral's own extracted netlist, from its GDS as re-measured
extract: gallery
	$(PYTHON) -m dubtank.gallery extract --out build

# Refresh the committed schematics and the spiral model from a fresh build
views: gallery
	cp build/cells/spiral_*.spice cells/
	cp build/models/inductor2.spice models/

test:
	$(PYTHON) -m pytest

remeasure: gallery
	$(PYTHON) -m dubtank.gallery remeasure --out build

# Our own wide-line spacing check, with TM2.bR applied inside the IND area too
wideline: gallery
	$(PYTHON) -m dubtank.rules.wide_line build/gds/*.gds

signoff: extract
	signoff run signoff/gallery.toml
	signoff run signoff/vco_core.toml

check: test remeasure wideline signoff

clean:
	rm -rf build
