# Slaqo conversion logic in ORFS

export DESIGN_NAME = sar_logic
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/sar_logic.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.65

# time both Liberty corners in every repair
export CORNERS = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# keep the hand-placed input buffers
# Timing-driven placement starts with remove_buffers, and the inputs are
# already buffered, so both are turned off.
export GPL_TIMING_DRIVEN = 0
export DONT_BUFFER_PORTS = 1

# stay within the fanout limit of 8 on the clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# align the tracks with the cell grid
# run.py writes both scripts into the work folder before the flow starts.
export MAKE_TRACKS   = $(WORK_HOME)/tcl/make_tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/tcl/fastroute.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
