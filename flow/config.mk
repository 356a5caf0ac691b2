export DESIGN_NAME = trim_search
export PLATFORM = sky130hd

TRIM_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
export VERILOG_FILES = $(TRIM_ROOT)/rtl/trim_search.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(TRIM_ROOT)/flow/constraint.sdc
# ABC reads picoseconds; the flow would take the SDC's 5.0 (ns) as such.
export ABC_CLOCK_PERIOD_IN_PS = 5000

# ---- CORNERS ----
# ss at 1.60 V, -40 C: slower than ss_100C_1v60 (temperature inversion) and below the 1.62 V floor.
# ff at 1.95 V, -40 C: its flops switch faster than at 100 C, which sets hold; the kit has no 1.98 V view.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---- FLOORPLAN ----
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65

# ---- REPAIR ----
# The port budgets follow the tree: repair after it, in post_cts.tcl, with the SDC read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TRIM_ROOT)/flow/post_cts.tcl
export TRIM_SDC = $(SDC_FILE)
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05
