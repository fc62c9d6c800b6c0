# Shapes of saved Magic cells

# Read the rectangles of a saved cell by layer
proc read_mag {cell} {
    set handle [open $cell.mag]
    set layer ""
    set rects [dict create]
    while {[gets $handle line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list $x1 $y1 $x2 $y2]
        }
        if {[regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict set rects fixed_bbox [list $x1 $y1 $x2 $y2]
        }
    }
    close $handle
    return $rects
}

# Bound a list of rectangles
proc bounds {list} {
    if {[llength $list] == 0} { fail "no rectangles to bound" }
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $list {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}
