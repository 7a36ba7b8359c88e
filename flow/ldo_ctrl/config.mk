# ORFS configuration of the range controller on ihp-sg13g2, run by scripts/flow.tcl

export DESIGN_NAME = ldo_ctrl
export PLATFORM    = ihp-sg13g2

export ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)
export VERILOG_FILES = $(ROOT)/rtl/ldo_ctrl.sv
export SDC_FILE      = $(ROOT)/flow/ldo_ctrl/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast libraries, both repaired
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# The power ring needs a core of at least 100 um, 20 um inside the die
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.5

# The liberty fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' own grid, which the platform's file misses
export MAKE_TRACKS   = $(ROOT)/flow/ldo_ctrl/make_tracks.tcl
export FASTROUTE_TCL = $(ROOT)/flow/ldo_ctrl/fastroute.tcl

# Decap cells break M1.b, so fill with filler cells only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1

# slack of each corner on its own, read by scripts/flow.tcl
export POST_FINAL_REPORT_TCL = $(ROOT)/flow/ldo_ctrl/corner_slack.tcl
