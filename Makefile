# Pomelo build and checks

SIGNOFF ?= signoff
CONFIG := signoff/pomelo.toml

.PHONY: all filter cases signoff check clean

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

clean:
	rm -rf build spec
