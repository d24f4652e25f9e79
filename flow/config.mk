# ------------------------------------------------------------------------------
# config.mk    stock flow settings of sdm_logic on ihp-sg13g2
# ------------------------------------------------------------------------------

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

# ------------------------------------------------------------------------------
# design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = sdm_logic
export DESIGN_NICKNAME    = sdm_logic
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(ROOT_DIR)/rtl/sdm_logic.sv \
                            $(ROOT_DIR)/rtl/sdm_cal.sv \
                            $(ROOT_DIR)/rtl/sdm_dec.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# product parameters of sdm_cal, as the defaults of the RTL
export VERILOG_TOP_PARAMS = COUNT_CYCLES 16384 MARGIN 4 WAIT_CYCLES 32 RESET_CYCLES 256 HOLD_CYCLES 64

# ------------------------------------------------------------------------------
# corners
# ------------------------------------------------------------------------------

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# floorplan, clock tree and routing
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.6

# The platform's tracks miss the cell grid (0.48 um sites, 3.78 um rows).
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
