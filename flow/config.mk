# trim search, sky130hd

export DESIGN_NAME = trim_search
export PLATFORM = sky130hd

export VERILOG_FILES = $(TUNROSC_ROOT)/rtl/trim_search.sv
export SDC_FILE = $(TUNROSC_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The stock SDC parser would hand ABC 6.4 ps.
export ABC_CLOCK_PERIOD_IN_PS = 6400

# The kit's ripple adder map left the product adders 1.5 ns short at the slow
# corner. ABC maps them instead, and repair may swap in faster architectures.
export ADDER_MAP_FILE :=
export SWAP_ARITH_OPERATORS = 1
export OPENROAD_HIERARCHICAL = 1

# corners
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 40
# At 0.6 the detailed router spent about a third more CPU on the same logic.
export PLACE_DENSITY = 0.45

# timing repair
# ORFS unsets SDC_FILE before CTS, so the post-CTS hook finds the SDC under its own name.
export HOLD_SLACK_MARGIN = 0.1
# Repair aims 0.2 ns past zero on setup, because small changes to the RTL moved
# the routed slack by about that much.
export SETUP_SLACK_MARGIN = 0.2
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TUNROSC_ROOT)/flow/post_cts.tcl
export TRIM_SEARCH_SDC = $(TUNROSC_ROOT)/flow/constraint.sdc
