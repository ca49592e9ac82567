# Mulvane control logic (rtl/, top mulvane_ctrl) through the stock OpenROAD flow, platform asap7.
# Read by ORFS's make through DESIGN_CONFIG; flow/run.py copies flow/ and rtl/ into a run folder
# and sets MULVANE_FLOW to that copy of flow/ before calling make.
export PLATFORM               = asap7

export DESIGN_NAME            = mulvane_ctrl
export DESIGN_NICKNAME        = mulvane_ctrl
# the kit's low-threshold cells, as the analog blocks' devices
export ASAP7_USE_VT           = LVT

# SystemVerilog (enums, functions, packed arrays): yosys's built-in slang frontend
export SYNTH_HDL_FRONTEND     = slang
export VERILOG_FILES          = $(sort $(wildcard $(MULVANE_FLOW)/rtl/*.sv))
export SDC_FILE               = $(MULVANE_FLOW)/constraint.sdc

# synthesis against the slow library; the slow and fast corners are repaired and timed
export CORNER                 = WC
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES         = $(BC_NLDM_LIB_FILES)

# a few hundred cells: half-filled core, spread a little for the router
export CORE_UTILIZATION       = 40
export CORE_ASPECT_RATIO      = 1
export CORE_MARGIN            = 2
export PLACE_DENSITY          = 0.60

# hold repaired with 50 ps in hand: with 20 ps the routed layout kept 21 ps at fast (bin_fb ->
# gray_fb, run on 0a609d2), little room for a timer that reads the layout differently
export HOLD_SLACK_MARGIN      = 50
export SETUP_SLACK_MARGIN     = 0

# the stock CTS repair sees the constraints before the tree: repair after it instead, with
# the SDC read again once the tree is built (flow/post_cts.tcl; MULVANE_SDC is its path)
export SKIP_CTS_REPAIR_TIMING = 1
export MULVANE_SDC            = $(MULVANE_FLOW)/constraint.sdc
export POST_CTS_TCL           = $(MULVANE_FLOW)/post_cts.tcl

export SKIP_LAST_GASP        ?= 1
