# final timing and antenna check on the routed design
source $::env(TUNROSC_ROOT)/flow/routed.tcl
report_size flow

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded

set report [open $::env(REPORTS_DIR)/figures.rpt w]
puts $report [join $lines \n]
close $report
