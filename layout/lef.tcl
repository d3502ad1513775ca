# tunrosc LEF abstract from the drawn cell; run by make views

set layout_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
set out [expr {[info exists env(VIEWS_DIR)] ? $env(VIEWS_DIR) : "build/views"}]
file mkdir $out

proc fail {message} {
    puts "Error: lef: $message"
    quit -noprompt
}

# The layout script saves the top cell alone, so its .mag lacks the generated
# devices and Magic would find no gate or drain for the antenna figures. The
# GDS holds them all.
gds read $layout_dir/tunrosc.gds
load tunrosc
select top cell
units microns
lassign [box values] cell_left cell_bottom cell_right cell_top

set ports {
    VDD inout power
    VSS inout ground
    EN input signal
    TRIM4 input signal
    TRIM3 input signal
    TRIM2 input signal
    TRIM1 input signal
    TRIM0 input signal
    CLK output signal
}
foreach {net class use} $ports {
    port $net class $class
    port $net use $use
}

set magic_lef $out/tunrosc_magic.lef
file delete $magic_lef
lef write $magic_lef -hide
if {![file exists $magic_lef]} { fail "Magic wrote no $magic_lef" }
set handle [open $magic_lef]
set text [read $handle]
close $handle

# pins and their antenna figures as Magic wrote them
array set pin_rects {}
array set antenna {}
set pin ""
foreach line [split $text "\n"] {
    if {[regexp {^\s*PIN (\S+)} $line -> pin]} { set pin_rects($pin) {} ; continue }
    if {[regexp {^\s*END (\S+)} $line -> name] && $name eq $pin} { set pin "" ; continue }
    if {$pin eq ""} { continue }
    if {[regexp {^\s*(ANTENNA[A-Z]+AREA) ([0-9.]+)} $line -> kind value]} { set antenna($pin,$kind) $value }
    if {[regexp {^\s*LAYER (\S+)} $line -> layer]} { continue }
    if {[regexp {^\s*RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+)} $line -> x1 y1 x2 y2]} {
        lappend pin_rects($pin) [list $layer $x1 $y1 $x2 $y2]
    }
}

# Each pin must reach the cell edge on the layer the integration flow expects,
# and each input must carry the gate area that a router's antenna check needs.
foreach {net class use} $ports {
    if {![info exists pin_rects($net)] || ![llength $pin_rects($net)]} { fail "no pin geometry for $net" }
    if {$use ne "signal"} {
        if {[lsort -unique [lmap rect $pin_rects($net) {lindex $rect 0}]] ne "met4"} { fail "$net is not on met4 alone" }
        continue
    }
    set at_edge 0
    foreach rect $pin_rects($net) {
        lassign $rect layer x1 y1 x2 y2
        if {abs($y1 - $cell_bottom) < 0.01 || abs($x2 - $cell_right) < 0.01} { set at_edge 1 }
    }
    if {!$at_edge} { fail "$net does not reach the cell edge" }
    if {$class eq "input" && ![info exists antenna($net,ANTENNAGATEAREA)]} { fail "$net has no gate area" }
    if {$class eq "output" && ![info exists antenna($net,ANTENNADIFFAREA)]} { fail "$net has no drain area" }
}

# ---------------------------------------------------------------- obstructions

# Magic's hidden view only covers where each layer has metal. We cover the whole
# cell on li1 to met5 instead, less a clearance round each pin. On met5 only the
# column over the supply straps is left open, for the grid's stripes to land
# on, because a route over a ring node couples about 0.115 fF a um into it.
# The router takes each obstruction as one wide shape, so met3 and met4 keep
# their wide-metal spacing (0.4 um) round a pin, or a wire on the pin fails it.
set clearance {li1 0.17 met1 0.14 met2 0.14 met3 0.4 met4 0.4 met5 1.6}
# The kit grid keeps its met5 stripes a macro halo (2 um) and one met5 spacing
# (1.6 um) clear of an obstruction. The column therefore opens that far, plus
# one spacing more, left of the VSS strap, or no stripe reaches it.
set column_clearance 5.2

proc minus {rects cut} {
    lassign $cut cx1 cy1 cx2 cy2
    set kept {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$cx1 >= $x2 || $cx2 <= $x1 || $cy1 >= $y2 || $cy2 <= $y1} { lappend kept $rect ; continue }
        if {$cy2 < $y2} { lappend kept [list $x1 $cy2 $x2 $y2] }
        if {$cy1 > $y1} { lappend kept [list $x1 $y1 $x2 $cy1] }
        set top [expr {min($y2, $cy2)}]
        set bottom [expr {max($y1, $cy1)}]
        if {$cx1 > $x1} { lappend kept [list $x1 $bottom $cx1 $top] }
        if {$cx2 < $x2} { lappend kept [list $cx2 $bottom $x2 $top] }
    }
    return $kept
}

set supply_rects [concat $pin_rects(VDD) $pin_rects(VSS)]
set open_left [tcl::mathfunc::min {*}[lmap rect $supply_rects {lindex $rect 1}]]
set open_bottom [tcl::mathfunc::min {*}[lmap rect $supply_rects {lindex $rect 2}]]

set obstruction "  OBS\n"
foreach {layer space} $clearance {
    set rects [list [list $cell_left $cell_bottom $cell_right $cell_top]]
    if {$layer eq "met5"} {
        set rects [minus $rects [list [expr {$open_left - $column_clearance}] $open_bottom $cell_right $cell_top]]
    }
    foreach net [array names pin_rects] {
        foreach rect $pin_rects($net) {
            lassign $rect pin_layer x1 y1 x2 y2
            if {$pin_layer ne $layer} { continue }
            set rects [minus $rects [list [expr {$x1 - $space}] [expr {$y1 - $space}] \
                [expr {$x2 + $space}] [expr {$y2 + $space}]]]
        }
    }
    append obstruction "      LAYER $layer ;\n"
    foreach rect $rects {
        append obstruction [format "        RECT %.3f %.3f %.3f %.3f ;\n" {*}$rect]
    }
}
append obstruction "  END\n"

set first [string first "  OBS\n" $text]
set last [string first "  END\n" $text $first]
if {$first < 0 || $last < 0} { fail "no OBS section in $magic_lef" }
set text [string replace $text $first [expr {$last + 5}] $obstruction]

set handle [open $out/tunrosc.lef w]
puts -nonewline $handle $text
close $handle
file delete $magic_lef
puts "lef: wrote $out/tunrosc.lef, [format %.3f [expr {$cell_right - $cell_left}]] by [format %.3f [expr {$cell_top - $cell_bottom}]] um"
quit -noprompt
