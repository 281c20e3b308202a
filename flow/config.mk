# ---------------------------------------------------------------------------
# config.mk : ORFS design configuration of the FREDA logic
# ---------------------------------------------------------------------------
export PLATFORM               = asap7

export DESIGN_NAME            = top
export DESIGN_NICKNAME        = freda

export FREDA_FLOW             = $(abspath $(dir $(DESIGN_CONFIG)))
export FREDA_RTL              = $(abspath $(FREDA_FLOW)/../rtl)

export SYNTH_HDL_FRONTEND     = slang
export VERILOG_FILES          = $(foreach name,gearbox prbs_gen prbs_chk dll lms dlev seq regs top,$(FREDA_RTL)/$(name).sv)
export SDC_FILE               = $(FREDA_FLOW)/constraint.sdc
export FREDA_SDC              = $(SDC_FILE)

# corners
export CORNER                 = WC
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES         = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN      = 20
export SETUP_SLACK_MARGIN     = 10
# repair works on the worst 5 % of failing endpoints, which bounds its run time
export TNS_END_PERCENT        = 5

# floorplan
export CORE_UTILIZATION       = 30
export CORE_ASPECT_RATIO      = 1
export CORE_MARGIN            = 2
export PLACE_DENSITY          = 0.45

# routing
export MIN_ROUTING_LAYER      = M2
export MAX_ROUTING_LAYER      = M7

# placement
# Ports are left unbuffered, because a buffer on the clk_word port makes the tree builder skip the whole
# word clock net as one that already has a clock buffer (CTS-0105).
export DONT_BUFFER_PORTS      = 1

# clock tree
export SKIP_CTS_REPAIR_TIMING = 1
export PRE_FLOORPLAN_TCL      = $(FREDA_FLOW)/split_word_clock.tcl
export PRE_CTS_TCL            = $(FREDA_FLOW)/pre_cts.tcl
export POST_CTS_TCL           = $(FREDA_FLOW)/post_cts.tcl

export SKIP_LAST_GASP         = 1
