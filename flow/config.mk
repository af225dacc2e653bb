# Search logic on sky130hd, for the stock OpenROAD-flow-scripts Makefile

FLOW_SOURCE := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
CELL_LIBS   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = zvs_search
export DESIGN_NICKNAME = zvs_search
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(abspath $(FLOW_SOURCE)../rtl/zvs_search.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_SOURCE)zvs_search.sdc

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55
export OR_SEED          = 1

# timing corners
# The IP runs from 1.62 to 1.98 V over -40 to 85 C. The slowest Liberty view
# that covers it is ss at 1.60 V and -40 C, slower at this supply than the
# 100 C view. The fastest is ff at 1.95 V and -40 C, the kit's highest supply,
# 30 mV under the IP's.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(CELL_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
