# Ingmix build and checks

CONFIG := signoff/ingmix.toml
CORNER ?= tt
CORNERS := tt,ss_cold,ff_hot
BLOCKS := block_rf_balun block_gm block_lo_balun block_core block_load block_if_buffer block_bias
CROSSINGS_CONFIG := crossings/ingmix.toml
CROSSINGS := ss_hot_lowvdd ff_hot_lowvdd ff_cold_highvdd
# The layout scripts need the klayout Python package
PYTHON ?= python3

.PHONY: all test unit layout plots signoff conversion bench blocks headroom compression twotone-high crossings lock clean model-test datasheet

all: test

# Run the unit tests and the model's testbench, draw the blocks, then every
# sign-off check
test: unit model-test layout signoff

unit:
	@echo "make: unit tests of the measurement and the model"
	python3 -m pytest -v tests

# Draw each drawn block from its schematic into build/gds/, with a LEF
# abstract of each block but the core in build/lef/
layout:
	@echo "make: drawing the core, the RF balun, the Gm and the bias bank"
	$(PYTHON) layout/core.py
	$(PYTHON) layout/rf_balun.py
	$(PYTHON) layout/gm.py
	$(PYTHON) layout/bias.py

# Render the drawn blocks for the docs
plots: layout
	@echo "make: plotting the layout"
	$(PYTHON) layout/plot.py build/gds/core.gds doc/core_layout.png --size 700
	$(PYTHON) layout/plot.py build/gds/core.gds doc/core_devices.png --size 700 --box -50 -148 50 -6
	for block in rf_balun gm bias; do \
	  $(PYTHON) layout/plot.py build/gds/$$block.gds doc/$${block}_layout.png --size 500 || exit 1; \
	done

# Sign off each drawn block alone, then the whole mixer on their extractions
signoff: layout
	@for block in core rf_balun gm bias; do \
	  echo "make: signoff run signoff/$$block.toml"; \
	  signoff run signoff/$$block.toml || exit 1; \
	done
	@echo "make: signoff run $(CONFIG)"
	signoff run $(CONFIG)

# Run the conversion bench at one corner, without mismatch samples
conversion: layout
	signoff sim $(CONFIG) conversion --corner $(CORNER) --samples 0

# Run any bench of the configuration at one corner
bench: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run every block bench at one corner, one simulation at a time
# The block benches are [[bench]] entries that no row reads, so signoff run
# skips them.
blocks: layout
	@echo "make: block benches at $(CORNER)"
	signoff sim $(CONFIG) $(BLOCKS) --corner $(CORNER) --samples 0 -j 1 --out build/blocks/$(CORNER)

# Print VDS minus Vdsat of the signal stack at every corner
# The bench probes devices by name, and an extraction renumbers them, so it
# always simulates the schematics.
headroom:
	@echo "make: headroom at $(CORNERS)"
	signoff sim $(CONFIG) headroom --corner $(CORNERS) --samples 0 --schematic -j 1 --out build/headroom

# Sweep the input level in both ranges, outside CI
compression: layout
	signoff sim $(CONFIG) compression --corner $(CORNER) --samples 0 --out build/compression/$(CORNER)

# Run the two-tone bench in the high range at one corner, outside CI
# The deck runs the low range unless its .param high_range is 1, and then
# prints iip3_high_dbm, which no row judges. twotone_high is the same deck
# under a name that no row reads, so the run exits 0; signoff run judges the
# low range's iip3_low_dbm alone.
twotone-high: layout
	signoff sim $(CONFIG) twotone_high --corner $(CORNER) --samples 0 --at high_range=1 --out build/twotone_high/$(CORNER)

# Run the conversion bench at the crossings that the locked corners miss
# The crossings are corners of crossings/ingmix.toml, outside CI.
crossings: layout
	@for corner in $(CROSSINGS); do \
	  echo "make: conversion at $$corner"; \
	  signoff sim $(CROSSINGS_CONFIG) conversion --corner $$corner --samples 0 --out build/crossings/$$corner || exit 1; \
	done

# Build the real-number model and run its self-checking testbench
model-test:
	@echo "make: model testbench"
	mkdir -p build/model
	iverilog -g2012 -o build/model/ingmix_tb.vvp model/ingmix.sv model/ingmix_tb.sv
	vvp -n build/model/ingmix_tb.vvp +ingmix_params=tests/cases/model_params.txt

# Plot the datasheet's figures from a finished sign-off run
# It reads the run and runs the model, so run make signoff first. RUN=FOLDER
# takes another run folder.
datasheet:
	@echo "make: datasheet plots"
	python3 doc/datasheet_plots.py $(RUN)

# Compare the limits with the locked copy
lock:
	signoff lock

clean:
	rm -rf build
