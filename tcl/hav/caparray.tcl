# hav::caparray: an array of identical MiM units with optional shield, stack and dummies

namespace eval hav {
    # unit leaves by kit device
    variable capunits {
        cap_mim_m3_1 {leaf hav_mim1_unit model sky130_fd_pr__cap_mim_m3_1 plate mimcap}
    }
    variable capstack {leaf hav_mim2_unit model sky130_fd_pr__cap_mim_m3_2 plate mimcap2}
}

proc hav::caparray {args} {
    set command hav::caparray
    set usage "-unit cap_mim_m3_1 -rows R -cols C \[-shield none|m2 (default none)\] \[-stack 1|2 (default 1)\] \[-dummies N (default 0)\]"
    set options [options $command $usage {-unit required -rows required -cols required -shield none -stack 1 -dummies 0} $args]
    if {$options eq ""} {
        return
    }

    # every argument is checked before anything is drawn
    variable capunits
    variable capstack
    set info [choose $command unit $capunits [dict get $options -unit]]
    set units [limit $command units]
    set rows [count $command "row count" [dict get $options -rows] 1 $units]
    set cols [count $command "column count" [dict get $options -cols] 1 $units]
    set shield [dict get $options -shield]
    if {$shield ni {none m2}} {
        fail $command "unknown shield layer $shield (known: none, m2)"
    }
    set stack [dict get $options -stack]
    if {$stack ni {1 2}} {
        fail $command "stack $stack must be 1 or 2"
    }
    set dummies [count $command "dummy ring count" [dict get $options -dummies] 0 $units]
    foreach {what size side} [list "row count" $rows tall "column count" $cols wide] {
        if {$size + 2 * $dummies > $units} {
            fail $command "$what $size with dummy ring count $dummies makes the array [expr {$size + 2 * $dummies}] units $side, above the maximum of $units"
        }
    }

    # A second-layer dummy needs metal4 under it within 0.7 um of the
    # neighbouring active unit, which cap2m.11 wants 1.34 um from.
    if {$stack == 2 && $dummies} {
        fail $command "a stacked array cannot have dummies"
    }
    foreach leaf [list [dict get $info leaf] [dict get $capstack leaf]] {
        if {![file readable [file join $hav::root leaf $leaf.mag]]} {
            fail $command "leaf $leaf.mag is missing"
        }
    }

    setup
    set name cap_m3_r${rows}_c${cols}
    if {$shield ne "none"} {
        append name _s$shield
    }
    if {$stack == 2} {
        append name _k2
    }
    if {$dummies} {
        append name _d$dummies
    }
    if {[done $name]} {
        return $name
    }

    # the pitch is the unit's bottom plate, which abuts its neighbours
    load [dict get $info leaf] -silent
    set bottom [extent metal3]
    set plate [extent [dict get $info plate]]
    lassign $bottom bx0 by0 bx1 by1
    set pitch [expr {$bx1 - $bx0}]
    if {$by1 - $by0 != $pitch} {
        fail $command "unit [dict get $info leaf] is not square"
    }

    fresh $name
    set total [expr {$rows + 2 * $dummies}]
    set across [expr {$cols + 2 * $dummies}]
    for {set j 0} {$j < $total} {incr j} {
        for {set i 0} {$i < $across} {incr i} {
            set active [expr {$i >= $dummies && $i < $cols + $dummies && $j >= $dummies && $j < $rows + $dummies}]
            set instance [expr {$active ? "unit" : "dummy"}]_r${j}_c$i
            place [dict get $info leaf] [expr {$i * $pitch}] [expr {$j * $pitch}] 0 $instance
            if {$stack == 2} {
                place [dict get $capstack leaf] [expr {$i * $pitch}] [expr {$j * $pitch}] 0 ${instance}_k
            }
        }
    }

    # array box in the unit's coordinates, and the margin that holds the ties
    set x0 $bx0
    set y0 $by0
    set x1 [expr {$bx0 + $across * $pitch}]
    set y1 [expr {$by0 + $total * $pitch}]
    set margin [expr {$stack == 2 ? 600 : 100}]
    set outer [list [expr {$x0 - $margin}] [expr {$y0 - $margin}] [expr {$x1 + $margin}] [expr {$y1 + $margin}]]

    # bottom plate: one metal3 sheet, margin included
    rect metal3 {*}$outer

    # Top plates: one metal4 sheet over the active units, 0.2 um inside
    # their cells, so that it keeps 0.4 um from a dummy's metal4.
    set inset 40
    set ax0 [expr {$x0 + $dummies * $pitch}]
    set ay0 [expr {$y0 + $dummies * $pitch}]
    set ax1 [expr {$ax0 + $cols * $pitch}]
    set ay1 [expr {$ay0 + $rows * $pitch}]
    set topsheet [list [expr {$ax0 + $inset}] [expr {$ay0 + $inset}] [expr {$ax1 - $inset}] [expr {$ay1 - $inset}]]
    rect metal4 {*}$topsheet

    # Dummies: their metal4 forms a ring on the bottom-plate net, tied down
    # to metal3 by via3 rows in the margin.
    if {$dummies} {
        set band [expr {$dummies * $pitch - $inset}]
        rect metal4 [lindex $outer 0] [lindex $outer 1] [lindex $outer 2] [expr {$y0 + $band}]
        rect metal4 [lindex $outer 0] [expr {$y1 - $band}] [lindex $outer 2] [lindex $outer 3]
        rect metal4 [lindex $outer 0] [lindex $outer 1] [expr {$x0 + $band}] [lindex $outer 3]
        rect metal4 [expr {$x1 - $band}] [lindex $outer 1] [lindex $outer 2] [lindex $outer 3]
        if {$stack == 1} {
            # Magic's via3 includes its metal enclosure, 0.32 um at least
            rect via3 [expr {$x0 + 20}] [expr {$y0 - 90}] [expr {$x1 - 20}] [expr {$y0 - 26}]
            rect via3 [expr {$x0 + 20}] [expr {$y1 + 26}] [expr {$x1 - 20}] [expr {$y1 + 90}]
        }
    }

    # Stack: the second plates join metal5, which is tied through a metal4
    # island in the left margin to the bottom plate. The island keeps the
    # 1.34 um that cap2m.11 asks between a second plate and other metal4.
    if {$stack == 2} {
        rect metal5 {*}$outer
        set island [list [lindex $outer 0] [expr {$y0 + 40}] [expr {$x0 - 200}] [expr {$y1 - 40}]]
        rect metal4 {*}$island
        lassign $island ix0 iy0 ix1 iy1
        rect via3 [expr {$ix0 + 40}] [expr {$iy0 + 60}] [expr {$ix0 + 104}] [expr {$iy1 - 60}]
        rect via4 [expr {$ix0 + 140}] [expr {$iy0 + 100}] [expr {$ix0 + 376}] [expr {$iy1 - 100}]
    }

    if {$shield eq "m2"} {
        rect metal2 {*}$outer
    }

    # pins: top plate, bottom plate and shield, each on its own metal
    lassign $topsheet tx0 ty0
    pin top metal4 $tx0 $ty0 [expr {$tx0 + 200}] [expr {$ty0 + 200}]
    lassign $outer ox0 oy0 ox1 oy1
    pin bot metal3 [expr {$ox1 - 60}] [expr {$oy0 + 10}] [expr {$ox1 - 10}] [expr {$oy0 + 60}]
    set ports {top bot}
    if {$shield eq "m2"} {
        pin shield metal2 [expr {$ox1 - 60}] [expr {$oy1 - 60}] [expr {$ox1 - 10}] [expr {$oy1 - 10}]
        lappend ports shield
    }
    store $name

    writecapspice $name $ports $info $capstack
    writearea $name
    return $name
}

# side and count of the MiM units of a saved array, from its instances
proc hav::capuse {name} {
    set counts {}
    foreach {- cell kind} [regexp -all -inline -line {^use (\S+) +(unit|dummy)_r\d+_c\d+(?:_k)?(?: \S+)?$} [magtext $name]] {
        dict incr counts [list $cell $kind]
    }
    return $counts
}

# W and L in um of a unit leaf, measured on its plate
proc hav::platesize {cell layer} {
    return [measured $cell $layer "$layer plate"]
}

# The top plate of each device comes first. A second-layer unit has its top
# plate on the bottom-plate net and its bottom on the top-plate net.
proc hav::writecapspice {name ports info stackinfo} {
    set devices {}
    dict for {key count} [capuse $name] {
        lassign $key cell kind
        if {$cell eq [dict get $info leaf]} {
            set layer $info
            set nodes [expr {$kind eq "unit" ? "top bot" : "bot bot"}]
        } elseif {$cell eq [dict get $stackinfo leaf]} {
            set layer $stackinfo
            set nodes "bot [expr {$kind eq "unit" ? "top" : "bot"}]"
        } else {
            continue
        }
        lassign [platesize $cell [dict get $layer plate]] w l
        lappend devices "$nodes [dict get $layer model] w=$w l=$l m=$count"
    }
    return [subckt $name $ports $devices]
}

# The cell's area as a SPICE parameter, for benches that divide by it.
proc hav::writearea {name} {
    load $name -silent
    select top cell
    lassign [box values] x0 y0 x1 y1
    select clear
    set area [expr {($x1 - $x0) * ($y1 - $y0) * $hav::grid * $hav::grid}]
    set path [file join $hav::build spice $name.area]
    set handle [open $path w]
    puts $handle "* $name, cell area written by hav from its layout"
    puts $handle [format ".param area_um2 = %.4f" $area]
    puts $handle ".csparam area_um2 = {area_um2}"
    close $handle
    return $path
}
