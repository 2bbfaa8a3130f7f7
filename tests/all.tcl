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

foreach file [lsort [glob -directory [file join $hav::root tests] *.test]] {
    puts "== [file tail $file]"
    source $file
}
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
puts "$passed passed, $failed failed, $skipped skipped"
::tcltest::cleanupTests
