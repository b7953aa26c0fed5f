# Pomelo build and checks

SIGNOFF ?= signoff
CONFIG := signoff/pomelo.toml

.PHONY: all filter cases signoff check crossings clean

all: check

# Run the trimmed filter at typical
filter:
	$(SIGNOFF) sim $(CONFIG) trim --corner tt
	$(SIGNOFF) sim $(CONFIG) ac --corner tt

# Test the measurement code on known signals
cases:
	bash tests/run_cases.sh

# Sign off every configuration
signoff:
	$(SIGNOFF) run $(CONFIG)

check: cases signoff

# Run each block's shortest bench at the crossings, outside CI
CROSSINGS := crossings/pomelo_crossings.toml
crossings:
	for corner in slow_cold fast_hot_low slow_low_cap fast_high_cap; do \
	  for bench in trim loop wake; do \
	    echo "crossings: $$bench at $$corner"; \
	    $(SIGNOFF) sim $(CROSSINGS) $$bench --corner $$corner || exit 1; \
	  done; \
	done

clean:
	rm -rf build spec
