# AITQ loop logic on the kit's stock OpenROAD flow
export DESIGN_NAME     = aitq_logic
export DESIGN_NICKNAME = aitq_logic
export PLATFORM        = ihp-sg13g2

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(RTL_DIR)/, aitq_logic.sv seq.sv dlf.sv dsm.sv bwservo.sv \
                       lockdet.sv regs.sv bandcnt.sv)
export SDC_FILE      = $(FLOW_DIR)/aitq_logic.sdc

# slow and fast Liberty in one session, so repair sees both
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.55

# A free site each side of every cell, because abutting cells' pins crowd each other's Metal2 vias
# and detailed routing spent most of its time on those conflicts.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# The platform's tracks miss the cells' grid, which slows detailed routing by about three.
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# no decaps in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# One thread, because with the same result detailed routing took about a third less CPU time on one than
# on two (14.5 against 16.8 CPU-minutes for the flow bench), and CI runs the other benches beside it.
export NUM_CORES ?= 1
export ABC_AREA = 1

# The final report's IR drop analysis gives no figure we use, so it is left out.
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
