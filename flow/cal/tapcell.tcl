# rows and tap cells, and the CLK buffer against the pin

# The macro's left and bottom edges lie on the core's, so the x halo is the one
# on its CLK side and the y halo the one above it.
tapcell -distance 14 -tapcell_master $::env(TAP_CELL_NAME) \
    -halo_width_x $::env(CAL_CLK_HALO) -halo_width_y $::env(CAL_HALO)

set block [ord::get_db_block]
set scale [$block getDbUnitsPerMicron]
set pin [[[$block findInst oscillator] findITerm CLK] getBBox]
set pin_y [expr {([$pin yMin] + [$pin yMax]) / 2}]

# first row right of the macro at the pin's height
set found ""
foreach row [$block getRows] {
    set box [$row getBBox]
    if {[$box xMin] < [$pin xMax] || [$box yMin] > $pin_y || [$box yMax] <= $pin_y} { continue }
    if {$found eq "" || [$box xMin] < [[$found getBBox] xMin]} { set found $row }
}
if {$found eq ""} { error "no row right of the oscillator's CLK pin" }
set row_box [$found getBBox]

# past any tap at the start of the row
set x [$row_box xMin]
foreach inst [$block getInsts] {
    set box [$inst getBBox]
    if {[$box xMin] == $x && [$box yMin] == [$row_box yMin]} { set x [$box xMax] }
}

set buffer [$block findInst osc_buffer]
if {$buffer eq "NULL"} { error "no osc_buffer in the netlist" }
$buffer setOrient [$found getOrient]
$buffer setLocation $x [$row_box yMin]
$buffer setPlacementStatus FIRM
puts [format "cal: osc_buffer at %.3f %.3f um, %.3f um from the CLK pin" \
    [expr {$x / double($scale)}] [expr {[$row_box yMin] / double($scale)}] \
    [expr {($x - [$pin xMax]) / double($scale)}]]
