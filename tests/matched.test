# hav::pair and hav::mirror: arguments, placement, centroids and the SPICE view

proc matchrefused {command args} {
    set before [built]
    set status [catch {$command {*}$args} message]
    if {!$status} {
        return "accepted"
    }
    if {[built] ne $before} {
        return "wrote files: $message"
    }
    return $message
}

# letter of an extracted device: by its gate in a pair, by its drain in a mirror
proc letter {device} {
    set gate [dict get $device gate]
    set diffusion [dict get $device diffusion]
    if {$gate eq "b"} {
        return D
    }
    if {$gate eq "ga" || "din" in $diffusion} {
        return A
    }
    if {$gate eq "gb" || "dout" in $diffusion} {
        return B
    }
    return ?
}

# active devices in rows from bottom to top, each row left to right
proc order {cell} {
    set rows {}
    foreach device [extracted $cell] {
        set letter [letter $device]
        if {$letter ne "D"} {
            dict lappend rows [dict get $device y] [list [dict get $device x] $letter]
        }
    }
    set result {}
    foreach y [lsort -integer [dict keys $rows]] {
        lappend result [join [lmap item [lsort -integer -index 0 [dict get $rows $y]] {lindex $item 1}] ""]
    }
    return $result
}

# centroid of each side in internal units, device corners being exact
proc centroids {cell} {
    set sums {}
    foreach device [extracted $cell] {
        set letter [letter $device]
        if {$letter eq "D"} {
            continue
        }
        dict incr sums $letter,n
        dict incr sums $letter,x [dict get $device x]
        dict incr sums $letter,y [dict get $device y]
    }
    set result {}
    foreach letter {A B} {
        set n [dict get $sums $letter,n]
        lappend result [expr {double([dict get $sums $letter,x]) / $n}] [expr {double([dict get $sums $letter,y]) / $n}]
    }
    return $result
}

test pair-args-1 {unknown device} -body {
    matchrefused hav::pair -dev nokit -w 1 -m 2 -ring p
} -match glob -result {hav::pair: unknown device nokit*}

test pair-args-2 {odd M} -body {
    matchrefused hav::pair -dev nfet_g5v0d10v5 -w 1 -m 3 -ring p
} -result {hav::pair: M 3 must be an even number of fingers per side, at least 2}

test pair-args-3 {zero M} -body {
    matchrefused hav::pair -dev nfet_g5v0d10v5 -w 1 -m 0 -ring p
} -result {hav::pair: M 0 must be an even number of fingers per side, at least 2}

test pair-args-4 {M of 2} -body {
    matchrefused hav::pair -dev nfet_g5v0d10v5 -w 1 -m 2 -ring p
} -result accepted

test pair-args-5 {odd M in a centroid} -body {
    matchrefused hav::pair -dev nfet_g5v0d10v5 -w 1 -m 5 -pattern centroid -ring p
} -result {hav::pair: M 5 must be an even number of fingers per side, at least 2}

test pair-args-6 {unknown pattern} -body {
    matchrefused hav::pair -dev nfet_g5v0d10v5 -w 1 -m 2 -pattern ABAB -ring p
} -result {hav::pair: unknown pattern ABAB (known: ABBA, centroid)}

test pair-args-7 {unknown ring type} -body {
    matchrefused hav::pair -dev nfet_g5v0d10v5 -w 1 -m 2 -ring q
} -result {hav::pair: ring type q must be p or n}

test pair-args-8 {ring of the wrong type} -body {
    matchrefused hav::pair -dev nfet_g5v0d10v5 -w 1 -m 2 -ring n
} -result {hav::pair: a nfet_g5v0d10v5 needs a p ring, not n}

test pair-args-9 {W just below the minimum} -body {
    matchrefused hav::pair -dev nfet_g5v0d10v5 -w 0.415 -m 2 -ring p
} -result {hav::pair: W 0.415 is below the minimum of 0.42 um}

test pair-args-10 {W at the minimum} -body {
    matchrefused hav::pair -dev nfet_g5v0d10v5 -w 0.42 -m 2 -ring p
} -result accepted

test pair-args-11 {L just below the minimum} -body {
    matchrefused hav::pair -dev nfet_g5v0d10v5 -w 1 -l 0.495 -m 2 -ring p
} -result {hav::pair: L 0.495 is below the minimum of 0.5 um}

test pair-args-12 {L off the grid} -body {
    matchrefused hav::pair -dev nfet_g5v0d10v5 -w 1 -l 0.6025 -m 2 -ring p
} -result {hav::pair: L 0.6025 is off the 5 nm grid}

test pair-args-13 {negative dummies} -body {
    matchrefused hav::pair -dev nfet_g5v0d10v5 -w 1 -m 2 -dummies -1 -ring p
} -result {hav::pair: dummy count -1 must be a whole number of at least 0}

test pair-args-14 {unknown option} -body {
    matchrefused hav::pair -dev nfet_g5v0d10v5 -w 1 -m 2 -ring p -fingers 2
} -match glob -result {hav::pair: unknown option -fingers; usage:*}

test pair-args-15 {help} -body {
    hav::pair -help
} -match glob -output {usage: hav::pair -dev *}

test mirror-args-1 {unknown device} -body {
    matchrefused hav::mirror -dev nokit -ratio 1:4 -ring n
} -match glob -result {hav::mirror: unknown device nokit*}

foreach {case ratio} {2 1:0 3 0:4 4 a:4 5 1-4 6 1:4:2 7 1.5:4} {
    test mirror-args-$case "ratio $ratio" -body {
        matchrefused hav::mirror -dev pfet_g5v0d10v5 -ratio $ratio -ring n
    } -result "hav::mirror: ratio $ratio must be two positive whole numbers, as 1:4"
}

test mirror-args-8 {ratio of 1:1} -body {
    matchrefused hav::mirror -dev pfet_g5v0d10v5 -ratio 1:1 -ring n
} -result accepted

test mirror-args-9 {unknown pattern} -body {
    matchrefused hav::mirror -dev pfet_g5v0d10v5 -ratio 1:4 -pattern ABBA -ring n
} -result {hav::mirror: unknown pattern ABBA (known: centroid)}

test mirror-args-10 {W just below the minimum} -body {
    matchrefused hav::mirror -dev pfet_g5v0d10v5 -ratio 1:4 -w 0.415 -ring n
} -result {hav::mirror: W 0.415 is below the minimum of 0.42 um}

test mirror-args-11 {help names the defaults} -body {
    hav::mirror -help
} -match glob -output {*-w UM (default 2)*-l UM (default 1)*}

# placement read back from Magic's extraction of the layout
foreach {case arguments rows} {
    1 {-dev nfet_g5v0d10v5 -w 1 -m 2 -pattern ABBA -dummies 1 -ring p} {ABBA}
    2 {-dev nfet_g5v0d10v5 -w 1 -m 4 -pattern ABBA -dummies 1 -ring p} {AABBBBAA}
    3 {-dev nfet_g5v0d10v5 -w 1 -m 2 -pattern centroid -dummies 1 -ring p} {AB BA}
    4 {-dev pfet_g5v0d10v5 -w 1 -m 4 -pattern centroid -dummies 0 -ring n} {AABB BBAA}
} {
    test pair-order-$case "order of hav::pair $arguments" -body {
        order [hav::pair {*}$arguments]
    } -result $rows
}

foreach {case ratio rows} {1 1:4 BBBBAABBBB 2 2:3 AABBBBBBAA 3 1:1 AABBBBAA} {
    test mirror-order-$case "order of a $ratio mirror" -body {
        order [hav::mirror -dev pfet_g5v0d10v5 -ratio $ratio -ring n]
    } -result $rows
}

foreach {case command arguments} {
    1 hav::pair {-dev nfet_g5v0d10v5 -w 4 -l 0.6 -m 4 -pattern ABBA -dummies 1 -ring p}
    2 hav::pair {-dev nfet_g5v0d10v5 -w 1 -m 2 -pattern ABBA -dummies 0 -ring p}
    3 hav::pair {-dev pfet_g5v0d10v5 -w 2 -m 4 -pattern centroid -dummies 1 -ring n}
    4 hav::pair {-dev nfet_g5v0d10v5 -w 1 -m 2 -pattern centroid -dummies 0 -ring p}
    5 hav::mirror {-dev pfet_g5v0d10v5 -ratio 1:4 -ring n}
    6 hav::mirror {-dev pfet_g5v0d10v5 -ratio 2:3 -ring n}
} {
    test centroid-$case "A and B share their centroid in $command $arguments" -body {
        lassign [centroids [$command {*}$arguments]] ax ay bx by
        expr {abs($ax - $bx) < 0.5 && abs($ay - $by) < 0.5 ? "same" : "A at $ax $ay, B at $bx $by"}
    } -result same
}

# every SPICE line against the extracted devices with the same nets
foreach {case command arguments} {
    1 hav::pair {-dev nfet_g5v0d10v5 -w 4 -l 0.6 -m 4 -pattern ABBA -dummies 1 -ring p}
    2 hav::pair {-dev pfet_g5v0d10v5 -w 2 -m 4 -pattern centroid -dummies 1 -ring n}
    3 hav::mirror {-dev pfet_g5v0d10v5 -ratio 1:4 -ring n}
    4 hav::mirror {-dev nfet_g5v0d10v5 -ratio 1:2 -ring p}
} {
    test matched-spice-$case "SPICE of $command $arguments agrees with its extraction" -body {
        set cell [$command {*}$arguments]
        set counts {}
        foreach device [extracted $cell] {
            set key [list [dict get $device gate] [lsort [lsearch -all -inline -not [dict get $device diffusion] s]] \
                [hav::um [dict get $device w]] [hav::um [dict get $device l]]]
            dict incr counts $key
        }
        set handle [open [file join $hav::build spice $cell.spice]]
        set lines [regexp -all -inline -line {^X.*$} [read $handle]]
        close $handle
        set written {}
        foreach line $lines {
            regexp {^X\d+ (\S+) (\S+) (\S+) (\S+) \S+ w=(\S+) l=(\S+) nf=1 m=(\d+)$} $line -> drain gate source body w l m
            set diffusion [lsort [lsearch -all -inline -not [list $drain $source] s]]
            dict set written [list $gate $diffusion $w $l] $m
        }
        expr {[lsort -stride 2 $counts] eq [lsort -stride 2 $written] ? "agree" : "layout $counts, SPICE $written"}
    } -result agree
}

# Gaps between neighbouring devices of each row, in internal units, as a
# list of {left right gap}, both ends of the row included.
proc neighbours {cell} {
    set rows {}
    foreach device [extracted $cell] {
        dict lappend rows [dict get $device y] [list [dict get $device x] [letter $device]]
    }
    set gaps {}
    foreach y [lsort -integer [dict keys $rows]] {
        set row [lsort -integer -index 0 [dict get $rows $y]]
        foreach this [lrange $row 0 end-1] next [lrange $row 1 end] {
            lappend gaps [list [lindex $this 1] [lindex $next 1] [expr {[lindex $next 0] - [lindex $this 0]}]]
        }
    }
    return $gaps
}

# Each end active finger must have a dummy as its outer neighbour, at the
# same distance as the active fingers have from each other.
proc endpitch {cell} {
    set gaps [neighbours $cell]
    set inner [lsort -unique [lmap gap $gaps {expr {"D" ni [lrange $gap 0 1] ? [lindex $gap 2] : [continue]}}]]
    if {[llength $inner] != 1} {
        return "active fingers at pitches $inner"
    }
    set ends [lmap gap $gaps {expr {[llength [lsearch -all [lrange $gap 0 1] D]] == 1 ? [lindex $gap 2] : [continue]}}]
    if {![llength $ends]} {
        return "no active finger has a dummy beside it"
    }
    foreach gap $ends {
        if {$gap != $inner} {
            return "an end finger is [hav::um $gap] um from its dummy, the pitch is [hav::um $inner] um"
        }
    }
    return "[llength $ends] ends at [hav::um $inner] um"
}

foreach {case command arguments ends pitch} {
    1 hav::pair {-dev nfet_g5v0d10v5 -w 4 -l 0.6 -m 4 -pattern ABBA -dummies 1 -ring p} 2 0.88
    2 hav::pair {-dev pfet_g5v0d10v5 -w 2 -m 4 -pattern centroid -dummies 1 -ring n} 4 0.78
    3 hav::pair {-dev nfet_g5v0d10v5 -w 1 -m 2 -pattern ABBA -dummies 2 -ring p} 2 0.78
    4 hav::pair {-dev nfet_g5v0d10v5 -w 1 -m 2 -pattern centroid -dummies 1 -ring p} 4 0.78
    5 hav::mirror {-dev pfet_g5v0d10v5 -ratio 1:4 -ring n} 2 1.28
    6 hav::mirror {-dev pfet_g5v0d10v5 -ratio 2:3 -ring n} 2 1.28
    7 hav::mirror {-dev nfet_g5v0d10v5 -ratio 1:2 -ring p} 2 1.28
} {
    test end-pitch-$case "end fingers of $command $arguments sit at the pitch from their dummies" -body {
        endpitch [$command {*}$arguments]
    } -result "$ends ends at $pitch um"
}

test end-pitch-none {without dummies no end finger has a neighbour} -body {
    endpitch [hav::pair -dev nfet_g5v0d10v5 -w 1 -m 2 -pattern ABBA -dummies 0 -ring p]
} -result {no active finger has a dummy beside it}

test dummy-spice {dummies are shorted to the end strip beside them} -body {
    set cell [hav::pair -dev nfet_g5v0d10v5 -w 1 -m 2 -pattern centroid -dummies 1 -ring p]
    set handle [open [file join $hav::build spice $cell.spice]]
    set lines [regexp -all -inline -line {^X\d+ (\S+) b (\S+) b .*$} [read $handle]]
    close $handle
    lmap {line drain source} $lines {list $drain $source}
} -result {{da da} {db db}}

test matched-ring {pairs and mirrors pass the ring check} -body {
    list [hav::ringcheck [hav::pair -dev nfet_g5v0d10v5 -w 4 -l 0.6 -m 4 -pattern ABBA -dummies 1 -ring p]] \
        [hav::ringcheck [hav::mirror -dev pfet_g5v0d10v5 -ratio 1:4 -ring n]]
} -result {10 12}

test strip-roles-1 {single fingers A B B A: sources between the devices} -body {
    hav::striproles {A B B A}
} -result {A S B S A}

test strip-roles-2 {a row whose devices change on strips of both parities has no roles} -body {
    hav::striproles {B B A B B}
} -result {}
