# NERCA controller on sky130hd

# Locate the sources from this file, since the stages run in other folders
CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
NERCA_ROOT := $(patsubst %/,%,$(dir $(CONFIG_DIR)))

export DESIGN_NAME = nerca_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(addprefix $(NERCA_ROOT)/rtl/,nerca_clock_gate.sv nerca_seq.sv nerca_col.sv nerca_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang

# Keep the sequencer and the column apart, so that instance names carry their module
export SYNTH_HIERARCHICAL = 1
export SYNTH_MINIMUM_KEEP_SIZE = 0
export SDC_FILE = $(CONFIG_DIR)/nerca_ctrl.sdc

# Keep every run product under build/
export WORK_HOME ?= $(NERCA_ROOT)/build/flow

# Floorplan at about half utilisation
export DIE_AREA = 0 0 90 90
export CORE_AREA = 5.52 5.44 84.18 84.32
export PLACE_DENSITY = 0.5

# Buffer the ports with a plain buffer, since the resizer's own pick is a delay buffer
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Build the tree from clk alone, of small buffers and without dummy loads
# Left to itself, the tree builder puts clkbuf_16 trees on the column's gated clocks and on
# cmp_clk, each driving 2 to 8 pins, and they took more energy than the column's registers.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets clk -dont_use_dummy_load \
    -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4}

# Repair after the tree in post_cts.tcl, which reads the constraints again with the tree built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CONFIG_DIR)/post_cts.tcl
export NERCA_SDC_FILE = $(SDC_FILE)

# Fix the router's seed
export OR_SEED = 42
