# hav::switch: arguments, derived fingers and the SPICE view

# a refused call must leave no file behind
proc refused {args} {
    set before [built]
    set status [catch {hav::switch {*}$args} message]
    if {!$status} {
        return "accepted"
    }
    if {[built] ne $before} {
        return "wrote files: $message"
    }
    if {[string first \n $message] >= 0} {
        return "not one line: $message"
    }
    return $message
}

# devices of a cell as {type w l} from its flattened layout, read independently of the SPICE writer
proc devices {cell} {
    set list {}
    dict for {section rects} [hav::magrects [hav::flatcopy $cell]] {
        if {$section in {mvnmos mvpmos}} {
            foreach r $rects {
                lassign $r x1 y1 x2 y2
                lappend list [list $section [hav::um [expr {$y2 - $y1}]] [hav::um [expr {$x2 - $x1}]]]
            }
        }
    }
    return [lsort $list]
}

proc spicelines {cell} {
    set handle [open [file join $hav::build spice $cell.spice]]
    set text [read $handle]
    close $handle
    return [regexp -all -inline -line {^X.*$} $text]
}

test switch-args-1 {unknown device} -body {
    refused -dev nokit -w 4 -fingers 1 -ring p
} -match glob -result {hav::switch: unknown device nokit*}

test switch-args-2 {W just below the minimum} -body {
    refused -dev nfet_g5v0d10v5 -w 0.415 -fingers 1 -ring p
} -result {hav::switch: W 0.415 is below the minimum of 0.42 um}

test switch-args-3 {W at the minimum} -body {
    refused -dev nfet_g5v0d10v5 -w 0.42 -fingers 1 -ring p
} -result accepted

test switch-args-4 {finger width just below the minimum} -body {
    refused -dev nfet_g5v0d10v5 -w 0.83 -fingers 2 -ring p
} -result {hav::switch: finger width 0.415 is below the minimum of 0.42 um}

test switch-args-5 {L just below the minimum} -body {
    refused -dev pfet_g5v0d10v5 -w 2 -fingers 1 -l 0.495 -ring n
} -result {hav::switch: L 0.495 is below the minimum of 0.5 um}

test switch-args-6 {L at the minimum} -body {
    refused -dev pfet_g5v0d10v5 -w 2 -fingers 1 -l 0.5 -ring n
} -result accepted

test switch-args-7 {W off the grid} -body {
    refused -dev nfet_g5v0d10v5 -w 1.0025 -fingers 1 -ring p
} -result {hav::switch: W 1.0025 is off the 5 nm grid}

test switch-args-8 {W on the next grid point} -body {
    refused -dev nfet_g5v0d10v5 -w 1.005 -fingers 1 -ring p
} -result accepted

test switch-args-9 {L off the grid} -body {
    refused -dev nfet_g5v0d10v5 -w 1 -fingers 1 -l 0.5025 -ring p
} -result {hav::switch: L 0.5025 is off the 5 nm grid}

test switch-args-10 {L on the next grid point} -body {
    refused -dev nfet_g5v0d10v5 -w 1 -fingers 1 -l 0.505 -ring p
} -result accepted

test switch-args-11 {width that does not split into fingers on the grid} -body {
    refused -dev nfet_g5v0d10v5 -w 1.005 -fingers 2 -ring p
} -result {hav::switch: W 1.005 does not split into 2 fingers on the 5 nm grid}

test switch-args-12 {width that splits} -body {
    refused -dev nfet_g5v0d10v5 -w 1.01 -fingers 2 -ring p
} -result accepted

test switch-args-13 {no finger} -body {
    refused -dev nfet_g5v0d10v5 -w 1 -fingers 0 -ring p
} -result {hav::switch: finger count 0 must be a whole number of at least 1}

test switch-args-14 {fractional finger count} -body {
    refused -dev nfet_g5v0d10v5 -w 1 -fingers 1.5 -ring p
} -result {hav::switch: finger count 1.5 must be a whole number of at least 1}

test switch-args-15 {unknown option} -body {
    refused -dev nfet_g5v0d10v5 -w 1 -fingers 1 -ring p -width 3
} -match glob -result {hav::switch: unknown option -width; usage:*}

test switch-args-16 {missing option} -body {
    refused -dev nfet_g5v0d10v5 -fingers 1 -ring p
} -match glob -result {hav::switch: option -w is required*}

test switch-args-17 {unknown ring type} -body {
    refused -dev nfet_g5v0d10v5 -w 1 -fingers 1 -ring x
} -result {hav::switch: ring type x must be p or n}

test switch-args-18 {ring of the wrong type for the device} -body {
    refused -dev pfet_g5v0d10v5 -w 1 -fingers 1 -ring p
} -result {hav::switch: a pfet_g5v0d10v5 needs a n ring, not p}

test switch-args-19 {W not a number} -body {
    refused -dev nfet_g5v0d10v5 -w wide -fingers 1 -ring p
} -result {hav::switch: W wide is not a number}

test switch-args-20 {help prints usage and draws nothing} -body {
    set before [built]
    hav::switch -help
    expr {[built] eq $before}
} -output "usage: hav::switch -dev nfet_g5v0d10v5|pfet_g5v0d10v5 -w TOTAL_UM -fingers F -ring p|n \[-l UM (default 0.5)\]\n" -result 1

test switch-name-1 {the cell name follows the arguments} -body {
    hav::switch -dev pfet_g5v0d10v5 -w 40 -fingers 8 -ring n
} -result sw_p_w40_f8_l0p5_rn

# derived fingers read back from their layout
foreach {device w l} {
    nfet_g5v0d10v5 0.42 0.5
    nfet_g5v0d10v5 2.345 0.63
    pfet_g5v0d10v5 10 0.5
    pfet_g5v0d10v5 0.7 1.2
} {
    test finger-[incr fingercase] "derived $device finger $w x $l" -body {
        hav::setup
        set info [hav::finger test $device [expr {round($w / 0.005)}] [expr {round($l / 0.005)}]]
        hav::gatesize [dict get $info name]
    } -result [list $w $l]
}

# the SPICE view against the devices of the flattened layout
foreach {arguments type} {
    {-dev pfet_g5v0d10v5 -w 40 -fingers 8 -ring n} mvpmos
    {-dev nfet_g5v0d10v5 -w 12 -fingers 3 -l 0.8 -ring p} mvnmos
    {-dev nfet_g5v0d10v5 -w 0.42 -fingers 1 -ring p} mvnmos
} {
    test spice-[incr spicecase] "SPICE of hav::switch $arguments agrees with its layout" -body {
        set cell [hav::switch {*}$arguments]
        set layout [devices $cell]
        set lines [spicelines $cell]
        if {[llength $lines] != 1} {
            error "expected one device line, got $lines"
        }
        regexp {w=(\S+) l=(\S+) nf=(\S+) m=(\S+)} [lindex $lines 0] -> w l nf m
        set expected [lrepeat [expr {$m * $nf}] [list $type $w $l]]
        expr {$layout eq $expected ? "agree" : "layout $layout, SPICE [lindex $lines 0]"}
    } -result agree
}

test spice-total-1 {fingers add up to the requested width} -body {
    set cell [hav::switch -dev nfet_g5v0d10v5 -w 100 -fingers 10 -ring p]
    set total 0
    foreach device [devices $cell] {
        set total [expr {$total + [lindex $device 1]}]
    }
    format %.3f $total
} -result 100.000
