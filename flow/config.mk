# ------------------------------------------------------------------
# config.mk   OpenROAD flow settings for sram_ctrl
# ------------------------------------------------------------------

FLOW_FOLDER := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
KIT_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ==================================================================
# Design
# ==================================================================

export DESIGN_NAME        = sram_ctrl
export DESIGN_NICKNAME    = sram_ctrl
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_FOLDER)/../rtl/sram_ctrl.sv
export SDC_FILE           = $(FLOW_FOLDER)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ==================================================================
# Corners
# ==================================================================
# The platform carries an older copy of the typical Liberty, so every
# corner, synthesis included, reads the kit's own.

export LIB_FILES          = $(KIT_LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib

# Repair aims past zero, because the timing of each corner scales the
# flow's wiring parasitics by 12% either way.
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.10

# ==================================================================
# Floorplan and placement
# ==================================================================
# The core margin leaves room for the platform's power rings.

export DIE_AREA           = 0 0 100 100
export CORE_AREA          = 20 20 80 80
export PLACE_DENSITY      = 0.50

# The outputs drive blocks beside the logic, not pads, and a port buffer
# behind each flop costs 0.14 ns of the 0.45 ns that ACC may take.
export DONT_BUFFER_PORTS  = 1

# The platform's tracks are off the cells' 0.48 x 0.42 um grid, and one
# short then survived most router iterations.
export MAKE_TRACKS        = $(FLOW_FOLDER)/make_tracks.tcl

# ==================================================================
# Clock tree
# ==================================================================
# The Liberty fanout limit of 8 holds on the clock tree too.

export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ==================================================================
# Routing and fill
# ==================================================================

export FASTROUTE_TCL      = $(FLOW_FOLDER)/fastroute.tcl

# fill without the platform's decap cells
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
