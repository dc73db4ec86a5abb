# tomtrip_cal through the stock ORFS flow on ihp-sg13g2

export DESIGN_NAME = tomtrip_cal
export DESIGN_NICKNAME = tomtrip_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/tomtrip_cal.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# The slang front end, for the RTL's size casts and typedef enum
export SYNTH_HDL_FRONTEND = slang

# Repair against both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# Port budgets follow the built tree, so post_cts.tcl reads the SDC again before timing repair
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export TOMTRIP_SDC = $(DESIGN_DIR)/constraint.sdc

# The Liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Floorplan
# The power ring needs a core of 100 um or more and 20 um around it. The core's edges sit on
# whole sites across (0.48 um) and whole rows up (3.78 um), where the floorplan would
# otherwise snap them, and so on the track grid too.
export DIE_AREA = 0 0 141.12 147.42
export CORE_AREA = 20.16 22.68 120.96 124.74

# Routing on the cells' own grid
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Fill without decap, placed before detailed routing so that the router sees it
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
export PRE_DETAIL_ROUTE_TCL = $(DESIGN_DIR)/fill.tcl

# Detailed router seed
export OR_SEED = 1
