# guard-ring check: every MOS device of a cell lies inside a closed tap ring of its type

namespace eval hav {
    variable flatcount 0

    # .mag section names of device and tap types, by the tap a device needs
    variable mostypes {
        nmos p mvnmos p nmoslvt p mvnnmos p nnmos p
        pmos n mvpmos n pmoslvt n pmoshvt n pmosmvt n
    }
    variable taptypes {
        p {psubdiff psubdiffcont mvpsubdiff mvpsubdiffcont}
        n {nsubdiff nsubdiffcont mvnsubdiff mvnsubdiffcont}
    }
}

# rectangles of a .mag file by section, as section -> list of {x1 y1 x2 y2}
proc hav::magrects {path} {
    if {![file readable $path]} {
        fail hav::ringcheck "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![string match "magic\n*" $text]} {
        fail hav::ringcheck "$path is not a Magic layout"
    }
    set rects {}
    set section ""
    set scale [magscale $text]
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            dict lappend rects $section [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $scale}}]
        } elseif {[string match "rect *" $line]} {
            fail hav::ringcheck "unreadable line in $path: $line"
        }
    }
    return $rects
}

# Internal units per unit of a .mag file. Magic writes lambda, two internal
# units, unless the file says otherwise with a magscale line.
proc hav::magscale {text} {
    if {[regexp -line {^magscale (\d+) (\d+)$} $text -> numerator denominator]} {
        if {(2 * $numerator) % $denominator} {
            fail hav::magscale "magscale $numerator $denominator is not a whole number of internal units"
        }
        return [expr {2 * $numerator / $denominator}]
    }
    return 2
}

# Flatten a cell into a copy and save it, returning the copy's path. Every
# copy gets a new name, since Magic keeps a saved cell's old name in use.
proc hav::flatcopy {cell} {
    variable flatcount
    incr flatcount
    set flat hav_flat${flatcount}_$cell
    forget $flat
    load $cell -silent
    flatten $flat
    load $flat -silent
    set path [file join $hav::build flat $flat.mag]
    file mkdir [file dirname $path]
    file delete $path
    magic::save $path
    load $cell -silent
    cellname delete $flat
    return $path
}

# Flood the area outside the taps from each device; a device whose flood
# reaches the frame of the layout is not enclosed. Returns a list of
# {type x y enclosed} per device rectangle.
proc hav::enclosure {rects} {
    variable mostypes
    variable taptypes
    set results {}
    foreach section [dict keys $rects] {
        if {[string match *mos* $section] && ![dict exists $mostypes $section]} {
            fail hav::ringcheck "unknown device layer $section"
        }
    }
    foreach tap {p n} {
        set devices {}
        dict for {section list} $rects {
            if {[dict exists $mostypes $section] && [dict get $mostypes $section] eq $tap} {
                foreach r $list {
                    lappend devices [list $section {*}$r]
                }
            }
        }
        if {![llength $devices]} {
            continue
        }
        set taps {}
        foreach section [dict get $taptypes $tap] {
            if {[dict exists $rects $section]} {
                lappend taps {*}[dict get $rects $section]
            }
        }

        # compressed grid over tap and device edges with a free frame around
        set xs {}
        set ys {}
        foreach r [concat $taps [lmap d $devices {lrange $d 1 4}]] {
            lassign $r x1 y1 x2 y2
            lappend xs $x1 $x2
            lappend ys $y1 $y2
        }
        set xs [lsort -integer -unique $xs]
        set ys [lsort -integer -unique $ys]
        set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
        set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
        set nx [expr {[llength $xs] - 1}]
        set ny [expr {[llength $ys] - 1}]
        set xindex {}
        set yindex {}
        for {set i 0} {$i <= $nx} {incr i} {
            dict set xindex [lindex $xs $i] $i
        }
        for {set j 0} {$j <= $ny} {incr j} {
            dict set yindex [lindex $ys $j] $j
        }
        array unset blocked
        foreach r $taps {
            lassign $r x1 y1 x2 y2
            for {set i [dict get $xindex $x1]} {$i < [dict get $xindex $x2]} {incr i} {
                for {set j [dict get $yindex $y1]} {$j < [dict get $yindex $y2]} {incr j} {
                    set blocked($i,$j) 1
                }
            }
        }

        foreach device $devices {
            lassign $device section x1 y1 x2 y2
            set start [list [dict get $xindex $x1] [dict get $yindex $y1]]
            array unset seen
            set stack [list $start]
            set seen([join $start ,]) 1
            set enclosed 1
            while {[llength $stack]} {
                lassign [lindex $stack end] i j
                set stack [lrange $stack 0 end-1]
                if {$i == 0 || $j == 0 || $i == $nx - 1 || $j == $ny - 1} {
                    set enclosed 0
                    break
                }
                # diagonal steps too, since taps that meet only at a corner are not joined
                foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
                    set key [expr {$i + $di}],[expr {$j + $dj}]
                    if {![info exists seen($key)] && ![info exists blocked($key)]} {
                        set seen($key) 1
                        lappend stack [list [expr {$i + $di}] [expr {$j + $dj}]]
                    }
                }
            }
            lappend results [list $section $x1 $y1 $enclosed]
        }
    }
    return $results
}

# Check a cell: flatten it, read its shapes back and test every device.
# Returns the number of devices checked; fails on the first that is bare.
proc hav::ringcheck {cell} {
    set command hav::ringcheck
    setup
    set found 0
    foreach folder [list [file join $hav::build mag] [file join $hav::root leaf]] {
        if {[file readable [file join $folder $cell.mag]]} {
            set found 1
        }
    }
    if {!$found} {
        fail $command "cell $cell has no layout in build/mag or leaf"
    }
    load $cell -silent
    if {[cellname list self] ne $cell} {
        fail $command "cell $cell could not be loaded"
    }
    set rects [magrects [flatcopy $cell]]

    set bare {}
    set results [enclosure $rects]
    foreach result $results {
        lassign $result section x y enclosed
        if {!$enclosed} {
            lappend bare "$section at ([um $x], [um $y]) um"
        }
    }
    if {[llength $bare]} {
        fail $command "$cell: [llength $bare] of [llength $results] device areas not enclosed by a closed ring of their tap type, first [lindex $bare 0]"
    }
    return [llength $results]
}
