# Routed design with its parasitics and constraints, and the slacks and antennas
# that both flows report
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}
read_db $::env(RESULTS_DIR)/6_final.odb
# Read once for all corners, the SPEF gave the fast corner the slow corner's
# reduced nets (0.2 fF short on the CLK pin of the top, 7 ps on hold), so each
# corner reads it.
foreach corner $::env(CORNERS) {
    read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}
set ::clock_tree_built 1
source $::env(TRIM_SEARCH_SDC)

# slacks and antennas
set lines {}
foreach corner $::env(CORNERS) {
    foreach {check side} {setup max hold min} {
        set slack [sta::worst_slack -corner $corner -$side]
        lappend lines [format "%s %s %.4f" $corner $check $slack]
    }
}
lappend lines "antenna_nets [check_antennas -report_file $::env(REPORTS_DIR)/final_antennas.log]"

# cell count and die, for the log
proc report_size {prefix} {
    set block [ord::get_db_block]
    set cells 0
    foreach instance [$block getInsts] {
        if {[[$instance getMaster] getType] eq "CORE"} { incr cells }
    }
    set die [$block getDieArea]
    set scale [$block getDbUnitsPerMicron]
    puts [format "%s: %d logic cells, die %.2f by %.2f um" $prefix $cells \
        [expr {[$die dx] / double($scale)}] [expr {[$die dy] / double($scale)}]]
}
