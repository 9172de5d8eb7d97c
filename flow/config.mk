# NERCA controller on sky130hd

# Locate the sources from this file, since the stages run in other folders
CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
NERCA_ROOT := $(patsubst %/,%,$(dir $(CONFIG_DIR)))

export DESIGN_NAME = nerca_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(addprefix $(NERCA_ROOT)/rtl/,nerca_clock_gate.sv nerca_seq.sv nerca_col.sv nerca_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CONFIG_DIR)/nerca_ctrl.sdc

# Keep every run product under build/
export WORK_HOME ?= $(NERCA_ROOT)/build/flow

# Floorplan
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.4 62.56
export PLACE_DENSITY = 0.5

# Buffer the ports with a plain buffer, since the resizer's own pick is a delay buffer
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Repair after the tree in post_cts.tcl, which reads the constraints again with the tree built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CONFIG_DIR)/post_cts.tcl
export NERCA_SDC_FILE = $(SDC_FILE)

# Fix the router's seed
export OR_SEED = 42
