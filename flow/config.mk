#----------------------------------------------------------------------
# config.mk  bist_seq through the kit's stock OpenROAD flow (ORFS)
#----------------------------------------------------------------------
# scripts/flow.tcl passes this file as DESIGN_CONFIG (absolute path) and
# puts WORK_HOME under build/flow. The flow repairs both corners at once.
FLOW_DIR     := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
PROJECT_DIR  := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME     = bist_seq
export DESIGN_NICKNAME = bist_seq
export PLATFORM        = ihp-sg13g2

# two cores: the flow runs beside the simulations of a sign-off run
export NUM_CORES = 2

# read_slang, built into yosys: the enum, casts and always_ff as written.
# The kit's clock gate comes from its Liberty, not from the simulation model.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/bist_seq.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
# the SDC under a name of our own: SDC_FILE is unset when the post-CTS hook runs
export JAMSA_SDC          = $(FLOW_DIR)/constraint.sdc

# both stock corners in every repair (the typical one is not used)
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# about 60 cells: a fixed core, wide enough for the stock power ring and
# two TopMetal stripes
export DIE_AREA  = 0 0 120 120
export CORE_AREA = 25 25 95 95
export PLACE_DENSITY = 0.35

# tracks on the cells' grid, lighter layer adjustment (kit closing notes)
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# clock tree: Liberty's fanout limit of 8 binds leaves; the root buffers
# every 100 um
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# hold repair with margin; the tree's own repair is replaced by the
# post-CTS hook, which times the built tree with propagated clocks
export HOLD_SLACK_MARGIN      = 0.2
export SETUP_SLACK_MARGIN     = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# the metrics' report_checks -from the inputs is not needed: the slacks
# come from OpenSTA after the flow
export SKIP_REPORT_METRICS = 1
export USE_FILL            = 1
