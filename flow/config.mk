# idac_digital flow settings

ifeq ($(PROJECT_ROOT),)
  $(error PROJECT_ROOT must point at the project, as flow/run.sh sets it)
endif

export DESIGN_NAME = idac_digital
export DESIGN_NICKNAME = idac_digital
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/logic/idac_digital.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# Time at both Liberty corners of the logic supply
KIT_LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib

# Size the core
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# Repair with some margin
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# Build the clock tree within the fanout limit of 8
# On a core this small, buffers 100 um apart leave the root driving all 16
# leaf buffers, so the tree gets a buffer every 20 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 20

# Route on the cell grid
# The platform's tracks miss the 0.48 by 0.42 grid of the cells, which slows
# detailed routing.
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
