# MAARC logic on ihp-sg13g2
MAARC_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
MAARC_RTL := $(abspath $(MAARC_FLOW)/../rtl)

export DESIGN_NAME = maarc_logic
export DESIGN_NICKNAME = maarc_logic
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(MAARC_RTL)/maarc_logic.sv \
                       $(MAARC_RTL)/maarc_sequencer.sv \
                       $(MAARC_RTL)/maarc_column_latch.sv
export SDC_FILE = $(MAARC_FLOW)/maarc_logic.sdc

# Repair and report both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_HOME)/$(PLATFORM)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_HOME)/$(PLATFORM)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Size the floorplan
export CORE_UTILIZATION = 60
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.72
export MAKE_TRACKS = $(MAARC_FLOW)/make_tracks.tcl

# Repair timing after the tree, with the SDC read again
export HOLD_SLACK_MARGIN = 0.2
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(MAARC_FLOW)/post_cts.tcl
export MAARC_SDC = $(SDC_FILE)

# Keep the clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Route and fill
export FASTROUTE_TCL = $(MAARC_FLOW)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(MAARC_FLOW)/fill.tcl
