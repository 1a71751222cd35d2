# lt_cal on sky130hd

export DESIGN_NAME = lt_cal
export PLATFORM = sky130hd

# Locate the project from this file
LT_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LT_ROOT := $(patsubst %/,%,$(dir $(LT_FLOW_DIR)))

export VERILOG_FILES = $(LT_ROOT)/rtl/lt_cal.sv
export SDC_FILE = $(LT_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Slow and fast corners
# At 1.60 V the cold slow corner is slower than the hot one (the cells show
# inverse temperature dependence), so it stands for the slow side.
LT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 4.6 5.44 55.2 54.4
export PLACE_DENSITY = 0.5

# Repair hold with some room
# The flow estimates parasitics until it routes, so a hold path repaired to
# exactly zero can come out negative once the final layout is extracted.
export HOLD_SLACK_MARGIN = 0.1
