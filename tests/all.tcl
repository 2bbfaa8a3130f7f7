# runs every tests/*.test in this interpreter and prints the totals
package require tcltest
namespace import -force ::tcltest::*
::tcltest::configure -singleproc 1 -verbose e

# test cells go to their own build folder
set hav::build [file join $hav::root build test]
file delete -force $hav::build

# every file that the generators have written so far
proc built {} {
    set files {}
    foreach folder {mag spice} {
        lappend files {*}[glob -nocomplain -directory [file join $hav::build $folder] *]
    }
    return [lsort $files]
}

# Devices of a cell as Magic extracts them from a flattened copy, each a dict
# of x, y, w and l in internal units and the gate and two diffusion nets.
proc extracted {cell} {
    set path [hav::flatcopy $cell]
    load $path -silent
    extract all
    set ext [file rootname $path].ext
    set handle [open $ext]
    set text [read $handle]
    close $handle
    set devices {}
    foreach line [split $text \n] {
        if {[regexp {^device msubckt (\S+) (-?\d+) (-?\d+) \S+ \S+ l=(\d+) w=(\d+) "[^"]*" "([^"]*)" \S+ \S+ "([^"]*)" \S+ \S+ "([^"]*)"} $line -> model x y l w gate one two]} {
            lappend devices [dict create model $model x $x y $y w $w l $l gate $gate diffusion [lsort [list $one $two]]]
        }
    }
    return $devices
}

foreach file [lsort [glob -directory [file join $hav::root tests] *.test]] {
    puts "== [file tail $file]"
    source $file
}
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
puts "$passed passed, $failed failed, $skipped skipped"
::tcltest::cleanupTests
