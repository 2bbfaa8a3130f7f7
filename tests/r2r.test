# hav::r2r: arguments, placement and the SPICE view

proc r2rrefused {args} {
    set before [built]
    set status [catch {hav::r2r {*}$args} message]
    if {!$status} {
        return "accepted"
    }
    if {[built] ne $before} {
        return "wrote files: $message"
    }
    return $message
}

# unit instances of a saved ladder as {x top bottom}, left to right
proc columns {cell} {
    set handle [open [file join $hav::build mag $cell.mag]]
    set text [read $handle]
    close $handle
    set scale [hav::magscale $text]
    set list {}
    set name ""
    foreach line [split $text \n] {
        if {[regexp {^use hav_xres_unit +R\d+_(\w+?)_(\w+)} $line -> top bottom]} {
            set name [list $top $bottom]
        } elseif {$name ne "" && [regexp {^transform 1 0 (-?\d+) 0 1 -?\d+$} $line -> x]} {
            lappend list [list [expr {$x * $scale}] {*}$name]
            set name ""
        }
    }
    return [lsort -integer -index 0 $list]
}

test r2r-args-1 {unknown unit} -body {
    r2rrefused -unit nokit -bits 5
} -result {hav::r2r: unknown unit nokit (known: res_xhigh_po)}

test r2r-args-2 {no bits} -body {
    r2rrefused -unit res_xhigh_po -bits 0
} -result {hav::r2r: bit count 0 must be a whole number of at least 1}

test r2r-args-3 {one bit} -body {
    r2rrefused -unit res_xhigh_po -bits 1
} -result accepted

test r2r-args-4 {negative dummies} -body {
    r2rrefused -unit res_xhigh_po -bits 2 -dummies -1
} -result {hav::r2r: dummy count -1 must be a whole number of at least 0}

test r2r-args-5 {no dummies} -body {
    r2rrefused -unit res_xhigh_po -bits 2 -dummies 0
} -result accepted

test r2r-args-6 {unknown option} -body {
    r2rrefused -unit res_xhigh_po -bits 2 -dumies 1
} -match glob -result {hav::r2r: unknown option -dumies; usage:*}

test r2r-args-7 {help} -body {
    hav::r2r -help
} -output "usage: hav::r2r -unit res_xhigh_po -bits B \[-dummies N (default 0)\]\n"

test r2r-order-1 {every 2R on two neighbouring columns, the MSB leg nearest the middle} -body {
    set list [columns [hav::r2r -unit res_xhigh_po -bits 5 -dummies 2]]
    set result {}
    set middle [expr {([lindex $list 0 0] + [lindex $list end 0]) / 2.0}]
    foreach k {4 3 2 1 0} {
        set at [lsearch -all -index 1 $list n$k]
        set leg [lsearch -index 2 -all -inline $list m$k]
        set x0 [lindex $leg 0 0]
        set x1 [lindex $leg 1 0]
        lappend result [expr {abs([lsearch -exact $list [lindex $leg 1]] - [lsearch -exact $list [lindex $leg 0]])}] \
            [expr {abs(($x0 + $x1) / 2.0 - $middle)}]
    }
    set adjacent [lmap {gap distance} $result {set gap}]
    set distances [lmap {gap distance} $result {set distance}]
    list $adjacent [expr {$distances eq [lsort -real $distances]}]
} -result {{1 1 1 1 1} 1}

test r2r-order-2 {dummies at both ends} -body {
    set list [columns [hav::r2r -unit res_xhigh_po -bits 5 -dummies 2]]
    lmap item [concat [lrange $list 0 1] [lrange $list end-1 end]] {lrange $item 1 2}
} -result {{dum dum} {dum dum} {dum dum} {dum dum}}

foreach {case bits dummies} {1 5 2 2 1 0 3 8 2} {
    test r2r-spice-$case "SPICE of a $bits-bit ladder agrees with its layout" -body {
        set cell [hav::r2r -unit res_xhigh_po -bits $bits -dummies $dummies]
        set bodies [dict get [hav::magrects [hav::flatcopy $cell]] xpolyres]
        set lengths [lsort -unique [lmap r $bodies {hav::um [expr {[lindex $r 3] - [lindex $r 1] + 32}]}]]
        set handle [open [file join $hav::build spice $cell.spice]]
        set lines [regexp -all -inline -line {^X.*$} [read $handle]]
        close $handle
        set written [lsort -unique [lmap line $lines {regexp -inline {l=\S+} $line}]]
        list [llength $bodies] [llength $lines] $lengths $written
    } -result [list [expr {3 * $bits + 1 + 2 * $dummies}] [expr {3 * $bits + 1 + 2 * $dummies}] 50 l=50]
}

test r2r-spice-nets {every ladder node and pin in the 5-bit netlist} -body {
    set cell [hav::r2r -unit res_xhigh_po -bits 5 -dummies 2]
    set handle [open [file join $hav::build spice $cell.spice]]
    set text [read $handle]
    close $handle
    set counts {}
    foreach {- a b} [regexp -all -inline -line {^X\d+ (\S+) (\S+) sub } $text] {
        dict incr counts $a
        dict incr counts $b
    }
    lmap net {out n3 n2 n1 n0 b4 b0 term mt m4 dum} {dict get $counts $net}
} -result {2 3 3 3 3 1 1 1 2 2 8}

test r2r-ring {the ladder passes the ring check with no MOS device} -body {
    hav::ringcheck [hav::r2r -unit res_xhigh_po -bits 3 -dummies 0]
} -result 0

# hav::rstring

test rstring-args-1 {no units} -body {
    set before [built]
    set status [catch {hav::rstring -unit res_xhigh_po -units 0} message]
    list $status [expr {[built] eq $before}] $message
} -result {1 1 {hav::rstring: unit count 0 must be a whole number of at least 1}}

test rstring-args-2 {help} -body {
    hav::rstring -help
} -output "usage: hav::rstring -unit res_xhigh_po -units N \[-dummies D (default 0)\]\n"

test rstring-spice {four units turn at every end, each dummy shorted to the end beside it} -body {
    set cell [hav::rstring -unit res_xhigh_po -units 4 -dummies 1]
    set handle [open [file join $hav::build spice $cell.spice]]
    set text [read $handle]
    close $handle
    list [lindex [regexp -inline -line {^\.subckt.*$} $text] 0] [lmap {- a b} [regexp -all -inline -line {^X\d+ (\S+) (\S+) sub } $text] {list $a $b}]
} -result {{.subckt rs_u4_d1 t0 t1 t2 t3 t4 sub} {{t0 t0} {t0 t1} {t2 t1} {t2 t3} {t4 t3} {t4 t4}}}

test rstring-columns {units on the ladder's pitch, named as the netlist} -body {
    set list [columns [hav::rstring -unit res_xhigh_po -units 3 -dummies 1]]
    list [lmap column $list {lindex $column 0}] [lmap column $list {lrange $column 1 2}]
} -result {{0 382 764 1146 1528} {{t0 t0} {t0 t1} {t2 t1} {t2 t3} {t3 t3}}}

test rstring-pins {every tap a met1 pin on its join, and the ring tie} -body {
    dict keys [hav::cellpins [hav::rstring -unit res_xhigh_po -units 2 -dummies 0]]
} -result {t0 t1 t2 sub}
