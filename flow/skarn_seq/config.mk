export DESIGN_NAME = skarn_seq
export PLATFORM    = ihp-sg13g2

export SKARN_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(SKARN_FLOW)/../../rtl/skarn_seq.sv
export SDC_FILE      = $(SKARN_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the kit's own Liberty, which is newer than the platform's copy
export KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# repair sees the slow setup and the fast hold
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# the power ring needs a core of 100 um
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.35

# the Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid
export MAKE_TRACKS   = $(SKARN_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(SKARN_FLOW)/fastroute.tcl

# decap cells break M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
