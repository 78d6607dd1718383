# OVECIM build
PYTHON ?= python3
CONFIG := signoff/ovecim.toml

.PHONY: setup test macro signoff clean

# install Python packages
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest

# run the project's own tests
test: setup
	cd tests && $(PYTHON) -m pytest -v

# run the macro bench at typical
macro: setup
	@test -f benches/macro.sp || { echo "error: benches/macro.sp is not built yet (see signoff/pending)"; exit 1; }
	signoff sim $(CONFIG) macro --corner typical

# run the whole sign-off
signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
