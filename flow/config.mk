# Sawrex logic on ihp-sg13g2
export DESIGN_NAME = sawrex_logic
export DESIGN_NICKNAME = sawrex_logic
export PLATFORM = ihp-sg13g2

SAWREX_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
SAWREX_RTL := $(abspath $(SAWREX_FLOW)/../rtl)

# Sources, in the order of the Makefile's lint
export VERILOG_FILES = $(addprefix $(SAWREX_RTL)/,widen.sv cdr_filter.sv offset_cal.sv prbs.sv \
  sequencer.sv regs.sv sawrex_logic.sv)
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES = -DSAWREX_FLOW
export SDC_FILE = $(SAWREX_FLOW)/constraint.sdc
export SAWREX_SDC = $(SDC_FILE)

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# ABC leaves chains of buffers on the checker's select lines (select31 passed through 21
# of them and 17 of the resizer's in one run), which timing repair can't undo, so they
# are removed before placement and the resizer buffers those nets afresh.
export REMOVE_ABC_BUFFERS = 1

# OpenSTA aborts in RequiredCmp::requiredsSave when it times the design in a session
# that removed buffers with both corners loaded: in the floorplan's metrics report, and in
# one run inside the timing-driven global placement. Metrics reports are skipped and
# placement is routability-driven only. Timing is repaired after the clock tree.
export SKIP_REPORT_METRICS = 1
export GPL_TIMING_DRIVEN = 0

# Repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
export SKIP_LAST_GASP = 1

# Clock tree
# Liberty's fanout limit of 8 binds the tree too, so leaves hold at most 8 sinks and the
# root is buffered along its length.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree from the SDC as sourced again, with the tree built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SAWREX_FLOW)/post_cts.tcl

# Routing grid on the cells' pitch
export MAKE_TRACKS = $(SAWREX_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(SAWREX_FLOW)/fastroute.tcl

# Global routing's own repair is skipped to save its run time (1143 CPU s in one run).
# Timing was repaired after the clock tree, and the bench times the routed layout.
export SKIP_INCREMENTAL_REPAIR = 1

# Fillers only, no decaps
# The stock flow places them after detailed routing. Placed before it, they left no room
# for the two diodes of the antenna repair after routing, whose legalization failed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
