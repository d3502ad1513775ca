# tunrosc layout from the PDK's device generators; run by make layout
#
# Devices sit at coordinates computed here and every wire is drawn from pin to
# pin. First metal stays inside a device group, second metal runs across the
# rows, third metal up and down, and fourth metal carries the ring nodes across
# the stage strips.

set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
addpath $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

# ---------------------------------------------------------------- drawing

set grid 0.005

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

# wires of a given width along a straight line
proc hwire {layer x1 x2 y {width 0.23}} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc vwire {layer x y1 y2 {width 0.23}} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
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

proc label_at {net layer x y} {
    box [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $net c $layer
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

# A MOS device with its gate contact on one side. Returns its pins as a dict:
# left and right diffusion contacts, gate contact and body tie, each {x y}.
# The generator rings every device with its own tap, whose left side carries
# the first-metal body contact.
proc mos {kind w l x y gate {flavour ""}} {
    set top [expr {$gate eq "top"}]
    place [variant ${kind}fet_01v8$flavour w $w l $l nf 1 topc $top botc [expr {!$top}] viagl 100] $x $y
    set sd [expr {$l / 2 + 0.145}]
    set contact [expr {($kind eq "n" ? 0.155 : 0.18) * ($top ? -1 : 1)}]
    set reach [expr {$w / 2 + ($kind eq "n" ? 0.12 : 0.14)}]
    return [dict create \
        left [list [expr {$x - $sd}] [expr {$y + $contact}]] \
        right [list [expr {$x + $sd}] [expr {$y + $contact}]] \
        gate [list $x [expr {$y + ($top ? $reach : -$reach)}]] \
        body [list [expr {$x - $l / 2 - 0.715}] $y]]
}

proc nwell_box {x1 y1 x2 y2} {
    rect nwell $x1 $y1 $x2 $y2
}

proc read_netlist {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [split $text "\n"]
}

# ---------------------------------------------------------------- sizes

# Unit lengths and compensation devices come from the schematic, so a refit
# there moves the layout too.
array set bit_units {}
set bit -1
foreach line [read_netlist ip/tunrosc_trim.spice] {
    if {[regexp {^\* bit ([0-9]+)} $line -> bit]} { set bit_units($bit) {} }
    if {[regexp {^xr[0-9]+ .* sky130_fd_pr__res_high_po_0p35 l=([0-9.]+)} $line -> length]} {
        lappend bit_units($bit) [expr {double($length)}]
    }
}
set unit_lengths {}
foreach bit {0 1 2 3 4} {
    set lengths $bit_units($bit)
    if {[llength $lengths] % 2 || [llength [lsort -unique $lengths]] != 1} {
        error "ip/tunrosc_trim.spice: bit $bit has units $lengths"
    }
    foreach length $lengths { lappend unit_lengths [list $bit $length] }
}
if {[llength $unit_lengths] != 12} { error "ip/tunrosc_trim.spice: [llength $unit_lengths] units" }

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

# {w l} of every MOS of the stage and of the gated first stage, by instance,
# with the threshold flavour of the compensation devices
proc mos_sizes {path} {
    set sizes [dict create]
    foreach line [read_netlist $path] {
        if {[regexp {^(x[a-z_0-9]+) .* sky130_fd_pr__[np]fet_01v8(_[a-z]+)? w=([0-9.]+) l=([0-9.]+)} $line -> name flavour w l]} {
            set size [list [expr {double($w)}] [expr {double($l)}]]
            if {[string match xcap* $name]} { lappend size $flavour }
            dict set sizes $name $size
        }
    }
    return $sizes
}
set stage_mos [mos_sizes ip/tunrosc_stage.spice]
set gate_mos [mos_sizes ip/tunrosc_gate.spice]
set caps [dict values [dict filter $stage_mos key xcap_p*]]
if {![llength $caps] || $caps ne [dict values [dict filter $gate_mos key xcap_p*]]} {
    error "ip/tunrosc_stage.spice and ip/tunrosc_gate.spice: compensation devices $caps"
}

# ---------------------------------------------------------------- floorplan

# The trim array is the bottom row of resistors, the three strings interleaved
# unit by unit and turning at every unit, near ends at the right. Every tap comes
# out at the top, where three rows of switches and a row of bit inverters sit.
# The coupling array lies above them and runs back to the right, so each string
# ends next to the stage that it feeds. The stages sit right of the arrays.
set pitch 2.0
set coupling_pitch [expr {35 * $pitch / 23}]
set level_step 0.85

proc trim_x {slot} {
    global pitch
    return [expr {-$slot * $pitch}]
}

proc coupling_x {slot} {
    global pitch coupling_pitch
    return [expr {-35 * $pitch + $slot * $coupling_pitch}]
}

# Joint bars and tap pads of string s sit at level s inside the heads, so the
# three strings' bars never meet.
proc level {centre string} {
    global level_step
    return [expr {$centre + ($string - 1) * $level_step}]
}

# trim unit u (0 = near end) of string s
proc trim_slot {unit string} { return [expr {3 * $unit + $string}] }
proc coupling_slot {unit string} { return [expr {3 * $unit + 2 - $string}] }

# tap slots of string 0: near end, after bits 0 to 3, far end
set tap_slots {0 4.5 10.5 16.5 22.5 33}
proc tap_x {tap string} {
    global tap_slots
    return [trim_x [expr {[lindex $tap_slots $tap] + $string}]]
}

# The risers of the single end heads move off their heads to cut their coupling
# over the long climb: the far ends' to twice the pitch, the near ends' to 3 and
# 4.5 um apart and clear of the coupling array's far heads, which the third
# stage's riser passes on its way up to the top strip.
proc riser_x {tap string} {
    global pitch
    set x [tap_x $tap $string]
    if {$tap == 0} { return [lindex {3.0 0.0 -4.5} $string] }
    if {$tap == 5} { return [expr {$x + (1 - $string) * $pitch}] }
    return $x
}

# Each switch column stands midway between its two taps of the middle string.
proc switch_x {bit} {
    return [expr {([tap_x $bit 1] + [tap_x [expr {$bit + 1}] 1]) / 2}]
}

set head 2.16
set head_centre 1.08

# trim row: tops of the top heads at y = 0
set trim_top 0.0
set trim_tap_y [expr {$trim_top - $head_centre}]

# switch rows and the bit row: nfet centre, pfet 2.6 above it, rails 0.95
# below and 1.05 above
set row_pitch 5.3
proc row_n {row} { global row_pitch; return [expr {3.2 + $row * $row_pitch}] }
proc row_rails {row} { return [list [expr {[row_n $row] - 0.95}] [expr {[row_n $row] + 3.65}]] }

# coupling row
set coupling_bottom [expr {[row_n 3] + 2.6 + 1.05 + 2.3}]
set coupling_tap_y [expr {$coupling_bottom + $head_centre}]


# power straps on third metal
set vss_strap 5.0
set vdd_strap 6.0

load tunrosc -force
set edit_cell tunrosc
box 0 0 0 0

# ---------------------------------------------------------------- resistors

proc resistor {x bottom length} {
    global head
    place [variant res_high_po_0p35 w 0.35 l $length guard 0] $x [expr {$bottom + $head + $length / 2}]
}

# bar of second metal joining two heads at one level; a minimum-width bar
# couples less to the bars of the other strings beside it
proc bar {x1 x2 y} {
    via1 $x1 $y
    via1 $x2 $y
    hwire metal2 $x1 $x2 $y 0.14
}

# trim units hang from the common top line
set longest 0
foreach string {0 1 2} {
    foreach unit_entry $unit_lengths unit {0 1 2 3 4 5 6 7 8 9 10 11} {
        lassign $unit_entry bit length
        set longest [expr {max($longest, $length)}]
        set x [trim_x [trim_slot $unit $string]]
        resistor $x [expr {$trim_top - 2 * $head - $length}] $length
    }
    # Units turn at every joint, the first at the bottom, so both ends and every
    # tap of the string are at the top.
    for {set unit 0} {$unit < 11} {incr unit} {
        set x1 [trim_x [trim_slot $unit $string]]
        set x2 [trim_x [trim_slot [expr {$unit + 1}] $string]]
        if {$unit % 2 == 0} {
            set length [lindex $unit_lengths $unit 1]
            set y [level [expr {$trim_top - 2 * $head - $length + $head_centre}] $string]
        } else {
            set y [level $trim_tap_y $string]
        }
        bar $x1 $x2 $y
    }
}
set trim_bottom [expr {$trim_top - 2 * $head - $longest}]

# coupling units stand on the coupling bottom line
foreach string {0 1 2} {
    for {set unit 0} {$unit < 8} {incr unit} {
        resistor [coupling_x [coupling_slot $unit $string]] $coupling_bottom $coupling_length
    }
    for {set unit 0} {$unit < 7} {incr unit} {
        set x1 [coupling_x [coupling_slot $unit $string]]
        set x2 [coupling_x [coupling_slot [expr {$unit + 1}] $string]]
        if {$unit % 2 == 0} {
            set y [level [expr {$coupling_bottom + 2 * $head + $coupling_length - $head_centre}] $string]
        } else {
            set y [level $coupling_tap_y $string]
        }
        bar $x1 $x2 $y
    }
}
set coupling_top [expr {$coupling_bottom + 2 * $head + $coupling_length}]

# Dummies at both ends of each array, their heads tied to the guard ring on local interconnect.
proc dummy {x bottom length ring_x} {
    global head
    resistor $x $bottom $length
    foreach y [list [expr {$bottom + 1.0}] [expr {$bottom + 2 * $head + $length - 1.0}]] {
        rect locali [expr {min($x, $ring_x) - 0.085}] [expr {$y - 0.3}] [expr {max($x, $ring_x) + 0.085}] [expr {$y + 0.3}]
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

# trim array ring
set left_dummy [trim_x 36]
set right_dummy [trim_x -1]
set trim_ring [list [expr {$left_dummy - 1.505}] [expr {$trim_bottom - 1.145}] \
    [expr {$right_dummy + 1.505}] [expr {$trim_top + 1.145}]]
dummy $left_dummy [expr {$trim_top - 2 * $head - [lindex $unit_lengths 11 1]}] [lindex $unit_lengths 11 1] \
    [expr {[lindex $trim_ring 0] + 0.205}]
dummy $right_dummy [expr {$trim_top - 2 * $head - [lindex $unit_lengths 0 1]}] [lindex $unit_lengths 0 1] \
    [expr {[lindex $trim_ring 2] - 0.205}]
guard_ring {*}$trim_ring

# coupling array ring
set left_dummy [coupling_x -1]
set right_dummy [coupling_x 24]
set coupling_ring [list [expr {$left_dummy - 1.505}] [expr {$coupling_bottom - 1.145}] \
    [expr {$right_dummy + 1.505}] [expr {$coupling_top + 1.145}]]
dummy $left_dummy $coupling_bottom $coupling_length [expr {[lindex $coupling_ring 0] + 0.205}]
dummy $right_dummy $coupling_bottom $coupling_length [expr {[lindex $coupling_ring 2] - 0.205}]
guard_ring {*}$coupling_ring

# ---------------------------------------------------------------- switch rows

# A row: VSS rail, nfet with its gate below, two first-metal straps joining the
# nfet and pfet diffusions, pfet with its gate above, VDD rail. Rails run right
# to the power straps.
proc rails {row left} {
    global vss_strap vdd_strap
    lassign [row_rails $row] vss vdd
    hwire metal2 $left [expr {$vss_strap + 0.3}] $vss 0.4
    hwire metal2 $left [expr {$vdd_strap + 0.3}] $vdd 0.4
    via2 $vss_strap $vss
    via2 $vdd_strap $vdd
    return [list $vss $vdd]
}

# nfet body and pfet body down and up to the rails
proc tie {pins rail} {
    lassign [dict get $pins body] x y
    vwire metal1 $x $y $rail
    via1 $x $rail
}

# gate to a third-metal bit line beside the column
proc gate_to_line {pins line_x side} {
    lassign [dict get $pins gate] x y
    # the pad leans away from the device, clear of its diffusion contacts
    set y [expr {$y + ($side eq "bot" ? -0.06 : 0.06)}]
    via1 $x $y
    hwire metal2 $x $line_x $y 0.32
    via2 $line_x $y
}

proc column {row x} {
    set y_n [row_n $row]
    set n [mos n 0.42 0.15 $x $y_n bot]
    set p [mos p 0.42 0.15 $x [expr {$y_n + 2.6}] top]
    nwell_box [expr {$x - 1.055}] [expr {$y_n + 2.6 - 1.13}] [expr {$x + 1.055}] [expr {$y_n + 2.6 + 1.13}]
    return [list $n $p]
}

set tap_risers {}
foreach string {0 1 2} {
    lassign [rails $string [expr {[switch_x 4] - 1.5}]] vss vdd
    set y_n [row_n $string]
    set left_hop [expr {$y_n + 1.0}]
    set right_hop [expr {$y_n + 1.6}]
    foreach bit {0 1 2 3 4} {
        set x [switch_x $bit]
        lassign [column $string $x] n p
        tie $n $vss
        tie $p $vdd
        gate_to_line $n [expr {$x - 0.5}] bot
        gate_to_line $p [expr {$x + 0.5}] top

        # Straps join the two halves of the gate. The right one goes to the
        # bit's near tap and the left one to its far tap.
        foreach side {left right} hop [list $left_hop $right_hop] tap [list [expr {$bit + 1}] $bit] {
            set strap_x [lindex [dict get $n $side] 0]
            vwire metal1 $strap_x [lindex [dict get $n $side] 1] [lindex [dict get $p $side] 1]
            via1 $strap_x $hop
            set riser_x [riser_x $tap $string]
            hwire metal2 $strap_x $riser_x $hop 0.32
            via2 $riser_x $hop
            dict set tap_risers $string,$tap $riser_x
        }
    }
}

# bit inverters: input TRIMk on both gates, output trimk_n from the right straps
set bit_row 3
lassign [rails $bit_row [expr {[switch_x 4] - 1.5}]] vss vdd
set y_n [row_n $bit_row]
foreach bit {0 1 2 3 4} {
    set x [switch_x $bit]
    lassign [column $bit_row $x] n p
    tie $n $vss
    tie $p $vdd
    gate_to_line $n [expr {$x + 0.5}] bot
    gate_to_line $p [expr {$x + 0.5}] top
    # sources to the body ties on first metal
    foreach pins [list $n $p] {
        lassign [dict get $pins left] sx sy
        hwire metal1 [lindex [dict get $pins body] 0] $sx $sy
    }
    set strap_x [lindex [dict get $n right] 0]
    vwire metal1 $strap_x [lindex [dict get $n right] 1] [lindex [dict get $p right] 1]
    via1 $strap_x [expr {$y_n + 1.3}]
    hwire metal2 $strap_x [expr {$x - 0.5}] [expr {$y_n + 1.3}] 0.32
    via2 [expr {$x - 0.5}] [expr {$y_n + 1.3}]

    # bit lines through every switch row
    set bottom [expr {[row_n 0] - 0.33 - 0.2}]
    vwire metal3 [expr {$x - 0.5}] $bottom [expr {$y_n + 1.3 + 0.2}] 0.4
    vwire metal3 [expr {$x + 0.5}] $bottom [expr {$y_n + 2.6 + 0.41 + 0.2}] 0.4
}

# ---------------------------------------------------------------- taps

# Each tap's riser starts from its bar, or from its head at the two ends, and
# climbs to the switch row of its string.
foreach string {0 1 2} {
    foreach tap {0 1 2 3 4 5} {
        set riser_x [dict get $tap_risers $string,$tap]
        set top [expr {[row_n $string] + 1.6}]
        set pad [level $trim_tap_y $string]
        if {$tap == 0 || $tap == 5} {
            # the near and far ends are single heads
            set head_x [tap_x $tap $string]
            via1 $head_x $pad
            hwire metal2 $head_x $riser_x $pad 0.32
        }
        via2 $riser_x $pad
        set riser_top [expr {$tap == 5 ? [level $coupling_tap_y $string] : $top + 0.2}]
        vwire metal3 $riser_x $pad $riser_top 0.4
    }
    # Far ends climb to the coupling array's near ends; a short bar takes each
    # across to its head.
    set riser_x [dict get $tap_risers $string,5]
    set head_x [coupling_x [coupling_slot 0 $string]]
    set y [level $coupling_tap_y $string]
    via2 $riser_x $y
    via1 $head_x $y
    hwire metal2 $riser_x $head_x $y 0.32
}

# ---------------------------------------------------------------- stage strips

# Three strips stand one above the other right of the arrays: the first stage
# with the latch cells at the bottom, the second stage with the buffer and the
# sharpener in the middle, the third stage on top. In a strip the nfets hang
# below a channel and the pfets stand above it, gate contacts facing it.
# A device is {w l left gate right}.
proc stage_columns {stage} {
    global caps stage_mos gate_mos
    set mos [expr {$stage == 1 ? $gate_mos : $stage_mos}]
    foreach name [dict keys $mos] { set $name [dict get $mos $name] }
    set b xstage${stage}_edge_b
    set e xstage${stage}_edge
    set in stage${stage}_in
    set columns {}
    set index 0
    foreach cap $caps {
        lassign $cap w l flavour
        lappend columns [list cap${stage}_[incr index] {} [list $w $l VDD $in VDD $flavour]]
    }
    if {$stage == 1} {
        lappend columns [list en1 [list {*}$xen_n VSS en_latched xstage1_stack] [list {*}$xen_p VDD en_latched $b]]
        lappend columns [list in1 [list {*}$xin_n xstage1_stack $in $b] [list {*}$xin_p VDD $in $b]]
    } else {
        lappend columns [list in$stage [list {*}$xin_n VSS $in $b] [list {*}$xin_p VDD $in $b]]
    }
    lappend columns [list mid$stage [list {*}$xmid_n VSS $b $e] [list {*}$xmid_p VDD $b $e]]
    lappend columns [list drv$stage [list {*}$xdrv_n VSS $e n$stage] [list {*}$xdrv_p VDD $e n$stage]]
    return $columns
}

set strips [dict create \
    bottom [stage_columns 1] \
    middle [concat [stage_columns 2] {
        {lim_p {} {0.42 2 VDD VSS xbuffer_vdd_limited}}
        {lim_n {0.42 2 VSS VDD xbuffer_vss_limited} {}}
        {buf_en {0.42 0.15 xbuffer_vss_limited en_latched xbuffer_stack} {0.42 0.15 xbuffer_vdd_limited en_latched clk_b}}
        {buf_in {0.42 0.15 xbuffer_stack n2 clk_b} {0.42 0.15 xbuffer_vdd_limited n2 clk_b}}
        {sharpen {0.42 0.15 VSS clk_b CLK} {0.84 0.15 VDD clk_b CLK}}}] \
    top [stage_columns 3]]

set strip_left 16.0

proc column_half {column} {
    lassign $column name nfet pfet
    set half 0
    foreach device [list $nfet $pfet] {
        if {$device ne ""} { set half [expr {max($half, [lindex $device 1] / 2 + 0.925)}] }
    }
    return $half
}

# Heights of a strip from the top of its nfet rings (n): contact levels, the
# second level beyond the devices, rails, and heights in the channel: links
# at 0.45 above n, where the nets from outside land too, and en_latched at 1.0.
proc strip_levels {columns n channel} {
    set widest_n 0
    set widest_p 0
    foreach column $columns {
        lassign $column name nfet pfet
        if {$nfet ne ""} { set widest_n [expr {max($widest_n, [lindex $nfet 0])}] }
        if {$pfet ne ""} { set widest_p [expr {max($widest_p, [lindex $pfet 0])}] }
    }
    set p [expr {$n + $channel}]
    set second_n [expr {$n - $widest_n - 1.43 - 0.35}]
    set second_p [expr {$p + $widest_p + 1.48 + 0.35}]
    return [dict create n $n p $p widest_p $widest_p \
        contact_n [expr {$n - 1.08}] contact_p [expr {$p + 1.13}] \
        second_n $second_n second_p $second_p \
        vss [expr {$second_n - 0.6}] vdd [expr {$second_p + 0.6}] \
        link [expr {$n + 0.45}] upper [expr {$n + 1.0}]]
}

# A strip's rails meet the straps between those of the switch rows, at least
# 0.75 um from any of them, so each strip is moved up until they do.
set row_rails {}
foreach row {0 1 2 3} { lappend row_rails {*}[row_rails $row] }
proc clear_of_rows {levels} {
    global row_rails
    foreach rail [list [dict get $levels vss] [dict get $levels vdd]] {
        foreach other $row_rails { if {abs($rail - $other) < 0.75} { return 0 } }
    }
    return 1
}

set channels {bottom 1.0 middle 1.0 top 1.0}
array set pin {}
array set column_x {}
array set output_x {}
array set column_strip {}
set level_of [dict create]
set bottom_edge -3.0
foreach name {bottom middle top} {
    set columns [dict get $strips $name]
    set n [expr {$bottom_edge + 3.0}]
    while {1} {
        set levels [strip_levels $columns $n [dict get $channels $name]]
        set n [expr {$n + $bottom_edge - [dict get $levels vss] - 0.2}]
        set levels [strip_levels $columns $n [dict get $channels $name]]
        if {[clear_of_rows $levels]} { break }
        set bottom_edge [expr {$bottom_edge + 0.05}]
    }
    dict set level_of $name $levels
    set bottom_edge [expr {[dict get $levels vdd] + 2.0}]

    # x of each column
    set x $strip_left
    set previous 0
    foreach column $columns {
        set half [column_half $column]
        set x [expr {$x + $previous + $half + ($previous ? 0.45 : 0)}]
        set column_x([lindex $column 0]) $x
        set column_strip([lindex $column 0]) $name
        set previous $half
    }
    dict set level_of $name right [expr {$x + $previous}]

    # devices, aligned on their ring edges next to the channel
    set well_runs {}
    set p [dict get $levels p]
    foreach column $columns {
        lassign $column column_name nfet pfet
        set x $column_x($column_name)
        if {$nfet ne ""} {
            lassign $nfet w l
            set pin($column_name,n) [mos n $w $l $x [expr {$n - $w / 2 - 0.715}] top]
        }
        if {$pfet ne ""} {
            lassign $pfet w l left gate right flavour
            set pin($column_name,p) [mos p $w $l $x [expr {$p + $w / 2 + 0.74}] bot $flavour]
            lappend well_runs [list [expr {$x - $l / 2 - 0.98}] [expr {$x + $l / 2 + 0.98}]]
        }
    }

    # one well over each run of touching pfet wells
    set runs {}
    foreach run [lsort -real -index 0 $well_runs] {
        lassign $run x1 x2
        if {[llength $runs] && $x1 <= [lindex $runs end 1] + 1.3} {
            lset runs end 1 [expr {max([lindex $runs end 1], $x2)}]
        } else {
            lappend runs [list $x1 $x2]
        }
    }
    foreach run $runs {
        nwell_box [lindex $run 0] [expr {$p - 0.18}] [lindex $run 1] [expr {$p + [dict get $levels widest_p] + 1.66}]
    }
}

proc level_at {column key} {
    global level_of column_strip
    return [dict get $level_of $column_strip($column) $key]
}

# supply terminals straight to the rails, bodies too
proc to_rail {x y rail} {
    vwire metal1 $x $y $rail
    via1 $x $rail
}

dict for {name columns} $strips {
    set vss [dict get $level_of $name vss]
    set vdd [dict get $level_of $name vdd]
    foreach column $columns {
        lassign $column column_name nfet pfet
        set x $column_x($column_name)
        foreach kind {n p} device [list $nfet $pfet] {
            if {$device eq ""} { continue }
            lassign $device w l left gate right
            set pins $pin($column_name,$kind)
            set supply [expr {$kind eq "n" ? "VSS" : "VDD"}]
            set rail [expr {$kind eq "n" ? $vss : $vdd}]
            to_rail {*}[dict get $pins body] $rail
            foreach side {left right} net [list $left $right] {
                if {$net eq $supply} { to_rail {*}[dict get $pins $side] $rail }
            }
        }

        # shared drain: jogs and an output strap beside the column
        if {$nfet ne "" && $pfet ne "" && [lindex $nfet 4] eq [lindex $pfet 4]} {
            set strap [expr {$x + [lindex $nfet 1] / 2 + 0.595}]
            set output_x($column_name) $strap
            foreach kind {n p} {
                lassign [dict get $pin($column_name,$kind) right] dx dy
                hwire metal1 $dx $strap $dy
            }
            vwire metal1 $strap [lindex [dict get $pin($column_name,n) right] 1] [lindex [dict get $pin($column_name,p) right] 1]
        }

        # shared gate: a strip across the channel
        if {$nfet ne "" && $pfet ne "" && [lindex $nfet 3] eq [lindex $pfet 3]} {
            vwire metal1 $x [lindex [dict get $pin($column_name,n) gate] 1] [lindex [dict get $pin($column_name,p) gate] 1]
        }
    }
}

# second-metal bars between terminals of one net, at the contact level (1) or
# beyond the devices (2), where a first-metal stub takes the terminal
array set bar_members {}
proc bar_member {net column kind side level} {
    global pin bar_members
    lappend bar_members($net) [list $column {*}[dict get $pin($column,$kind) $side] $kind $level]
}

# NAND of the first stage and the buffer's inner nets
bar_member xstage1_stack en1 n right 1
bar_member xstage1_stack in1 n left 1
bar_member xstage1_edge_b en1 p right 1
bar_member xstage1_edge_b in1 p right 1
bar_member xbuffer_vdd_limited lim_p p right 1
bar_member xbuffer_vdd_limited buf_en p left 1
bar_member xbuffer_vdd_limited buf_in p left 1
bar_member xbuffer_vss_limited lim_n n right 1
bar_member xbuffer_vss_limited buf_en n left 1
bar_member xbuffer_stack buf_en n right 2
bar_member xbuffer_stack buf_in n left 2
bar_member clk_b buf_en p right 2
bar_member clk_b buf_in p right 2

foreach net [array names bar_members] {
    set xs {}
    foreach member $bar_members($net) {
        lassign $member column x y kind level
        if {$level == 1} {
            set at [level_at $column contact_$kind]
        } else {
            set at [level_at $column second_$kind]
            vwire metal1 $x $y $at
        }
        via1 $x $at
        lappend xs $x
    }
    hwire metal2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $at 0.32
}

# buffer rail devices: gates tied across to the opposite rail
lassign [dict get $pin(lim_p,p) gate] x y
to_rail $x $y [level_at lim_p vss]
lassign [dict get $pin(lim_n,n) gate] x y
to_rail $x $y [level_at lim_n vdd]

# Channel links on first metal run from each output strap to the next gate. The
# compensation gates join the input gate on second metal, across the enable
# column of the first stage.
proc link {from to column} {
    hwire metal1 $from $to [level_at $column link]
}
foreach stage {1 2 3} {
    set link_y [level_at in$stage link]
    set cap_xs {}
    foreach name [array names column_x cap${stage}_*] {
        lassign [dict get $pin($name,p) gate] x y
        vwire metal1 $x $y $link_y
        via1 $x $link_y
        lappend cap_xs $x
    }
    hwire metal2 [tcl::mathfunc::min {*}$cap_xs] $column_x(in$stage) $link_y 0.32
    link $output_x(in$stage) $column_x(mid$stage) in$stage
    link $output_x(mid$stage) $column_x(drv$stage) mid$stage
}
link $output_x(buf_in) $column_x(sharpen) sharpen

# strip rails, from the straps to the right end of each strip
set cells_x [expr {[dict get $level_of bottom right] + 2.0}]
set cells_right [expr {$cells_x + 2.76 + 5.52 + 0.46}]
dict for {name levels} $level_of {
    set right [expr {$name eq "bottom" ? $cells_right : [dict get $levels right]}]
    hwire metal2 [expr {$vss_strap - 0.3}] $right [dict get $levels vss] 0.4
    hwire metal2 [expr {$vdd_strap - 0.3}] $right [dict get $levels vdd] 0.4
    via2 $vss_strap [dict get $levels vss]
    via2 $vdd_strap [dict get $levels vdd]
}

# ---------------------------------------------------------------- standard cells

# or2b_1 makes the latch gate (CLK or not n1), dlxtn_1 the latch, and a tap
# cell ties their wells, right of the first stage. Pins are {x y} from each
# cell's origin.
set cells_y [dict get $level_of bottom n]
set or2b_x $cells_x
set dlxtn_x [expr {$or2b_x + 2.76}]
set tap_cell_x [expr {$dlxtn_x + 5.52}]
foreach {cell x} [list sky130_fd_sc_hd__or2b_1 $or2b_x sky130_fd_sc_hd__dlxtn_1 $dlxtn_x \
        sky130_fd_sc_hd__tapvpwrvgnd_1 $tap_cell_x] {
    place $cell $x $cells_y
}
set pin_b_n [list [expr {$or2b_x + 0.26}] [expr {$cells_y + 1.2}]]
set pin_a [list [expr {$or2b_x + 1.0}] [expr {$cells_y + 2.17}]]
set pin_d [list [expr {$dlxtn_x + 1.6}] [expr {$cells_y + 1.14}]]
set pin_q [list [expr {$dlxtn_x + 5.35}] [expr {$cells_y + 1.2}]]

# latch gate: or2b X straight across to dlxtn GATE_N
mcon [expr {$or2b_x + 2.59}] [expr {$cells_y + 1.2}]
mcon [expr {$dlxtn_x + 0.21}] [expr {$cells_y + 1.2}]
rect metal1 [expr {$or2b_x + 2.43}] [expr {$cells_y + 1.04}] [expr {$dlxtn_x + 0.37}] [expr {$cells_y + 1.36}]

# supplies: first-metal rails of the cells up and down to the strip's rails
foreach x [list [expr {$or2b_x + 1.5}] [expr {$dlxtn_x + 3.0}]] {
    vwire metal1 $x [expr {$cells_y + 2.72}] [dict get $level_of bottom vdd] 0.3
    via1 $x [dict get $level_of bottom vdd]
    vwire metal1 $x $cells_y [dict get $level_of bottom vss] 0.3
    via1 $x [dict get $level_of bottom vss]
}

# EN from D down below the cells
lassign $pin_d x y
mcon $x $y
via1 $x $y
vwire metal2 $x [expr {$cells_y - 0.9}] $y 0.28

# ---------------------------------------------------------------- ring nodes

proc via3 {x y} {
    square metal3 $x $y 0.2
    square metal4 $x $y 0.2
    square via3 $x $y 0.16
}

# via stack from first to third metal
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# and on to fourth metal, with a third-metal pad large enough on its own
proc stack4 {x y} {
    stack $x $y
    via3 $x $y
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.31}] [expr {$x + 0.2}] [expr {$y + 0.31}]
}

# Each driver output leaves its strip on fourth metal at the strip's link
# height and runs left to its string's near end, whose riser climbs to meet it.
# n1 runs on right to B_N of the latch gate, n2 to the buffer's input gate.
set node_end [dict create 1 [lindex $pin_b_n 0] 2 $column_x(buf_in) 3 $output_x(drv3)]
foreach stage {1 2 3} {
    set string [expr {$stage - 1}]
    set x $output_x(drv$stage)
    set y [level_at drv$stage link]
    stack4 $x $y
    set riser_x [riser_x 0 $string]
    hwire metal4 $riser_x [dict get $node_end $stage] $y 0.3
    via3 $riser_x $y
    vwire metal3 $riser_x [expr {[row_n $string] + 1.6}] $y 0.4
    label_at n$stage metal4 [expr {$x - 0.6}] $y
}

stack4 $column_x(buf_in) [level_at buf_in link]
lassign $pin_b_n x y
set link_y [level_at drv1 link]
via3 $x $link_y
vwire metal3 $x $link_y $y 0.4
mcon $x $y
stack $x $y

# Each coupling string's far end climbs over its own array, runs right on
# fourth metal at a height of its own, drops on third metal beside the strips
# and enters its stage's strip at the link height.
set drop_x {1 8.5 2 11.5 3 14.5}
foreach string {0 1 2} {
    set stage [expr {($string + 1) % 3 + 1}]
    set head_x [coupling_x [coupling_slot 7 $string]]
    set pad [level $coupling_tap_y $string]
    set y [expr {$coupling_bottom + 2 * $head + 0.5 + 3.0 * $stage}]
    set x [dict get $drop_x $stage]
    set link_y [level_at in$stage link]
    stack $head_x $pad
    vwire metal3 $head_x $pad $y 0.4
    via3 $head_x $y
    hwire metal4 $head_x $x $y 0.3
    via3 $x $y
    vwire metal3 $x $link_y $y 0.4
    via2 $x $link_y
    hwire metal2 $x $column_x(in$stage) $link_y 0.32
    via1 $column_x(in$stage) $link_y
    label_at stage${stage}_in metal4 [expr {$x - 0.6}] $y
}

# en_latched from Q over the gap between the lower strips to the first stage
# and the buffer
set gap_y [expr {([dict get $level_of bottom vdd] + [dict get $level_of middle vss]) / 2}]
set enable_top [expr {$gap_y - 0.4}]
lassign $pin_q x y
mcon $x $y
stack $x $y
vwire metal3 $x $y $enable_top 0.4
via3 $x $enable_top
hwire metal4 $column_x(en1) $x $enable_top 0.3
foreach column {en1 buf_en} height {upper upper} {
    set x $column_x($column)
    set y [level_at $column $height]
    via3 $x $enable_top
    hwire metal4 $column_x(en1) $x $enable_top 0.3
    vwire metal3 $x [expr {min($y, $enable_top)}] [expr {max($y, $enable_top)}] 0.4
    stack $x $y
}

# CLK from the sharpener down across the gap to A
set clock_y [expr {$gap_y + 0.4}]
set x $output_x(sharpen)
set y [level_at sharpen link]
stack $x $y
vwire metal3 $x $clock_y $y 0.4
via3 $x $clock_y
lassign $pin_a pin_x pin_y
hwire metal4 $pin_x $x $clock_y 0.3
via3 $pin_x $clock_y
vwire metal3 $pin_x $pin_y $clock_y 0.4
mcon $pin_x $pin_y
stack $pin_x $pin_y

# ---------------------------------------------------------------- supplies

set strap_bottom [expr {min($trim_top + 0.5, [dict get $level_of bottom vss] - 0.3)}]
set strap_top [expr {max($coupling_bottom - 0.5, [dict get $level_of top vdd] + 0.3)}]
vwire metal3 $vss_strap $strap_bottom $strap_top 0.5
vwire metal3 $vdd_strap $strap_bottom $strap_top 0.5

# guard rings to VSS
foreach {x y} [list [expr {[lindex $trim_ring 2] - 0.6}] [expr {$trim_top + 0.94}] \
        [expr {[lindex $coupling_ring 2] - 0.6}] [expr {$coupling_bottom - 0.94}]] {
    mcon $x $y
    hwire metal1 $x $vss_strap $y
    stack $vss_strap $y
}

# Grid straps on fourth metal, VSS then VDD, in the empty column right of the
# top strip and above the middle strip, clear of the buffer input (n2) below.
# Each stands on the strip rail that feeds it, with its vias at the foot only,
# so the strap above them stays one rectangle and becomes the LEF pin.
set grid_width 1.4
set vss_grid [expr {$column_x(buf_in) + 1.4}]
set vdd_grid [expr {$vss_grid + $grid_width + 0.5}]
set right_edge [expr {$vdd_grid + $grid_width / 2}]
set top_edge [lindex $coupling_ring 3]
# The implant round the trim ring's taps reaches 0.13 um past it in the GDS.
set bottom_edge [expr {[lindex $trim_ring 1] - 0.13}]

proc foot {x y} {
    global grid_width
    rect metal3 [expr {$x - $grid_width / 2 + 0.15}] [expr {$y - 0.2}] [expr {$x + $grid_width / 2 - 0.15}] [expr {$y + 0.2}]
    foreach dx {-0.35 0.35} {
        via2 [expr {$x + $dx}] $y
        via3 [expr {$x + $dx}] $y
    }
}

set vss_foot [dict get $level_of top vss]
set vdd_foot [dict get $level_of middle vdd]
hwire metal2 [dict get $level_of top right] [expr {$vss_grid + $grid_width / 2}] $vss_foot 0.4
hwire metal2 [dict get $level_of middle right] $right_edge $vdd_foot 0.4
foreach x [list $vss_grid $vdd_grid] y [list $vss_foot $vdd_foot] {
    foot $x $y
    vwire metal4 $x [expr {$y - 0.3}] $top_edge $grid_width
}

# ---------------------------------------------------------------- pins

# Signal pins sit at the cell edge: EN and TRIM4 to TRIM0 on fourth metal at the
# bottom, CLK on third metal at the right. Each ends in a stub wider than its
# wire, so Magic writes the stub alone as the pin.
proc stub {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label_at $net $layer [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
}

# EN from D straight down past the first strip
lassign $pin_d x y
set y [expr {$cells_y - 0.72}]
via2 $x $y
via3 $x $y
rect metal3 [expr {$x - 0.2}] [expr {$y - 0.31}] [expr {$x + 0.2}] [expr {$y + 0.31}]
vwire metal4 $x $bottom_edge $y 0.3
stub EN metal4 [expr {$x - 0.2}] $bottom_edge [expr {$x + 0.2}] [expr {$bottom_edge + 1.0}]

# CLK from the sharpener's drop right to the edge
stub CLK metal3 $output_x(sharpen) [expr {$clock_y + 1.7}] $right_edge [expr {$clock_y + 2.2}]

# The ring closes round the switch rows, so every bit line must cross it to
# reach an edge, and each leaves through the trim array. It drops on fourth
# metal from row 0's VSS rail between two top heads where no bar passes, runs
# across the bodies of one unit of its bit in every string, and leaves between
# two bottom heads where no bar passes. Bit 0 finds no clear gap beside n3's
# riser, so it goes straight down at slot 3.5 over the first tap bar of string 0
# and the first bottom bars of strings 1 and 2, all near the drivers.
set hop_y [lindex [row_rails 0] 0]
foreach bit {0 1 2 3 4} {
    set line_x [expr {[switch_x $bit] + 0.5}]
    set top_x [trim_x [expr {$bit ? 6 * $bit + 2.5 : 3.5}]]
    set bottom_x [trim_x [expr {$bit ? 6 * $bit + 5.5 : 3.5}]]
    set jog_y [expr {$trim_top - $head - [lindex $unit_lengths [expr {2 * $bit + 1}] 1] / 2}]
    vwire metal3 $line_x [expr {$hop_y - 0.2}] [expr {[row_n 0] - 0.53}] 0.4
    via3 $line_x $hop_y
    hwire metal4 [expr {min($top_x, $line_x) - 0.15}] [expr {max($top_x, $line_x) + 0.15}] $hop_y 0.4
    vwire metal4 $top_x [expr {$jog_y - 0.15}] $hop_y 0.3
    hwire metal4 [expr {min($top_x, $bottom_x) - 0.15}] [expr {max($top_x, $bottom_x) + 0.15}] $jog_y 0.3
    vwire metal4 $bottom_x $bottom_edge $jog_y 0.3
    stub TRIM$bit metal4 [expr {$bottom_x - 0.2}] $bottom_edge [expr {$bottom_x + 0.2}] [expr {$bottom_edge + 1.0}]
}

# ---------------------------------------------------------------- labels

label_at VDD metal4 $vdd_grid [expr {($vdd_foot + $top_edge) / 2}]
label_at VSS metal4 $vss_grid [expr {($vss_foot + $top_edge) / 2}]
set index 0
foreach net {VDD VSS EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CLK} {
    port $net make [incr index]
}
label_at en_latched metal4 [expr {$column_x(en1) + 0.6}] $enable_top
label_at clk_b metal1 [expr {$output_x(buf_in) + 0.5}] [level_at buf_in link]
foreach stage {1 2 3} {
    label_at xstage${stage}_edge_b metal1 $output_x(in$stage) [expr {[level_at in$stage link] + 0.5}]
    label_at xstage${stage}_edge metal1 $output_x(mid$stage) [expr {[level_at mid$stage link] + 0.5}]
}

# ---------------------------------------------------------------- output

select top cell
set bounds [box values]
puts "tunrosc: bounds [lmap v $bounds {expr {$v * 0.005}}]"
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
    foreach {why boxes} [drc listall why] {
        puts "  [llength $boxes] x $why"
        if {[info exists env(LAYOUT_DRC_BOXES)]} {
            foreach b [lrange $boxes 0 40] { puts "    [lmap v $b {format %.2f [expr {$v * 0.005}]}]" }
        }
    }
}
quit -noprompt
