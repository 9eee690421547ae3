export DESIGN_NAME = dowsecv_loop
export PLATFORM = sky130hd

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export WORK_HOME ?= $(PROJECT_DIR)/build/flow
export NUM_CORES ?= 2

# sources
export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/logic/,dowsecv_loop.sv loop_filter.sv set_point.sv decimator.sv)
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# synthesis for area, because at 1 MHz the adders need no speed. Any value of SYNTH_OPERATIONS_ARGS
# drops the default Kogge-Stone carry map, and -nofsm finds no state machine here. SYNTH_ARGS = -noabc
# gave 23 % more cell area.
export ABC_AREA = 1
export SYNTH_OPERATIONS_ARGS = -nofsm

# repaired at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 80
export PLACE_DENSITY = 0.8
