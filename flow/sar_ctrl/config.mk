# SAR calibration controller on the stock OpenROAD flow for ihp-sg13g2
here := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
kit_lib := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(here)/../../rtl/sar_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(here)/constraint.sdc

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(kit_lib)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(kit_lib)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The power ring sits outside the core, so the core keeps 20 um from each die edge.
export DIE_AREA = 0 0 145 145
export CORE_AREA = 20 20 125 125
export MAKE_TRACKS = $(here)/make_tracks.tcl

# clock tree
# Liberty limits every net to a fanout of 8, the clock tree's leaves and root included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(here)/fastroute.tcl
export OR_SEED = 42

# Decap cells break rule M1.b in the kit's DRC, so the rows are filled with fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
