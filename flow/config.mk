# ------------------------------------------------------------------------------
# config.mk  Sequencer design configuration for OpenROAD-flow-scripts
# ------------------------------------------------------------------------------
# The flow includes this file from its own folder, so paths are taken from the
# location of this file.

REDAC_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
REDAC_ROOT := $(abspath $(REDAC_FLOW)/..)
REDAC_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---- Design --------------------------------------------------------------------
export DESIGN_NAME        = redac_seq
export DESIGN_NICKNAME    = redac_seq
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(REDAC_ROOT)/rtl/redac_seq.sv $(REDAC_ROOT)/rtl/redac_word.sv
export SDC_FILE           = $(REDAC_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- Synthesis -----------------------------------------------------------------
# Prefix adders in place of the platform's ripple adders. A ripple carry costs
# about 0.7 ns a bit at the slow corner, which neither the word arithmetic nor
# the driver program can afford at 100 MHz. The flow needs the hierarchy kept
# for this.
export SWAP_ARITH_OPERATORS  = 1
export OPENROAD_HIERARCHICAL = 1

# ---- Corners -------------------------------------------------------------------
# Timing repair and the final reports see both corners. Synthesis maps on the
# platform's typical library.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(REDAC_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(REDAC_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---- Floorplan and placement ---------------------------------------------------
export CORE_UTILIZATION   = 45
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.65

# ---- Reports -------------------------------------------------------------------
# Unrouted nets and the slack at each corner, for scripts/flow.sh
export POST_FINAL_REPORT_TCL = $(REDAC_FLOW)/figures.tcl

# ---- Timing repair -------------------------------------------------------------
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.10
export TNS_END_PERCENT    = 100
