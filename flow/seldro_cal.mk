# SELDRO calibration logic, OpenROAD flow configuration

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
HD_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = seldro_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/seldro_cal.sv
export SDC_FILE = $(FLOW_DIR)/seldro_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# Synthesis
# The kit's half-adder cells left the div4 counter 0.6 ns short of its
# 2.4 ns period at the slow corner, so ABC maps the incrementer instead.
export ADDER_MAP_FILE :=

# ABC would otherwise take the first period in the SDC (ref_clk), so it is
# given the div4 period in ps.
export ABC_CLOCK_PERIOD_IN_PS = 2400

# Timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# Floorplan
export CORE_UTILIZATION = 40

# Slack by corner and clock for the report reader
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
