# finger cells derived from the leaves by stretching along their marked lines

# Derive (or rebuild) the finger of one device at width w and length l, both
# in internal units, with the given number of contact columns in each source and drain
# strip, and return a dict of what the derived cell holds.
proc hav::finger {command device w l {columns 1}} {
    set info [devinfo $command $device]
    set leaf [dict get $info leaf]
    set name hav_[dict get $info tag]fin_w[tag $w]_l[tag $l]
    if {$columns > 1} {
        append name _c$columns
    }

    if {[done $name]} {
        return [measure $name $info]
    }
    if {![file readable [file join $hav::root leaf $leaf.mag]]} {
        fail $command "leaf $leaf.mag is missing"
    }
    forget $name
    load $leaf -silent
    flatten $name
    load $name -silent

    # the stretch lines are labels in the leaf
    set lines [leaflabels [file join $hav::root leaf $leaf.mag]]
    foreach line {stretch_w stretch_l stretch_sl stretch_sr} {
        if {![dict exists $lines $line]} {
            fail $command "leaf $leaf has no $line label"
        }
    }

    set gate [extent [dict get $info fet]]
    set leafw [expr {[lindex $gate 3] - [lindex $gate 1]}]
    set leafl [expr {[lindex $gate 2] - [lindex $gate 0]}]

    set far 1000000
    if {$w != $leafw} {
        set y [lindex [dict get $lines stretch_w] 1]
        select clear
        box values -$far $y $far $far
        select area
        stretch up [expr {$w - $leafw}]
    }
    # the right strip first, so the other lines keep their places
    set moves [list stretch_sr [expr {($columns - 1) * $hav::contactpitch}] \
        stretch_l [expr {$l - $leafl}] \
        stretch_sl [expr {($columns - 1) * $hav::contactpitch}]]
    foreach {line distance} $moves {
        if {$distance > 0} {
            set x [lindex [dict get $lines $line] 0]
            select clear
            box values $x -$far $far $far
            select area
            stretch right $distance
        }
    }
    select clear
    box values -$far -$far $far $far
    erase labels
    store $name

    set gate [extent [dict get $info fet]]
    set placedw [expr {[lindex $gate 3] - [lindex $gate 1]}]
    set placedl [expr {[lindex $gate 2] - [lindex $gate 0]}]
    if {$placedw != $w || $placedl != $l} {
        fail $command "derived finger $name is [um $placedw] x [um $placedl] um, not [um $w] x [um $l]"
    }
    return [measure $name $info]
}

# geometry of a finger cell that placement needs, read from the cell itself
proc hav::measure {name info} {
    load $name -silent
    set gate [extent [dict get $info fet]]
    lassign $gate gx0 gy0 gx1 gy1
    set far 1000000
    set left [list -$far -$far $gx0 $far]
    set right [list $gx1 -$far $far $far]
    set contactl [extent [dict get $info contact] $left]
    set contactr [extent [dict get $info contact] $right]
    set metall [extent metal1 $left]
    set metalr [extent metal1 $right]
    set poly [extent poly,[dict get $info fet]]
    foreach item {contactl contactr metall metalr poly} {
        if {[set $item] eq {}} {
            fail hav::measure "finger $name has no $item shape"
        }
    }
    select top cell
    set bounds [box values]
    select clear
    return [dict create name $name gate $gate bounds $bounds poly $poly \
        metal $metall pitch [expr {[lindex $contactr 0] - [lindex $contactl 0]}] \
        w [expr {$gy1 - $gy0}] l [expr {$gx1 - $gx0}]]
}

# labels of a .mag file as name -> {x1 y1 x2 y2}
proc hav::leaflabels {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set labels {}
    foreach line [split $text \n] {
        if {[regexp {^[rf]label \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ (\S+)$} $line -> x1 y1 x2 y2 name]} {
            dict set labels $name [list $x1 $y1 $x2 $y2]
        }
    }
    return $labels
}
