# Pomelo model builds, run from the project root: make -f model/Makefile TARGET

OUT := build/model
PARAMS ?= tests/cases/model_params_typical.txt
VERILATOR_FLAGS := --binary --timing -Wall

.PHONY: model-icarus model-bench model-trim model-chip model-verilator model-tests

# Build every bench in Icarus
model-icarus:
	mkdir -p $(OUT)
	iverilog -g2012 -o $(OUT)/lpf_tb.vvp model/pomelo_lpf.sv model/pomelo_lpf_tb.sv
	iverilog -g2012 -o $(OUT)/trim_tb.vvp model/pomelo_lpf.sv model/pomelo_trim_tb.sv
	iverilog -g2012 -o $(OUT)/chip_tb.vvp model/pomelo_lpf.sv model/pomelo_chip_tb.sv

# Run the self-checking bench on a parameter file
model-bench: model-icarus
	vvp -n $(OUT)/lpf_tb.vvp +model_params=$(PARAMS)

# Run the trim bench and its points off the fit on a parameter file
model-trim: model-icarus
	vvp -n $(OUT)/trim_tb.vvp +model_params=$(PARAMS)

# Hold the model on the PTAT reference to the transistor points in a parameter file
CHIP_PARAMS ?= tests/cases/model_params_tt_run.txt
model-chip: model-icarus
	vvp -n $(OUT)/chip_tb.vvp +model_params=$(CHIP_PARAMS)

# Build every bench in Verilator
model-verilator:
	verilator $(VERILATOR_FLAGS) --top-module pomelo_lpf_tb -Mdir $(OUT)/verilator_lpf -o lpf_tb \
	  model/pomelo_lpf.sv model/pomelo_lpf_tb.sv
	verilator $(VERILATOR_FLAGS) --top-module pomelo_trim_tb -Mdir $(OUT)/verilator_trim -o trim_tb \
	  model/pomelo_lpf.sv model/pomelo_trim_tb.sv
	verilator $(VERILATOR_FLAGS) --top-module pomelo_chip_tb -Mdir $(OUT)/verilator_chip -o chip_tb \
	  model/pomelo_lpf.sv model/pomelo_chip_tb.sv

# Run every model test in both simulators
model-tests:
	bash tests/model/run_model_tests.sh
