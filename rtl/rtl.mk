# Calibration logic: simulation model, testbenches and synthesis check

IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys

RTL_DIR := build/rtl
LOGIC_DIR := build/logic
RTL_SOURCES := rtl/seldro_cal.sv
RING_MODEL := tb/seldro_ring_model.sv
MODEL_DIR := $(LOGIC_DIR)/model
MODEL_SOURCES := seldro/model.py seldro/blocks.py
MODEL_CORNERS := tt slow fast slow_cold
MODEL_TABLES := $(MODEL_CORNERS:%=$(MODEL_DIR)/%.txt)

.PHONY: rtl logic synth-check

# Model loaded by d_cosim
rtl: $(RTL_DIR)/seldro_cal.vvp

$(RTL_DIR)/seldro_cal.vvp: $(RTL_SOURCES)
	@mkdir -p $(RTL_DIR)
	$(IVERILOG) -g2012 -o $@ $(RTL_SOURCES)

$(LOGIC_DIR)/seldro_cal_tb.vvp: $(RTL_SOURCES) $(RING_MODEL) tb/seldro_cal_tb.sv
	@mkdir -p $(LOGIC_DIR)
	@echo "logic: compiling the calibration testbench"
	@$(IVERILOG) -g2012 -o $@ $^

$(LOGIC_DIR)/seldro_cal_reset_tb.vvp: $(RTL_SOURCES) $(RING_MODEL) tb/seldro_cal_reset_tb.sv
	@mkdir -p $(LOGIC_DIR)
	@echo "logic: compiling the reset test"
	@$(IVERILOG) -g2012 -o $@ $^

# Ring tables from the model and each corner's block runs
$(MODEL_TABLES): $(MODEL_DIR)/%.txt: $(MODEL_SOURCES) tests/cases/model/blocks_%.json
	@mkdir -p $(MODEL_DIR)
	@$(PYTHON) -m seldro.model table --corner $* --out $@

# Run both testbenches and print the figures
# Each testbench writes its results only after its last case, so a crash or
# an early stop leaves a result missing and the target fails without figures.
logic: $(LOGIC_DIR)/seldro_cal_tb.vvp $(LOGIC_DIR)/seldro_cal_reset_tb.vvp $(MODEL_TABLES)
	@rm -f $(LOGIC_DIR)/*.result
	@echo "logic: running the calibration testbench"
	@$(VVP) -n $(LOGIC_DIR)/seldro_cal_tb.vvp +result=$(LOGIC_DIR)/cases.result \
	  $(foreach corner,$(MODEL_CORNERS),+model_$(corner)=$(MODEL_DIR)/$(corner).txt)
	@echo "logic: running the reset test"
	@$(VVP) -n $(LOGIC_DIR)/seldro_cal_reset_tb.vvp \
	  +failures=$(LOGIC_DIR)/reset.result +unknown=$(LOGIC_DIR)/unknown.result
	@cases=$$(cat $(LOGIC_DIR)/cases.result) && \
	  reset=$$(cat $(LOGIC_DIR)/reset.result) && \
	  unknown=$$(cat $(LOGIC_DIR)/unknown.result) && \
	  for value in "$$cases" "$$reset" "$$unknown"; do \
	    expr "$$value" : '[0-9][0-9]*$$' > /dev/null || { echo "logic: unreadable result"; exit 1; }; \
	  done && \
	  echo "failures = $$((cases + reset))" && \
	  echo "unknown_outputs = $$unknown"

# Generic synthesis with Yosys
# abc can hang with a long TMPDIR, so /tmp is forced here.
synth-check:
	@mkdir -p $(RTL_DIR)
	@TMPDIR=/tmp $(YOSYS) -q -p "read_slang $(RTL_SOURCES); synth -top seldro_cal; tee -q -o $(RTL_DIR)/synth_stat.txt stat"
	@echo "synth-check: $$(awk '$$2 == "cells" { print $$1; exit }' $(RTL_DIR)/synth_stat.txt) cells"
