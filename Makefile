# ------------------------------------------------------------------------------
# Makefile  Build, views and checks of the zolp library
# ------------------------------------------------------------------------------

PYTHON   ?= python3
SIGNOFF  ?= signoff
OPENROAD ?= openroad

.PHONY: all gds block views test signoff check band-trial clean

# Library
all: gds block

gds:
	$(PYTHON) -m zolp --gds build/gds --lef build/lef

# Routed block of every row cell
block: gds
	mkdir -p build/block
	$(OPENROAD) -exit -no_init flow/zolp_rowtest.tcl > build/block/zolp_rowtest.log 2>&1 \
	    || { tail -n 5 build/block/zolp_rowtest.log; exit 1; }
	$(PYTHON) flow/merge_gds.py

# Committed LEF from the last build
views: gds
	cp build/lef/*.lef lef/

# Checks
test:
	$(PYTHON) -m pytest -q tests

signoff: gds block
	$(SIGNOFF) run signoff/zolp.toml

check: gds block test signoff

# Row template trial, run by hand, results in doc/row_template.rst
band-trial:
	$(PYTHON) -m zolp.trial
	$(SIGNOFF) run benches/band_trial/trial.toml --only drc,lvs
	$(SIGNOFF) extract benches/band_trial/trial.toml zolp_trial_railtie zolp_trial_welltie -j 2 \
	    --out build/band_trial/extract --to build/band_trial/extracted
	$(PYTHON) benches/band_trial/run.py

clean:
	rm -rf build
