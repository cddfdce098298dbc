# Controller on ASAP7
# SLOTUNE_ROOT is the project's root, which benches/flow.py exports, since the flow runs in its own folder.

export PLATFORM    = asap7
export DESIGN_NAME = slotune_ctrl

export VERILOG_FILES      = $(sort $(wildcard $(SLOTUNE_ROOT)/rtl/slotune_*.sv))
export SDC_FILE           = $(SLOTUNE_ROOT)/flow/constraint.sdc
export SLOTUNE_SDC        = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 1

# Synthesise at the slow corner, repair at both
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Floorplan
# A site of padding either side of each cell lets the detailed router finish without a long stubborn-tile pass.
export CORE_UTILIZATION = 45
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2

# Timing repair
export SETUP_SLACK_MARGIN     = 20
export HOLD_SLACK_MARGIN      = 20
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SLOTUNE_ROOT)/flow/post_cts.tcl

export NUM_CORES = 2
