# ----------------------------------------------------------------------
# config.mk   ORFS settings of the clock controller
# ----------------------------------------------------------------------
export DESIGN_NAME        = clkctl
export DESIGN_NICKNAME    = clkctl
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/clkctl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/clkctl/clkctl.sdc

# Timing at both library corners, with the kit's own Liberty
export KIT_LIB_DIR        = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export SLOW_LIB_FILES     = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES      = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
# The core is the least that takes the platform's TopMetal2 straps,
# inside a ring margin of at least 17.5 um.
export DIE_AREA           = 0 0 93.12 94.5
export CORE_AREA          = 17.76 18.9 75.36 75.6
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(PROJECT_ROOT)/flow/clkctl/tracks.tcl

# The pins are kept to the top and bottom edges. On the sides their
# Metal3 runs between the via stacks where the rails meet the ring, and
# the detailed router needed extra passes to clear a spacing error there.
export PLACE_PINS_ARGS    = -exclude left:* -exclude right:*

# Clock tree
# Liberty limits every net to a fanout of 8, the clock nets too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(PROJECT_ROOT)/flow/clkctl/post_cts.tcl
export CLKCTL_SDC         = $(PROJECT_ROOT)/flow/clkctl/clkctl.sdc

# Routing
export FASTROUTE_TCL      = $(PROJECT_ROOT)/flow/clkctl/fastroute.tcl
export OR_SEED            = 7

# The fill goes in after detailed routing. The decap cells carry Metal1
# inside the row that can clash with the routes, so only the fillers,
# whose metal is the rails alone, are used.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
