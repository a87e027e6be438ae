# Calibration logic: OpenROAD flow on sky130hd

FLOW_CORES ?= 2

.PHONY: flow

# Run the flow from an empty build/flow and print the figures
flow:
	@FLOW_CORES=$(FLOW_CORES) flow/run_flow.sh
