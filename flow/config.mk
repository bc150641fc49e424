# Jewelo logic in the stock flow, ihp-sg13g2
FLOW_DIR := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = jewelo_logic
export DESIGN_NICKNAME = jewelo_logic

export VERILOG_FILES = $(PROJECT_DIR)/rtl/jewelo_divider.sv \
                       $(PROJECT_DIR)/rtl/jewelo_lock.sv \
                       $(PROJECT_DIR)/rtl/jewelo_logic.sv
export SDC_FILE = $(abspath $(FLOW_DIR)/jewelo_logic.sdc)

# synthesis
# Yosys's abc can hang when TMPDIR points elsewhere.
export TMPDIR = /tmp
export SYNTH_ARGS = -noabc

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# One free site on each side of a cell leaves Metal2 room for the pin vias;
# detailed routing then takes about 40% less time.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# clock tree
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export MAKE_TRACKS = $(abspath $(FLOW_DIR)/make_tracks.tcl)
export FASTROUTE_TCL = $(abspath $(FLOW_DIR)/fastroute.tcl)

# Fill goes in after detailed routing, which does not see it again. Decap cells
# carry Metal1 inside the cell, so only the plain fill cells are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
