# Control logic on IHP SG13G2, the stock OpenROAD flow
# The flow bench passes this file as an absolute DESIGN_CONFIG, so its folder
# names the project's flow files.
FLOW_FILES := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_FILES)/..)
STDCELL_LIBS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = channel_logic
export DESIGN_NICKNAME = channel_logic
export PLATFORM = ihp-sg13g2

# Read sources in rtl/Makefile order
export VERILOG_FILES = $(addprefix $(PROJECT_ROOT)/rtl/, \
  reset_sync.sv dual_edge_register.sv sar.sv frame_sequencer.sv channel_logic.sv)
export SDC_FILE = $(FLOW_FILES)/constraint.sdc

# Repair at both corners, on the 1.2 V views of the kit
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIBS)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIBS)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(STDCELL_LIBS)/sg13g2_stdcell_typ_1p20V_25C.lib

# Repair hold with a margin
# The flow times both corners in one session, and the bench times each corner
# in a session of its own, so the two differ a little.
export HOLD_SLACK_MARGIN = 0.1

# Keep the die small
export CORE_UTILIZATION = 60
export PLACE_DENSITY = 0.75

# Hold the clock tree to Liberty's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Align the tracks with the cells' grid
# The platform's tracks miss it, and detailed routing then takes three times
# as long.
export MAKE_TRACKS = $(FLOW_FILES)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_FILES)/fastroute.tcl

# Fill without the platform's decap cells
# Sign-off's tool traps ("closing", section ihp-sg13g2) list them as a hazard
# on this kit.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Run on two cores
export NUM_CORES ?= 2
