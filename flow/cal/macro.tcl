# oscillator in the lower left corner of the core, pins towards the logic
# Mirrored about x, the TRIM and EN pins face up and CLK and the supply straps
# stay on the right edge.
set block [ord::get_db_block]
set scale [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
place_macro -macro_name oscillator -orientation MX \
    -location [list [expr {[$core xMin] / double($scale)}] [expr {[$core yMin] / double($scale)}]]
