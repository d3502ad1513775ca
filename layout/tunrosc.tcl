# tunrosc layout from the PDK's device generators; run by make layout
#
# Every device terminal, resistor head and standard-cell pin drops a straight
# first-metal stub into the routing channel beside its row, where each net has a
# second-metal track of its own. A net found in several channels gets one
# third-metal riser across the rows between them.

set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
addpath $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

# ---------------------------------------------------------------- drawing

set grid 0.005
set slot 0.83

# Second-metal tracks and joint bars sit 0.9 um apart: at the minimum pitch the
# coupling between them slowed the ring by a fifth.
set pitch 0.9

proc on_grid {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

proc um {value} {
    return [format "%.3fum" [on_grid $value]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.23}] [expr {$y - 0.16}] [expr {$x + 0.23}] [expr {$y + 0.16}]
    square metal3 $x $y 0.2
    square via2 $x $y 0.14
}

proc mcon {x y} {
    square metal1 $x $y 0.16
    square mcon $x $y 0.085
}

# One generated cell a device size, placed by its origin, which is its centre.
array set variants {}
set edit_cell tunrosc_parts
load tunrosc_parts -force

proc variant {device args} {
    global variants
    set key [list $device {*}$args]
    if {![info exists variants($key)]} {
        load tunrosc_parts
        box 0 0 0 0
        set name part[array size variants]
        magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
        select cell $name
        set variants($key) [instance list celldef]
        load $::edit_cell
    }
    return $variants($key)
}

proc place {cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

# ---------------------------------------------------------------- circuit

proc read_netlist {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [split $text "\n"]
}

# A column is {name nfet pfet pfet_shift}; a device is {w l drain gate source}.
proc stage_columns {stage input output} {
    set b edge_b$stage
    set e edge$stage
    if {$stage == 1} {
        lappend columns [list s1_in [list 0.42 0.25 $b $input stack1] [list 0.42 0.25 $b $input VDD] 0]
        lappend columns [list s1_en [list 0.84 0.15 stack1 en_latched VSS] [list 0.42 0.15 $b en_latched VDD] 0]
    } else {
        lappend columns [list s${stage}_in [list 0.42 0.25 $b $input VSS] [list 0.42 0.25 $b $input VDD] 0]
    }
    lappend columns [list s${stage}_mid [list 0.42 0.15 $e $b VSS] [list 0.84 0.15 $e $b VDD] 0]
    lappend columns [list s${stage}_drv [list 0.42 0.15 $output $e VSS] [list 0.84 0.15 $output $e VDD] 0]
    return $columns
}

# strip 2: buffer and sharpener, then the stages with each input inverter beside
# its cap and the caps right above the coupling array's far ends
# The caps are read from the stage schematic: an nfet and as many pfets as it lists.
set cap_sizes {n {} p {}}
foreach line [read_netlist ip/tunrosc_stage.spice] {
    if {[regexp {^xcap_(n|p)[0-9]* .* w=([0-9.]+) l=([0-9.]+)} $line -> kind w l]} {
        dict lappend cap_sizes $kind [list [expr {double($w)}] [expr {double($l)}]]
    }
}
proc cap_columns {stage} {
    global cap_sizes
    set net stage${stage}_in
    set columns {}
    foreach index {0 1 2 3} {
        set n [lindex [dict get $cap_sizes n] $index]
        set p [lindex [dict get $cap_sizes p] $index]
        if {$n eq "" && $p eq ""} { break }
        lappend columns [list cap${stage}_$index [expr {$n eq "" ? "" : [list {*}$n VSS $net VSS]}] \
            [expr {$p eq "" ? "" : [list {*}$p VDD $net VDD]}] 0]
    }
    return $columns
}
set strip2 {}
foreach bit {4 3 2 1 0} {
    lappend strip2 [list bit$bit [list 0.42 0.15 trim${bit}_n TRIM$bit VSS] [list 0.42 0.15 trim${bit}_n TRIM$bit VDD] 0]
}
lappend strip2 {*}{
    {lim_p {} {0.42 2 vdd_limited VSS VDD} 0}
    {lim_n {0.42 2 vss_limited VDD VSS} {} 0}
    {buf_in {0.42 0.15 clk_b n2 stack_b} {0.42 0.15 clk_b n2 vdd_limited} 0}
    {buf_en {0.42 0.15 stack_b en_latched vss_limited} {0.42 0.15 clk_b en_latched vdd_limited} 0}
    {sharpen {0.42 0.15 CLK clk_b VSS} {0.84 0.15 CLK clk_b VDD} 0}
}
set strip2 [concat $strip2 [lreverse [stage_columns 2 stage2_in n2]] [lreverse [cap_columns 2]] [cap_columns 3] \
    [stage_columns 3 stage3_in n3] [cap_columns 1] [stage_columns 1 stage1_in n1]]

# Unit lengths come from the schematic, so a refit there moves the layout too.

# trim bits in electrical order from the driver: units, first slot, unit length
set bits {}
set bit -1
set first 0
array set bit_units {}
foreach line [read_netlist ip/tunrosc_trim.spice] {
    if {[regexp {^\* bit ([0-9]+)} $line -> bit]} { set bit_units($bit) {} }
    if {[regexp {^xr[0-9]+ .* sky130_fd_pr__res_high_po_0p35 l=([0-9.]+)} $line -> length]} {
        lappend bit_units($bit) [expr {double($length)}]
    }
}
foreach bit {0 1 2 3 4} {
    set lengths $bit_units($bit)
    set count [llength $lengths]
    if {($count > 1 && $count % 2) || [llength [lsort -unique $lengths]] != 1} {
        error "ip/tunrosc_trim.spice: bit $bit has units $lengths"
    }
    lappend bits $bit $count $first [lindex $lengths 0]
    incr first $count
}
set trim_slots $first

# coupling resistor: eight equal units a stage
set coupling_units {}
foreach line [read_netlist ip/tunrosc.spice] {
    if {[regexp {^xrc1_[0-9]+ .* sky130_fd_pr__res_high_po_0p35 l=([0-9.]+)} $line -> length]} {
        lappend coupling_units [expr {double($length)}]
    }
}
if {[llength $coupling_units] != 8 || [llength [lsort -unique $coupling_units]] != 1} {
    error "ip/tunrosc.spice: coupling units $coupling_units"
}
set coupling_length [lindex $coupling_units 0]

proc tap_name {string bit} {
    set stage [expr {$string + 1}]
    return [lindex [list n$stage trim${stage}_t1 trim${stage}_t3 trim${stage}_t7 trim${stage}_t15 trim${stage}_out] $bit]
}

# ---------------------------------------------------------------- x placement

proc half_width {kind l} {
    return [expr {$l / 2 + ($kind eq "n" ? 0.925 : 0.98)}]
}

proc column_half {column} {
    lassign $column name nfet pfet shift
    set half 0
    if {$nfet ne ""} { set half [half_width n [lindex $nfet 1]] }
    if {$pfet ne ""} { set half [expr {max($half, [half_width p [lindex $pfet 1]] + $shift)}] }
    return $half
}

# Columns go left to right, each centred on its wanted x or just past the one before.
proc place_columns {columns wants start} {
    set placed {}
    set edge $start
    foreach column $columns want $wants {
        set half [column_half $column]
        set centre [expr {max($edge + $half, $want)}]
        lappend placed [list {*}$column $centre]
        set edge [expr {$centre + $half + 0.45}]
    }
    return $placed
}

# standard cells at the left of strip 2
set cell_left 0.5
set strip2_start [expr {$cell_left + 2.76 + 5.52 + 0.46 + 3.5}]
set strip2 [place_columns $strip2 [lrepeat [llength $strip2] 0] $strip2_start]

# Coupling array: 24 units and two dummies, its far ends (positions 21 to 23)
# above the caps of stages 2 and 3. A wider pitch than the kit's array halves
# the coupling between the heads of neighbouring stages.
set coupling_slot 1.25
foreach column $strip2 {
    if {[lindex $column 0] in {cap2_0 cap3_0}} { lappend cap_centres [lindex $column end] }
}
set coupling_left [expr {([lindex $cap_centres 0] + [lindex $cap_centres 1]) / 2 - 23 * $coupling_slot}]
proc coupling_x {position} {
    global coupling_left coupling_slot
    return [expr {$coupling_left + ($position + 1) * $coupling_slot}]
}

# Trim array left of it: bit 0 at the left, three strings interleaved in each
# slot, and the far tap of bit 4 at the right end, next to the coupling array's
# near ends. Its pitch spreads the array over the switch row below.
set trim_slot 2.2
proc trim_position {slot string} {
    return [expr {3 * $slot + $string + 1}]
}
set trim_end [expr {3 * $trim_slots + 1}]
set trim_left [expr {[coupling_x -1] - 3.51 - $trim_end * $trim_slot}]
proc trim_x {position} {
    global trim_left trim_slot
    return [expr {$trim_left + $position * $trim_slot}]
}

# Each bit folds out and back over its slots, so both of its taps come out side
# by side at the bottom, right above its switches: bits 0 to 3 at their left
# edge, bit 4 at its right edge beside the coupling array. Units of one bit are
# joined by second-metal bars at their heads, out and back paths of each string
# on a level of their own.
set trim_units {}
set bars {}
set tap_pins {}
set straps {}
foreach {bit count first length} $bits {
    set outward {}
    set inward {}
    for {set offset 0} {$offset < $count} {incr offset 2} {
        lappend outward [expr {$first + $offset}]
        lappend inward [expr {$first + $count - 1 - $offset}]
    }
    if {$bit == 4} {
        set order [concat $inward [lreverse $outward]]
    } else {
        set order [concat $outward $inward]
    }
    foreach string {0 1 2} {
        set xs [lmap unit_slot $order {trim_x [trim_position $unit_slot $string]}]
        foreach x $xs { lappend trim_units [list $x $length] }
        for {set joint 0} {$joint < $count - 1} {incr joint} {
            set level [expr {2 * $string + ($joint >= $count / 2)}]
            lappend bars [list [lindex $xs $joint] [lindex $xs [expr {$joint + 1}]] \
                [expr {$joint % 2 == 0 ? "top" : "bottom"}] $level $length]
        }
        set end_x [lindex $xs end]
        if {$count == 1} {
            # A lone unit ends at the top: a strap beside it brings that tap back down.
            set end_x [expr {$end_x + $trim_slot / 2}]
            lappend straps [list [lindex $xs end] $end_x $length]
        }
        lappend tap_pins [list [tap_name $string $bit] [lindex $xs 0]] \
            [list [tap_name $string [expr {$bit + 1}]] $end_x]
        lappend switches [list [expr {([lindex $xs 0] + $end_x) / 2}] \
            [list 0.42 0.15 [tap_name $string $bit] trim${bit}_n [tap_name $string [expr {$bit + 1}]]] \
            [list 0.42 0.15 [tap_name $string $bit] TRIM$bit [tap_name $string [expr {$bit + 1}]]]]
    }
}

# Switch row: each transmission gate is an nfet and a pfet side by side, both
# with their drain and source up toward the taps, centred under its two taps
# where its neighbours leave room.
set pair_offset 1.33
set pair_pitch 5.32
set switches [lsort -real -index 0 $switches]
set edge -1e9
set placed {}
foreach entry $switches {
    lassign $entry want nfet pfet
    set centre [expr {max($want, $edge + $pair_pitch)}]
    lappend placed [list $centre $nfet $pfet]
    set edge $centre
}
set overrun [expr {[lindex $placed end 0] - [lindex $switches end 0]}]
set switches [lmap entry $placed {lreplace $entry 0 0 [expr {[lindex $entry 0] - $overrun / 2}]}]

# ---------------------------------------------------------------- pins

# Channels from the bottom; each pin is {net x anchor offset width}, where the
# anchor is a row or array whose y is known only after stacking.
set channels {b2 g2 t2 g1 t1 tb}
array set pins {}
foreach channel $channels { set pins($channel) {} }

proc pin {channel net x anchor offset {width 0.23}} {
    global pins
    lappend pins($channel) [list $net [on_grid $x] $anchor $offset $width]
}

# transistor pins
# Inverter outputs inside the ring take their drains sideways and into the gate
# channel, where the next gate is: routed through both outer channels and a
# riser they carried 6 fF, and that much slowed each stage's inverters enough
# to push the frequency 12 % over supply at ss.
set local_nets {edge_b1 edge_b2 edge_b3 edge1 edge2 edge3 n1 n2 n3 clk_b}
set jogs {}

proc device_pins {kind device x row sd_channel gate_channel} {
    global local_nets jogs
    lassign $device w l drain gate source
    set sd [expr {$l / 2 + 0.145}]
    if {$kind eq "n"} {
        set diffusion -0.155
        set gate_y [expr {$w / 2 + 0.12}]
    } else {
        set diffusion 0.18
        set gate_y [expr {-($w / 2 + 0.14)}]
    }
    if {$drain in $local_nets} {
        set side [expr {$x + $sd + 0.45}]
        lappend jogs [list [expr {$x + $sd}] $side $row $diffusion]
        pin $gate_channel $drain $side $row $diffusion
    } else {
        pin $sd_channel $drain [expr {$x + $sd}] $row $diffusion
    }
    pin $sd_channel $source [expr {$x - $sd}] $row $diffusion
    pin $gate_channel $gate $x $row $gate_y 0.29
    pin $sd_channel [expr {$kind eq "n" ? "VSS" : "VDD"}] [expr {$x - $l / 2 - 0.715}] $row 0
}

foreach column $strip2 {
    lassign $column name nfet pfet shift x
    if {$nfet ne ""} { device_pins n $nfet $x strip2_n b2 g2 }
    if {$pfet ne ""} { device_pins p $pfet [expr {$x + $shift}] strip2_p t2 g2 }
}

# switch pins: drain and source up into t1, gate and body tie down into g1
foreach entry $switches {
    lassign $entry centre nfet pfet
    foreach kind {n p} device [list $nfet $pfet] x [list [expr {$centre - $pair_offset}] [expr {$centre + $pair_offset}]] {
        lassign $device w l drain gate source
        set sd [expr {$l / 2 + 0.145}]
        set diffusion [expr {$kind eq "n" ? 0.155 : 0.18}]
        set gate_y [expr {-($w / 2 + ($kind eq "n" ? 0.12 : 0.14))}]
        pin t1 $drain [expr {$x + $sd}] switches $diffusion
        pin t1 $source [expr {$x - $sd}] switches $diffusion
        pin g1 $gate $x switches $gate_y 0.29
        pin g1 [expr {$kind eq "n" ? "VSS" : "VDD"}] [expr {$x - $l / 2 - 0.715}] switches 0
    }
}

# Each pfet row's well gets a tap of its own left of the row.
array set well_tap {}
foreach {strip top} {strip2 t2} {
    set left 1e9
    foreach column [set $strip] {
        lassign $column name nfet pfet shift x
        if {$pfet ne ""} { set left [expr {min($left, $x + $shift - [half_width p [lindex $pfet 1]])}] }
    }
    set well_tap($strip) [expr {$left - 0.6}]
    pin $top VDD $well_tap($strip) ${strip}_p 0
}

# trim taps: bottom heads into tb
foreach entry $tap_pins {
    lassign $entry net x
    pin tb $net $x array_bottom -1.0 0.25
}

# Coupling array: stage string s fills positions s, s + 3, ... and starts at
# the bottom; its ends go down to tb and its joints are bars, a level a string.
foreach string {0 1 2} {
    set stage [expr {$string + 1}]
    set next [expr {$stage % 3 + 1}]
    pin tb trim${stage}_out [coupling_x $string] array_bottom -1.0 0.25
    pin tb stage${next}_in [coupling_x [expr {21 + $string}]] array_bottom -1.0 0.25
    for {set unit 0} {$unit < 7} {incr unit} {
        lappend bars [list [coupling_x [expr {3 * $unit + $string}]] [coupling_x [expr {3 * $unit + 3 + $string}]] \
            [expr {$unit % 2 == 0 ? "top" : "bottom"}] $string $coupling_length]
    }
}

# guard rings tie to VSS at one point each
set trim_ring_x [expr {[trim_x 0] - 1.3}]
set coupling_ring_x [expr {[coupling_x -1] - 1.3}]
pin tb VSS $trim_ring_x array_bottom -3.1
pin tb VSS $coupling_ring_x array_bottom -3.1

# standard cells: or2b_1, dlxtn_1 and a tap cell, pins as {net x y up}
set or2b_x $cell_left
set dlxtn_x [expr {$cell_left + 2.76}]
set tap_x [expr {$dlxtn_x + 5.52}]
set cells_right [expr {$tap_x + 0.46}]
set cell_pins [list \
    [list CLK [expr {$or2b_x + 1.0}] 2.17 1] \
    [list n1 [expr {$or2b_x + 0.26}] 1.2 0] \
    [list EN [expr {$dlxtn_x + 1.6}] 1.14 0] \
    [list en_latched [expr {$dlxtn_x + 5.35}] 1.2 0]]
foreach entry $cell_pins {
    lassign $entry net x y up
    if {$up} { pin t2 $net $x cells 3.32 } else { pin b2 $net $x cells -0.6 }
}
pin t2 VDD [expr {$or2b_x + 2.2}] cells 2.72
pin b2 VSS [expr {$dlxtn_x + 3.0}] cells 0

# ---------------------------------------------------------------- risers

# A net in several channels gets one riser, as near its pins as the others allow.
array set spans {}
foreach channel $channels {
    foreach entry $pins($channel) {
        lassign $entry net x
        lappend spans($net) [lsearch $channels $channel] $x
    }
}
set risers {}
foreach net [lsort [array names spans]] {
    set levels {}
    set xs {}
    foreach {level x} $spans($net) { lappend levels $level; lappend xs $x }
    set levels [lsort -integer -unique $levels]
    if {[llength $levels] < 2} { continue }
    set low [lindex $levels 0]
    set high [lindex $levels end]
    set want [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}]
    for {set step 0} {1} {incr step} {
        set x [on_grid [expr {$want + (($step % 2) ? 1 : -1) * ($step / 2) * 0.1 + (($step % 2) ? 0.1 : 0)}]]
        # Risers into the lower strip stay right of the standard cells, so that no
        # track of channel g2 crosses them.
        set clear [expr {$low > 2 || $x > $cells_right + 1.0}]
        foreach riser $risers {
            lassign $riser other_net other_x other_low other_high
            if {abs($other_x - $x) < 1.5 && $other_low <= $high && $other_high >= $low} { set clear 0; break }
        }
        if {$clear} { break }
    }
    lappend risers [list $net $x $low $high $levels]
    foreach level $levels { pin [lindex $channels $level] $net $x riser 0 }
}

# ---------------------------------------------------------------- tracks

# Left-edge packing: a net's track spans its pins, and nets share a track
# where their spans stay 0.6 um apart.
array set tracks {}
array set track_count {}
foreach channel $channels {
    array unset extent
    array set extent {}
    foreach entry $pins($channel) {
        lassign $entry net x
        if {[info exists extent($net)]} {
            lassign $extent($net) left right
            set extent($net) [list [expr {min($left, $x)}] [expr {max($right, $x)}]]
        } else {
            set extent($net) [list $x $x]
        }
    }
    set order {}
    foreach net [array names extent] { lappend order [list $net {*}$extent($net)] }
    set ends {}
    foreach entry [lsort -real -index 1 $order] {
        lassign $entry net left right
        set index 0
        while {$index < [llength $ends] && [lindex $ends $index] + 1.0 > $left} { incr index }
        if {$index == [llength $ends]} { lappend ends $right } else { lset ends $index $right }
        set tracks($channel,$net) [list $index [expr {$left - 0.3}] [expr {$right + 0.3}]]
    }
    set track_count($channel) [llength $ends]
}

proc channel_height {channel} {
    global track_count
    global pitch
    return [expr {1.4 + $pitch * ($track_count($channel) - 1)}]
}

# ---------------------------------------------------------------- y stacking

proc row_half {strip kind} {
    set half 0
    foreach column $strip {
        set device [lindex $column [expr {$kind eq "n" ? 1 : 2}]]
        if {$device eq ""} { continue }
        set half [expr {max($half, [lindex $device 0] / 2 + ($kind eq "n" ? 0.84 : 0.92))}]
    }
    return $half
}

array set ys {}
set level 0.0
proc channel_at {channel} {
    global ys level
    set ys($channel) $level
    set level [expr {$level + [channel_height $channel]}]
}

channel_at b2
set half [row_half $strip2 n]
set ys(strip2_n) [expr {$level + $half + 0.2}]
set level [expr {$ys(strip2_n) + $half + 0.2}]
channel_at g2
set half [row_half $strip2 p]
set ys(strip2_p) [expr {$level + $half + 0.2}]
set level [expr {$ys(strip2_p) + $half + 0.2}]

# The standard cells sit between b2 and t2, clear of both.
set ys(cells) [expr {($ys(b2) + [channel_height b2] + $level) / 2 - 1.36}]
if {$ys(cells) - 1.0 < $ys(b2) + [channel_height b2] || $ys(cells) + 3.7 > $level} {
    error "the standard cells do not fit between channels b2 and t2"
}

channel_at t2
channel_at g1
set ys(switches) [expr {$level + 1.13 + 0.2}]
set level [expr {$ys(switches) + 1.13 + 0.2}]
channel_at t1
channel_at tb

# Both arrays stand on one line, with room for six levels of joint bars beyond each end.
set margin [expr {0.35 + 5 * $pitch + 0.7}]
set ys(array_bottom) [expr {$level + $margin}]
set longest $coupling_length
foreach {bit count first length} $bits { set longest [expr {max($longest, $length)}] }
set level [expr {$ys(array_bottom) + $longest + $margin}]

proc track_y {channel net} {
    global tracks ys pitch
    return [expr {$ys($channel) + 0.7 + $pitch * [lindex $tracks($channel,$net) 0]}]
}

# ---------------------------------------------------------------- drawing

load tunrosc -force
set edit_cell tunrosc
box 0 0 0 0

# switches, each pfet in a well of its own
foreach entry $switches {
    lassign $entry centre nfet pfet
    place [variant nfet_01v8 w [lindex $nfet 0] l [lindex $nfet 1] nf 1 topc 0 botc 1 viagl 100] \
        [expr {$centre - $pair_offset}] $ys(switches)
    place [variant pfet_01v8 w [lindex $pfet 0] l [lindex $pfet 1] nf 1 topc 0 botc 1 viagl 100] \
        [expr {$centre + $pair_offset}] $ys(switches)
}

# transistors
foreach {strip} {strip2} {
    set nwell_left 1e9
    set nwell_right -1e9
    set nwell_half 0
    foreach column [set $strip] {
        lassign $column name nfet pfet shift x
        if {$nfet ne ""} {
            lassign $nfet w l
            place [variant nfet_01v8 w $w l $l nf 1 topc 1 botc 0 viagl 100] $x $ys(${strip}_n)
        }
        if {$pfet ne ""} {
            lassign $pfet w l
            set px [expr {$x + $shift}]
            place [variant pfet_01v8 w $w l $l nf 1 topc 0 botc 1 viagl 100] $px $ys(${strip}_p)
            set half [half_width p $l]
            set nwell_left [expr {min($nwell_left, $px - $half)}]
            set nwell_right [expr {max($nwell_right, $px + $half)}]
            set nwell_half [expr {max($nwell_half, $w / 2 + 0.92)}]
        }
    }
    # one well under the whole pfet row, with its tap
    set tap $well_tap($strip)
    set row $ys(${strip}_p)
    rect nwell [expr {$tap - 0.6}] [expr {$row - $nwell_half}] $nwell_right [expr {$row + $nwell_half}]
    rect nsubdiff [expr {$tap - 0.25}] [expr {$row - 0.25}] [expr {$tap + 0.25}] [expr {$row + 0.25}]
    rect locali [expr {$tap - 0.085}] [expr {$row - 0.2}] [expr {$tap + 0.085}] [expr {$row + 0.2}]
    square nsubdiffcont $tap $row 0.085
    mcon $tap $row
}

# resistors and their joints
set bottom $ys(array_bottom)
foreach unit $trim_units {
    lassign $unit x length
    place [variant res_high_po_0p35 w 0.35 l $length guard 0] $x [expr {$bottom + $length / 2}]
}
for {set position 0} {$position < 24} {incr position} {
    place [variant res_high_po_0p35 w 0.35 l $coupling_length guard 0] [coupling_x $position] \
        [expr {$bottom + $coupling_length / 2}]
}
foreach entry $bars {
    lassign $entry x1 x2 end level length
    if {$end eq "top"} {
        set head [expr {$bottom + $length}]
        set at [expr {$head + 0.35 + $pitch * $level}]
        set inside [expr {$head + 1.0}]
    } else {
        set head $bottom
        set at [expr {$head - 0.35 - $pitch * $level}]
        set inside [expr {$head - 1.0}]
    }
    foreach x [list $x1 $x2] {
        rect metal1 [expr {$x - 0.125}] $inside [expr {$x + 0.125}] $at
        via1 $x $at
    }
    rect metal2 $x1 [expr {$at - 0.16}] $x2 [expr {$at + 0.16}]
}

foreach strap $straps {
    lassign $strap x strap_x length
    set head [expr {$bottom + $length + 1.0}]
    rect metal1 [expr {$x - 0.125}] [expr {$head - 0.115}] [expr {$strap_x + 0.115}] [expr {$head + 0.115}]
    rect metal1 [expr {$strap_x - 0.115}] [expr {$bottom - 1.0}] [expr {$strap_x + 0.115}] [expr {$head + 0.115}]
}

# Dummies at both ends of each array, their heads tied to the guard ring on first-level metal.
proc dummy {x bottom length ring_x} {
    place [variant res_high_po_0p35 w 0.35 l $length guard 0] $x [expr {$bottom + $length / 2}]
    foreach head [list [expr {$bottom - 1.0}] [expr {$bottom + $length + 1.0}]] {
        rect locali [expr {min($x, $ring_x) - 0.085}] [expr {$head - 0.3}] [expr {max($x, $ring_x) + 0.085}] [expr {$head + 0.3}]
    }
}

proc guard_ring {left bottom right top} {
    foreach {x1 y1 x2 y2} [list $left $bottom $right [expr {$bottom + 0.41}] \
            $left [expr {$top - 0.41}] $right $top \
            $left $bottom [expr {$left + 0.41}] $top \
            [expr {$right - 0.41}] $bottom $right $top] {
        rect psubdiff $x1 $y1 $x2 $y2
        rect locali [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    }
    # contacts stop short of the corners, where the local interconnect must overhang them
    foreach {x1 y1 x2 y2} [list [expr {$left + 0.6}] $bottom [expr {$right - 0.6}] [expr {$bottom + 0.41}] \
            [expr {$left + 0.6}] [expr {$top - 0.41}] [expr {$right - 0.6}] $top \
            $left [expr {$bottom + 0.6}] [expr {$left + 0.41}] [expr {$top - 0.6}] \
            [expr {$right - 0.41}] [expr {$bottom + 0.6}] $right [expr {$top - 0.6}]] {
        rect psubdiffcont [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    }
}

foreach {first last ring_x length top} [list \
        [trim_x 0] [trim_x $trim_end] $trim_ring_x [lindex $bits 3] [expr {$bottom + [lindex $bits end]}] \
        [coupling_x -1] [coupling_x 24] $coupling_ring_x $coupling_length [expr {$bottom + $coupling_length}]] {
    set last_length [expr {$first == [trim_x 0] ? [lindex $bits end] : $length}]
    dummy $first $bottom $length $ring_x
    dummy $last $bottom $last_length [expr {$last + 1.3}]
    guard_ring [expr {$ring_x - 0.205}] [expr {$bottom - 3.305}] [expr {$last + 1.505}] [expr {$top + 3.305}]
    mcon $ring_x [expr {$bottom - 3.1}]
}

# standard cells
foreach {cell x} [list sky130_fd_sc_hd__or2b_1 $or2b_x sky130_fd_sc_hd__dlxtn_1 $dlxtn_x sky130_fd_sc_hd__tapvpwrvgnd_1 $tap_x] {
    place $cell $x $ys(cells)
}
foreach entry $cell_pins {
    lassign $entry net x pin_y up
    set pin_y [expr {$ys(cells) + $pin_y}]
    mcon $x $pin_y
    via1 $x $pin_y
    set turn [expr {$ys(cells) + ($up ? 3.32 : -0.6)}]
    rect metal2 [expr {$x - 0.1}] $pin_y [expr {$x + 0.1}] $turn
    via1 $x $turn
}
# latch gate: or2b X straight across to dlxtn GATE_N
mcon [expr {$or2b_x + 2.59}] [expr {$ys(cells) + 1.2}]
mcon [expr {$dlxtn_x + 0.21}] [expr {$ys(cells) + 1.2}]
rect metal1 [expr {$or2b_x + 2.43}] [expr {$ys(cells) + 1.04}] [expr {$dlxtn_x + 0.37}] [expr {$ys(cells) + 1.36}]

# drain jogs toward the gate channel
foreach jog $jogs {
    lassign $jog from to anchor offset
    set at [expr {$ys($anchor) + $offset}]
    rect metal1 [expr {$from - 0.115}] [expr {$at - 0.115}] [expr {$to + 0.115}] [expr {$at + 0.115}]
}

# stubs and tracks
foreach channel $channels {
    foreach entry $pins($channel) {
        lassign $entry net x anchor offset width
        set to [track_y $channel $net]
        if {$anchor eq "riser"} {
            via2 $x $to
            continue
        }
        set from [expr {$ys($anchor) + $offset}]
        rect metal1 [expr {$x - $width / 2}] $from [expr {$x + $width / 2}] $to
        via1 $x $to
    }
    foreach key [array names tracks $channel,*] {
        set net [lindex [split $key ,] 1]
        lassign $tracks($key) index left right
        set at [track_y $channel $net]
        rect metal2 $left [expr {$at - 0.16}] $right [expr {$at + 0.16}]
    }
}
foreach riser $risers {
    lassign $riser net x low high
    rect metal3 [expr {$x - 0.15}] [track_y [lindex $channels $low] $net] \
        [expr {$x + 0.15}] [track_y [lindex $channels $high] $net]
}

# ---------------------------------------------------------------- labels

# Ports in the schematic's order, then the nets that benches probe, each on its
# track in the first channel that holds it.
proc label_track {net} {
    global channels tracks
    foreach channel $channels {
        if {![info exists tracks($channel,$net)]} { continue }
        lassign $tracks($channel,$net) track left
        set at [track_y $channel $net]
        box [um [expr {$left + 0.05}]] [um [expr {$at - 0.1}]] [um [expr {$left + 0.25}]] [um [expr {$at + 0.1}]]
        label $net c metal2
        return
    }
    error "no track to label $net on"
}
set index 0
foreach net {VDD VSS EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CLK} {
    label_track $net
    port make [incr index]
}
foreach net {n1 n2 n3 stage1_in stage2_in stage3_in en_latched clk_b} {
    label_track $net
}

# ---------------------------------------------------------------- output

select top cell
set bounds [box values]
foreach name [lsort [array names ys]] { puts "tunrosc: y($name) = $ys($name)" }
puts "tunrosc: [llength $risers] risers, tracks [lmap c $channels {set _ "$c=$track_count($c)"}]"
gds write $out/tunrosc.gds
set here [pwd]
cd $out
save tunrosc
cd $here
if {[info exists env(LAYOUT_DRC)]} {
    drc style drc(full)
    drc check
    drc catchup
    puts "tunrosc: [drc list count total] Magic DRC errors"
    foreach {why boxes} [drc listall why] { puts "  [llength $boxes] x $why" }
}
quit -noprompt
