FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = atril_treg
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/atril_treg.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/atril_treg.sdc
export ATRIL_TREG_SDC = $(SDC_FILE)

# The SDC's first period is in ns, which the flow would read as ps for ABC.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# CORNERS
# The kit has no ss view at the 1.65 V floor of vin, so ss_n40C_1v60 stands just below it.
# ff_n40C_1v95 is faster than ff_100C_1v95 at the top of the vin range and sets hold.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export DIE_AREA = 0 0 70 70
export CORE_AREA = 10 10 60 60

# TIMING REPAIR
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
