# trim search constraints
source /opt/signoff/sdc.tcl
current_design trim_search

# clocks
create_clock -name ref_clk -period 6.4 [get_ports ref_clk]
# The declared oscillator period is the fastest the part can run (code 0 over the
# whole supply and temperature box), not the trimmed 10 MHz.
source $::env(TUNROSC_ROOT)/flow/osc_clock.tcl
create_clock -name osc_clk -period $osc_clk_period [get_ports osc_clk]

# Every register crossing between the clocks passes a two-flop synchroniser
# (request, window, stall and its acknowledge), and both cross-domain clears are
# released through one (search_sync, osc_sync), so the clocks are cut. Two paths
# are cut with them: rst_n to the stall flops, whose D equals their reset value
# at release, and stall straight to the done and error outputs, which a receiver
# must synchronise.
set_clock_groups -asynchronous -group ref_clk -group osc_clk

# comparison of two counts
set search_prefix ""
source $::env(TUNROSC_ROOT)/flow/compare_paths.tcl

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
# rst_n is timed as a reference-domain input, so its release must come from a ref_clk register.
set inputs [get_ports {rst_n start load track code_in[*]}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_load 0.02 $outputs

set outside [at_mean_arrival ref_clk]
set_input_delay {*}$outside -max 2.0 $inputs
set_input_delay {*}$outside -min 0.2 $inputs
set_output_delay {*}$outside -max 2.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
