# Trim logic flow configuration

FLOW_FOLDER := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_FOLDER)))
LIBERTY_FOLDER := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Design
export DESIGN_NAME = trim_sar
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/trim_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_FOLDER)/constraint.sdc

# Give ABC the clock period in ps, since the SDC sets it through a variable
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_FOLDER)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIBERTY_FOLDER)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(LIBERTY_FOLDER)/sg13g2_stdcell_typ_1p20V_25C.lib

# Floorplan
# Keep the core 100 um wide and 20 um inside the die, which the platform's
# power ring needs.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export MAKE_TRACKS = $(FLOW_FOLDER)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_FOLDER)/fastroute.tcl

# Clock tree
# Keep clusters within the Liberty fanout limit of 8, which binds the clock
# tree too, and buffer the trunk from the root every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair
# Repair hold paths to 0.1 ns above zero, so that the slack after routing
# stays positive at the fast corner.
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Fill
# Fill with filler cells alone, since decap cells break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Seed and threads
export OR_SEED = 1
export NUM_CORES = 2
