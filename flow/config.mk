# Receive lane logic on the ASAP7 platform

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = rx_logic
export DESIGN_NICKNAME = rx_logic
export PLATFORM = asap7

# Sources
# ASAP7_CELLS swaps the word clock buffer in rx_word for a kit cell.
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export VERILOG_DEFINES = -D ASAP7_CELLS
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraints.sdc

# The stock scripts erase SDC_FILE before the clock tree stage, so the hook gets the path under its own name.
export RX_SDC_FILE = $(FLOW_DIR)/constraints.sdc

# Corners
# Synthesis maps at the slow corner, the repairs see both.
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 15
export SETUP_SLACK_MARGIN = 10

# Synthesis
# The kit's full-adder mapping turns the CDR loop's adders into ripple chains of FA cells that ABC cannot
# restructure, so it is left out. SLVT cells are allowed beside RVT for the same loop.
export ADDER_MAP_FILE =
export ASAP7_USE_VT = RVT SLVT

# ABC's area script maps to about 8% fewer cells than its speed script, which shortens every later stage, and the
# repairs still close the slow corner.
export ABC_AREA = 1

# Floorplan
# A sparse core keeps the detailed router, the longest stage, short.
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# A free site on each side of every cell. Pin access of abutting cells took about 240 CPU s, and 44 s with the gaps.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Timing-driven global placement aborts in OpenSTA (RequiredCmp::requiredsSave) on this design, so placement is
# wirelength-driven and the repairs after placement take over.
export GPL_TIMING_DRIVEN = 0

# Word clock buffer, kept through buffer removal
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep_clock_buffer.tcl

# Remove the synthesis buffers instead of repairing timing before placement. The unbuffered reset net
# makes that repair run for many minutes, and the repairs after placement do the work.
export REMOVE_ABC_BUFFERS = 1

# Clock tree
# The tree is built without non-default rules, on which repair_timing after the tree is known to stop
# (ODB-0445). Timing is repaired in the post-tree hook, once the SDC is read again with propagated clocks.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -apply_ndr none
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Routing
# Global routing leaves M2 to the pin connections (flow/fastroute.tcl), which cuts the detailed router's first
# violations from about 1,600 to 900 and its later iterations with them.
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# The detailed router reuses the access points that pin access stored before global routing. It routes the same
# wires as with a pin access of its own, which took about 260 CPU s.
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -verbose 1

# The reset port reaches the word clock through the divider's reset, and report_checks -from on such a port
# does not end, so the stage metrics are left out.
export SKIP_REPORT_METRICS = 1

# The bench reads no IR drop, so the final report skips the power grid analysis.
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

# Threads
# Two suit a two-core machine. On one thread the detailed router took 3% less CPU time and twice the wall time.
export NUM_CORES ?= 2
