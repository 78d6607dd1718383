# OVECIM build
PYTHON ?= python3
CONFIG := signoff/ovecim.toml

.PHONY: setup test stimulus macro signoff crossings seeds clean

# install Python packages
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest

# run the measurement code tests
test: setup
	cd tests && $(PYTHON) -m pytest -v

# regenerate the macro bench stimulus
stimulus:
	$(PYTHON) -m measure.pattern

# run the macro bench at typical
macro: setup
	signoff sim $(CONFIG) macro --corner typical

# run the shortest benches at the crossings of the ranges, outside CI
crossings: setup
	$(PYTHON) -m measure.crossings crossings

# run the macro on fixed seeds at slow, sf and fs, outside CI
seeds: setup
	$(PYTHON) -m measure.crossings seeds

# run the whole sign-off
signoff: setup
	signoff run $(CONFIG)

clean:
	rm -rf build
