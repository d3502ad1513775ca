# tunrosc_cal constraints
source /opt/signoff/sdc.tcl
current_design tunrosc_cal

# clocks
create_clock -name ref_clk -period 6.4 [get_ports ref_clk]
# The oscillator clock starts at the macro's CLK pin, at the shortest period the
# part can make, and reaches the search through osc_buffer.
source $::env(TUNROSC_ROOT)/flow/osc_clock.tcl
create_clock -name osc_clk -period $osc_clk_period [get_pins oscillator/CLK]

# Every crossing inside the trim search is synchronised, and the paths cut with
# the groups are those listed in flow/constraint.sdc.
set_clock_groups -asynchronous -group ref_clk -group osc_clk

# comparison of two counts in the trim search
set search_prefix "search."
source $::env(TUNROSC_ROOT)/flow/compare_paths.tcl

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
# EN reaches only the oscillator, whose Liberty has no timing arcs, so it gets a
# driver and no delay.
set inputs [get_ports {rst_n start load track code_in[*]}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [concat $inputs [get_ports EN]]
set_load 0.02 $outputs

set outside [at_mean_arrival ref_clk]
set_input_delay {*}$outside -max 2.0 $inputs
set_input_delay {*}$outside -min 0.2 $inputs
set_output_delay {*}$outside -max 2.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
