# ----------------------------------------------------------------------------
# config.mk : ORFS configuration of the controller
# ----------------------------------------------------------------------------

export DESIGN_NAME      = control
export DESIGN_NICKNAME  = control
export PLATFORM         = ihp-sg13g2

ORFS_DIR               := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR            := $(abspath $(ORFS_DIR)/../..)
KIT_LIB                 = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export VERILOG_FILES      = $(PROJECT_DIR)/rtl/control.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(ORFS_DIR)/constraint.sdc

# SDC_FILE is unset by the time the CTS hook runs, so the hook reads this one.
export CONTROL_SDC        = $(ORFS_DIR)/constraint.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# Repair at both corners, from the kit's Liberty that sign-off reads too.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES      = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

# Core edges on the 0.48 site and 3.78 row grid, so the floorplan keeps them
export DIE_AREA           = 0 0 120.00 120.12
export CORE_AREA          = 17.76 18.90 102.24 102.06
export PLACE_DENSITY      = 0.55

export MAKE_TRACKS        = $(ORFS_DIR)/make_tracks.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------

# The Liberty fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Port delays count from the tree's mean arrival, so timing is repaired in
# the hook once the SDC has been read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(ORFS_DIR)/post_cts.tcl

# ----------------------------------------------------------------------------
# Routing and fill
# ----------------------------------------------------------------------------

export FASTROUTE_TCL      = $(ORFS_DIR)/fastroute.tcl
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
