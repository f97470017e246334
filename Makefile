export PDK := ihp-sg13g2
export PYTHONPATH := src

PYTHON ?= python3

.PHONY: all gallery extract tank views test remeasure wideline signoff check study clean

all: extract tank

gallery:
	$(PYTHON) -m dubtank.gallery build --out build
	$(PYTHON) -m dubtank.inductor.subckt --out build/models/inductor2.spice

# Each spiral's own extracted netlist, from its GDS as re-measured
extract: gallery
	$(PYTHON) -m dubtank.gallery extract --out build

# The tank spiral for specs/vco_core.toml, by the optimiser on the kit's stack
tank:
	$(PYTHON) -m dubtank.vco.tank --out build/tank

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

# The generated notes of doc/; the optimiser study gates nothing
study:
	$(PYTHON) benches/optimiser_study.py --out doc/optimiser_study.md
	$(PYTHON) benches/jenei_greenhouse.py --out doc/jenei_greenhouse.md

clean:
	rm -rf build
