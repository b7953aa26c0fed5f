# Pomelo build and checks

SIGNOFF ?= signoff
CONFIG := signoff/pomelo.toml

.PHONY: all filter generated cases signoff check clean

all: check

# Run the trimmed filter at typical
filter:
	$(SIGNOFF) sim $(CONFIG) trim --corner tt
	$(SIGNOFF) sim $(CONFIG) ac --corner tt

# Check generated cells against their generators
generated:
	python3 cells/generate_bias.py | diff - cells/pomelo_bias.spice

# Test the measurement code on known signals
cases:
	bash tests/run_cases.sh

# Sign off every configuration
signoff:
	$(SIGNOFF) run $(CONFIG)

check: generated cases signoff

clean:
	rm -rf build spec
