# SPICE views written from what a layout holds

# text of a saved cell
proc hav::magtext {name} {
    set handle [open [file join $hav::build mag $name.mag]]
    set text [read $handle]
    close $handle
    return $text
}

# Write a subcircuit from its device lines, which must not be empty.
proc hav::subckt {name ports devices} {
    if {![llength $devices]} {
        fail hav::subckt "$name holds no device"
    }
    set lines [list "* $name, written by hav from its layout" ".subckt $name [join $ports]"]
    set index 0
    foreach device $devices {
        lappend lines "X$index $device"
        incr index
    }
    lappend lines ".ends"
    set path [file join $hav::build spice $name.spice]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# finger cells used by a saved cell, with their instance counts
proc hav::fingeruse {name} {
    set counts {}
    foreach {- cell} [regexp -all -inline -line {^use (hav_[np]fin_\S+) } [magtext $name]] {
        dict incr counts $cell
    }
    return $counts
}

# W and L in um of a finger cell, measured on its gate
proc hav::gatesize {cell} {
    set fet [expr {[string match hav_nfin_* $cell] ? "mvnfet" : "mvpfet"}]
    return [lreverse [measured $cell $fet gate]]
}

# One subcircuit for a cell whose fingers all join the same terminals.
proc hav::writespice {name ports model terminals} {
    set devices {}
    dict for {cell count} [fingeruse $name] {
        lassign [gatesize $cell] w l
        lappend devices "[join $terminals] $model w=$w l=$l nf=1 m=$count"
    }
    set path [subckt $name $ports $devices]
    load $name -silent
    return $path
}
