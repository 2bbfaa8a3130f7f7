# hav::pair and hav::mirror: matched devices in shared-diffusion rows inside one ring

# Row plans. A row is a list of fingers, each the letter of its device (A or
# B). Neighbouring fingers share a diffusion strip, strips alternate between
# source and drain, and a strip between two devices must be a source.

# fingers of a sequence of units, each unit one or two fingers of a device
proc hav::unitfingers {units size} {
    set fingers {}
    foreach unit $units {
        lappend fingers {*}[lrepeat $size $unit]
    }
    return $fingers
}

# Strip roles of a row: S, or the letter of the device whose drain it is.
# Returns {} when the devices change on strips of both parities.
proc hav::striproles {fingers} {
    set count [llength $fingers]
    foreach parity {0 1} {
        set roles {}
        set good 1
        for {set j 0} {$j <= $count} {incr j} {
            set left [expr {$j > 0 ? [lindex $fingers [expr {$j - 1}]] : ""}]
            set right [expr {$j < $count ? [lindex $fingers $j] : ""}]
            if {$j % 2 == $parity} {
                lappend roles S
            } else {
                if {$left ne "" && $right ne "" && $left ne $right} {
                    set good 0
                    break
                }
                lappend roles [expr {$left ne "" ? $left : $right}]
            }
        }
        if {$good} {
            return $roles
        }
    }
    return {}
}

# rows of a differential pair with m fingers per side
proc hav::pairrows {pattern m} {
    if {$pattern eq "ABBA"} {
        if {$m % 4 == 0} {
            # two-finger units keep the two drains alike, sources at the ends
            set units {}
            for {set k 0} {$k < $m / 4} {incr k} {
                lappend units A B B A
            }
            return [list [unitfingers $units 2]]
        }
        set units {}
        for {set k 0} {$k < $m / 2} {incr k} {
            lappend units A B B A
        }
        return [list [unitfingers $units 1]]
    }

    # common centroid: two rows, the second the first with A and B swapped
    set size [expr {$m == 2 ? 1 : 2}]
    set first {}
    for {set k 0} {$k < $m / $size} {incr k} {
        lappend first [expr {$k % 2 ? "B" : "A"}]
    }
    set second [string map {A B B A} $first]
    return [list [unitfingers $first $size] [unitfingers $second $size]]
}

# Rows of a mirror with a input and b output units of two fingers each, in
# one row that reads the same both ways. When both counts are odd no such
# row exists, so every unit is doubled, which keeps the ratio.
proc hav::mirrorrows {a b} {
    if {$a % 2 && $b % 2} {
        set a [expr {2 * $a}]
        set b [expr {2 * $b}]
    }
    return [list [unitfingers [centroidrow $a $b] 2]]
}

# a sequence of a letters A and b letters B that is a palindrome where the
# counts allow it, with the odd one in the middle
proc hav::centroidrow {a b} {
    set ha [expr {$a / 2}]
    set hb [expr {$b / 2}]
    set total [expr {$ha + $hb}]
    set half {}
    for {set k 0} {$k < $total} {incr k} {
        if {($k + 1) * $hb / $total > $k * $hb / $total} {
            lappend half B
        } else {
            lappend half A
        }
    }
    set middle {}
    if {$a % 2} {
        lappend middle A
    }
    if {$b % 2} {
        lappend middle B
    }
    return [concat $half $middle [lreverse $half]]
}

# Draw rows of matched fingers into a new cell. Row 0 has its gate pads below
# and three bus tracks above (drain A, source, drain B); a second row sits
# above those, mirrored, with three tracks of its own. Vertical met2 joins
# the rows' buses and straps at the sides, A's on the left and B's on the
# right, so both devices see the same wire. With tied gates (a mirror) one
# strap serves both and a vertical ties it to drain A. Every gate pad, bus
# and strap is drawn the same way for A and B.
proc hav::matchedcell {command name finger rows dummies ring tied} {
    set pitch [dict get $finger pitch]
    lassign [dict get $finger gate] gx0 gy0 gx1 gy1
    lassign [dict get $finger metal] mx0 my0 mx1 my1
    set w [expr {$gy1 - $gy0}]
    set centre [expr {($gx0 + $gx1) / 2}]
    set count [llength [lindex $rows 0]]
    set tworows [expr {[llength $rows] == 2}]
    set segment [segment $command $ring]
    fresh $name

    set depth {A 143 B 283}
    if {$tied} {
        set depth {A 143 B 143}
    }
    set track 120
    set busbottom [expr {$w + 60}]
    set bases [list 0 [expr {$busbottom + 5 * $track + 74 + 60}]]

    # Dummies continue the row's diffusion at the finger pitch, so the end
    # fingers see the same neighbour as the inner ones.
    set left {}
    set right {}
    for {set k 0} {$k < $dummies} {incr k} {
        lappend left [expr {($k - $dummies) * $pitch}]
        lappend right [expr {($count + $k) * $pitch}]
    }
    set xl [expr {-$dummies * $pitch}]
    set xr [expr {($count + $dummies) * $pitch + $mx1}]
    set span [list [expr {$xl + $mx0 - 34}] [expr {$xr + 34}]]

    # x of the k-th vertical join on each side, counted outward; a join is
    # 0.42 um wide and 0.33 um from the next, for met3 around a via2
    set vertical [dict create]
    for {set k 0} {$k < 3} {incr k} {
        dict set vertical left $k [expr {$xl - 120 - $k * 150 - 84}]
        dict set vertical right $k [expr {$xr + 120 + $k * 150}]
    }

    set straps {}
    set bars {}
    foreach row $rows index {0 1} {
        if {$row eq ""} {
            continue
        }
        set base [lindex $bases $index]
        set down [expr {$index == 0}]
        set padside [expr {$down ? -1 : 1}]
        set padedge [expr {$down ? $base : $base + $w}]
        set busedge [expr {$down ? $base + $w : $base}]
        set near [expr {$padedge + $padside * 26}]

        # active fingers with their gate pads
        set x 0
        foreach letter $row {
            place [dict get $finger name] $x $base 0 ${letter}_r${index}_$x
            set cy [expr {$padedge + $padside * [dict get $depth $letter]}]
            gatepad [expr {$x + $gx0}] [expr {$x + $gx1}] $near $cy $padside
            dict lappend straps $index,$letter $cy
            incr x $pitch
        }

        # strips: each column crosses all three of its row's tracks, so both
        # drains see the same metal, and drops one via on its own track
        set first [expr {3 * $index}]
        set lowest [expr {$busbottom + $first * $track}]
        set highest [expr {$lowest + 2 * $track + 74}]
        set roles [striproles $row]
        if {$roles eq {}} {
            fail $command "row [join $row {}] changes device on a drain strip"
        }

        # a dummy's strips join the net of the end strip beside them, so
        # each dummy is shorted and carries no current
        set roles [concat [lrepeat $dummies [lindex $roles 0]] $roles [lrepeat $dummies [lindex $roles end]]]
        set j -$dummies
        foreach role $roles {
            set cx0 [expr {$mx0 + $j * $pitch}]
            set cx1 [expr {$mx1 + $j * $pitch}]
            if {$down} {
                rect metal1 $cx0 [expr {$busedge - 10}] $cx1 $highest
            } else {
                rect metal1 $cx0 $lowest $cx1 [expr {$busedge + 10}]
            }
            set ty [expr {$busbottom + ($first + [lsearch {A S B} $role]) * $track}]
            # met1 must overlap a via1 by 0.03 um in one direction
            rect metal1 [expr {$cx0 - 14}] [expr {$ty - 6}] [expr {$cx1 + 14}] [expr {$ty + 80}]
            rect via1 [expr {$cx0 - 14}] $ty [expr {$cx1 + 14}] [expr {$ty + 74}]
            incr j
        }

        # dummy gates: pads without via, joined by a met1 bar that runs out
        # to the ring once it is drawn
        set cy [expr {$padedge + $padside * [dict get $depth A]}]
        foreach side [list $left $right] {
            if {![llength $side]} {
                continue
            }
            foreach x $side {
                set role [lindex $roles [expr {$x < 0 ? 0 : "end"}]]
                place [dict get $finger name] $x $base 0 D${role}_r${index}_$x
                gatepad [expr {$x + $gx0}] [expr {$x + $gx1}] $near $cy $padside 0
            }
            set inner [expr {[lindex $side 0] < 0 ? [lindex $side end] : [lindex $side 0]}]
            lappend bars [list [expr {$inner + $centre}] $cy]
        }
    }

    # buses, 0.37 um met2 on every track in use
    set tracks [expr {$tworows ? 6 : 3}]
    for {set t 0} {$t < $tracks} {incr t} {
        set ty [expr {$busbottom + $t * $track}]
        set role [lindex {A S B} [expr {$t % 3}]]
        set x0 [lindex $span 0]
        set x1 [lindex $span 1]
        if {$tworows && $role in {A S}} {
            set x0 [expr {[dict get $vertical left [expr {$role eq "S" ? 0 : 1}]] - 20}]
        }
        if {$tworows && $role in {B S}} {
            set x1 [expr {[dict get $vertical right [expr {$role eq "S" ? 0 : 1}]] + 104}]
        }
        if {$tied && $t == 0} {
            set x0 [dict get $vertical left 0]
        }
        rect metal2 $x0 $ty $x1 [expr {$ty + 74}]
    }

    # gate straps over the pads, the same length for A and B
    set gatespan [list [expr {$centre - 57}] [expr {($count - 1) * $pitch + $centre + 57}]]
    dict for {key levels} $straps {
        set cy [lindex $levels 0]
        lassign [split $key ,] index letter
        set x0 [lindex $gatespan 0]
        set x1 [lindex $gatespan 1]
        if {$tworows && $letter eq "A"} {
            set x0 [expr {[dict get $vertical left 2] - 20}]
        }
        if {$tworows && $letter eq "B"} {
            set x1 [expr {[dict get $vertical right 2] + 104}]
        }
        if {$tied} {
            set x0 [dict get $vertical left 0]
        }
        rect metal2 $x0 [expr {$cy - 37}] $x1 [expr {$cy + 37}]
    }

    # Vertical joins of the two rows run on met3, since the source, drain
    # and gate joins cross each other's buses; each lands by via2.
    if {$tworows} {
        set joins {}
        foreach {side k low high} {left 0 1 4  right 0 1 4  left 1 0 3  right 1 2 5} {
            lappend joins $side $k [list [expr {$busbottom + $low * $track}] [expr {$busbottom + $high * $track}]]
        }
        lappend joins left 2 [list [expr {[lindex [dict get $straps 0,A] 0] - 37}] [expr {[lindex [dict get $straps 1,A] 0] - 37}]]
        lappend joins right 2 [list [expr {[lindex [dict get $straps 0,B] 0] - 37}] [expr {[lindex [dict get $straps 1,B] 0] - 37}]]
        foreach {side k levels} $joins {
            set x [dict get $vertical $side $k]
            lassign $levels low high
            rect metal3 $x [expr {$low - 20}] [expr {$x + 84}] [expr {$high + 94}]
            foreach y $levels {
                rect via2 [expr {$x + 5}] $y [expr {$x + 79}] [expr {$y + 74}]
            }
        }
    }
    if {$tied} {
        set x [dict get $vertical left 0]
        set cy [lindex [dict get $straps 0,A] 0]
        rect metal2 $x [expr {$cy - 37}] [expr {$x + 84}] [expr {$busbottom + 74}]
    }

    # ring, then the dummy gate bars run out to it
    set outer [drawring $ring $segment [around 80]]
    lassign $outer ox0 oy0 ox1 oy1
    set width [lindex $segment 1]
    foreach bar $bars {
        lassign $bar cx cy
        if {$cx < 0} {
            rect metal1 [expr {$ox0 + $width / 2}] [expr {$cy - 43}] [expr {$cx + 37}] [expr {$cy + 43}]
        } else {
            rect metal1 [expr {$cx - 37}] [expr {$cy - 43}] [expr {$ox1 - $width / 2}] [expr {$cy + 43}]
        }
    }
    set tie [ringtie $outer]

    # pin places on row 0: drain A, source and drain B tracks, then straps
    set places [dict create]
    foreach role {A S B} t {0 1 2} {
        set ty [expr {$busbottom + $t * $track}]
        dict set places $role [list [lindex $span 0] $ty [expr {[lindex $span 0] + 74}] [expr {$ty + 74}]]
    }
    foreach letter {A B} {
        set cy [lindex [dict get $straps 0,$letter] 0]
        set gx [expr {$letter eq "A" ? [lindex $gatespan 0] : [lindex $gatespan 1] - 74}]
        dict set places G$letter [list $gx [expr {$cy - 37}] [expr {$gx + 74}] [expr {$cy + 37}]]
    }
    dict set places ring $tie
    return $places
}

# poly head from a gate down (side -1) or up (side 1) to a contacted pad
proc hav::gatepad {x0 x1 near cy side {via 1}} {
    set far [expr {$cy + $side * 33}]
    rect poly $x0 [expr {min($near, $far)}] $x1 [expr {max($near, $far)}]
    set cx [expr {($x0 + $x1) / 2}]
    rect polycont [expr {$cx - 17}] [expr {$cy - 17}] [expr {$cx + 17}] [expr {$cy + 17}]
    rect locali [expr {$cx - 17}] [expr {$cy - 33}] [expr {$cx + 17}] [expr {$cy + 33}]
    rect viali [expr {$cx - 17}] [expr {$cy - 17}] [expr {$cx + 17}] [expr {$cy + 17}]
    rect metal1 [expr {$cx - 37}] [expr {$cy - 43}] [expr {$cx + 37}] [expr {$cy + 43}]
    if {$via} {
        rect via1 [expr {$cx - 37}] [expr {$cy - 37}] [expr {$cx + 37}] [expr {$cy + 37}]
    }
}

# devices of a matched cell by instance letter, from the saved layout
proc hav::matcheduse {name} {
    set counts {}
    foreach {- cell letter} [regexp -all -inline -line {^use (hav_[np]fin_\S+) +(A|B|D[ABS])_r\d+_-?\d+(?: \S+)?$} [magtext $name]] {
        dict incr counts [list $cell $letter]
    }
    return $counts
}

# one device line per finger cell and letter, terminals from a map of letters
proc hav::writematchedspice {name ports model terminals} {
    set devices {}
    dict for {key count} [matcheduse $name] {
        lassign $key cell letter
        lassign [gatesize $cell] w l
        lappend devices "[dict get $terminals $letter] $model w=$w l=$l nf=1 m=$count"
    }
    return [subckt $name $ports $devices]
}

# W and L of a matched command in internal units, checked with the rows
# that they make; what names the options that set the rows
proc hav::matchedsize {command options info rows dummies what} {
    set w [length $command W [dict get $options -w] [dict get $info wmin] [limit $command w]]
    set total 0
    set longest 0
    foreach row $rows {
        set fingers [expr {[llength $row] + 2 * $dummies}]
        incr total $fingers
        set longest [expr {max($longest, $fingers)}]
    }
    if {$total > [limit $command fingers]} {
        fail $command "$what makes $total fingers, above the maximum of [limit $command fingers]"
    }
    set l [length $command L [dict get $options -l] [dict get $info lmin] [limit $command gates]]
    gates $command $longest $l
    return [list $w $l]
}

proc hav::ringtype {command options info} {
    set ring [dict get $options -ring]
    if {$ring ni {p n}} {
        fail $command "ring type $ring must be p or n"
    }
    if {$ring ne [dict get $info tap]} {
        fail $command "a [dict get $options -dev] needs a [dict get $info tap] ring, not $ring"
    }
    return $ring
}

proc hav::pair {args} {
    set command hav::pair
    set usage "-dev nfet_g5v0d10v5|pfet_g5v0d10v5 -w FINGER_UM -m FINGERS_PER_SIDE -ring p|n \[-l UM (default 0.5)\] \[-pattern ABBA|centroid (default ABBA)\] \[-dummies N (default 1)\]"
    set options [options $command $usage {-dev required -w required -m required -ring required -l 0.5 -pattern ABBA -dummies 1} $args]
    if {$options eq ""} {
        return
    }

    set info [devinfo $command [dict get $options -dev]]
    set pattern [dict get $options -pattern]
    if {$pattern ni {ABBA centroid}} {
        fail $command "unknown pattern $pattern (known: ABBA, centroid)"
    }
    set m [dict get $options -m]
    decimal $command M $m 4
    if {![regexp {^[1-9][0-9]*$} $m] || $m % 2} {
        fail $command "M $m must be an even number of fingers per side, at least 2"
    }
    most $command M $m [limit $command fingers]
    set dummies [count $command "dummy count" [dict get $options -dummies] 0 [limit $command fingers]]
    set ring [ringtype $command $options $info]
    set what "M $m with dummy count $dummies"
    lassign [matchedsize $command $options $info [pairrows $pattern $m] $dummies $what] w l

    setup
    set name pr_[dict get $info tag]_w[tag $w]_l[tag $l]_m${m}_[expr {$pattern eq "ABBA" ? "abba" : "cc"}]_d${dummies}_r$ring
    if {[done $name]} {
        return $name
    }
    set finger [finger $command [dict get $options -dev] $w $l]
    set places [matchedcell $command $name $finger [pairrows $pattern $m] $dummies $ring 0]
    foreach {port place} {da A db B ga GA gb GB s S b ring} {
        set layer [expr {$port eq "b" ? "metal1" : "metal2"}]
        pin $port $layer {*}[dict get $places $place]
    }
    store $name
    writematchedspice $name {da db ga gb s b} [dict get $info model] {A {da ga s b} B {db gb s b} DA {da b da b} DB {db b db b} DS {s b s b}}
    return $name
}

proc hav::mirror {args} {
    set command hav::mirror
    set usage "-dev nfet_g5v0d10v5|pfet_g5v0d10v5 -ratio IN:OUT -ring p|n \[-w UM (default 2)\] \[-l UM (default 1)\] \[-pattern centroid\] \[-dummies N (default 1)\]"
    set options [options $command $usage {-dev required -ratio required -ring required -w 2 -l 1 -pattern centroid -dummies 1} $args]
    if {$options eq ""} {
        return
    }

    set info [devinfo $command [dict get $options -dev]]
    set ratio [dict get $options -ratio]
    if {![regexp {^([1-9][0-9]*):([1-9][0-9]*)$} $ratio -> a b]} {
        fail $command "ratio [shown $ratio] must be two positive whole numbers, as 1:4"
    }
    most $command "ratio number" [expr {max($a, $b)}] [limit $command fingers]
    if {[dict get $options -pattern] ne "centroid"} {
        fail $command "unknown pattern [dict get $options -pattern] (known: centroid)"
    }
    set dummies [count $command "dummy count" [dict get $options -dummies] 0 [limit $command fingers]]
    set ring [ringtype $command $options $info]
    set what "ratio $ratio with dummy count $dummies"
    lassign [matchedsize $command $options $info [mirrorrows $a $b] $dummies $what] w l

    setup
    set name mr_[dict get $info tag]_${a}to${b}_w[tag $w]_l[tag $l]_d${dummies}_r$ring
    if {[done $name]} {
        return $name
    }
    set finger [finger $command [dict get $options -dev] $w $l]
    set places [matchedcell $command $name $finger [mirrorrows $a $b] $dummies $ring 1]
    foreach {port place} {din A dout B s S b ring} {
        set layer [expr {$port eq "b" ? "metal1" : "metal2"}]
        pin $port $layer {*}[dict get $places $place]
    }
    store $name
    writematchedspice $name {din dout s b} [dict get $info model] {A {din din s b} B {dout din s b} DA {din b din b} DB {dout b dout b} DS {s b s b}}
    return $name
}
