# SPICE views written from what a layout holds

# finger cells used by a saved cell, with their instance counts
proc hav::fingeruse {name} {
    set path [file join $hav::build mag $name.mag]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set counts {}
    foreach line [split $text \n] {
        if {[regexp {^use (hav_[np]fin_\S+) } $line -> cell]} {
            dict incr counts $cell
        }
    }
    return $counts
}

# W and L in um of a finger cell, measured on its gate
proc hav::gatesize {cell} {
    set fet [expr {[string match hav_nfin_* $cell] ? "mvnfet" : "mvpfet"}]
    load $cell -silent
    set gate [extent $fet]
    if {$gate eq {}} {
        fail hav::gatesize "finger $cell has no gate"
    }
    lassign $gate x0 y0 x1 y1
    return [list [um [expr {$y1 - $y0}]] [um [expr {$x1 - $x0}]]]
}

# One subcircuit for a cell whose fingers all join the same terminals.
proc hav::writespice {name ports model terminals} {
    set lines [list "* $name, written by hav from its layout" ".subckt $name [join $ports]"]
    set index 0
    dict for {cell count} [fingeruse $name] {
        lassign [gatesize $cell] w l
        lappend lines "X$index [join $terminals] $model w=$w l=$l nf=1 m=$count"
        incr index
    }
    if {$index == 0} {
        fail hav::writespice "$name holds no finger"
    }
    lappend lines ".ends"
    set path [file join $hav::build spice $name.spice]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    load $name -silent
    return $path
}
