# Pomelo build and checks

SIGNOFF ?= signoff
CONFIG := signoff/pomelo.toml

.PHONY: all filter cases layout signoff check crossings clean

all: check

# Run the trimmed filter at typical
filter:
	$(SIGNOFF) sim $(CONFIG) trim --corner tt
	$(SIGNOFF) sim $(CONFIG) ac --corner tt

# Test the measurement code on known signals
cases:
	bash tests/run_cases.sh

# Draw section 3 and its picture
PYTHON_EXE ?= python3
layout:
	$(PYTHON_EXE) layout/pomelo_sect3.py build/layout/pomelo_sect3.gds

# Sign off every configuration
signoff: layout
	$(SIGNOFF) run signoff/pomelo_sect3.toml
	$(SIGNOFF) run $(CONFIG)

check: cases signoff

# Run the whole filter's short benches at the crossings, outside CI
crossings:
	bash crossings/run_crossings.sh

clean:
	rm -rf build spec
