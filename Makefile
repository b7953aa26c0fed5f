# Pomelo build and checks

SIGNOFF ?= signoff
CONFIG := signoff/pomelo.toml

.PHONY: all filter cases model layout signoff plots-check check crossings sweeps plots clean

all: check

# Run the trimmed filter at typical
filter:
	$(SIGNOFF) sim $(CONFIG) trim --corner tt
	$(SIGNOFF) sim $(CONFIG) ac --corner tt

# Test the measurement code on known signals
cases:
	bash tests/run_cases.sh
	python3 tests/model_params/run_tests.py

# Test the model in Icarus and Verilator
model:
	bash tests/model/run_model_tests.sh

# Draw section 3 and its picture
PYTHON_EXE ?= python3
layout:
	$(PYTHON_EXE) layout/pomelo_sect3.py build/layout/pomelo_sect3.gds

# Sign off every configuration
signoff: layout
	$(SIGNOFF) run signoff/pomelo_sect3.toml
	$(SIGNOFF) run $(CONFIG)

check: cases model signoff plots-check

# Run the whole filter's short benches at the crossings, outside CI
crossings:
	bash crossings/run_crossings.sh

# Sweep the bandwidth over every code and the model's HD3, outside CI
sweeps:
	bash sweeps/run_sweeps.sh

# Draw the datasheet plots from the sign-off run and the sweeps
plots:
	python3 doc/plots/make_plots.py

# Draw the plots of the sign-off run alone into build, to check the generator
plots-check:
	python3 doc/plots/make_plots.py --signoff-only --out build/plots

clean:
	rm -rf build spec
