# cbcm_pair layout

package require json

set script_dir [file dirname [file normalize [info script]]]

set sizing_file [expr {[info exists env(SIZING)] ? $env(SIZING) : "build/design/cbcm_pair.json"}]
set out_dir [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
set sizing_file [file normalize $sizing_file]
file mkdir $out_dir
cd $out_dir

# Start from no cells, since load would reopen an old one
foreach old [glob -nocomplain *.mag cbcm_pair.gds] { file delete $old }
set handle [open $sizing_file]
set sizing [json::json2dict [read $handle]]
close $handle
snap internal
puts "layout: sizing from $sizing_file, cells into [pwd]"

# Stop the build with a message
proc fail {message} {
    puts "layout: error: $message"
    error $message
}

# Paint one rectangle in the top cell
proc paint_rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    box $xa $ya $xb $yb
    paint $layer
}

# ---------------------------------------------------------------- devices

source [file join $script_dir mag_shapes.tcl]

proc layers_matching {rects pattern} {
    set found {}
    dict for {layer list} $rects {
        if {[regexp $pattern $layer]} { lappend found {*}$list }
    }
    return $found
}

# Draw one device with its guard ring into its own cell, and find its terminals
proc make_device {role spec} {
    set model [dict get $spec model]
    set cell "cbcm_$role"
    load $cell -quiet
    set params [sky130::${model}_defaults]
    dict set params w [dict get $spec w_um]
    dict set params l [dict get $spec l_um]
    dict set params nf 1
    dict set params guard 1
    sky130::${model}_draw $params
    save $cell
    set rects [read_mag $cell]

    # Classify contacts: gate pads, source/drain stripes, ring sides
    set poly [layers_matching $rects {^polycont$}]
    set sd [layers_matching $rects {^(mv)?[np]diffc$}]
    set ring [layers_matching $rects {subdiffcont$}]
    if {[llength $poly] != 2 || [llength $sd] != 2 || [llength $ring] != 4} {
        fail "$cell: expected 2 gate contacts, 2 diffusion contacts and 4 ring sides"
    }
    set device [dict create cell $cell]
    foreach r $poly {
        dict set device [expr {[lindex $r 1] > 0 ? "gate_top" : "gate_bottom"}] $r
    }
    foreach r $sd {
        dict set device [expr {[lindex $r 0] > 0 ? "sd_right" : "sd_left"}] $r
    }
    foreach r $ring {
        lassign $r x1 y1 x2 y2
        if {$x2 - $x1 > $y2 - $y1} {
            dict set device [expr {$y1 > 0 ? "ring_top" : "ring_bottom"}] $r
        } else {
            dict set device [expr {$x1 > 0 ? "ring_right" : "ring_left"}] $r
        }
    }
    dict set device ring_outer [bounds [layers_matching $rects {subdiff$}]]
    set well [layers_matching $rects {^nwell$}]
    dict set device has_well [expr {[llength $well] > 0}]
    if {[llength $well] == 0} { set well [layers_matching $rects {^pwell$}] }
    dict set device well [bounds $well]
    dict set device fixed_bbox [dict get $rects fixed_bbox]
    return $device
}

# Orientations: 0, or 90 for a quarter turn clockwise (x' = y, y' = -x)
proc to_global {inst x y} {
    lassign [dict get $inst origin] ox oy
    if {[dict get $inst orient] == 90} {
        return [list [expr {$ox + $y}] [expr {$oy - $x}]]
    }
    return [list [expr {$ox + $x}] [expr {$oy + $y}]]
}

proc rect_global {inst r} {
    lassign $r x1 y1 x2 y2
    lassign [to_global $inst $x1 $y1] a b
    lassign [to_global $inst $x2 $y2] c d
    return [list [expr {min($a, $c)}] [expr {min($b, $d)}] [expr {max($a, $c)}] [expr {max($b, $d)}]]
}

proc paint_local {inst layer r} {
    paint_rect $layer {*}[rect_global $inst $r]
}

# Place a device cell with its origin at (x, y)
proc place {name device orient x y} {
    global instances
    lassign [dict get $device fixed_bbox] bx1 by1 bx2 by2
    set inst [dict create name $name device $device orient $orient origin [list $x $y]]
    lassign [rect_global $inst [list $bx1 $by1 $bx2 $by2]] gx1 gy1
    box $gx1 $gy1 $gx1 $gy1
    if {$orient == 90} {
        getcell [dict get $device cell] 90
    } else {
        getcell [dict get $device cell]
    }
    identify $name
    dict set instances $name $inst
    return $inst
}

# ------------------------------------------------------------- wiring rules

set m1_bar 46          ;# escape bar width, as the generator's stripes
set landing 64         ;# metal1 and metal2 pad under a via1
set via1_size 52
set m2_width 40
set m3_width 60
set via2_pad 100       ;# metal2 and metal3 pad under a via2
set via2_size 56
set escape_gap 60      ;# landing centre beyond the ring's outer diffusion

# Square pads on two metals with the via between them
proc square {layer size x y} {
    set h [expr {$size / 2}]
    paint_rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via_stack {lower upper via pad size x y} {
    square $lower $pad $x $y
    square $upper $pad $x $y
    square $via $size $x $y
}

proc via1_at {x y} { via_stack metal1 metal2 via1 $::landing $::via1_size $x $y }
proc via2_at {x y} { via_stack metal2 metal3 via2 $::via2_pad $::via2_size $x $y }

# Straight wires of a given layer and width
proc vertical {layer width x y1 y2} {
    set h [expr {$width / 2}]
    paint_rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc horizontal {layer width y x1 x2} {
    set h [expr {$width / 2}]
    paint_rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc wire1 {x y1 y2} { vertical metal1 $::m1_bar $x $y1 $y2 }
proc wire2 {x y1 y2} { vertical metal2 $::m2_width $x $y1 $y2 }
proc trunk {y x1 x2} { horizontal metal3 $::m3_width $y $x1 $x2 }

# Escape a terminal across the ring, sideways from a source/drain stripe or up or down from a gate pad
# Returns the global point at the outer end of the bar
proc escape {inst terminal side {reach 0}} {
    global m1_bar escape_gap
    set device [dict get $inst device]
    lassign [dict get $device ${terminal}_$side] x1 y1 x2 y2
    lassign [dict get $device ring_outer] ox1 oy1 ox2 oy2
    set h [expr {$m1_bar / 2}]
    set extra [expr {$escape_gap + $reach}]
    switch $side {
        right {
            set bar [list [expr {$x1 - 6}] -$h [expr {$ox2 + $extra}] $h]
            set end [list [expr {$ox2 + $extra}] 0]
        }
        left {
            set bar [list [expr {$ox1 - $extra}] -$h [expr {$x2 + 6}] $h]
            set end [list [expr {$ox1 - $extra}] 0]
        }
        top {
            set bar [list -$h $y1 $h [expr {$oy2 + $extra}]]
            set end [list 0 [expr {$oy2 + $extra}]]
        }
        bottom {
            set bar [list -$h [expr {$oy1 - $extra}] $h $y2]
            set end [list 0 [expr {$oy1 - $extra}]]
        }
    }
    paint_local $inst metal1 $bar
    return [to_global $inst {*}$end]
}

# Tie a source stripe to its guard ring
proc tie_to_ring {inst side} {
    lassign [dict get $inst device ring_$side] rx1 ry1 rx2 ry2
    paint_local $inst viali [list $rx1 -17 $rx2 17]
}

# Grow a spare gate pad, which on a thin device is under the metal1 area rule
proc grow_spare_pad {inst side} {
    lassign [dict get $inst device gate_$side] x1 y1 x2 y2
    if {$side eq "top"} {
        paint_local $inst metal1 [list [expr {$x1 - 12}] [expr {$y1 - 6}] [expr {$x2 + 12}] [expr {$y2 + 22}]]
    } else {
        paint_local $inst metal1 [list [expr {$x1 - 12}] [expr {$y1 - 22}] [expr {$x2 + 12}] [expr {$y2 + 6}]]
    }
}

# Label a port on metal over a small box
proc pin {name layer x y index} {
    # Label the whole metal3 pad of a branch node, so that its LEF pin is no narrower than the pad
    set half [expr {$name in {DUT REF} ? $::via2_pad / 2 : 20}]
    box [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    label $name c $layer
    findlabel $name
    port make $index
    port class [expr {$name in {PHP_L PHN_L} ? "input" : "inout"}]
    port use [expr {$name in {DUT REF} ? "analog" : ($name in {PHP_L PHN_L} ? "signal" : ($name eq "VSS" ? "ground" : "power"))}]
    select clear
}

# Check that no two metal2 columns of different nets come within spacing
set columns {}
proc column {net x y1 y2} {
    global columns
    lappend columns [list $net $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
    wire2 $x $y1 $y2
}

proc check_columns {} {
    global columns landing
    set n [llength $columns]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $columns $i] net_a xa a1 a2
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $columns $j] net_b xb b1 b2
            if {$net_a eq $net_b} { continue }
            set clear [expr {abs($xa - $xb) - $landing - 28}]
            set overlap [expr {min($a2, $b2) - max($a1, $b1) + $landing + 28}]
            if {$clear < 0 && $overlap > 0} {
                fail "metal2 columns of $net_a (x $xa) and $net_b (x $xb) collide"
            }
        }
    }
}

# --------------------------------------------------------------- floorplan

load cbcm_pair -quiet
set instances [dict create]
set devices [dict create]
dict for {role spec} [dict get $sizing devices] {
    dict set devices $role [make_device $role $spec]
}
load cbcm_pair

set gap_same 280        ;# ring to ring between devices that share a well or the substrate
set gap_lv 700          ;# ring to ring beside a 1.8 V device
set gap_axis 280        ;# ring to ring across the axis
set branch_np 100       ;# branch NMOS ring to branch PMOS well
set row1_top 0          ;# ring tops of the NMOS row
set trunk_first 300
set trunk_pitch 180
set trunk_rows {GN GP PH INB OUTB OUT MID}
set row2_bottom [expr {$trunk_first + $trunk_pitch * ([llength $trunk_rows] - 1) + 320}]

proc trunk_y {name} {
    global trunk_first trunk_pitch trunk_rows
    return [expr {$trunk_first + $trunk_pitch * [lsearch -exact $trunk_rows $name]}]
}

proc ring_half_width {device} {
    lassign [dict get $device ring_outer] x1 y1 x2 y2
    return $x2
}

# Rows from the axis outward: role, name, gap to the previous device
set row1 {
    {edge_n EN 0} {buffer_n BN same} {shifter_n LN2 same} {shifter_n LN1 same} {shifter_in_n IN lv}
}
set row2 {
    {edge_p EP 0} {buffer_p BP same} {shifter_p LP2 same} {shifter_p LP1 same} {shifter_in_p IP lv}
}

# Work out centre x of each device on the left half (negative x)
proc row_positions {row} {
    global devices gap_same gap_lv gap_axis
    set positions {}
    set edge [expr {-$gap_axis / 2}]
    foreach entry $row {
        lassign $entry role name gap
        set half [ring_half_width [dict get $devices $role]]
        set step [expr {$gap eq "lv" ? $gap_lv : ($gap eq "same" ? $gap_same : 0)}]
        set centre [expr {$edge - $step - $half}]
        lappend positions [list $role $name $centre]
        set edge [expr {$centre - $half}]
    }
    return [list $positions $edge]
}

lassign [row_positions $row1] row1_positions row1_edge
lassign [row_positions $row2] row2_positions row2_edge

set terminals_row1 {
    EN {MID G} BN {TAP MID} LN2 {INB OUT} LN1 {PH OUTB} IN {PH INB}
}
set terminals_row2 {
    EP {MID G} BP {TAP MID} LP2 {OUTB OUT} LP1 {OUT OUTB} IP {PH INB}
}

# Branch column and pin column on the left half
set pin_x [expr {$row1_edge - 200}]
set branch_n [dict get $devices branch_n]
set branch_p [dict get $devices branch_p]
lassign [dict get $branch_n ring_outer] bnx1 bny1 bnx2 bny2
lassign [dict get $branch_p ring_outer] bpx1 bpy1 bpx2 bpy2
lassign [dict get $branch_p well] bwx1 bwy1 bwx2 bwy2
set branch_x [expr {min($pin_x - $bny2 - 60 - 200, $row2_edge - $bwy2 - 300)}]
set left_edge [expr {$branch_x - $bwy2}]
set branch_n_y [expr {$row1_top - $bnx2}]
set branch_p_y [expr {$branch_n_y + $bnx2 + $branch_np - $bwx1}]

# Rails and trunks
set lowest 0
foreach entry $row1_positions {
    lassign $entry role name centre
    lassign [dict get [dict get $devices $role] ring_outer] x1 y1 x2 y2
    set lowest [expr {min($lowest, $row1_top - ($y2 - $y1))}]
}
set vss_y [expr {$lowest - 150}]
set bottom_edge [expr {$vss_y - 50}]
set highest $row2_bottom
foreach entry $row2_positions {
    lassign $entry role name centre
    lassign [dict get [dict get $devices $role] ring_outer] x1 y1 x2 y2
    set highest [expr {max($highest, $row2_bottom + ($y2 - $y1))}]
}
set vddh_y [expr {$highest + 150}]
set vddl_y [expr {$vddh_y + 250}]
set top_edge [expr {$vddl_y + 150}]
puts "layout: block from x $left_edge to [expr {-$left_edge}], y $bottom_edge to $top_edge (internal units)"

set half_names {
    -1 {PATH SP PHASE PHP_L G GP TAP OUTB BRANCH_NODE REF BRANCH_SUPPLY VDD_REF}
     1 {PATH SN PHASE PHN_L G GN TAP OUT BRANCH_NODE DUT BRANCH_SUPPLY VDD_DUT}
}
set half_trunks [dict create]
set vddh_ends {}
set vddl_ends {}

# Connect a terminal at (x, y) to its trunk in the channel
proc to_trunk {side net x y names} {
    if {$net eq "TAP"} { set net [dict get $names TAP] }
    if {$net eq "G"} {
        set trunk_name [dict get $names G]
        set key "full/$trunk_name"
    } else {
        set trunk_name $net
        set key "$side/$net"
    }
    set ty [trunk_y $trunk_name]
    via1_at $x $y
    column "$side/$net" $x $y $ty
    via2_at $x $ty
    global half_trunks
    dict lappend half_trunks $key $x
}

# Place one row of one half, with gates facing the channel and sources tied to the rings
proc draw_row {side row} {
    global devices half_names row1_positions row2_positions row1_top row2_bottom
    global terminals_row1 terminals_row2 vss_y vddh_y vddl_y vddh_ends vddl_ends
    set names [dict get $half_names $side]
    set path [dict get $names PATH]
    set outer [expr {$side < 0 ? "left" : "right"}]
    set inner [expr {$side < 0 ? "right" : "left"}]
    if {$row == 1} {
        set positions $row1_positions
        set terminals $terminals_row1
        set facing top
        set spare bottom
    } else {
        set positions $row2_positions
        set terminals $terminals_row2
        set facing bottom
        set spare top
    }
    foreach entry $positions {
        lassign $entry role name centre
        set device [dict get $devices $role]
        lassign [dict get $device ring_outer] x1 y1 x2 y2
        set y [expr {$row == 1 ? $row1_top - $y2 : $row2_bottom - $y1}]
        set inst [place "M${path}$name" $device 0 [expr {-$side * $centre}] $y]
        lassign [dict get $terminals $name] gate_net drain_net
        lassign [escape $inst gate $facing] gx gy
        to_trunk $side $gate_net $gx $gy $names
        grow_spare_pad $inst $spare
        lassign [escape $inst sd $inner] dx dy
        to_trunk $side $drain_net $dx $dy $names
        lassign [escape $inst sd $outer] sx sy
        tie_to_ring $inst $outer

        # Run each source to its rail
        if {$row == 1} {
            wire1 $sx $vss_y $sy
        } elseif {$name eq "IP"} {
            wire1 $sx $sy $vddl_y
            via1_at $sx $vddl_y
            via2_at $sx $vddl_y
            lappend vddl_ends $sx
        } else {
            wire1 $sx $sy $vddh_y
            if {$name eq "LP1"} { lappend vddh_ends $sx }
        }
    }
}

foreach side {-1 1} {
    draw_row $side 1
    draw_row $side 2
}


# Branches at the block edges, drains facing each other across a short link
proc draw_branch {side} {
    global devices branch_x branch_n_y branch_p_y left_edge top_edge vss_y half_trunks
    set names [dict get $::half_names $side]
    set node [dict get $names BRANCH_NODE]
    set supply [dict get $names BRANCH_SUPPLY]
    set tag [expr {$side < 0 ? "R" : "D"}]
    set x [expr {-$side * $branch_x}]
    set inward [expr {$side < 0 ? "top" : "bottom"}]
    set n_inst [place "MN$tag" [dict get $devices branch_n] 90 $x $branch_n_y]
    set p_inst [place "MP$tag" [dict get $devices branch_p] 90 $x $branch_p_y]

    # Drain link on metal2
    lassign [rect_global $n_inst [dict get $devices branch_n sd_left]] a b c d
    set n_drain_y [expr {($b + $d) / 2}]
    lassign [rect_global $p_inst [dict get $devices branch_p sd_right]] a b c d
    set p_drain_y [expr {($b + $d) / 2}]

    # Set each via off its stripe, away from the gate, which cuts the coupling to it
    set offset [expr {$::m1_bar / 2 + $::landing / 2 - 12}]
    set n_via_y [expr {$n_drain_y + $offset}]
    set p_via_y [expr {$p_drain_y - $offset}]
    via1_at $x $n_via_y
    via1_at $x $p_via_y
    wire2 $x $n_via_y $p_via_y

    # Node pin on metal3 straight over the link, where the DUT lands from above
    # The link itself gives the via its metal2 enclosure along its length.
    set node_y [expr {($n_via_y + $p_via_y) / 2}]
    paint_rect metal2 [expr {$x - $::via2_size / 2}] [expr {$node_y - $::via2_size / 2 - 9}] [expr {$x + $::via2_size / 2}] [expr {$node_y + $::via2_size / 2 + 9}]
    square via2 $::via2_size $x $node_y
    square metal3 $::via2_pad $x $node_y
    pin $node metal3 $x $node_y [expr {$node eq "DUT" ? 8 : 9}]

    # Gates to the full-width trunks
    foreach {inst trunk_name reach} [list $n_inst GN 0 $p_inst GP 120] {
        lassign [escape $inst gate $inward $reach] gx gy
        set ty [trunk_y $trunk_name]
        via1_at $gx $gy
        column "full/$trunk_name" $gx $gy $ty
        via2_at $gx $ty
        dict lappend half_trunks "full/$trunk_name" $gx
    }

    # Sources tied to their rings, to VSS and to the branch supply pin
    lassign [escape $n_inst sd right] sx sy
    tie_to_ring $n_inst right
    wire1 $sx $vss_y $sy
    lassign [escape $p_inst sd left] sx sy
    tie_to_ring $p_inst left
    wire1 $sx $sy $top_edge
    pin $supply metal1 $sx [expr {$top_edge - 20}] [expr {$supply eq "VDD_REF" ? 1 : 2}]
}

draw_branch -1
draw_branch 1

# Phase inputs down to the bottom edge
foreach side {-1 1} {
    set names [dict get $half_names $side]
    set x [expr {-$side * $pin_x}]
    set ty [trunk_y PH]
    column "$side/PH" $x $bottom_edge $ty
    via2_at $x $ty
    dict lappend half_trunks "$side/PH" $x
    set phase [dict get $names PHASE]
    pin $phase metal2 $x [expr {$bottom_edge + 20}] [expr {$phase eq "PHP_L" ? 6 : 7}]
}

# Trunks span their taps
check_columns
dict for {key xs} $half_trunks {
    set net [lindex [split $key /] 1]
    set xs [lsort -integer $xs]
    trunk [trunk_y $net] [expr {[lindex $xs 0] - 50}] [expr {[lindex $xs end] + 50}]
}

# Supply rails
set right_edge [expr {-$left_edge}]
paint_rect metal1 $left_edge [expr {$vss_y - 50}] $right_edge [expr {$vss_y + 50}]
pin VSS metal1 0 $vss_y 5
set vddh_ends [lsort -integer $vddh_ends]
paint_rect metal1 [expr {[lindex $vddh_ends 0] - 23}] [expr {$vddh_y - 50}] [expr {[lindex $vddh_ends end] + 23}] [expr {$vddh_y + 50}]
pin VDDH metal1 0 $vddh_y 3
set vddl_ends [lsort -integer $vddl_ends]
paint_rect metal3 [expr {[lindex $vddl_ends 0] - 50}] [expr {$vddl_y - 50}] [expr {[lindex $vddl_ends end] + 50}] [expr {$vddl_y + 50}]
pin VDDL metal3 0 $vddl_y 4

# Merge the n-wells of the VDDH devices
set wx1 1e9; set wy1 1e9; set wx2 -1e9; set wy2 -1e9
foreach path {SP SN} {
    foreach name {EP BP LP2 LP1} {
        set inst [dict get $instances "M${path}$name"]
        lassign [rect_global $inst [dict get $inst device well]] a b c d
        set wx1 [expr {min($wx1, $a)}]; set wy1 [expr {min($wy1, $b)}]
        set wx2 [expr {max($wx2, $c)}]; set wy2 [expr {max($wy2, $d)}]
    }
}
paint_rect nwell $wx1 $wy1 $wx2 $wy2

# Check, extract and write
select top cell
set width_um [expr {($right_edge - $left_edge) / 200.0}]
set height_um [expr {($top_edge - $bottom_edge) / 200.0}]
puts [format "layout: cbcm_pair is %.2f um by %.2f um, %.1f um2" $width_um $height_um [expr {$width_um * $height_um}]]
save cbcm_pair
drc check
drc catchup
set errors [drc listall why]
set count 0
foreach {why boxes} $errors {
    incr count [llength $boxes]
    puts "layout: drc: $why: [llength $boxes] at [lrange $boxes 0 2]"
}
puts "layout: drc errors: $count"
gds write cbcm_pair.gds
quit -noprompt
