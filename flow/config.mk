export DESIGN_NAME = strumdac_ctrl
export DESIGN_NICKNAME = strumdac_ctrl
export PLATFORM = sky130hd

PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# the netlist that scripts/ctrl_to_spice.py maps for the transistor benches, not a second synthesis
export SYNTH_NETLIST_FILES = $(PROJECT_DIR)/build/ctrl/strumdac_ctrl.v
export SDC_FILE = $(PROJECT_DIR)/flow/strumdac_ctrl.sdc
export CTRL_SDC_FILE = $(SDC_FILE)

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 8 8 52 52
export PLACE_DENSITY = 0.45

# corners
# The kit has no Liberty at 1.2 to 1.32 V. ss_n40C_1v28 is its lowest-voltage slow
# library and ff_n40C_1v56 its lowest-voltage fast one, the nearest to 1.2 V and 1.32 V.
# Both are at -40 C. At these supplies cold is the slow temperature, so the slow corner
# errs towards setup pessimism, and 1.56 V makes the fast corner faster than the macro
# ever runs, which errs towards hold pessimism.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v56.lib

# repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1

# The selector, mode, power-down and trim drivers are kit cells chosen for their load and
# must reach the output pins themselves, so ports get no buffers and the drivers are not touched.
export DONT_BUFFER_PORTS = 1
export PRE_FLOORPLAN_TCL = $(PROJECT_DIR)/flow/keep_cells.tcl

# A dont_touch clock gate stops hold repair on load (RSZ-3009), so the gate is kept
# at its size by dont_use instead.
export DONT_USE_CELLS += sky130_fd_sc_hd__dlclkp_2 sky130_fd_sc_hd__dlclkp_4

# hooks
export PRE_DETAIL_PLACE_TCL = $(PROJECT_DIR)/flow/padding.tcl
export PRE_CTS_TCL = $(PROJECT_DIR)/flow/padding.tcl
export POST_CTS_TCL = $(PROJECT_DIR)/flow/post_cts.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PROJECT_DIR)/flow/padding.tcl
export PADDING_TCL = $(PROJECT_DIR)/flow/padding.tcl
