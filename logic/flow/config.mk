PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)
LOGIC_FLOW   := $(PROJECT_ROOT)/logic/flow

export DESIGN_NAME     = cal_ctrl
export DESIGN_NICKNAME = cal_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/cal_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(LOGIC_FLOW)/constraint.sdc
export CAL_CTRL_SDC       = $(LOGIC_FLOW)/constraint.sdc

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# timing corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair after the tree is built, with the constraints read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LOGIC_FLOW)/post_cts.tcl

# platform tracks miss the cell grid
export MAKE_TRACKS   = $(LOGIC_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(LOGIC_FLOW)/fastroute.tcl

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# one thread, beside the other benches
export NUM_CORES = 1
