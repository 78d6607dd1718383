# OVECIM build
PDK_ROOT ?= /opt/pdk
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)
CONFIG := signoff/ovecim.toml

.PHONY: setup test stimulus layout layout-png plots macro signoff crossings seeds clean

# install Python packages into a virtual environment, because a Debian python3 refuses pip
setup: $(VENV)/.installed

$(VENV)/.installed:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest
	touch $@

# run the measurement code tests
test: setup
	cd tests && ../$(PYTHON) -m pytest -v

# draw the subtree, its all-28T twin and tree8
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
GDS := build/gds/subtree4.gds build/gds/subtree4_28t.gds build/gds/tree8.gds
layout: $(GDS)

# The kit's PCell library writes fixed file names into the temporary folder, so
# each run gets its own folder to keep parallel builds apart.
$(GDS) &: layout/tree8.py
	TMPDIR=$$(mktemp -d) $(KLAYOUT) -r layout/tree8.py -rd folder=build/gds

# render the drawn cells for the datasheet
layout-png: $(GDS)
	for cell in subtree4 subtree4_28t tree8; do \
	  $(KLAYOUT) -r layout/png.py -rd gds=build/gds/$$cell.gds -rd out=doc/$${cell}_layout.png || exit 1; \
	done

# draw the datasheet plots from a sign-off run's waveforms
RUN ?= build/signoff/ovecim/spec
plots: setup
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) -m measure.plots $(RUN) --out doc

# regenerate the macro bench stimulus
stimulus:
	$(PYTHON) -m measure.pattern
	$(PYTHON) -m measure.cosim stimulus

# run the macro bench at typical
macro: setup layout
	signoff sim $(CONFIG) macro --corner typical

# run the shortest benches at the crossings of the ranges, outside CI
crossings: setup layout
	$(PYTHON) -m measure.crossings crossings

# run the macro on fixed seeds at slow, sf and fs, outside CI
seeds: setup layout
	$(PYTHON) -m measure.crossings seeds --jobs 3 --cores 2

# run the whole sign-off
signoff: setup layout
	signoff run $(CONFIG)
	signoff run signoff/subtree4.toml
	signoff run signoff/tree8.toml

clean:
	rm -rf build

# measure the energy of each block at typical and write doc/energy.md from that run
.PHONY: energy
energy: setup layout
	$(PYTHON) -m measure.energy netlist --check
	signoff sim $(CONFIG) energy --corner typical
	$(PYTHON) -m measure.energy doc build/signoff/ovecim.sim.energy/spec
