# Helpers of the drive, mc and ldo benches: settling, echoed lines, rail readings and loop margins
package require tcltest
namespace import -force ::tcltest::*

set drive_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $drive_root benches drive.tcl]
source [file join $drive_root benches mc.tcl]
source [file join $drive_root benches ldo.tcl]

proc drive_text {name} {
    set channel [open [file join $::drive_root tests cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc drive_samples {name} {
    set lines [lsearch -all -inline -not -regexp [split [drive_text drive_tables.txt] \n] {^\s*#}]
    return [dict get [join $lines \n] $name]
}

proc drive_settling {name {step 1000}} {
    return [format %.3f [drive::settling [drive_samples $name] $step]]
}

# Every line that begins with key replaced by line, or dropped when line is empty
proc drive_replace {text key line} {
    set lines {}
    foreach old [split $text \n] {
        if {![string match "$key*" $old]} {
            lappend lines $old
        } elseif {$line ne ""} {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# Settling: one LSB is V_DDR(31) - V_DDR(30)
test drive-lsb {one LSB is 26.3125 mV} -body {
    format %.7f $drive::lsb
} -result 0.0263125

test drive-settle-at-once {a step within one LSB from the first sample settles by it, 98 ns after the step} -body {
    drive_settling at_once
} -result 0.098

test drive-settle-late {a step that leaves the band at the third sample settles by the fourth} -body {
    drive_settling late
} -result 3.098

test drive-settle-never {a step still moving at the last two samples fails} -body {
    drive_settling never
} -returnCodes error -result {V_DDR is still moving by more than one LSB at the end of the piece}

test drive-settle-above {26.300 mV above the last sample is inside one LSB, 26.330 mV is past it} -body {
    list [drive_settling inside_above] [drive_settling past_above]
} -result {1.098 2.098}

test drive-settle-below {and the same below} -body {
    list [drive_settling inside_below] [drive_settling past_below]
} -result {1.098 2.098}

test drive-settle-large-first {a small departure after a large one counts} -body {
    drive_settling large_first
} -result 3.098

test drive-settle-small-first {a large departure after a small one counts} -body {
    drive_settling small_first
} -result 3.098

test drive-settle-late-below {a late departure below counts} -body {
    drive_settling late_below
} -result 3.098

test drive-settle-after {a step after the first sample in band settles at once} -body {
    drive_settling at_once 1500
} -result 0.000

test drive-settle-run {the tt run's samples give its settle_down_us and settle_up_us} -body {
    list [drive_settling run_down 1000] [drive_settling run_up 1050]
} -result {1.098 1.048}

test drive-settle-one {a single sample fails} -body {
    drive_settling one
} -returnCodes error -result {V_DDR is still moving by more than one LSB at the end of the piece}

test drive-settle-none {no sample fails} -body {
    drive_settling none
} -returnCodes error -result {V_DDR is still moving by more than one LSB at the end of the piece}

# Echoed lines
set drive_output [drive_text drive_output.txt]

test drive-echoed-one {one line gives its numbers} -body {
    drive::echoed $drive_output got_samples
} -result {1.10323 0.933905 0.934771}

test drive-echoed-none {no line fails} -body {
    drive::echoed $drive_output got_peak
} -returnCodes error -result {the run echoed 0 'got_peak' lines, expected 1}

test drive-echoed-prefix {a line whose first word only begins with the word does not count} -body {
    drive::echoed [string map {got_samples got_samples_old} $drive_output] got_samples
} -returnCodes error -result {the run echoed 0 'got_samples' lines, expected 1}

test drive-echoed-two {two lines fail} -body {
    drive::echoed "$drive_output\ngot_samples 1.10323 0.933905 0.934771" got_samples
} -returnCodes error -result {the run echoed 2 'got_samples' lines, expected 1}

test drive-echoed-garbled {a value that is not a number fails} -body {
    drive::echoed [string map {0.933905 0.93390S} $drive_output] got_samples
} -returnCodes error -result {cannot read 'got_samples 1.10323 0.93390S 0.934771'}

test drive-echoed-nan {nan fails} -body {
    drive::echoed [string map {0.934771 nan} $drive_output] got_samples
} -returnCodes error -result {cannot read 'got_samples 1.10323 0.933905 nan'}

# The word alone gives no numbers, and the settling refuses an empty list.
test drive-echoed-empty {a line with the word alone gives no samples, which fails the settling} -body {
    set samples [drive::echoed [drive_replace $drive_output got_samples got_samples] got_samples]
    list [llength $samples] [catch {drive::settling $samples 1000}]
} -result {0 1}

# Rail readings of an mc walk, refused past 0.1 V off the ladder relation
set drive_walk [drive_text mc_walk.txt]

proc drive_walk_with {code value} {
    return [drive_replace $::drive_walk "rail $code " [format "rail %d %.6f" $code $value]]
}

test mc-readings-good {32 readings give 32 code and value pairs} -body {
    set pairs [mc::readings $drive_walk]
    list [llength $pairs] [lrange $pairs 0 1] [lrange $pairs end-1 end]
} -result {64 {0 0.933061} {31 1.74992}}

test mc-readings-above {a reading 0.1001 V above the ladder relation sends the walk back, 0.0999 V does not} -body {
    list [mc::readings [drive_walk_with 17 [expr {[pulser::vddr 17] + 0.1001}]]] \
        [llength [mc::readings [drive_walk_with 17 [expr {[pulser::vddr 17] + 0.0999}]]]]
} -result {{} 64}

test mc-readings-below {and the same below} -body {
    list [mc::readings [drive_walk_with 17 [expr {[pulser::vddr 17] - 0.1001}]]] \
        [llength [mc::readings [drive_walk_with 17 [expr {[pulser::vddr 17] - 0.0999}]]]]
} -result {{} 64}

test mc-readings-31 {31 readings fail} -body {
    mc::readings [drive_replace $drive_walk "rail 31 " ""]
} -returnCodes error -result {the session gave 31 rail values, expected 32}

test mc-readings-33 {33 readings fail} -body {
    mc::readings "$drive_walk\nrail 31 1.74992"
} -returnCodes error -result {the session gave 33 rail values, expected 32}

test mc-readings-garbled {a garbled value fails} -body {
    mc::readings [drive_replace $drive_walk "rail 7 " "rail 7 1.O9167"]
} -returnCodes error -result {cannot read 'rail 7 1.O9167'}

test mc-readings-unit {a value with its unit fails} -body {
    mc::readings [drive_replace $drive_walk "rail 7 " "rail 7 1.09167V"]
} -returnCodes error -result {cannot read 'rail 7 1.09167V'}

test mc-readings-past {a code past 31 fails} -body {
    mc::readings [drive_replace $drive_walk "rail 31 " "rail 32 1.74992"]
} -returnCodes error -result {fine code '32' is not a whole number from 0 to 31}

# The count passes a walk with one code twice and another missing, and the DNL refuses it.
test mc-readings-twice {code 17 twice and no code 18 fails in the DNL} -body {
    dnl::compute [mc::readings [drive_replace $drive_walk "rail 18 " "rail 17 1.39064"]] rising
} -returnCodes error -result {dnl: code 17 is given twice}

# Loop margins of an ldo session
set drive_loop [drive_text ldo_loop.txt]

proc drive_margins {text} {
    set result [ldo::margins $text]
    set cases [lmap case [dict get $result cases] {
        list [dict get $case code] [dict get $case load] [format %.4f [dict get $case pm]]
    }]
    return [list $cases [format %.4f [dict get $result least]]]
}

test ldo-margins-run {the tt session's four cases and their least margin} -body {
    drive_margins $drive_loop
} -result {{{0 dec 83.5695} {0 all 87.4586} {31 dec 81.2955} {31 all 86.3027}} 81.2955}

test ldo-margins-figures {the crossing and the gain of a case} -body {
    set case [lindex [dict get [ldo::margins $drive_loop] cases] 2]
    list [dict get $case ugf] [dict get $case gain]
} -result {1.72326E+06 43.1078}

test ldo-margins-first {a least margin in the first case} -body {
    lindex [drive_margins [drive_replace $drive_loop "loop 0 dec " "loop 0 dec 872577 -98.7046 39.2009 5.71949E-05"]] 1
} -result 81.2954

test ldo-margins-last {a least margin in the last case} -body {
    lindex [drive_margins [drive_replace $drive_loop "loop 31 all " "loop 31 all 773640 -98.7046 42.9908 6.88614E-05"]] 1
} -result 81.2954

test ldo-margins-no-crossing {a case without a crossing fails} -body {
    ldo::margins [drive_replace $drive_loop "loop 31 dec " "loop 31 dec -1 -999 43.1078 6.88614E-05"]
} -returnCodes error -result {the loop at code 31 with load dec has no unity-gain crossing between 1 kHz and 1 GHz}

test ldo-margins-no-phase {a crossing without its phase fails} -body {
    ldo::margins [drive_replace $drive_loop "loop 31 dec " "loop 31 dec 1.72326E+06 -999 43.1078 6.88614E-05"]
} -returnCodes error -result {the loop at code 31 with load dec has no unity-gain crossing between 1 kHz and 1 GHz}

test ldo-margins-garbled {a garbled phase fails} -body {
    ldo::margins [drive_replace $drive_loop "loop 31 dec " "loop 31 dec 1.72326E+06 -98.7O45 43.1078 6.88614E-05"]
} -returnCodes error -result {cannot read 'loop 31 dec 1.72326E+06 -98.7O45 43.1078 6.88614E-05'}

test ldo-margins-short {a line without its current fails} -body {
    ldo::margins [drive_replace $drive_loop "loop 31 dec " "loop 31 dec 1.72326E+06 -98.7045 43.1078"]
} -returnCodes error -result {cannot read 'loop 31 dec 1.72326E+06 -98.7045 43.1078'}

test ldo-margins-missing {a missing case fails} -body {
    ldo::margins [drive_replace $drive_loop "loop 0 all " ""]
} -returnCodes error -result {the session gave 3 loop cases, expected 4}

test ldo-margins-extra {a fifth case fails} -body {
    ldo::margins "$drive_loop\nloop 31 all 773640 -93.6973 42.9908 6.88614E-05"
} -returnCodes error -result {the session gave the case at code 31 with load all twice}

test ldo-margins-none {a session without loop lines fails} -body {
    ldo::margins "No. of Data Rows : 241"
} -returnCodes error -result {the session gave 0 loop cases, expected 4}

# Misses: the count alone stands for every case, so a case given twice in place
# of another, or a code that the bench does not run, passes.
test ldo-margins-twice {a case given twice in place of another fails} -body {
    set text [drive_replace $drive_loop "loop 31 all " "loop 0 dec 872577 -96.4305 39.2009 5.71949E-05"]
    ldo::margins $text
} -returnCodes error -match glob -result {*}

test ldo-margins-unknown {a code that the bench does not run fails} -body {
    ldo::margins [drive_replace $drive_loop "loop 0 dec " "loop 15 dec 872577 -96.4305 39.2009 5.71949E-05"]
} -returnCodes error -match glob -result {*}

# Alone, exit non-zero on a failure because cleanupTests does not. Under all.tcl, leave the totals to it.
if {[info script] eq $::argv0} {
    set failed [expr {$::tcltest::numTests(Failed) > 0}]
    cleanupTests
    exit $failed
}
