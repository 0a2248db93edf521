# Roamac SAR logic on the stock OpenROAD flow (sg13g2_stdcell)
ROAMAC := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = roamac_sar
export DESIGN_NICKNAME = roamac_sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ROAMAC)/rtl/roamac_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(ROAMAC)/flow/roamac_sar.sdc
# The flow unsets SDC_FILE after synthesis; the post-CTS step reads the SDC by this name.
export ROAMAC_SDC = $(SDC_FILE)

# CORNERS
# Repair at both corners the column is timed at, with the kit's own Liberty.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
# Setup is repaired to 0.2 ns above zero: the repair's estimates before routing differ
# from the routed extraction by up to 0.15 ns.
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.2

# FLOORPLAN
export CORE_UTILIZATION = 60
export PLACE_DENSITY = 0.75
export IO_CONSTRAINTS = $(ROAMAC)/flow/pins.tcl
export MAKE_TRACKS = $(ROAMAC)/flow/tracks.tcl
export FASTROUTE_TCL = $(ROAMAC)/flow/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too: leaves of 8 at most, and a buffer every
# 100 um from the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ROAMAC)/flow/post_cts.tcl

# Fillers only: decap cells placed before detailed routing are not clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
