# ORFS design configuration of gieva_search on ihp-sg13g2

export DESIGN_FLOW  := $(abspath $(dir $(DESIGN_CONFIG)))
export PROJECT_ROOT := $(abspath $(DESIGN_FLOW)/..)

export DESIGN_NAME   = gieva_search
export PLATFORM      = ihp-sg13g2
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/gieva_search.sv
export SDC_FILE      = $(DESIGN_FLOW)/gieva_search.sdc

# one thread, for small CI machines
export NUM_CORES = 1

# Synthesis maps for area, because at 16 MHz every path has tens of nanoseconds to spare. The
# speed mapping's complex gates and large buffers take the detailed router nearly three times as long.
export ABC_AREA = 1

# slow and fast corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Cells are spread thinly, which takes a third off detailed routing against a density of 0.6.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.35

# tracks on the cells' grid
export MAKE_TRACKS = $(DESIGN_FLOW)/make_tracks.tcl

# Pins stay off the left and right edges, where the rails' via stacks to the core ring crowd
# Metal3 and cost the detailed router a dozen extra passes.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Hold is repaired with 0.1 ns to spare, because repair sees estimated wires and the
# routed ones differ.
export HOLD_SLACK_MARGIN = 0.1

# routing
export FASTROUTE_TCL = $(DESIGN_FLOW)/fastroute.tcl

# Plain fill only, because the platform's decap cells break M1.b beside some cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# worst slack of each corner
export POST_FINAL_REPORT_TCL = $(DESIGN_FLOW)/corner_timing.tcl
