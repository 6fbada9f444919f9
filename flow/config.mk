# Slaqo conversion logic in ORFS

export DESIGN_NAME = sar_logic
export PLATFORM    = ihp-sg13g2

# route the netlist that the benches simulate
# ORFS copies SYNTH_NETLIST_FILES in place of its own synthesis, so the flow
# starts from the cells of make logic. run.py passes the same path.
export SYNTH_NETLIST_FILES ?= $(DESIGN_DIR)/../build/logic/sar_logic.v
export VERILOG_FILES       = $(SYNTH_NETLIST_FILES)
export SDC_FILE            = $(DESIGN_DIR)/constraint.sdc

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

# keep the simulated cells
# run.py writes the three scripts. Every cell and data net is do-not-touch
# from synthesis on, except the cells on a clock net during clock-tree
# synthesis, which must reconnect them. The repair steps are skipped as well.
export POST_SYNTH_TCL          = $(WORK_HOME)/tcl/keep_netlist.tcl
export PRE_CTS_TCL             = $(WORK_HOME)/tcl/release_clock_cells.tcl
export POST_CTS_TCL            = $(WORK_HOME)/tcl/keep_clock_cells.tcl
export SKIP_REPAIR_TIE_FANOUT  = 1
export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_INCREMENTAL_REPAIR = 1

# stay within the fanout limit of 8 on the clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# align the tracks with the cell grid
# run.py writes both scripts into the work folder before the flow starts.
export MAKE_TRACKS   = $(WORK_HOME)/tcl/make_tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/tcl/fastroute.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
