# Multicycle paths of the trim search's comparison of two counts
# Its shift-and-add registers step every other reference cycle, and the counts
# are written at least two cycles before the first step reads them.
# search_prefix names the trim search's cells inside a larger design.
set compare_cells {}
foreach name {count_low* count_high* weighted_low* weighted_high*} {
    lappend compare_cells $search_prefix$name
}
set compare_from [get_cells $compare_cells]
set compare_to [get_cells [lrange $compare_cells 2 end]]
if {[llength $compare_from] == 0 || [llength $compare_to] == 0} {
    error "compare_paths: no comparison registers under '$search_prefix'"
}
set_multicycle_path 2 -setup -from $compare_from -to $compare_to
set_multicycle_path 1 -hold -from $compare_from -to $compare_to
