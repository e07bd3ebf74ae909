# March C- sequencer on sky130hd at 50 MHz
FLOW_CONFIG_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = march
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_CONFIG_DIR)/../rtl/march.sv)
export SDC_FILE = $(FLOW_CONFIG_DIR)/constraint.sdc

# The flow takes ABC's target from the SDC's -period, which it reads as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export OR_SEED = 7

# Slow and fast corners
# ss at 1.40 V and -40 C is the specification's slow corner. The kit has no ff view at
# 1.98 V and 125 C, so we take ff at 1.95 V and -40 C, the faster of its 1.95 V views.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Timing repair after the tree
# The port budgets count from the tree's mean arrival, so the SDC is read again once the
# tree is built, and the repair runs there instead of in the stock CTS step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_CONFIG_DIR)/post_cts.tcl
export MARCH_SDC_FILE = $(SDC_FILE)

# The stock 'make lvs' fails as installed here (its deck can't read the cells' CDL), so it is never called.
