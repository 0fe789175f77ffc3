# ------------------------------------------------------------------------------
# Makefile  Build, views and checks of the zolp library
# ------------------------------------------------------------------------------

PYTHON   ?= python3
SIGNOFF  ?= signoff
OPENROAD ?= openroad

.PHONY: all gds lib verilog datasheets block views test signoff check band-trial clean

# Library
all: gds lib verilog datasheets block

gds:
	$(PYTHON) -m zolp --gds build/gds --lef build/lef

# Liberty at tt and ss from ngspice on the netlists of signoff extract
lib: gds
	$(PYTHON) -m zolp.characterise --out build/lib

# Verilog models, specify delays from the committed Liberty
verilog:
	$(PYTHON) -m zolp.verilog --out build/verilog

# Datasheets from the committed Liberty and LEF
datasheets:
	$(PYTHON) -m zolp.datasheet --out build/doc/cells

# Routed block of every row cell
block: gds
	mkdir -p build/block
	$(OPENROAD) -exit -no_init flow/zolp_rowtest.tcl > build/block/zolp_rowtest.log 2>&1 \
	    || { tail -n 5 build/block/zolp_rowtest.log; exit 1; }
	$(PYTHON) flow/merge_gds.py

# Committed views from the last build, in the order each depends on the last
views: gds lib
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	$(MAKE) verilog datasheets
	cp build/verilog/*.v verilog/
	mkdir -p doc/cells
	cp build/doc/cells/*.rst doc/cells/

# Checks
test:
	$(PYTHON) -m pytest -q tests

signoff: gds lib verilog block
	$(SIGNOFF) run signoff/zolp.toml

check: gds lib verilog datasheets block test signoff

# Row template trial, run by hand, results in doc/row_template.rst
band-trial:
	$(PYTHON) -m zolp.trial
	$(SIGNOFF) run benches/band_trial/trial.toml --only drc,lvs
	$(SIGNOFF) extract benches/band_trial/trial.toml zolp_trial_railtie zolp_trial_welltie -j 2 \
	    --out build/band_trial/extract --to build/band_trial/extracted
	$(PYTHON) benches/band_trial/run.py

clean:
	rm -rf build
