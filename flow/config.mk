# OpenROAD-flow-scripts configuration of zh_sinc3 on sg13g2_stdcell

export DESIGN_NAME = zh_sinc3
export DESIGN_NICKNAME = zh_sinc3
export PLATFORM = ihp-sg13g2

export ZH_FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export ZH_ROOT := $(abspath $(ZH_FLOW_DIR)/..)

export VERILOG_FILES = $(ZH_ROOT)/rtl/zh_sinc3.sv
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1
export SDC_FILE = $(ZH_FLOW_DIR)constraint.sdc

# The flow unsets SDC_FILE before the tree is built, so the post-CTS repair
# reads the constraints under this name.
export ZH_SDC_FILE = $(SDC_FILE)

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export DIE_AREA = 0 0 240 240
export CORE_AREA = 20 20 220 220
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(ZH_FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(ZH_FLOW_DIR)fastroute.tcl

# Liberty limits every net to a fanout of 8, the clock tree included
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ZH_FLOW_DIR)post_cts.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
