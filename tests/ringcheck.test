# guard-ring check on built, damaged and missing cells

proc ringerror {cell} {
    if {[catch {hav::ringcheck $cell} message]} {
        return $message
    }
    return "passed with $message devices"
}

# copy of a cell without the named instances
proc without {cell copy instances} {
    load $cell -silent
    hav::forget $copy
    load $cell -silent
    foreach instance $instances {
        select clear
        select cell $instance
        delete
    }
    hav::store $copy
    cellname delete $copy
    return $copy
}

test ring-1 {closed p ring around an NMOS switch passes} -body {
    ringerror [hav::switch -dev nfet_g5v0d10v5 -w 10 -fingers 2 -ring p]
} -result {passed with 2 devices}

test ring-2 {closed n ring around a PMOS switch passes} -body {
    ringerror [hav::switch -dev pfet_g5v0d10v5 -w 12 -fingers 3 -l 0.8 -ring n]
} -result {passed with 3 devices}

test ring-3 {one bottom segment removed fails} -body {
    set cell [hav::switch -dev nfet_g5v0d10v5 -w 10 -fingers 2 -ring p]
    ringerror [without $cell test_gap_bottom ring_b0]
} -match glob -result {hav::ringcheck: test_gap_bottom: 2 of 2 device areas not enclosed*}

test ring-4 {one corner removed fails} -body {
    set cell [hav::switch -dev pfet_g5v0d10v5 -w 40 -fingers 8 -ring n]
    ringerror [without $cell test_gap_corner ring_c2]
} -match glob -result {hav::ringcheck: test_gap_corner: 8 of 8 device areas not enclosed*}

test ring-5 {one side segment removed fails} -body {
    set cell [hav::switch -dev pfet_g5v0d10v5 -w 40 -fingers 8 -ring n]
    ringerror [without $cell test_gap_side ring_r1]
} -match glob -result {hav::ringcheck: test_gap_side: 8 of 8 device areas not enclosed*}

test ring-6 {whole ring removed fails} -body {
    set cell [hav::switch -dev nfet_g5v0d10v5 -w 0.42 -fingers 1 -ring p]
    set handle [open [file join $hav::build mag $cell.mag]]
    set instances [regexp -all -inline -line {ring_\w+} [read $handle]]
    close $handle
    ringerror [without $cell test_no_ring $instances]
} -match glob -result {hav::ringcheck: test_no_ring: 1 of 1 device areas not enclosed*}

test ring-7 {a ring of the wrong tap type fails} -body {
    hav::setup
    set info [hav::finger test nfet_g5v0d10v5 200 100]
    set segment [hav::segment test n]
    hav::fresh test_wrong_tap
    hav::place [dict get $info name] 0 0
    hav::drawring n $segment {-300 -300 500 500}
    hav::store test_wrong_tap
    cellname delete test_wrong_tap
    ringerror test_wrong_tap
} -match glob -result {hav::ringcheck: test_wrong_tap: 1 of 1 device areas not enclosed*}

test ring-8 {a cell with no MOS device passes with none checked} -body {
    ringerror hav_ptap_straight
} -result {passed with 0 devices}

test ring-9 {missing cell fails} -body {
    ringerror test_no_such_cell
} -result {hav::ringcheck: cell test_no_such_cell has no layout in build/mag or leaf}

test ring-10 {garbled layout fails} -body {
    set path [file join $hav::build test_garbled.mag]
    set handle [open $path w]
    puts $handle "magic\ntech sky130A\n<< mvnmos >>\nrect 0 0 ten 10\n<< end >>"
    close $handle
    hav::magrects $path
} -returnCodes error -result "hav::ringcheck: unreadable line in [file join $hav::build test_garbled.mag]: rect 0 0 ten 10"

test ring-11 {a file that is not a layout fails} -body {
    set path [file join $hav::build test_text.mag]
    set handle [open $path w]
    puts $handle "just text"
    close $handle
    hav::magrects $path
} -returnCodes error -result "hav::ringcheck: [file join $hav::build test_text.mag] is not a Magic layout"

test ring-12 {an unknown device layer fails rather than passing unchecked} -body {
    hav::enclosure {xnmos {{0 0 10 10}}}
} -returnCodes error -result {hav::ringcheck: unknown device layer xnmos}

test ring-13 {two devices, one bare, counted either way round} -body {
    set ring {{-20 -20 20 -10} {-20 10 20 20} {-20 -10 -10 10} {10 -10 20 10}}
    set inside {0 -2 2 2}
    set outside {40 0 42 2}
    list \
        [lmap r [hav::enclosure [dict create mvnmos [list $inside $outside] mvpsubdiff $ring]] {lindex $r 3}] \
        [lmap r [hav::enclosure [dict create mvnmos [list $outside $inside] mvpsubdiff $ring]] {lindex $r 3}]
} -result {{1 0} {0 1}}
