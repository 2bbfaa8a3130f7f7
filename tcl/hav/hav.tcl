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

# a length in um on the 5 nm grid, returned in internal units
proc hav::length {command what value minimum} {
    variable grid
    if {![string is double -strict $value]} {
        fail $command "$what $value is not a number"
    }
    if {$value < $minimum - 1e-9} {
        fail $command "$what $value is below the minimum of $minimum um"
    }
    set count [expr {round($value / $grid)}]
    if {abs($count * $grid - $value) > 1e-9} {
        fail $command "$what $value is off the 5 nm grid"
    }
    return $count
}

proc hav::count {command what value minimum} {
    if {![string is integer -strict $value] || $value < $minimum} {
        fail $command "$what $value must be a whole number of at least $minimum"
    }
    return $value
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

# drop any copy of a cell in memory or on disk
proc hav::forget {name} {
    variable build
    if {$name in [cellname list allcells]} {
        cellname delete $name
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
