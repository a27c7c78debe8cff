# Ingmix build and checks

CONFIG := signoff/ingmix.toml
CORNER ?= tt
CORNERS := tt ss_cold ff_hot
BLOCKS := rf_balun gm lo_balun core load if_buffer bias

.PHONY: all test unit signoff conversion bench blocks headroom compression lock clean

all: test

# Run the unit tests, then every sign-off check
test: unit signoff

unit:
	@echo "make: unit tests of the measurement"
	python3 -m pytest -v tests

signoff:
	@echo "make: signoff run $(CONFIG)"
	signoff run $(CONFIG)

# Run the conversion bench at one corner, without mismatch samples
conversion:
	signoff sim $(CONFIG) conversion --corner $(CORNER) --samples 0

# Run any bench of the configuration at one corner
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run every block bench at one corner
blocks:
	@for block in $(BLOCKS); do scripts/run_block.sh $$block $(CORNER) || exit 1; done

# Print VDS minus Vdsat of the signal stack at every corner
headroom:
	@for corner in $(CORNERS); do scripts/run_block.sh headroom $$corner || exit 1; done

# Sweep the input level in both ranges, outside CI
compression:
	scripts/run_block.sh compression $(CORNER)

# Compare the limits with the locked copy
lock:
	signoff lock

clean:
	rm -rf build
