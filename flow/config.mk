# ------------------------------------------------------------------------------
# config.mk  stock-flow settings of bowref_tport on sky130hd
# ------------------------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME        = bowref_tport
export DESIGN_NICKNAME    = bowref_tport
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/bowref_tport.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# ---- corners
# Slow: ss at 1.60 V and -40 C, under VDDL's 1.62 V. At this supply the cells
# are slower cold than at 100 C (dfrtp_1 clock to Q 651 against 631 ps), so the
# missing 125 C view is faster still. Fast: ff at 1.95 V and -40 C, the kit's
# highest supply, 30 mV under VDDL's 1.98 V (about 2% of delay, inside the 5%
# early derate of the slack check). The ff view at 100 C left 10 ps more hold
# slack on the routed port.
HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---- floorplan
# The platform's grid names the supply VDD; at the macro it is VDDL.
export DIE_AREA   = 0 0 60 60
export CORE_AREA  = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.45

# ---- timing repair
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export TPORT_SDC              = $(SDC_FILE)
