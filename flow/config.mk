FLOW_SOURCE := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_SOURCE)))

# DESIGN
export DESIGN_NAME = xo_trim
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/xo_trim.sv
export SDC_FILE = $(FLOW_SOURCE)/xo_trim.sdc
export SYNTH_HDL_FRONTEND = slang

# The SDC's period sits at the end of its line, where the platform's scan for it misses.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN
# The core is kept small, and the die leaves room outside it for the supply ring.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 20 20 60 60
export PLACE_DENSITY = 0.60
export PDN_TCL = $(FLOW_SOURCE)/pdn.tcl
export PWR_NETS_VOLTAGES = vdd 1.2
export GND_NETS_VOLTAGES = vss 0.0

# ROUTING
export MAKE_TRACKS = $(FLOW_SOURCE)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# FINISH
# Decap cells break the kit's rule M1.b, so the rows are filled with fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1

# RUN
export NUM_CORES = 2
export OR_SEED = 1
