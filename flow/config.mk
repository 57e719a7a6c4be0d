# Synthesizer logic on sky130hd
export DESIGN_NAME = synth_logic
export DESIGN_NICKNAME = synth_logic
export PLATFORM = sky130hd

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/rtl/, reset_sync.sv lfsr.sv modulator.sv fdiv_counter.sv \
	registers.sv sequencer.sv bank_search.sv pump_trim.sv lock_detect.sv synth_logic.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Time both ends of the kit's Liberty: slow at 1.60 V and 100 C, fast at 1.95 V and -40 C
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Leave the gate mapping to the flow's own abc speed pass, after its adder map
export SYNTH_ARGS = -noabc

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.5
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100
export OR_SEED = 1

# Report slack and P timing at each corner alone
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl
