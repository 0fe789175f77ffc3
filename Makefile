# ------------------------------------------------------------------------------
# Makefile  Build, views and checks of the zolp library
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff

.PHONY: all gds views test signoff check band-trial clean

# Library
all: gds

gds:
	$(PYTHON) -m zolp --gds build/gds --lef build/lef

# Committed LEF from the last build
views: gds
	cp build/lef/*.lef lef/

# Checks
test:
	$(PYTHON) -m pytest -q tests

signoff: gds
	$(SIGNOFF) run signoff/zolp.toml

check: gds test signoff

# Row template trial, run by hand, results in doc/row_template.rst
band-trial: gds
	$(PYTHON) benches/band_trial/run.py

clean:
	rm -rf build
