# peak_search on ihp-sg13g2
export DESIGN_NAME = peak_search
export DESIGN_NICKNAME = peak_search
export PLATFORM = ihp-sg13g2

export PROJECT_DIR ?= $(abspath $(dir $(DESIGN_CONFIG))/../..)
export VERILOG_FILES = $(PROJECT_DIR)/rtl/peak_search.sv
export SDC_FILE = $(PROJECT_DIR)/flow/peak_search/constraint.sdc

# Repair setup and hold at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Keep the pins off the left and right edges, where the rails' via stacks
# to the ring sit on Metal3 and crowd the pins
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# Keep the clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Put the tracks on the cells' grid and leave routing headroom
export MAKE_TRACKS = $(PROJECT_DIR)/flow/peak_search/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_DIR)/flow/peak_search/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
