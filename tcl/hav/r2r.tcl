# hav::r2r: an R-2R ladder of identical poly resistor units inside a p-tap ring

namespace eval hav {
    variable resunits {
        res_xhigh_po {leaf hav_xres_unit model sky130_fd_pr__res_xhigh_po_1p41 body xpolyres
                      contact xpolycontact spacing 100 lextra 0.16 join {40 200}}
    }
}

# Body and contact extents of a unit's leaf and the column pitch, the body's
# width and its spacing. join is the met1 band over a contact, from its
# outer edge inward, where columns meet.
proc hav::resleaf {info} {
    load [dict get $info leaf] -silent
    set body [extent [dict get $info body]]
    set contact [extent [dict get $info contact]]
    set pitch [expr {[lindex $body 2] - [lindex $body 0] + [dict get $info spacing]}]
    return [list $body $contact $pitch]
}

# Units of a ladder, each a list of columns {top bottom}. A 2R is two
# columns joined at the bottom on a middle net. Returns the bit legs from the
# most significant down, then the series units and the termination.
proc hav::ladderunits {bits} {
    set legs {}
    set others {}
    for {set k [expr {$bits - 1}]} {$k >= 0} {incr k -1} {
        lappend legs [list [list n$k m$k] [list b$k m$k]]
        if {$k > 0} {
            lappend others [list [list n$k n[expr {$k - 1}]]]
        }
    }
    lappend others [list {n0 mt} {term mt}]
    return [list $legs $others]
}

# Column order: the MSB leg in the middle, the other legs alternately right
# and left of it in falling significance, then the series units and the
# termination at the two ends.
proc hav::ladderorder {legs others} {
    set row [lindex $legs 0]
    set side 1
    foreach unit [concat [lrange $legs 1 end] $others] {
        if {$side} {
            set row [concat $row $unit]
        } else {
            set row [concat $unit $row]
        }
        set side [expr {!$side}]
    }
    return $row
}

proc hav::r2r {args} {
    set command hav::r2r
    set usage "-unit res_xhigh_po -bits B \[-dummies N (default 0)\]"
    set options [options $command $usage {-unit required -bits required -dummies 0} $args]
    if {$options eq ""} {
        return
    }

    variable resunits
    set info [choose $command unit $resunits [dict get $options -unit]]
    set units [limit $command units]
    set bits [count $command "bit count" [dict get $options -bits] 1 $units]
    set dummies [count $command "dummy count" [dict get $options -dummies] 0 $units]
    set row [expr {[llength [ladderorder {*}[ladderunits $bits]]] + 2 * $dummies}]
    if {$row > $units} {
        fail $command "bit count $bits with dummy count $dummies makes a row of $row units, above the maximum of $units"
    }
    if {![file readable [file join $hav::root leaf [dict get $info leaf].mag]]} {
        fail $command "leaf [dict get $info leaf].mag is missing"
    }

    setup
    set name r2r_b${bits}_d$dummies
    if {[done $name]} {
        return $name
    }
    set segment [segment $command p]

    lassign [resleaf $info] body contact pitch
    lassign $body rx0 ry0 rx1 ry1
    lassign $contact cx0 cy0 cx1 cy1
    lassign [dict get $info join] outer inner
    set centre [expr {($rx0 + $rx1) / 2}]

    # columns: dummies, the ladder in centroid order, dummies
    set columns {}
    for {set k 0} {$k < $dummies} {incr k} {
        lappend columns {dum dum}
    }
    lappend columns {*}[ladderorder {*}[ladderunits $bits]]
    for {set k 0} {$k < $dummies} {incr k} {
        lappend columns {dum dum}
    }

    fresh $name
    set index 0
    foreach column $columns {
        lassign $column top bottom
        place [dict get $info leaf] [expr {$index * $pitch}] 0 0 R${index}_${top}_$bottom
        incr index
    }

    # Nets on tracks above and below the row, the middle nets of the 2R
    # legs excepted, which join the two bottoms directly.
    set above {}
    set below {}
    foreach column $columns {
        lassign $column top bottom
        if {$top ni $above} {
            lappend above $top
        }
        if {![string match m* $bottom] && $bottom ni $below} {
            lappend below $bottom
        }
    }
    set track 120
    set last [expr {([llength $columns] - 1) * $pitch}]
    set both [lmap net $above {expr {$net in $below ? $net : [continue]}}]

    # joins of a net's two tracks run on met3 right of the row
    set joins {}
    set k 0
    foreach net $both {
        dict set joins $net [expr {$last + $rx1 + 200 + $k * 150}]
        incr k
    }

    set tracky {}
    foreach {side nets} [list above $above below $below] {
        set t 0
        foreach net $nets {
            if {$side eq "above"} {
                set ty [expr {$cy1 + 100 + $t * $track}]
            } else {
                set ty [expr {$cy0 - 100 - $t * $track - 74}]
            }
            dict set tracky $side,$net $ty
            set x1 [expr {$last + $rx1 + 20}]
            if {[dict exists $joins $net]} {
                set x1 [expr {[dict get $joins $net] + 104}]
            }
            rect metal2 [expr {$rx0 - 20}] $ty $x1 [expr {$ty + 74}]
            incr t
        }
    }

    # each end to its track: a met1 column and a via1
    set index 0
    foreach column $columns {
        lassign $column top bottom
        set x [expr {$index * $pitch + $centre}]
        set ty [dict get $tracky above,$top]
        rect metal1 [expr {$x - 30}] [expr {$cy1 - $outer}] [expr {$x + 30}] $ty
        rect metal1 [expr {$x - 37}] [expr {$ty - 6}] [expr {$x + 37}] [expr {$ty + 80}]
        rect via1 [expr {$x - 37}] $ty [expr {$x + 37}] [expr {$ty + 74}]
        if {[dict exists $tracky below,$bottom]} {
            set ty [dict get $tracky below,$bottom]
            rect metal1 [expr {$x - 30}] [expr {$ty + 74}] [expr {$x + 30}] [expr {$cy0 + $outer}]
            rect metal1 [expr {$x - 37}] [expr {$ty - 6}] [expr {$x + 37}] [expr {$ty + 80}]
            rect via1 [expr {$x - 37}] $ty [expr {$x + 37}] [expr {$ty + 74}]
        } elseif {[lindex $columns [expr {$index + 1}] 1] eq $bottom} {
            # the two bottoms of a 2R joined on met1 under the contacts
            set next [expr {($index + 1) * $pitch}]
            rect metal1 [expr {$index * $pitch + $rx0}] [expr {$cy0 + $outer}] [expr {$next + $rx1}] [expr {$cy0 + $inner}]
        }
        incr index
    }
    foreach net $both {
        set x [dict get $joins $net]
        set low [dict get $tracky below,$net]
        set high [dict get $tracky above,$net]
        rect metal3 $x [expr {$low - 20}] [expr {$x + 84}] [expr {$high + 94}]
        rect via2 [expr {$x + 5}] $low [expr {$x + 79}] [expr {$low + 74}]
        rect via2 [expr {$x + 5}] $high [expr {$x + 79}] [expr {$high + 74}]
    }

    # guard ring on the substrate pin
    set tie [ringtie [drawring p $segment [around 100]]]

    # pins: out, the bits, term, dum, then sub, each on its upper track
    set ports [list out]
    for {set k 0} {$k < $bits} {incr k} {
        lappend ports b$k
    }
    lappend ports term
    if {$dummies} {
        lappend ports dum
    }
    foreach port $ports {
        set net [expr {$port eq "out" ? "n[expr {$bits - 1}]" : $port}]
        set side [expr {[dict exists $tracky above,$net] ? "above" : "below"}]
        set ty [dict get $tracky $side,$net]
        pin $port metal2 [expr {$rx0 - 20}] $ty [expr {$rx0 + 54}] [expr {$ty + 74}]
    }
    pin sub metal1 {*}$tie
    lappend ports sub
    store $name

    writeladderspice $name $ports $info [expr {$bits - 1}]
    return $name
}

# one line per unit, its nets read from the instance names of the saved cell
proc hav::writeladderspice {name ports info outnode} {
    set text [magtext $name]
    load [dict get $info leaf] -silent
    lassign [extent [dict get $info body]] x0 y0 x1 y1

    # the kit's length runs between the contacts' front ends, 0.08 um into each
    set l [um [expr {$y1 - $y0 + round([dict get $info lextra] / $hav::grid)}]]

    set devices {}
    foreach {- top bottom} [regexp -all -inline -line "^use [dict get $info leaf] +R\\d+_(\\w+?)_(\\w+)(?: \\S+)?$" $text] {
        set nets [lmap net [list $top $bottom] {expr {$net eq "n$outnode" ? "out" : $net}}]
        lappend devices "[join $nets] sub [dict get $info model] l=$l"
    }
    return [subckt $name $ports $devices]
}

# A string of N units in series on the ladder's pitch, turning at every end
# so that neighbours share a met1 join. Tap k lies between units k-1 and k,
# from t0 at the top of the first unit to tN. Dummies at each end have both
# ends on the end tap beside them.
proc hav::rstring {args} {
    set command hav::rstring
    set usage "-unit res_xhigh_po -units N \[-dummies D (default 0)\]"
    set options [options $command $usage {-unit required -units required -dummies 0} $args]
    if {$options eq ""} {
        return
    }

    variable resunits
    set info [choose $command unit $resunits [dict get $options -unit]]
    set most [limit $command units]
    set count [count $command "unit count" [dict get $options -units] 1 $most]
    set dummies [count $command "dummy count" [dict get $options -dummies] 0 $most]
    if {$count + 2 * $dummies > $most} {
        fail $command "unit count $count with dummy count $dummies makes a row of [expr {$count + 2 * $dummies}] units, above the maximum of $most"
    }
    if {![file readable [file join $hav::root leaf [dict get $info leaf].mag]]} {
        fail $command "leaf [dict get $info leaf].mag is missing"
    }

    setup
    set name rs_u${count}_d$dummies
    if {[done $name]} {
        return $name
    }
    set segment [segment $command p]
    lassign [resleaf $info] body contact pitch
    lassign $body rx0 ry0 rx1 ry1
    lassign $contact cx0 cy0 cx1 cy1
    lassign [dict get $info join] outer inner
    set top [list [expr {$cy1 - $inner}] [expr {$cy1 - $outer}]]
    set bottom [list [expr {$cy0 + $outer}] [expr {$cy0 + $inner}]]

    # columns {top bottom}: unit k runs between taps k and k+1
    set columns [lrepeat $dummies {t0 t0}]
    for {set k 0} {$k < $count} {incr k} {
        set ends [list t$k t[expr {$k + 1}]]
        lappend columns [expr {$k % 2 ? [lreverse $ends] : $ends}]
    }
    lappend columns {*}[lrepeat $dummies [list t$count t$count]]

    fresh $name
    set index 0
    foreach column $columns {
        lassign $column high low
        place [dict get $info leaf] [expr {$index * $pitch}] 0 0 R${index}_${high}_$low
        incr index
    }

    # Joins: one met1 bar over the contacts of each run of columns that
    # share a tap at the same end, the longer bar of a tap taking its pin.
    # A dummy is shorted by met1 over its body.
    set bars {}
    foreach side {0 1} band [list $top $bottom] {
        set runs {}
        set index 0
        foreach column $columns {
            dict lappend runs [lindex $column $side] $index
            incr index
        }
        dict for {tap indices} $runs {
            set first [expr {[lindex $indices 0] * $pitch + $rx0}]
            set end [expr {[lindex $indices end] * $pitch + $rx1}]
            rect metal1 $first [lindex $band 0] $end [lindex $band 1]
            if {![dict exists $bars $tap] || $end - $first > [lindex [dict get $bars $tap] 2] - [lindex [dict get $bars $tap] 0]} {
                dict set bars $tap [list $first [lindex $band 0] $end [lindex $band 1]]
            }
        }
    }
    set index 0
    foreach column $columns {
        if {[lindex $column 0] eq [lindex $column 1]} {
            rect metal1 [expr {$index * $pitch + $rx0}] $cy0 [expr {$index * $pitch + $rx1}] $cy1
        }
        incr index
    }

    set tie [ringtie [drawring p $segment [around 100]]]

    set ports {}
    for {set k 0} {$k <= $count} {incr k} {
        pin t$k metal1 {*}[dict get $bars t$k]
        lappend ports t$k
    }
    pin sub metal1 {*}$tie
    lappend ports sub
    store $name

    set l [um [expr {$ry1 - $ry0 + round([dict get $info lextra] / $hav::grid)}]]
    set devices [lmap column $columns {string cat "[join $column] sub [dict get $info model] l=$l"}]
    subckt $name $ports $devices
    return $name
}
