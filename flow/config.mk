export PLATFORM    = asap7
export DESIGN_NAME = rx_logic

export VERILOG_FILES      = $(RX_ROOT)/rtl/rx_pkg.sv $(filter-out %/rx_pkg.sv,$(sort $(wildcard $(RX_ROOT)/rtl/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(RX_ROOT)/flow/rx_logic.sdc
export RX_SDC             = $(SDC_FILE)

# CORNERS
# Synthesis maps at the slow corner; the flow times and repairs slow and fast together.
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 20

# FLOORPLAN
export CORE_UTILIZATION  ?= 40
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY     ?= 0.60

# CLOCK TREE
# The SDC is read again once the tree is built, so repair works on propagated clocks.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(RX_ROOT)/flow/post_cts.tcl

# REPAIR
# Timing repair works on the worst path only and skips its last gasp, to keep the run to a few
# minutes.
export TNS_END_PERCENT = 0
export SKIP_LAST_GASP  = 1

export POST_FINAL_REPORT_TCL = $(RX_ROOT)/flow/final_report.tcl
