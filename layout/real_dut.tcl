# Real-DUT test cells

package require json

set script_dir [file dirname [file normalize [info script]]]

set design_file [expr {[info exists env(REAL_DUT)] ? $env(REAL_DUT) : "design/real_dut.json"}]
set out_dir [expr {[info exists env(REAL_DUT_OUT)] ? $env(REAL_DUT_OUT) : "build/real_dut"}]
set pair_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
set design_file [file normalize $design_file]
set pair_dir [file normalize $pair_dir]

# Stop the build with a message
proc fail {message} {
    puts "layout: error: $message"
    error $message
}

# Read one key of the design file, failing with its name
proc value {entry key} {
    if {![dict exists $entry $key]} {
        fail "[expr {[dict exists $entry name] ? [dict get $entry name] : "design file"}]: no $key"
    }
    return [dict get $entry $key]
}

# Give a path relative to a folder, so that the saved cells name the pair's folder relatively
proc relative_to {folder path} {
    set from [file split [file normalize $folder]]
    set to [file split [file normalize $path]]
    set common 0
    while {$common < [llength $from] && $common < [llength $to] && [lindex $from $common] eq [lindex $to $common]} {
        incr common
    }
    set parts [lrepeat [expr {[llength $from] - $common}] ..]
    lappend parts {*}[lrange $to $common end]
    return [expr {[llength $parts] ? [file join {*}$parts] : "."}]
}

if {![file exists $pair_dir/cbcm_pair.mag]} { fail "no cbcm_pair.mag in $pair_dir" }
if {[catch {
    set handle [open $design_file]
    set design [json::json2dict [read $handle]]
    close $handle
} problem]} { fail "cannot read $design_file: $problem" }

file mkdir $out_dir
cd $out_dir
snap internal
addpath [relative_to [pwd] $pair_dir]
puts "layout: test cells from $design_file, pair from $pair_dir, cells into [pwd]"

# Start each cell afresh, since load would reopen an old one
file delete -force real_dut_sizes.json
foreach cell [value $design cells] {
    set name [value $cell name]
    foreach old [list $name.mag $name.gds ${name}_cap.mag] { file delete -force $old }
}

# ---------------------------------------------------------------- drawing

proc um {value} { return [expr {int(round($value * 200.0))}] }
proc to_um {value} { return [expr {$value / 200.0}] }

proc paint_rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc square {layer size x y} {
    set h [expr {$size / 2}]
    paint_rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

set via1_size 52
set via1_pad 64
set via2_size 56
set via2_pad 100
set via3_size 64
set via3_pad 100
set mcon_size 34
set m3_lead 60
set m4_lead 80
set via_pitch 120
set lead_overlap 40    ;# lead end inside the top plate contact
set comb_lift 100      ;# comb bottom above the VSS rail

proc via1_at {x y} {
    square metal1 $::via1_pad $x $y
    square metal2 $::via1_pad $x $y
    square via1 $::via1_size $x $y
}

proc via2_at {x y} {
    square metal2 $::via2_pad $x $y
    square metal3 $::via2_pad $x $y
    square via2 $::via2_size $x $y
}

proc via3_at {x y} {
    square metal3 $::via3_pad $x $y
    square metal4 $::via3_pad $x $y
    square via3 $::via3_size $x $y
}

source [file join $script_dir mag_shapes.tcl]

# ------------------------------------------------------------------- pair

set port_order {VDD_REF VDD_DUT VDDH VDDL VSS PHP_L PHN_L DUT REF}

# Find the pair's pins from its labels
set pins [dict create]
set handle [open $pair_dir/cbcm_pair.mag]
while {[gets $handle line] >= 0} {
    if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> layer x1 y1 x2 y2 name]} {
        dict set pins $name [list $layer $x1 $y1 $x2 $y2]
    }
}
close $handle
foreach name $port_order {
    if {![dict exists $pins $name]} { fail "cbcm_pair has no label $name" }
}

load cbcm_pair
select top cell
lassign [box values] pair_x1 pair_y1 pair_x2 pair_y2
if {$pair_x1 != -$pair_x2} { fail "cbcm_pair is not centred on x = 0 ($pair_x1 to $pair_x2)" }

# Check that the branch nodes mirror each other
lassign [dict get $pins DUT] dut_layer dx1 dy1 dx2 dy2
lassign [dict get $pins REF] ref_layer rx1 ry1 rx2 ry2
if {$dut_layer ne "metal3" || $ref_layer ne "metal3" || [list $rx1 $ry1 $rx2 $ry2] ne [list [expr {-$dx2}] $dy1 [expr {-$dx1}] $dy2]} {
    fail "the DUT and REF pads of cbcm_pair are not mirror images on metal3"
}
set pad_x [expr {($dx1 + $dx2) / 2}]
set lead_y [expr {($dy1 + $dy2) / 2}]

# The VSS rail runs the whole width of the pair at its label
lassign [dict get $pins VSS] vss_layer vx1 vy1 vx2 vy2
set rail_y [expr {($vy1 + $vy2) / 2}]
set rail_half 50
puts "layout: cbcm_pair spans x $pair_x1 to $pair_x2, y $pair_y1 to $pair_y2; DUT pad at ($pad_x, $lead_y), VSS rail at y $rail_y (internal units)"

# ------------------------------------------------------------- shared rules

set lead_end [expr {$pad_x + [um [value $design lead_um]]}]
set clearance [um [value $design clearance_um]]
set bus [um [value $design bus_um]]
if {$bus < $via2_pad} { fail "bus_um must be at least [to_um $via2_pad] um to land the lead's via2" }

# Keep every new shape that far right of the pair
proc check_clear {name x} {
    set limit [expr {$::pair_x2 + $::clearance}]
    if {$x < $limit} {
        fail "$name: the capacitor starts at x [to_um $x] um, inside the clearance to the pair (x [to_um $limit] um); lengthen lead_um"
    }
}

# Draw the lead on one side; side 1 is DUT, -1 is REF
proc lead {shape side} {
    global pad_x lead_y lead_end m3_lead m4_lead via2_pad
    set start [expr {$side * $pad_x}]
    set end [expr {$side * $lead_end}]
    switch $shape {
        mim {
            via3_at $start $lead_y
            set h [expr {$m4_lead / 2}]
            paint_rect metal4 $start [expr {$lead_y - $h}] $end [expr {$lead_y + $h}]
        }
        finger {
            set h [expr {$m3_lead / 2}]
            paint_rect metal3 $start [expr {$lead_y - $h}] $end [expr {$lead_y + $h}]
            via2_at $end $lead_y
        }
        default { fail "unknown lead shape $shape" }
    }
}

# Run the VSS rail on to x
proc rail_to {x} {
    global pair_x2 rail_y rail_half
    paint_rect metal1 [expr {$pair_x2 - 10}] [expr {$rail_y - $rail_half}] $x [expr {$rail_y + $rail_half}]
}

# Label a pin over a patch of its own layer, where the pair has its pin
proc pin {name index} {
    lassign [dict get $::pins $name] layer x1 y1 x2 y2
    paint_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    port class [expr {$name in {PHP_L PHN_L} ? "input" : "inout"}]
    port use [expr {$name in {DUT REF} ? "analog" : ($name in {PHP_L PHN_L} ? "signal" : ($name eq "VSS" ? "ground" : "power"))}]
    select clear
}

# ------------------------------------------------------------- capacitors

# MIM from the kit's generator in its own cell, top plate on the lead and bottom plate to VSS
proc draw_mim {name cell} {
    global lead_y lead_end lead_overlap rail_y via2_pad
    set cap_cell ${name}_cap
    load $cap_cell -quiet
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    set width [um [value $cell w_um]]
    set length [um [value $cell l_um]]
    dict set params w [to_um $width]
    dict set params l [to_um $length]

    # Narrow the top plate contact on request, keeping it on the lead's side
    if {[dict exists $cell contact_pct]} { dict set params ccov "+[dict get $cell contact_pct]" }
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $params
    save $cap_cell
    set rects [read_mag $cap_cell]
    foreach layer {metal3 mimcap mimcapcontact fixed_bbox} {
        if {![dict exists $rects $layer]} { fail "$cap_cell: the generator drew no $layer" }
    }
    set plate [bounds [dict get $rects metal3]]
    set capm [bounds [dict get $rects mimcap]]
    lassign $capm mx1 my1 mx2 my2
    if {$mx2 - $mx1 != $width || $my2 - $my1 != $length} {
        fail "$cap_cell: the generator drew [to_um [expr {$mx2 - $mx1}]] um by [to_um [expr {$my2 - $my1}]] um, not w by l"
    }
    set contact [bounds [dict get $rects mimcapcontact]]

    # Place the top plate contact so the lead ends a little inside it
    lassign $contact cx1 cy1 cx2 cy2
    set ox [expr {$lead_end - $cx1 - $lead_overlap}]
    set oy [expr {$lead_y - ($cy1 + $cy2) / 2}]
    lassign $plate px1 py1 px2 py2
    check_clear $name [expr {$ox + $px1}]
    lassign [dict get $rects fixed_bbox] bx1 by1 bx2 by2
    load $name
    box [expr {$ox + $bx1}] [expr {$oy + $by1}] [expr {$ox + $bx1}] [expr {$oy + $by1}]
    getcell $cap_cell
    identify C1

    # Bring VSS up from the rail to the bottom plate on metal3
    set column_x [expr {$ox + ($px1 + $px2) / 2}]
    rail_to [expr {$column_x + $via2_pad / 2}]
    via1_at $column_x $rail_y
    via2_at $column_x $rail_y
    paint_rect metal3 [expr {$column_x - $via2_pad / 2}] $rail_y [expr {$column_x + $via2_pad / 2}] [expr {$oy + $py1 + $via2_pad}]

    return [list [expr {$ox + $mx1}] [expr {$oy + $my1}] [expr {$ox + $mx2}] [expr {$oy + $my2}]]
}

# Two interdigitated combs on stacked metal1 and metal2 over a VSS shield on li1
proc draw_fingers {name cell} {
    global lead_y lead_end bus rail_y rail_half via_pitch mcon_size comb_lift
    set count [value $cell dut_fingers]
    set length [um [value $cell finger_um]]
    set width [um [value $cell finger_w_um]]
    set space [um [value $cell space_um]]
    if {$count < 1 || $length <= $space} { fail "$name: needs at least one DUT finger longer than the end space" }

    # DUT bus centred on the lead's end, VSS bus across the fingers from it
    set x0 [expr {$lead_end - $bus / 2}]
    check_clear $name $x0
    set finger_x1 [expr {$x0 + $bus}]
    set vss_x1 [expr {$finger_x1 + $length + $space}]
    set x1 [expr {$vss_x1 + $bus}]
    set height [expr {(2 * $count + 1) * $width + 2 * $count * $space}]
    set y0 [expr {$lead_y - $height / 2}]
    set lowest [expr {$rail_y + $rail_half + $comb_lift}]
    if {$y0 < $lowest} { set y0 $lowest }
    set y1 [expr {$y0 + $height}]
    if {$lead_y + $bus / 2 > $y1 || $lead_y - $bus / 2 < $y0} {
        fail "$name: the comb does not reach the lead at y [to_um $lead_y] um"
    }
    load $name

    # Shield under the whole comb
    paint_rect locali $x0 $y0 $x1 $y1

    # Buses and fingers on both metals
    foreach layer {metal1 metal2} {
        paint_rect $layer $x0 $y0 $finger_x1 $y1
        paint_rect $layer $vss_x1 $y0 $x1 $y1
        for {set i 0} {$i <= 2 * $count} {incr i} {
            set fy [expr {$y0 + $i * ($width + $space)}]
            if {$i % 2} {
                paint_rect $layer $finger_x1 $fy [expr {$finger_x1 + $length}] [expr {$fy + $width}]
            } else {
                paint_rect $layer [expr {$vss_x1 - $length}] $fy $vss_x1 [expr {$fy + $width}]
            }
        }
    }

    # Join the metals along each bus, clear of the lead's via2, and tie the shield to the VSS bus
    set dut_x [expr {$x0 + $bus / 2}]
    set vss_x [expr {$vss_x1 + $bus / 2}]
    set slot 0
    for {set y [expr {$y0 + $via_pitch / 2}]} {$y <= $y1 - $via_pitch / 2} {incr y $via_pitch} {
        if {abs($y - $lead_y) >= $via_pitch} { via1_at $dut_x $y }
        if {$slot % 2} {
            square viali $mcon_size $vss_x $y
        } else {
            via1_at $vss_x $y
        }
        incr slot
    }

    # VSS bus down to the rail
    paint_rect metal1 $vss_x1 [expr {$rail_y - $rail_half}] $x1 $y0
    rail_to $x1

    return [list $x0 $y0 $x1 $y1]
}

# ------------------------------------------------------------------ cells

set sizes {}
foreach cell [value $design cells] {
    set name [value $cell name]
    set kind [value $cell kind]
    load $name -quiet
    box $pair_x1 $pair_y1 $pair_x1 $pair_y1
    getcell cbcm_pair
    identify x1

    # Capacitor on DUT, its lead copied onto REF
    switch $kind {
        mim {
            set footprint [draw_mim $name $cell]
            set shape mim
        }
        finger {
            set footprint [draw_fingers $name $cell]
            set shape finger
        }
        open {
            set footprint {}
            set shape [expr {[dict exists $cell lead] ? [dict get $cell lead] : "mim"}]
        }
        default { fail "$name: unknown kind $kind" }
    }
    load $name
    lead $shape 1
    lead $shape -1

    # Ports in the pair's order
    set index 0
    foreach port $port_order { pin $port [incr index] }

    # Report the footprint and size
    select top cell
    lassign [box values] cx1 cy1 cx2 cy2
    set cell_w [to_um [expr {$cx2 - $cx1}]]
    set cell_h [to_um [expr {$cy2 - $cy1}]]
    if {$footprint eq ""} {
        set cap_w 0.0
        set cap_h 0.0
    } else {
        lassign $footprint fx1 fy1 fx2 fy2
        set cap_w [to_um [expr {$fx2 - $fx1}]]
        set cap_h [to_um [expr {$fy2 - $fy1}]]
    }
    set cap_area [expr {$cap_w * $cap_h}]
    puts [format "layout: %s (%s, lead %s): capacitor %.3f um by %.3f um, %.2f um2; cell %.2f um by %.2f um" \
        $name $kind $shape $cap_w $cap_h $cap_area $cell_w $cell_h]
    lappend sizes [format "  \"%s\": {\"cap_w_um\": %.3f, \"cap_h_um\": %.3f, \"cap_area_um2\": %.3f, \"cell_w_um\": %.3f, \"cell_h_um\": %.3f}" \
        $name $cap_w $cap_h $cap_area $cell_w $cell_h]

    # Check and write
    save $name
    drc check
    drc catchup
    set count 0
    foreach {why boxes} [drc listall why] {
        incr count [llength $boxes]
        puts "layout: $name drc: $why: [llength $boxes] at [lrange $boxes 0 2]"
    }
    puts "layout: $name drc errors: $count"
    if {$count > 0} { fail "$name has $count drc errors" }
    gds write $name.gds
}

# Sizes last, so that a failed run leaves none
set handle [open real_dut_sizes.json w]
puts $handle "\{\n[join $sizes ",\n"]\n\}"
close $handle
puts "layout: [llength $sizes] test cells written"
quit -noprompt
