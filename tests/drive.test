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
    pulser::echoed $drive_output got_samples
} -result {1.10323 0.933905 0.934771}

test drive-echoed-none {no line fails} -body {
    pulser::echoed $drive_output got_peak
} -returnCodes error -result {the run echoed 0 'got_peak' lines, expected 1}

test drive-echoed-prefix {a line whose first word only begins with the word does not count} -body {
    pulser::echoed [string map {got_samples got_samples_old} $drive_output] got_samples
} -returnCodes error -result {the run echoed 0 'got_samples' lines, expected 1}

test drive-echoed-two {two lines fail} -body {
    pulser::echoed "$drive_output\ngot_samples 1.10323 0.933905 0.934771" got_samples
} -returnCodes error -result {the run echoed 2 'got_samples' lines, expected 1}

test drive-echoed-garbled {a value that is not a number fails} -body {
    pulser::echoed [string map {0.933905 0.93390S} $drive_output] got_samples
} -returnCodes error -result {cannot read 'got_samples 1.10323 0.93390S 0.934771'}

test drive-echoed-nan {nan fails} -body {
    pulser::echoed [string map {0.934771 nan} $drive_output] got_samples
} -returnCodes error -result {cannot read 'got_samples 1.10323 0.933905 nan'}

# The word alone gives no numbers, and the settling refuses an empty list.
test drive-echoed-empty {a line with the word alone gives no samples, which fails the settling} -body {
    set samples [pulser::echoed [drive_replace $drive_output got_samples got_samples] got_samples]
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

# V_DDR's overshoot counts from the ladder relation at the train's code in
# steps of V_REF / 32, and a peak under the relation is negative
test pulser-overshoot {a peak of 1.75 V at code 31 and one of 1.7 V} -body {
    list [format %.4f [pulser::overshoot 1.75 31]] [format %.4f [pulser::overshoot 1.7 31]] [format %.4f [pulser::overshoot 0.9447 0]]
} -result {0.5992 -1.3010 0.9940}

test pulser-peak {V_DDR's peak is read from the last step of coarse 2, 50 ns into the pulse} -body {
    pulser::peak 2 wend
} -result {{let pstart = base + 50e-9} {meas tran vpeak max v(vddr) from=$&pstart to=$&wend} {echo got_peak $&vpeak}}

# Loop margins of the ldo sessions, with vout where the walk left it
set drive_loop [drive_text ldo_loop.txt]
set drive_walked {0 {0 0.932602 100 0.88604 1000 0.741585} 31 {0 1.73118 70 1.69724 100 1.68742 1000 1.54212}}

proc drive_margins {text {walked {}}} {
    if {$walked eq {}} {
        set walked $::drive_walked
    }
    set result [ldo::margins $text $walked]
    set cases [lmap case [dict get $result cases] {
        list [dict get $case code] [dict get $case cap] [dict get $case load] [format %.4f [dict get $case pm]]
    }]
    return [list [llength $cases] [format %.4f [dict get $result least]] [format %.2f [expr {[dict get $result tau] * 1e9}]]]
}

test ldo-margins-run {the tt sessions' fourteen cases, their least margin over the three loads and tau} -body {
    drive_margins $drive_loop
} -result {14 77.0040 70.30}

test ldo-margins-case {the crossing and the gain of a case} -body {
    set case [lindex [dict get [ldo::margins $drive_loop $drive_walked] cases] 12]
    list [dict get $case code] [dict get $case cap] [dict get $case load] [dict get $case ugf] [dict get $case gain]
} -result {31 dec 1000 7.19974E+06 37.3132}

# The tt sessions' least margin is at code 31, 1 mA, C_DEC alone. One
# degree less in the first case, then in the last, takes its place.
test ldo-margins-first {a least margin in the first case} -body {
    lindex [drive_margins [drive_replace $drive_loop "loop 0 dec 0 " "loop 0 dec 0 882410 -103.9961 39.3009 6.38701E-05 0.932602"]] 1
} -result 76.0039

test ldo-margins-last {a least margin in the last case} -body {
    lindex [drive_margins [drive_replace $drive_loop "loop 31 all 1000 " "loop 31 all 1000 3.25917E+06 -103.9961 37.3115 0.00112387 1.54212"]] 1
} -result 76.0039

test ldo-margins-past {a case just past 45 degrees is the least} -body {
    lindex [drive_margins [drive_replace $drive_loop "loop 0 all 100 " "loop 0 all 100 1.15113E+06 -135.01 38.1476 0.000167104 0.88604"]] 1
} -result 44.9900

test ldo-margins-average {the average load's case sets tau and not the least margin} -body {
    drive_margins [drive_replace $drive_loop "loop 31 dec 70 " "loop 31 dec 70 1.0e+06 -170 39.3707 0.000148393 1.69724"]
} -result {14 77.0040 159.15}

test ldo-margins-no-crossing {a case without a crossing fails} -body {
    ldo::margins [drive_replace $drive_loop "loop 31 dec 1000 " "loop 31 dec 1000 -1 -999 37.3132 0.00112387 1.54212"] $drive_walked
} -returnCodes error -result {the loop at code 31 with dec and 1000 uA has no unity-gain crossing between 1 kHz and 1 GHz}

test ldo-margins-no-phase {a crossing without its phase fails} -body {
    ldo::margins [drive_replace $drive_loop "loop 31 dec 1000 " "loop 31 dec 1000 7.19974E+06 -999 37.3132 0.00112387 1.54212"] $drive_walked
} -returnCodes error -result {the loop at code 31 with dec and 1000 uA has no unity-gain crossing between 1 kHz and 1 GHz}

test ldo-margins-garbled {a garbled phase fails} -body {
    ldo::margins [drive_replace $drive_loop "loop 31 dec 1000 " "loop 31 dec 1000 7.19974E+06 -101.7l6 37.3132 0.00112387 1.54212"] $drive_walked
} -returnCodes error -result {cannot read 'loop 31 dec 1000 7.19974E+06 -101.7l6 37.3132 0.00112387 1.54212'}

test ldo-margins-short {a line without its vout fails} -body {
    ldo::margins [drive_replace $drive_loop "loop 31 dec 1000 " "loop 31 dec 1000 7.19974E+06 -101.716 37.3132 0.00112387"] $drive_walked
} -returnCodes error -result {cannot read 'loop 31 dec 1000 7.19974E+06 -101.716 37.3132 0.00112387'}

test ldo-margins-missing {a missing case fails} -body {
    ldo::margins [drive_replace $drive_loop "loop 31 all 1000 " ""] $drive_walked
} -returnCodes error -result {the sessions gave 13 loop cases, expected 14}

test ldo-margins-extra {a case given twice fails} -body {
    ldo::margins "$drive_loop\nloop 31 all 1000 3.25917E+06 -94.9611 37.3115 0.00112387 1.54212" $drive_walked
} -returnCodes error -result {the sessions gave the case at code 31 with all and 1000 uA twice}

test ldo-margins-none {sessions without loop lines fail} -body {
    ldo::margins "No. of Data Rows : 241" $drive_walked
} -returnCodes error -result {the sessions gave 0 loop cases, expected 14}

test ldo-margins-twice {a case given twice in place of another fails} -body {
    ldo::margins [drive_replace $drive_loop "loop 31 all 1000 " "loop 0 dec 0 882410 -96.2888 39.3009 6.38701E-05 0.932602"] $drive_walked
} -returnCodes error -result {the sessions gave the case at code 0 with dec and 0 uA twice}

test ldo-margins-unknown-code {a code that the bench does not run fails} -body {
    ldo::margins [drive_replace $drive_loop "loop 0 dec 0 " "loop 15 dec 0 882410 -96.2888 39.3009 6.38701E-05 1.3"] $drive_walked
} -returnCodes error -result {'loop 15 dec 0 882410 -96.2888 39.3009 6.38701E-05 1.3' names a case the bench does not run}

test ldo-margins-unknown-load {a load that the bench does not run fails} -body {
    ldo::margins [drive_replace $drive_loop "loop 0 dec 100 " "loop 0 dec 300 2.56652E+06 -95.4099 38.1647 0.000167104 0.88604"] $drive_walked
} -returnCodes error -result {'loop 0 dec 300 2.56652E+06 -95.4099 38.1647 0.000167104 0.88604' names a case the bench does not run}

# An operating point on the xhigh_po model's false branch, or one that the
# walk did not lead to, must not pass as a case.
test ldo-margins-false {vout far off the ladder relation fails} -body {
    ldo::margins [drive_replace $drive_loop "loop 31 dec 1000 " "loop 31 dec 1000 7.19974E+06 -101.716 37.3132 0.00201198 -0.686068"] $drive_walked
} -returnCodes error -result {the operating point at code 31 with dec and 1000 uA left vout at -0.6861 V, off the ladder relation by more than 0.5 V}

test ldo-margins-just-past {vout 0.501 V off the ladder relation fails} -body {
    ldo::margins [drive_replace $drive_loop "loop 31 dec 1000 " "loop 31 dec 1000 7.19974E+06 -101.716 37.3132 0.00112387 1.23316"] $drive_walked
} -returnCodes error -result {the operating point at code 31 with dec and 1000 uA left vout at 1.2332 V, off the ladder relation by more than 0.5 V}

test ldo-margins-just-within {vout 0.499 V off the ladder relation passes} -body {
    set text [drive_replace $drive_loop "loop 31 dec 1000 " "loop 31 dec 1000 7.19974E+06 -101.716 37.3132 0.00112387 1.23516"]
    set text [drive_replace $text "loop 31 all 1000 " "loop 31 all 1000 3.25917E+06 -94.9611 37.3115 0.00112387 1.23516"]
    lindex [drive_margins $text [dict replace $drive_walked 31 {0 1.73118 70 1.69724 100 1.68742 1000 1.23516}]] 0
} -result 14

test ldo-margins-off-walk {vout 6 mV from the walk's state fails} -body {
    ldo::margins [drive_replace $drive_loop "loop 31 dec 1000 " "loop 31 dec 1000 7.19974E+06 -101.716 37.3132 0.00112387 1.54812"] $drive_walked
} -returnCodes error -result {the operating point at code 31 with dec and 1000 uA left vout at 1.5481 V, the walk at 1.5421 V}

test ldo-margins-near-walk {vout 4 mV from the walk's state passes} -body {
    lindex [drive_margins [drive_replace $drive_loop "loop 31 dec 1000 " "loop 31 dec 1000 7.19974E+06 -101.716 37.3132 0.00112387 1.54612"]] 0
} -result 14

test ldo-margins-subset {the codes bench's two cases give no least margin and no tau} -body {
    set result [ldo::margins [join [lsearch -all -inline [split $drive_loop \n] "loop 31 * 0 *"] \n] {} {{31 dec 0} {31 all 0}}]
    list [llength [dict get $result cases]] [dict exists $result least] [dict exists $result tau]
} -result {2 1 0}

# The load's walk: the current steps through every load of code 31 and
# holds each, and the states are read at the end of each hold.
test ldo-walk {the walk's load current and the times of its states} -body {
    list [ldo::walk] [ldo::times]
} -result {{pwl(0 0 2u 0u 2.5u 70u 4.5u 70u 5u 100u 7u 100u 7.5u 1000u 9.5u 1000u)} {0 2 70 4.5 100 7.0 1000 9.5}}

# A walk's session at both codes with two nodes, as the bench echoes it
proc drive_walk {} {
    set lines {"No. of Data Rows : 2376"}
    foreach {code loads} {0 {0 100 1000} 31 {0 70 100 1000}} {
        foreach load $loads {
            set vout [expr {[pulser::vddr $code] - $load * 1e-4}]
            lappend lines "level               =  $vout" "state $code $load vout $vout" "state $code $load xldo.fb 0.84"
        }
    }
    return [join $lines \n]
}

test ldo-walked {every state of the walk, by code, load and node} -body {
    set states [ldo::walked [drive_walk] {0 31} {vout xldo.fb}]
    list [dict keys $states] [dict keys [dict get $states 31]] [format %.4f [dict get $states 31 1000 vout]] [dict get $states 0 100 xldo.fb]
} -result {{0 31} {0 70 100 1000} 1.6342 0.84}

test ldo-walked-garbled {a garbled state fails} -body {
    ldo::walked [string map {"state 31 70 xldo.fb 0.84" "state 31 70 xldo.fb 0.8q"} [drive_walk]] {0 31} {vout xldo.fb}
} -returnCodes error -result {cannot read 'state 31 70 xldo.fb 0.8q'}

test ldo-walked-missing {a state without one of its nodes fails} -body {
    ldo::walked [string map {"state 0 1000 xldo.fb 0.84" ""} [drive_walk]] {0 31} {vout xldo.fb}
} -returnCodes error -result {the walk gave no whole state at code 0 and 1000 uA}

test ldo-walked-other-node {a node in place of another fails} -body {
    ldo::walked [string map {"state 0 1000 xldo.fb" "state 0 1000 xldo.vrb"} [drive_walk]] {0 31} {vout xldo.fb}
} -returnCodes error -result {the walk gave no whole state at code 0 and 1000 uA}

test ldo-walked-no-average {code 31 without the average load fails} -body {
    ldo::walked [string map {"state 31 70 " "state 0 70 "} [drive_walk]] {0 31} {vout xldo.fb}
} -returnCodes error -result {the walk gave no whole state at code 31 and 70 uA}

test ldo-walked-false {vout 0.501 V off the ladder relation fails, 0.499 V passes} -body {
    set far [format %.6f [expr {[pulser::vddr 31] - 0.501}]]
    set near [format %.6f [expr {[pulser::vddr 31] - 0.499}]]
    set off [catch {ldo::walked [string map [list "state 31 100 vout [expr {[pulser::vddr 31] - 0.01}]" "state 31 100 vout $far"] [drive_walk]] {0 31} {vout xldo.fb}} message]
    set states [ldo::walked [string map [list "state 31 100 vout [expr {[pulser::vddr 31] - 0.01}]" "state 31 100 vout $near"] [drive_walk]] {0 31} {vout xldo.fb}]
    list $off $message [dict get $states 31 100 vout]
} -result {1 {the walk left vout at 1.2332 V at code 31 and 100 uA, off the ladder relation by more than 0.5 V} 1.235233}

test ldo-nodes {the plain nodes of an operating point} -body {
    ldo::nodes "vout = 1.73\nvddi = 3.3\nxldo.fb = 8.4e-01\nm.xldo.xba.msky130_fd_pr__pfet_g5v0d10v5#body = 3.3\nvddi#branch = -7e-05"
} -result {vout 1.73 xldo.fb 8.4e-01}

test ldo-nodes-garbled {a garbled node voltage fails} -body {
    ldo::nodes "vout = 1.73\nxldo.fb = 8.4e-0l"
} -returnCodes error -result {cannot read 'xldo.fb = 8.4e-0l'}

test ldo-nodes-no-vout {an operating point without vout fails} -body {
    ldo::nodes "xldo.fb = 8.4e-01"
} -returnCodes error -result {the operating point printed no vout}

# Alone, exit non-zero on a failure because cleanupTests does not. Under all.tcl, leave the totals to it.
if {[info script] eq $::argv0} {
    set failed [expr {$::tcltest::numTests(Failed) > 0}]
    cleanupTests
    exit $failed
}
