# ------------------------------------------------------------------------------
# Makefile  Build, views and checks of the zolp library
# ------------------------------------------------------------------------------

PYTHON   ?= python3
SIGNOFF  ?= signoff
OPENROAD ?= openroad

.PHONY: all gds lib verilog datasheets block fifo decks views test signoff check checks band-trial clean

# Library
all: gds lib verilog datasheets block fifo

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

# Routed block of the four FIFOs, its GDS and its parasitics at tt and ss
block: gds
	$(PYTHON) -m zolp.fifo --netlists --out build/fifo
	mkdir -p build/block
	$(OPENROAD) -exit -no_init flow/zolp_fifos.tcl > build/block/zolp_fifos.log 2>&1 \
	    || { tail -n 5 build/block/zolp_fifos.log; exit 1; }
	$(PYTHON) flow/merge_gds.py
	$(OPENROAD) -exit -no_init flow/extract.tcl > build/block/extract.log 2>&1 \
	    || { tail -n 5 build/block/extract.log; exit 1; }

# FIFO netlists, token deck with the block's wires, and environment
fifo: block
	$(MAKE) decks

# The same from the last block, for the faults' copies, which keep it
decks:
	$(PYTHON) -m zolp.fifo --out build/fifo
	iverilog -o build/fifo/fifo_env.vvp benches/fifo_env.v

# Committed views from the last build, in the order each depends on the last
views: gds lib
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	$(MAKE) verilog datasheets
	cp build/verilog/*.v verilog/
	mkdir -p doc/cells
	cp build/doc/cells/*.rst doc/cells/

# Checks
test: gds block
	$(PYTHON) -m pytest -q tests

signoff: gds lib verilog block fifo
	$(SIGNOFF) run signoff/zolp.toml

# Run the tests and the block beside characterisation, to take their minutes
# off CI
check:
	$(MAKE) -j 3 checks

checks: gds lib verilog datasheets block fifo test signoff

# Row template trial, run by hand, results in doc/row_template.rst
band-trial:
	$(PYTHON) -m zolp.trial
	$(SIGNOFF) run benches/band_trial/trial.toml --only drc,lvs
	$(SIGNOFF) extract benches/band_trial/trial.toml zolp_trial_railtie zolp_trial_welltie -j 2 \
	    --out build/band_trial/extract --to build/band_trial/extracted
	$(PYTHON) benches/band_trial/run.py

clean:
	rm -rf build
