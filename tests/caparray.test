# hav::caparray: arguments, pitch, pins and the SPICE view

proc caprefused {args} {
    set before [built]
    set status [catch {hav::caparray {*}$args} message]
    if {!$status} {
        return "accepted"
    }
    if {[built] ne $before} {
        return "wrote files: $message"
    }
    return $message
}

# flattened shapes of a cell, by section
proc flatrects {cell} {
    return [hav::magrects [hav::flatcopy $cell]]
}

proc area {rects} {
    set sum 0
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        incr sum [expr {($x2 - $x1) * ($y2 - $y1)}]
    }
    return $sum
}

# device lines of a cell's subcircuit as {nodes model w l m}
proc capdevices {cell} {
    set handle [open [file join $hav::build spice $cell.spice]]
    set text [read $handle]
    close $handle
    set list {}
    foreach line [regexp -all -inline -line {^X.*$} $text] {
        regexp {^X\d+ (\S+ \S+) (\S+) w=(\S+) l=(\S+) m=(\S+)$} $line -> nodes model w l m
        lappend list [list $nodes $model $w $l $m]
    }
    return $list
}

test cap-args-1 {unknown unit} -body {
    caprefused -unit nokit -rows 1 -cols 1
} -result {hav::caparray: unknown unit nokit (known: cap_mim_m3_1)}

test cap-args-2 {no rows} -body {
    caprefused -unit cap_mim_m3_1 -rows 0 -cols 1
} -result {hav::caparray: row count 0 must be a whole number of at least 1}

test cap-args-3 {one row} -body {
    caprefused -unit cap_mim_m3_1 -rows 1 -cols 1
} -result accepted

test cap-args-4 {no columns} -body {
    caprefused -unit cap_mim_m3_1 -rows 1 -cols 0
} -result {hav::caparray: column count 0 must be a whole number of at least 1}

test cap-args-5 {unknown shield layer} -body {
    caprefused -unit cap_mim_m3_1 -rows 1 -cols 1 -shield m1
} -result {hav::caparray: unknown shield layer m1 (known: none, m2)}

test cap-args-6 {stack of 3} -body {
    caprefused -unit cap_mim_m3_1 -rows 1 -cols 1 -stack 3
} -result {hav::caparray: stack 3 must be 1 or 2}

test cap-args-7 {stack of 0} -body {
    caprefused -unit cap_mim_m3_1 -rows 1 -cols 1 -stack 0
} -result {hav::caparray: stack 0 must be 1 or 2}

test cap-args-8 {stack of 2} -body {
    caprefused -unit cap_mim_m3_1 -rows 1 -cols 2 -stack 2
} -result accepted

test cap-args-9 {negative dummy count} -body {
    caprefused -unit cap_mim_m3_1 -rows 1 -cols 1 -dummies -1
} -result {hav::caparray: dummy ring count -1 must be a whole number of at least 0}

test cap-args-10 {stacked array with dummies} -body {
    caprefused -unit cap_mim_m3_1 -rows 2 -cols 2 -stack 2 -dummies 1
} -result {hav::caparray: a stacked array cannot have dummies}

test cap-args-11 {unknown option} -body {
    caprefused -unit cap_mim_m3_1 -rows 1 -cols 1 -shields m2
} -match glob -result {hav::caparray: unknown option -shields; usage:*}

test cap-args-12 {help} -body {
    hav::caparray -help
} -match glob -output {usage: hav::caparray -unit cap_mim_m3_1 -rows R -cols C*}

test cap-pitch-1 {units are placed on the pitch of the leaf's bottom plate} -body {
    set cell [hav::caparray -unit cap_mim_m3_1 -rows 2 -cols 2]
    load hav_mim1_unit -silent
    lassign [hav::extent metal3] x0 y0 x1 y1
    set handle [open [file join $hav::build mag $cell.mag]]
    set text [read $handle]
    close $handle
    set scale [hav::magscale $text]
    set offsets [lsort -unique -integer [regexp -all -inline {(?:-?\d+)(?=\s+0 1 -?\d+\n)} $text]]
    list [expr {$x1 - $x0}] [lmap offset $offsets {expr {$offset * $scale}}]
} -result {4168 {0 4168}}

foreach {arguments pins} {
    {-unit cap_mim_m3_1 -rows 2 -cols 3 -shield m2} {top metal4 bot metal3 shield metal2}
    {-unit cap_mim_m3_1 -rows 3 -cols 3 -dummies 1} {top metal4 bot metal3}
} {
    test cap-pins-[incr capcase] "pins of hav::caparray $arguments" -body {
        set cell [hav::caparray {*}$arguments]
        set handle [open [file join $hav::build mag $cell.mag]]
        set text [read $handle]
        close $handle
        set found {}
        foreach {- layer name} [regexp -all -inline -line {^rlabel (\S+) .* (\S+)$} $text] {
            lappend found $name $layer
        }
        set found
    } -result $pins
}

test cap-pins-top {the top pin lies on the metal4 that covers the active units' contacts} -body {
    set cell [hav::caparray -unit cap_mim_m3_1 -rows 3 -cols 3 -dummies 1]
    set rects [flatrects $cell]
    set handle [open [file join $hav::build mag $cell.mag]]
    set text [read $handle]
    close $handle
    regexp -line {^rlabel metal4 (\S+) (\S+) \S+ \S+ 0 top$} $text -> lx ly
    set scale [hav::magscale $text]
    set lx [expr {$lx * $scale}]
    set ly [expr {$ly * $scale}]
    set under 0
    foreach r [dict get $rects metal4] {
        lassign $r x1 y1 x2 y2
        if {$lx >= $x1 && $lx < $x2 && $ly >= $y1 && $ly < $y2} {
            set under 1
        }
    }
    set under
} -result 1

foreach {arguments} {
    {-unit cap_mim_m3_1 -rows 2 -cols 3}
    {-unit cap_mim_m3_1 -rows 3 -cols 3 -dummies 1}
    {-unit cap_mim_m3_1 -rows 2 -cols 2 -stack 2}
} {
    test cap-spice-[incr capspice] "SPICE of hav::caparray $arguments agrees with its plate area" -body {
        set cell [hav::caparray {*}$arguments]
        set rects [flatrects $cell]
        set result {}
        foreach {model sections} {
            sky130_fd_pr__cap_mim_m3_1 {mimcap mimcapcontact}
            sky130_fd_pr__cap_mim_m3_2 {mimcap2 mimcap2contact}
        } {
            set drawn 0
            foreach section $sections {
                if {[dict exists $rects $section]} {
                    incr drawn [area [dict get $rects $section]]
                }
            }
            set written 0.0
            foreach device [capdevices $cell] {
                lassign $device nodes name w l m
                if {$name eq $model} {
                    set written [expr {$written + $m * $w * $l / 0.005 / 0.005}]
                }
            }
            lappend result [expr {abs($drawn - $written) < 1 ? "agree" : "layout $drawn, SPICE $written"}]
        }
        set result
    } -result {agree agree}
}

test cap-spice-nodes {dummies are written with both plates on bot} -body {
    lmap device [capdevices [hav::caparray -unit cap_mim_m3_1 -rows 3 -cols 3 -dummies 1]] {
        list [lindex $device 0] [lindex $device 4]
    }
} -result {{{bot bot} 16} {{top bot} 9}}

test cap-spice-stack {the second layer has its plates the other way round} -body {
    lmap device [capdevices [hav::caparray -unit cap_mim_m3_1 -rows 2 -cols 2 -stack 2]] {
        list [lindex $device 0] [lindex $device 1]
    }
} -result {{{top bot} sky130_fd_pr__cap_mim_m3_1} {{bot top} sky130_fd_pr__cap_mim_m3_2}}

test cap-ring-check {an array with no MOS device passes the ring check with none checked} -body {
    hav::ringcheck [hav::caparray -unit cap_mim_m3_1 -rows 1 -cols 1]
} -result 0
