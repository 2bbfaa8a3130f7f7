# hand.tcl: comparison, report and netlist reading
package require tcltest
namespace import -force ::tcltest::*

source [file join [file dirname [file normalize [info script]]] hand.tcl]
set ron_cases [file join $hand::root tests cases]

# Comparison at the 25 % edge
test compare-above-inside {extracted 24.9 % above the hand figure agrees} -body {
    dict get [hand::compare 100.0 124.9 0.25] agrees
} -result 1

test compare-above-outside {extracted 25.1 % above the hand figure fails} -body {
    dict get [hand::compare 100.0 125.1 0.25] agrees
} -result 0

test compare-below-inside {extracted 24.9 % below the hand figure agrees} -body {
    dict get [hand::compare 100.0 75.1 0.25] agrees
} -result 1

test compare-below-outside {extracted 25.1 % below the hand figure fails} -body {
    dict get [hand::compare 100.0 74.9 0.25] agrees
} -result 0

test compare-twice {a factor of 2 fails} -body {
    dict get [hand::compare 178.6 357.2 0.25] agrees
} -result 0

# Report
test report-figure {the figure is read from the report} -body {
    hand::report_figure [file join $ron_cases ron_report.json] spec.switch_ron
} -result 234.10763825

test report-missing {a missing report fails} -body {
    hand::report_figure [file join $ron_cases no_such_report.json] spec.switch_ron
} -returnCodes error -match glob -result {no report at *}

test report-garbled {a cut-off report fails} -body {
    hand::report_figure [file join $ron_cases ron_report_garbled.json] spec.switch_ron
} -returnCodes error -match glob -result {*is not readable JSON*}

test report-without-figure {a report without the row's figure fails} -body {
    hand::report_figure [file join $ron_cases ron_report_nofigure.json] spec.switch_ron
} -returnCodes error -match glob -result {*has no figure spec.switch_ron}

# Per-corner table
test values-tt {the tt value is read from the table} -body {
    hand::corner_value [file join $ron_cases ron_values.csv] switch_ron tt
} -result 178.59010246

test values-no-corner {a corner that is not in the table fails} -body {
    hand::corner_value [file join $ron_cases ron_values.csv] switch_ron tt_125
} -returnCodes error -match glob -result {*has no switch_ron at tt_125}

test values-schematic {a value from the schematic is refused} -body {
    hand::corner_value [file join $ron_cases ron_values.csv] switch_ron ff_m40
} -returnCodes error -match glob -result {*from the schematic netlist*}

# Netlist
test netlist-device {w, l and m come from the named subcircuit} -body {
    set device [hand::netlist_device [file join $ron_cases ron_switch.spice] \
        sw_p_w40_f8_l0p5_rn sky130_fd_pr__pfet_g5v0d10v5]
    list [dict get $device w] [dict get $device l] [dict get $device m]
} -result {5 0.5 8}

test netlist-missing {a missing netlist fails} -body {
    hand::netlist_device [file join $ron_cases no_such.spice] \
        sw_p_w40_f8_l0p5_rn sky130_fd_pr__pfet_g5v0d10v5
} -returnCodes error -match glob -result {no netlist at *}

test netlist-no-cell {a netlist without the cell fails} -body {
    hand::netlist_device [file join $ron_cases ron_switch.spice] \
        sw_p_w80_f8_l0p5_rn sky130_fd_pr__pfet_g5v0d10v5
} -returnCodes error -match glob -result {*has 0 sky130_fd_pr__pfet_g5v0d10v5 lines*}

# MiM array
test cap-unit {one 1 x 1 um unit is 2 fF of area and 0.76 fF of periphery} -body {
    format %.4g [expr {[hand::capacitance 1 1 1] * 1e15}]
} -result 2.76

test cap-readme {36 units of 20 x 20 um} -body {
    format %.4f [expr {[hand::capacitance 36 20 20] * 1e12}]
} -result 29.3472

test cap-units {the active line is read, the dummies are not} -body {
    set unit [hand::capunits [file join $ron_cases cap_array.spice] cap_m3_r3_c3_d1 sky130_fd_pr__cap_mim_m3_1]
    list [dict get $unit w] [dict get $unit l] [dict get $unit m]
} -result {20 20 9}

test cap-units-twice {two active lines are refused} -body {
    hand::capunits [file join $ron_cases cap_array.spice] cap_twice sky130_fd_pr__cap_mim_m3_1
} -returnCodes error -match glob -result {*has 2 active sky130_fd_pr__cap_mim_m3_1 lines in cap_twice*}

test cap-units-missing {a missing netlist fails} -body {
    hand::capunits [file join $ron_cases no_such.spice] cap_m3_r3_c3_d1 sky130_fd_pr__cap_mim_m3_1
} -returnCodes error -match glob -result {no netlist at *}

test cap-area-missing {a report without the cell's area fails} -body {
    hand::report_figure [file join $ron_cases ron_report.json] cap_m3_r6_c6_sm2.area_um2
} -returnCodes error -match glob -result {*has no figure cap_m3_r6_c6_sm2.area_um2}

test usage {an unknown check is refused} -body {
    hand::main {nothing}
} -returnCodes error -result {usage: hand.tcl ron|cap ?report.json?}

# Alone, exit non-zero on a failure because cleanupTests does not. Under all.tcl, leave the totals to it.
if {[info script] eq $::argv0} {
    set failed [expr {$::tcltest::numTests(Failed) > 0}]
    cleanupTests
    exit $failed
}
