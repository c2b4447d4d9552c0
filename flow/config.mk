# ilfd_trim on sky130hd
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ilfd_trim
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_DIR)/rtl/ilfd_trim.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export POST_SYNTH_TCL = $(FLOW_DIR)/keep.tcl

# Keep the clock gate at its size. The clock tree builder must reconnect its
# clock pin, so the gate cannot be marked dont_touch.
export DONT_USE_CELLS += sky130_fd_sc_hd__dlclkp_2 sky130_fd_sc_hd__dlclkp_4

# Leave out the larger adders and reset flip-flops. The router spends 3 to 6 s
# of CPU time finding pin access on each of them, for little gain in timing.
export DONT_USE_CELLS += sky130_fd_sc_hd__fa_2 sky130_fd_sc_hd__fa_4 \
    sky130_fd_sc_hd__ha_2 sky130_fd_sc_hd__ha_4 \
    sky130_fd_sc_hd__dfrtp_2 sky130_fd_sc_hd__dfrtp_4

# Synthesis aims at the reference clock, where nearly all the logic lies
export ABC_CLOCK_PERIOD_IN_PS = 20000
export ABC_AREA = 1

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and repair. Cells are padded by two sites, which halves the
# router's violations in its first pass and saves it passes.
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.45
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

