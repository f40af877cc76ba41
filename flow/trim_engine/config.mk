export DESIGN_NAME = trim_engine
export PLATFORM = ihp-sg13g2

TRIM_ENGINE_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
TRIM_ENGINE_ROOT := $(abspath $(TRIM_ENGINE_FLOW)/../..)

# SOURCES
export VERILOG_FILES = $(TRIM_ENGINE_ROOT)/rtl/trim_engine.sv
export SDC_FILE = $(TRIM_ENGINE_FLOW)/constraint.sdc

# The default reader keeps signed ports in the netlist, which OpenROAD refuses in the step after
# synthesis (STA-0171). slang reads them cleanly.
export SYNTH_HDL_FRONTEND = slang

# One engine serves a whole sensor and has 20 ns for paths of about 10 ns, so it is mapped for area.
export ABC_AREA = 1

# CORNERS
# Repair runs against the kit's own slow and fast views, the ones that the timing reports use.
# The platform's copies are an older revision.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Hold is repaired to 100 ps, because the flow times with nominal RC and the fast corner of
# sign-off with minimum RC.
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(TRIM_ENGINE_FLOW)/make_tracks.tcl

# CLOCK TREE
# The kit's fanout limit of 8 holds on the clock too, so leaves take 8 sinks at most and the
# root is buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair moves to the hook, after the SDC has been read again with the tree built, so that
# the port delays count from the registers' mean clock arrival. The flow unsets SDC_FILE before
# the hook runs, so the hook gets the path under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TRIM_ENGINE_FLOW)/post_cts.tcl
export TRIM_ENGINE_SDC = $(TRIM_ENGINE_FLOW)/constraint.sdc

# ROUTING
export FASTROUTE_TCL = $(TRIM_ENGINE_FLOW)/fastroute.tcl

# The flow places fill after detailed routing, where the kit's decap cells are not clean, so the
# fill holds filler cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
