# final timing, antennas, power grid and CLK load of the routed top
source $::env(TUNROSC_ROOT)/flow/routed.tcl

# oscillator supply pins and the grid
set block [ord::get_db_block]
set oscillator [$block findInst oscillator]
if {$oscillator eq "NULL"} { error "no oscillator instance in the routed design" }
set top [list "macro [$oscillator getName]"]
set supplies {}
foreach iterm [$oscillator getITerms] {
    if {[[$iterm getMTerm] getSigType] ni {POWER GROUND}} { continue }
    set net [$iterm getNet]
    set name [expr {$net eq "NULL" ? "-" : [$net getName]}]
    lappend top "supply_pin [[$iterm getMTerm] getName] $name"
    if {$net ne "NULL" && $name ni $supplies} { lappend supplies $name }
}

# check_power_grid stops with PSM-0069 when a shape or an instance is off the
# grid and lists them in its error file. Any other failure ends the run.
foreach net $supplies {
    set errors $::env(REPORTS_DIR)/power_grid_$net.rpt
    file delete $errors
    if {[catch {check_power_grid -net $net -error_file $errors} result]} {
        if {![string match *PSM-0069* $result]} { error "check_power_grid on $net: $result" }
        lappend top "grid $net $errors"
    } else {
        lappend top "grid $net connected"
    }
}

# CLK load at each corner, and the views that rate it
set clock_net [[$oscillator findITerm CLK] getNet]
if {$clock_net eq "NULL"} { error "the oscillator's CLK is not connected" }
set clock_net [get_nets [$clock_net getName]]
foreach corner $::env(CORNERS) {
    set load [$clock_net capacitance [sta::find_scene $corner] max]
    lappend top [format "clk_load %s %.4f" $corner [expr {$load * 1e15}]]
    puts [format "cal: %s load on CLK %.3f fF at %s" [get_full_name $clock_net] [expr {$load * 1e15}] $corner]
}
foreach cell [get_lib_cells */[[$oscillator getMaster] getName]] {
    set file [get_property $cell filename]
    foreach corner $::env(CORNERS) {
        if {$file in $::env([string toupper $corner]_LIB_FILES)} { lappend top "clk_liberty $corner $file" }
    }
}

report_size cal

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_net -corner slow -digits 5 [get_full_name $clock_net]

set report [open $::env(REPORTS_DIR)/figures.rpt w]
puts $report [join $lines \n]
close $report
set report [open $::env(REPORTS_DIR)/cal.rpt w]
puts $report [join $top \n]
close $report
