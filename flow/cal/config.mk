# tunrosc and its trim search, sky130hd

export DESIGN_NAME = tunrosc_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(TUNROSC_ROOT)/rtl/tunrosc_cal.sv $(TUNROSC_ROOT)/rtl/trim_search.sv
export SDC_FILE = $(TUNROSC_ROOT)/flow/cal/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# synthesis as for the trim search alone (flow/config.mk)
export ABC_CLOCK_PERIOD_IN_PS = 6400
export ADDER_MAP_FILE :=
export SWAP_ARITH_OPERATORS = 1
export OPENROAD_HIERARCHICAL = 1

# oscillator views from make layout views
VIEWS = $(TUNROSC_ROOT)/build/views
export ADDITIONAL_LEFS = $(VIEWS)/tunrosc.lef
export ADDITIONAL_GDS = $(TUNROSC_ROOT)/build/layout/tunrosc.gds
# Yosys reads the macro from here as a black box. Timing uses the corner views below.
export ADDITIONAL_LIBS = $(VIEWS)/tunrosc_slow.lib
# The macro has no timing arcs, which ABC's box model rejects.
export UNSET_ABC9_BOX_CELLS = =tunrosc

# corners
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib $(VIEWS)/tunrosc_slow.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib $(VIEWS)/tunrosc_fast.lib

# floorplan
# The utilisation counts the macro as well, and 50 % leaves the logic about as
# dense as in the trim search's own flow at 40 %.
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.6
export PRE_FLOORPLAN_TCL = $(TUNROSC_ROOT)/flow/cal/dont_touch.tcl
export MACRO_PLACEMENT_TCL = $(TUNROSC_ROOT)/flow/cal/macro.tcl
export TAPCELL_TCL = $(TUNROSC_ROOT)/flow/cal/tapcell.tcl
export PDN_TCL = $(TUNROSC_ROOT)/flow/cal/pdn.tcl

# halo round the oscillator, um
# The macro sits in the core's lower left corner, and the die margin is its halo
# on those two sides. Rows stop CAL_HALO above it and CAL_CLK_HALO right of it,
# so the CLK buffer can sit beside the pin. Rows left between the macro and the
# core edge would form a channel that the kit grid cannot power.
export CAL_HALO = 10
export CAL_CLK_HALO = 2
export CORE_MARGIN = $(CAL_HALO) 1 $(CAL_HALO) 1

# timing repair
# flow/post_cts.tcl reads the SDC from TRIM_SEARCH_SDC.
export HOLD_SLACK_MARGIN = 0.1
# Repair aims 0.2 ns past zero on setup, because small changes to the RTL moved
# the routed slack by about that much.
export SETUP_SLACK_MARGIN = 0.2
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TUNROSC_ROOT)/flow/post_cts.tcl
export TRIM_SEARCH_SDC = $(TUNROSC_ROOT)/flow/cal/constraint.sdc
