# hav::switch: a wide MOS switch in fingers inside its own guard ring

proc hav::switch {args} {
    set command hav::switch
    set usage "-dev nfet_g5v0d10v5|pfet_g5v0d10v5 -w TOTAL_UM -fingers F -ring p|n \[-l UM (default 0.5)\]"
    set options [options $command $usage {-dev required -w required -fingers required -ring required -l 0.5} $args]
    if {$options eq ""} {
        return
    }

    # every argument is checked before anything is drawn
    set info [devinfo $command [dict get $options -dev]]
    set fingers [count $command "finger count" [dict get $options -fingers] 1 [limit $command fingers]]
    set ring [dict get $options -ring]
    if {$ring ni {p n}} {
        fail $command "ring type $ring must be p or n"
    }
    if {$ring ne [dict get $info tap]} {
        fail $command "a [dict get $options -dev] needs a [dict get $info tap] ring, not $ring"
    }
    set total [length $command W [dict get $options -w] [dict get $info wmin] [limit $command w]]
    if {$total % $fingers} {
        fail $command "W [dict get $options -w] does not split into $fingers fingers on the 5 nm grid"
    }
    set w [expr {$total / $fingers}]
    if {$w < round([dict get $info wmin] / $hav::grid)} {
        fail $command "finger width [um $w] is below the minimum of [dict get $info wmin] um"
    }
    most $command "finger width" [um $w] [limit $command fingerw] " um"
    set l [length $command L [dict get $options -l] [dict get $info lmin] [limit $command gates]]
    gates $command $fingers $l

    setup
    set name sw_[dict get $info tag]_w[tag $total]_f${fingers}_l[tag $l]_r$ring
    if {[done $name]} {
        return $name
    }
    set segment [segment $command $ring]
    # two contact columns per strip, since each p+ diffusion contact is
    # several hundred ohms and one column adds about 15 % to the on-resistance
    set finger [finger $command [dict get $options -dev] $w $l 2]
    fresh $name

    # fingers share their source and drain strips
    set pitch [dict get $finger pitch]
    lassign [dict get $finger gate] gx0 gy0 gx1 gy1
    lassign [dict get $finger metal] mx0 my0 mx1 my1
    set polytop [lindex [dict get $finger poly] 3]
    for {set i 0} {$i < $fingers} {incr i} {
        place [dict get $finger name] [expr {$i * $pitch}] 0 0 finger$i
    }
    set last [expr {$fingers * $pitch}]

    # source bus below, gate strap and drain bus above
    set sbus [list $mx0 [expr {$gy0 - 160}] [expr {$mx1 + $last}] [expr {$gy0 - 60}]]
    set strap [list [expr {$mx0 - 180}] [expr {$gy1 + 60}] [expr {$gx1 + $last - $pitch}] [expr {$gy1 + 126}]]
    set dbus [list [expr {$mx0 + $pitch}] [expr {$gy1 + 186}] [expr {$mx1 + ($fingers - 1 + $fingers % 2) * $pitch}] [expr {$gy1 + 286}]]
    for {set j 0} {$j <= $fingers} {incr j} {
        set x0 [expr {$mx0 + $j * $pitch}]
        set x1 [expr {$mx1 + $j * $pitch}]
        if {$j % 2} {
            rect metal1 $x0 [expr {$gy1 - 10}] $x1 [lindex $dbus 3]
        } else {
            rect metal1 $x0 [lindex $sbus 1] $x1 [expr {$gy0 + 10}]
        }
    }
    rect metal1 {*}$sbus
    rect metal1 {*}$dbus

    for {set i 0} {$i < $fingers} {incr i} {
        set offset [expr {$i * $pitch}]
        rect poly [expr {$gx0 + $offset}] [expr {$polytop - 2}] [expr {$gx1 + $offset}] [lindex $strap 1]
    }
    lassign $strap sx0 sy0 sx1 sy1
    rect poly {*}$strap
    rect locali {*}$strap
    rect polycont [expr {$sx0 + 16}] [expr {$sy0 + 16}] [expr {$sx1 - 16}] [expr {$sy1 - 16}]
    set pad [list $sx0 [expr {$sy0 - 10}] [expr {$sx0 + 80}] [expr {$sy1 + 10}]]
    rect viali [expr {$sx0 + 16}] [expr {$sy0 + 16}] [expr {$sx0 + 64}] [expr {$sy1 - 16}]
    rect metal1 {*}$pad

    # ring around everything drawn so far
    set clearance 80
    set inner [list [expr {$sx0 - $clearance}] [expr {[lindex $sbus 1] - $clearance}] \
        [expr {$mx1 + $last + 10 + $clearance}] [expr {[lindex $dbus 3] + $clearance}]]
    set outer [drawring $ring $segment $inner]

    # pins in the order of the subcircuit
    pin d metal1 {*}$dbus
    pin g metal1 {*}$pad
    pin s metal1 {*}$sbus
    pin b metal1 {*}[ringtie $outer]
    store $name

    writespice $name {d g s b} [dict get $info model] {d g s b}
    return $name
}
