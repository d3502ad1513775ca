# final timing and antenna check on the routed design
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}
read_db $::env(RESULTS_DIR)/6_final.odb
# Read once for both corners, the SPEF would leave the fast corner with the slow
# corner's reduced nets.
foreach corner $::env(CORNERS) {
    read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}
set ::clock_tree_built 1
source $::env(TRIM_SEARCH_SDC)

set lines {}
foreach corner $::env(CORNERS) {
    foreach {check side} {setup max hold min} {
        set slack [sta::worst_slack -corner $corner -$side]
        lappend lines [format "%s %s %.4f" $corner $check $slack]
    }
}
lappend lines "antenna_nets [check_antennas -report_file $::env(REPORTS_DIR)/final_antennas.log]"

# cell count and die for the log
set block [ord::get_db_block]
set cells 0
foreach instance [$block getInsts] {
    if {[[$instance getMaster] getType] eq "CORE"} { incr cells }
}
set die [$block getDieArea]
set scale [$block getDbUnitsPerMicron]
puts [format "flow: %d logic cells, die %.2f by %.2f um" $cells \
    [expr {[$die dx] / double($scale)}] [expr {[$die dy] / double($scale)}]]

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded

set report [open $::env(REPORTS_DIR)/figures.rpt w]
puts $report [join $lines \n]
close $report
