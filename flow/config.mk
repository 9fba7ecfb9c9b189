# nicaf_ctrl on ihp-sg13g2

here := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = nicaf_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(here)/../rtl/nicaf_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(here)/constraint.sdc

# corners and hold repair
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# The platform's power grid needs a core of about 54 um each way for its
# TopMetal straps (PDN-0185 below that), although the placed cells take only
# about 450 um2. The core's corners sit on the 0.48 by 0.42 um track grid and
# on whole rows of 3.78 um, and the margin of about 18 um holds the rings.
export DIE_AREA = 0 0 92.64 98.28
export CORE_AREA = 18.24 18.90 74.40 79.38

# routing
export MAKE_TRACKS = $(here)/make_tracks.tcl
export FASTROUTE_TCL = $(here)/fastroute.tcl

# Fill without the platform's decap cells, which are not clean when placed
# after detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
