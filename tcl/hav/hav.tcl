# hav: Magic procedures that tile hand-drawn leaves into matched SKY130 structures

namespace eval hav {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable build [file join $root build]

    # cells generated in this Magic session, which are reused as they are
    variable made {}

    # 5 nm grid; every coordinate below is in Magic internal units
    variable grid 0.005

    # licon size plus spacing, the step from one contact column to the next
    variable contactpitch 68

    # device table: leaf, diffusion and contact types, ring tap type, minima in um
    variable devices {
        nfet_g5v0d10v5 {leaf hav_nfet5_finger model sky130_fd_pr__nfet_g5v0d10v5
                        fet mvnfet diff mvndiff contact mvndc tap p wmin 0.42 lmin 0.5 tag n}
        pfet_g5v0d10v5 {leaf hav_pfet5_finger model sky130_fd_pr__pfet_g5v0d10v5
                        fet mvpfet diff mvpdiff contact mvpdc tap n wmin 0.42 lmin 0.5 tag p}
    }

    # Upper bounds of the size options, in um for lengths, kept in one dict
    # as the kit's device generator keeps its own. At each bound a cell is
    # about as large as a SKY130 user project area (2.92 x 3.52 mm), and
    # doc/generators.rst gives the reasons. fingers counts a whole cell,
    # units one row, and gates is the gate length along a row.
    variable limits {
        hav::switch   {w 9000000 fingerw 3500 fingers 3000 gates 3500}
        hav::caparray {units 168}
        hav::pair     {w 1750 fingers 4400 gates 3500}
        hav::mirror   {w 3500 fingers 4400 gates 3500}
        hav::r2r      {units 1600}
        hav::rstring  {units 1600}
    }

    namespace export switch ringcheck
}

proc hav::fail {command message} {
    return -code error -errorcode HAV "$command: $message"
}

# option parsing with one-line errors and -help
proc hav::options {command usage defaults arguments} {
    if {$arguments eq "-help"} {
        puts "usage: $command $usage"
        return -code return ""
    }
    if {[llength $arguments] % 2} {
        fail $command "options come in pairs; usage: $command $usage"
    }
    set values $defaults
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            fail $command "unknown option $key; usage: $command $usage"
        }
        if {[regexp {[[:cntrl:]]} $value]} {
            fail $command "option $key [shown $value] holds a control character"
        }
        dict set values $key $value
    }
    dict for {key value} $values {
        if {$value eq "required"} {
            fail $command "option $key is required; usage: $command $usage"
        }
    }
    return $values
}

# the entry of a table of devices or units, or a one-line error
proc hav::choose {command what table name} {
    if {![dict exists $table $name]} {
        fail $command "unknown $what $name (known: [join [dict keys $table] {, }])"
    }
    return [dict get $table $name]
}

proc hav::devinfo {command name} {
    variable devices
    return [choose $command device $devices $name]
}

# width and height in um of a layer's extent in a cell
proc hav::measured {cell layer what} {
    load $cell -silent
    set bounds [extent $layer]
    if {$bounds eq {}} {
        fail hav::measured "$cell has no $what"
    }
    lassign $bounds x0 y0 x1 y1
    return [list [um [expr {$x1 - $x0}]] [um [expr {$y1 - $y0}]]]
}

proc hav::limit {command key} {
    variable limits
    return [dict get $limits $command $key]
}

# a value as a message shows it, quoted when it is empty or has blanks
proc hav::shown {value} {
    if {[regexp {^[[:graph:]]{1,40}$} $value]} {
        return $value
    }
    set text [regsub -all {[^[:print:]]} [string range $value 0 39] ?]
    if {[string length $value] > 40} {
        append text ...
    }
    return "\"$text\""
}

# Sizes are read only as plain decimal digits with an optional point and
# sign. Tcl would also take 0x10, 1e9 or nan as numbers and read a leading 0
# as octal, and neither the grid nor a bound makes sense of those.
proc hav::decimal {command what value example} {
    if {[regexp {^-?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)$} $value]} {
        return
    }
    if {[string is double -strict $value]} {
        fail $command "$what [shown $value] must be written in plain decimal digits, such as $example"
    }
    fail $command "$what [shown $value] is not a number"
}

proc hav::most {command what value maximum {unit ""}} {
    if {$value > $maximum} {
        fail $command "$what [shown $value] is above the maximum of $maximum$unit"
    }
}

# a length in um on the 5 nm grid, returned in internal units
proc hav::length {command what value minimum maximum} {
    variable grid
    decimal $command $what $value 0.5
    if {[string index $value 0] eq "-" || $value < $minimum - 1e-9} {
        fail $command "$what $value is below the minimum of $minimum um"
    }
    most $command $what $value $maximum " um"

    # the grid is checked on the digits in whole nanometres, exactly
    regexp {^([0-9]*)\.?([0-9]*)$} $value -> whole fraction
    set nanometres [expr {[scan 0$whole %d] * 1000 + [scan [string range ${fraction}000 0 2] %d]}]
    set step [expr {round($grid * 1000)}]
    if {$nanometres % $step || [string trimright [string range $fraction 3 end] 0] ne ""} {
        fail $command "$what $value is off the 5 nm grid"
    }
    return [expr {$nanometres / $step}]
}

proc hav::count {command what value minimum maximum} {
    decimal $command $what $value 4
    if {![regexp {^(0|[1-9][0-9]*)$} $value] || $value < $minimum} {
        fail $command "$what $value must be a whole number of at least $minimum"
    }
    most $command $what $value $maximum
    return $value
}

# fingers in a row times their length, which with the strips sets the row
proc hav::gates {command fingers l} {
    variable grid
    set maximum [limit $command gates]
    if {$fingers * $l > round($maximum / $grid)} {
        fail $command "$fingers fingers of L [um $l] um make [um [expr {$fingers * $l}]] um of gate in a row, above the maximum of $maximum um"
    }
}

# internal units to a um string for names and netlists
proc hav::um {count} {
    set text [format %.3f [expr {$count * $hav::grid}]]
    set text [string trimright [string trimright $text 0] .]
    return $text
}

proc hav::tag {count} {
    return [string map {. p} [um $count]]
}

# Magic state that every command relies on
proc hav::setup {} {
    variable root
    variable build
    magic::units internal
    snap internal
    drc off
    file mkdir [file join $build mag] [file join $build spice]
    addpath [file join $root leaf]
    addpath [file join $build mag]
}

# true when this session has already generated the cell into the current build folder
proc hav::done {name} {
    variable made
    variable build
    return [expr {[dict exists $made $name] && [dict get $made $name] eq [file join $build mag]
        && [file exists [file join $build mag $name.mag]]}]
}

# Drop any copy of a cell in memory or on disk. A saved cell also stays in
# memory under its file's path, which would block saving it again.
proc hav::forget {name} {
    variable build
    foreach copy [list $name [file join $build mag $name]] {
        if {$copy in [cellname list allcells]} {
            cellname delete $copy
        }
    }
    file delete [file join $build mag $name.mag]
}

proc hav::fresh {name} {
    forget $name
    load $name -silent
}

proc hav::rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    magic::paint $layer
}

# place a cell so that its point (cx, cy) lands on (x, y)
proc hav::place {cell x y {orientation 0} {instance ""} {cx 0} {cy 0}} {
    box values $x $y $x $y
    if {$orientation eq "0"} {
        getcell $cell child $cx $cy parent $x $y
    } else {
        getcell $cell $orientation child $cx $cy parent $x $y
    }
    if {$instance ne ""} {
        identify $instance
    }
}

# bounding box of some layers inside the edit cell, or an empty list
proc hav::extent {layers {area {-1000000 -1000000 1000000 1000000}}} {
    select clear
    box values {*}$area
    select area $layers
    set bounds [select bbox]
    select clear
    if {[llength $bounds] != 4 || [lindex $bounds 0] >= [lindex $bounds 2]} {
        return {}
    }
    return $bounds
}

proc hav::pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    magic::label $name c $layer
    port make
}

proc hav::store {name} {
    variable build
    variable made
    dict set made $name [file join $build mag]
    select clear
    set path [file join $build mag $name.mag]
    magic::save $path

    # Magic records a subcell's folder relative to the working directory but
    # reads it relative to the parent, so each folder is rewritten relative
    # to the parent's own.
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set here [file split [file normalize [file dirname $path]]]
    set fixed {}
    foreach line $lines {
        if {[regexp {^(use \S+ +\S+) (\S+)$} $line -> head folder] && [file pathtype $folder] eq "relative"} {
            set there [file split [file normalize $folder]]
            set common 0
            while {$common < [llength $here] && [lindex $here $common] eq [lindex $there $common]} {
                incr common
            }
            set up [lrepeat [expr {[llength $here] - $common}] ..]
            set line "$head [file join {*}$up {*}[lrange $there $common end]]"
        }
        lappend fixed $line
    }
    set handle [open $path w]
    puts -nonewline $handle [join $fixed \n]
    close $handle
    return $path
}

package provide hav 0.1
