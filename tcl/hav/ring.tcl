# guard rings tiled from straight and corner segments

# length and width of a ring's straight segment, read from its leaf
proc hav::segment {command type} {
    foreach leaf [list hav_${type}tap_straight hav_${type}tap_corner] {
        if {![file readable [file join $hav::root leaf $leaf.mag]]} {
            fail $command "leaf $leaf.mag is missing"
        }
    }
    load hav_${type}tap_straight -silent
    set tap [extent [expr {$type eq "p" ? "mvpsubdiff,mvpsc" : "mvnsubdiff,mvnsc"}]]
    return [list [expr {[lindex $tap 2] - [lindex $tap 0]}] [expr {[lindex $tap 3] - [lindex $tap 1]}]]
}

# Place a ring of tap type p or n around the inner rectangle, grown to whole
# segments. The ring keeps the inner rectangle's right and bottom edges and
# takes up the rounding on the left and top, where the gate pad and drain
# bus are. An n ring gets an n-well over all of it. Returns the ring's outer
# rectangle.
proc hav::drawring {type segment inner} {
    lassign $segment length width
    lassign $inner x0 y0 x1 y1
    set columns [expr {int(ceil(double($x1 - $x0) / $length))}]
    set rows [expr {int(ceil(double($y1 - $y0) / $length))}]
    set x0 [expr {$x1 - $columns * $length}]
    set y1 [expr {$y0 + $rows * $length}]

    set straight hav_${type}tap_straight
    set corner hav_${type}tap_corner
    for {set k 0} {$k < $columns} {incr k} {
        set x [expr {$x0 + $k * $length}]
        place $straight $x [expr {$y0 - $width}] 0 ring_b$k
        place $straight $x $y1 0 ring_t$k
    }
    for {set k 0} {$k < $rows} {incr k} {
        set y [expr {$y0 + $k * $length}]
        place $straight [expr {$x0 - $width}] $y 90 ring_l$k $length 0
        place $straight $x1 $y 90 ring_r$k $length 0
    }
    place $corner [expr {$x0 - $width}] [expr {$y0 - $width}] 0 ring_c0
    place $corner $x1 [expr {$y0 - $width}] 0 ring_c1
    place $corner $x1 $y1 0 ring_c2
    place $corner [expr {$x0 - $width}] $y1 0 ring_c3
    set outer [list [expr {$x0 - $width}] [expr {$y0 - $width}] [expr {$x1 + $width}] [expr {$y1 + $width}]]
    if {$type eq "n"} {
        lassign $outer ox0 oy0 ox1 oy1
        rect nwell [expr {$ox0 - 66}] [expr {$oy0 - 66}] [expr {$ox1 + 66}] [expr {$oy1 + 66}]
    }
    return $outer
}

# met1 in the parent over the ring's lower left corner, where the ring's pin goes
proc hav::ringtie {outer} {
    lassign $outer ox0 oy0
    set tie [list $ox0 [expr {$oy0 + 12}] [expr {$ox0 + 82}] [expr {$oy0 + 70}]]
    rect metal1 {*}$tie
    return $tie
}

# the edit cell's bounding box grown by a clearance
proc hav::around {clearance} {
    select top cell
    lassign [box values] x0 y0 x1 y1
    select clear
    return [list [expr {$x0 - $clearance}] [expr {$y0 - $clearance}] [expr {$x1 + $clearance}] [expr {$y1 + $clearance}]]
}
