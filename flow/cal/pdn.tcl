# kit grid
# global_connect skips an instance marked dont_touch, so the CLK buffer is
# released while the kit script connects the supplies.
unset_dont_touch [get_cells osc_buffer]
source $::env(PLATFORM_DIR)/pdn.tcl
set_dont_touch [get_cells osc_buffer]
