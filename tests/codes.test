# codes.tcl figures against their limits, and the parsers and helpers of benches/pulser.tcl
package require tcltest
namespace import -force ::tcltest::*

set codes_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $codes_root tcl model codes.tcl]
source [file join $codes_root benches pulser.tcl]

proc codes_text {name} {
    set channel [open [file join $::codes_root tests cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc codes_case {file name} {
    set lines [lsearch -all -inline -not -regexp [split [codes_text $file] \n] {^\s*#}]
    return [dict get [join $lines \n] $name]
}

proc codes_of {rail amps} {
    set rail [codes::rail [codes_case codes_tables.txt $rail]]
    return [codes::figures $rail [codes::simulated [codes_case codes_tables.txt $amps]]]
}

proc codes_figure {rail amps name} {
    return [format %.4f [dict get [codes_of $rail $amps] $name]]
}

proc codes_row {table coarse} {
    set pairs {}
    for {set fine 0} {$fine < 32} {incr fine} {
        lappend pairs $fine [dict get $table [list $coarse $fine]]
    }
    return $pairs
}

proc codes_rounded {table} {
    return [dict map {key value} $table {format %.6f $value}]
}

# Bottom amplitude, at most 1.0 V at coarse 0, fine 0
test codes-bottom-past {an amplitude of 1.0001 V at coarse 0, fine 0 is past 1.0 V} -body {
    set result [codes_of rail_even bottom_past]
    list [format %.4f [dict get $result amp_bottom]] [expr {[dict get $result amp_bottom] > 1.0}] [dict get $result monotonic]
} -result {1.0001 1 1}

test codes-bottom-inside {0.9999 V is inside} -body {
    set result [codes_of rail_even bottom_inside]
    list [format %.4f [dict get $result amp_bottom]] [expr {[dict get $result amp_bottom] <= 1.0}] [dict get $result monotonic]
} -result {0.9999 1 1}

# A table on the line at every code
test codes-even {fine 15 and 16 on the line: monotonic, no DNL, no interpolation error} -body {
    set result [codes_of rail_even amps_even]
    list [format %.4f [dict get $result amp_bottom]] [dict get $result monotonic] \
        [expr {[dict get $result dnl_max] < 1e-9}] [expr {[dict get $result interp_err] < 1e-9}] \
        [dict map {coarse lsb} [dict get $result lsbs] {format %.4f $lsb}] [dict size [dict get $result table]]
} -result {0.9000 1 1 1 {0 0.0300 1 0.0500 2 0.0700} 96}

# Monotonicity: every fine step and every coarse step must rise
test codes-fine-flat {fine 16 level with fine 15 is not monotonic} -body {
    codes_figure rail_even fine_flat monotonic
} -result 0.0000

test codes-fine-tiny {fine 16 0.1 mV above fine 15 is} -body {
    codes_figure rail_even fine_tiny monotonic
} -result 1.0000

test codes-falling {amplitudes falling while V_DDR rises are not monotonic} -body {
    set result [codes_of rail_even amps_falling]
    list [dict get $result monotonic] [format %.4f [dict get $result amp_bottom]] \
        [dict map {coarse lsb} [dict get $result lsbs] {format %.4f $lsb}] [format %.4f [dict get $result dnl_max]]
} -result {0 1.8300 {0 -0.0300 1 -0.0500 2 -0.0700} 0.0000}

test codes-coarse-equal {coarse 1 level with coarse 0 at fine 31 is not monotonic, though every fine step rises} -body {
    set result [codes_of rail_even coarse_equal]
    set table [dict get $result table]
    list [dict get $result monotonic] \
        [lmap coarse {0 1 2} {dict get [dnl::compute [codes_row $table $coarse] rising] monotonic}] \
        [dict get $table {0 31}] [dict get $table {1 31}]
} -result {0 {1 1 1} 1.83 1.83}

test codes-coarse-above {coarse 1 0.1 mV above coarse 0 at fine 31 is monotonic} -body {
    dict get [codes_of rail_even coarse_above] monotonic
} -result 1

test codes-rail-step-back {a rail that steps back at fine 8 makes every row step back there} -body {
    # Fine 7 to 8 is -2/26 of a step and 8 to 9 is 54/26, so the DNL is 1 + 2/26 either way.
    set result [codes_of rail_step_back amps_even]
    list [dict get $result monotonic] [format %.4f [dict get $result dnl_max]]
} -result {0 1.0769}

# The ladder with its bit sense inverted: the amplitude follows V_DDR, so it falls with the code.
test codes-rail-inverted {an inverted rail with the amplitudes that follow it is not monotonic} -body {
    set result [codes_of rail_inverted amps_falling]
    list [dict get $result monotonic] [format %.4f [dict get $result amp_bottom]] [format %.4f [dict get $result interp_err]]
} -result {0 1.8300 0.0000}

# The linear reading takes each code's share of the V_DDR span, which is f/31
# on the inverted rail too. With rising ends the table is that of the right rail.
test codes-rail-inverted-ends {an inverted rail with rising ends gives the table of the right rail} -body {
    set inverted [codes_of rail_inverted amps_even]
    set right [codes_of rail_even amps_even]
    list [dict get $inverted monotonic] \
        [expr {[codes_rounded [dict get $inverted table]] eq [codes_rounded [dict get $right table]]}]
} -result {1 1}

# DNL, at most 0.5 LSB. Coarse 1 has an LSB of 50 mV, fine 15 is 0.2 LSB low
# and fine 16 0.3001 LSB high, so the step between them is 1.5001 LSB.
test codes-dnl-past {a step of 1.5001 LSB is past half an LSB} -body {
    set result [codes_of rail_even dnl_past]
    list [format %.4f [dict get $result dnl_max]] [dict get $result dnl_at] [expr {[dict get $result dnl_max] > 0.5}]
} -result {0.5001 {1 15} 1}

test codes-dnl-inside {a step of 1.4999 LSB is inside} -body {
    set result [codes_of rail_even dnl_inside]
    list [format %.4f [dict get $result dnl_max]] [dict get $result dnl_at] [expr {[dict get $result dnl_max] <= 0.5}]
} -result {0.4999 {1 15} 1}

# DNL of 0.3 and 0.2 LSB at coarse 0 and 2, in both orders
test codes-dnl-worst-first {the worst DNL at coarse 0} -body {
    set result [codes_of rail_even dnl_worst_first]
    list [format %.4f [dict get $result dnl_max]] [dict get $result dnl_at]
} -result {0.3000 {0 15}}

test codes-dnl-worst-last {the worst DNL at coarse 2} -body {
    set result [codes_of rail_even dnl_worst_last]
    list [format %.4f [dict get $result dnl_max]] [dict get $result dnl_at]
} -result {0.3000 {2 15}}

# Interpolation error, at most 0.1 LSB. Coarse 2 has an LSB of 70 mV, and
# 0.1001 LSB is 7.007 mV.
test codes-interp-past {fine 15 off the line by 0.1001 LSB is past 0.1 LSB} -body {
    set result [codes_of rail_even interp_past]
    list [format %.4f [dict get $result interp_err]] [dict get $result interp_at] [expr {[dict get $result interp_err] > 0.1}]
} -result {0.1001 {2 15} 1}

test codes-interp-inside {0.0999 LSB is inside} -body {
    set result [codes_of rail_even interp_inside]
    list [format %.4f [dict get $result interp_err]] [dict get $result interp_at] [expr {[dict get $result interp_err] <= 0.1}]
} -result {0.0999 {2 15} 1}

# 0.08 and 0.03 LSB at the first and last simulated codes, in both orders
test codes-interp-worst-first {the worst error at the first simulated code} -body {
    set result [codes_of rail_even interp_worst_first]
    list [format %.4f [dict get $result interp_err]] [dict get $result interp_at]
} -result {0.0800 {0 15}}

test codes-interp-worst-last {the worst error, below the line, at the last} -body {
    set result [codes_of rail_even interp_worst_last]
    list [format %.4f [dict get $result interp_err]] [dict get $result interp_at]
} -result {0.0800 {2 16}}

# The linear reading
test codes-linear-on-line {fine 15 and 16 on the line give no error, and fine 7 lies on it} -body {
    # A(1,7) = 1.9 + 7 * 0.05
    set result [codes_of rail_even amps_even]
    set table [dict get $result table]
    list [format %.4f [dict get $result interp_err]] [format %.4f [dict get $table {1 7}]] [dict get $table {0 16}]
} -result {0.0000 2.2500 1.38}

test codes-linear-above {fine 16 2.5 mV above the line is 0.05 LSB, and fine 17 stays on it} -body {
    set result [codes_of rail_even linear_above]
    set table [dict get $result table]
    list [format %.4f [dict get $result interp_err]] [dict get $result interp_at] \
        [dict get $table {1 16}] [format %.4f [dict get $table {1 17}]]
} -result {0.0500 {1 16} 2.7025 2.7500}

# A table with only the ends leaves the linear reading unchecked, which must not read as no error.
test codes-ends-only {no code simulated between the ends} -body {
    codes_of rail_even ends_only
} -returnCodes error -result {codes: no amplitude simulated between fine 0 and 31 at coarse 0, so its linear reading is unchecked}

test codes-middle-missing {no code simulated between the ends at coarse 1 alone} -body {
    codes_of rail_even middle_missing
} -returnCodes error -result {codes: no amplitude simulated between fine 0 and 31 at coarse 1, so its linear reading is unchecked}

# Refused input
test codes-rail-missing {a fine code missing from the rail} -body {
    codes_of rail_missing amps_even
} -returnCodes error -result {codes: V_DDR of fine code 17 is missing}

test codes-rail-twice {a fine code given twice} -body {
    codes_of rail_twice amps_even
} -returnCodes error -result {codes: V_DDR of fine code 5 is given twice}

test codes-rail-unit {V_DDR with its unit} -body {
    codes_of rail_unit amps_even
} -returnCodes error -result {dnl: V_DDR of fine code 11 '1.2V' is not a number}

test codes-rail-nan {V_DDR of nan} -body {
    codes_of rail_nan amps_even
} -returnCodes error -result {dnl: V_DDR of fine code 20 'nan' is not a number}

test codes-rail-odd {a fine code without its V_DDR} -body {
    codes_of rail_odd amps_even
} -returnCodes error -result {codes: 63 items do not make fine code and V_DDR pairs}

test codes-rail-fine32 {a fine code of 32} -body {
    codes_of rail_fine32 amps_even
} -returnCodes error -result {codes: fine code '32' is not a whole number from 0 to 31}

test codes-rail-flat-ends {V_DDR equal at fine 0 and 31} -body {
    codes_of rail_flat_ends amps_even
} -returnCodes error -result {codes: V_DDR is the same at fine 0 and 31}

test codes-amps-coarse3 {a coarse setting of 3} -body {
    codes_of rail_even amps_coarse3
} -returnCodes error -result {codes: coarse setting '3' is not one of 0 1 2}

test codes-amps-no31 {the amplitude at coarse 2, fine 31 missing} -body {
    codes_of rail_even amps_no31
} -returnCodes error -result {codes: the amplitude at coarse 2, fine 31 is missing}

test codes-amps-odd {a coarse and fine code without their amplitude} -body {
    codes_of rail_even amps_odd
} -returnCodes error -result {codes: 35 items do not make coarse, fine and amplitude triples}

test codes-amps-twice {an amplitude given twice} -body {
    codes_of rail_even amps_twice
} -returnCodes error -result {codes: the amplitude at coarse 1, fine 16 is given twice}

test codes-amps-unit {an amplitude with its unit} -body {
    codes_of rail_even amps_unit
} -returnCodes error -result {dnl: amplitude at coarse 1, fine 15 '2.65V' is not a number}

test codes-amps-nan {an amplitude of nan} -body {
    codes_of rail_even amps_nan
} -returnCodes error -result {dnl: amplitude at coarse 2, fine 16 'nan' is not a number}

test codes-amps-fine32 {an amplitude at fine 32} -body {
    codes_of rail_even amps_fine32
} -returnCodes error -result {codes: fine code '32' is not a whole number from 0 to 31}

test codes-ends-equal {equal amplitudes at fine 0 and 31 of coarse 1} -body {
    codes_of rail_even ends_equal
} -returnCodes error -result {dnl: codes 0 and 31 have the same value, so the LSB is zero}

test codes-one-line {every refusal is one line} -body {
    set lines {}
    foreach {rail amps} {rail_missing amps_even rail_twice amps_even rail_unit amps_even rail_nan amps_even
            rail_odd amps_even rail_fine32 amps_even rail_flat_ends amps_even rail_even amps_coarse3
            rail_even amps_no31 rail_even amps_odd rail_even amps_twice rail_even amps_unit
            rail_even amps_nan rail_even amps_fine32 rail_even ends_equal rail_even ends_only
            rail_even middle_missing} {
        catch {codes_of $rail $amps} message
        lappend lines [llength [split $message \n]]
    }
    lsort -unique $lines
} -result 1

# Ladder relation: V_DDR = 0.842 * (1 + 1/11 + fine/32)
test pulser-vddr-ends {V_DDR at fine 0 and 31} -body {
    # fine 0: 0.842 * 12/11 = 10.104/11 = 0.918545
    # fine 31: 0.842 * (352 + 32 + 341)/352 = 0.842 * 725/352 = 610.45/352 = 1.734233
    list [format %.5f [pulser::vddr 0]] [format %.5f [pulser::vddr 31]]
} -result {0.91855 1.73423}

test pulser-vddr-step {one fine step is 0.842/32 = 26.3125 mV} -body {
    format %.7f [expr {[pulser::vddr 17] - [pulser::vddr 16]}]
} -result 0.0263125

test pulser-vddr-32 {fine 32 is refused} -body {
    pulser::vddr 32
} -returnCodes error -result {fine code '32' is not a whole number from 0 to 31}

test pulser-vddr-minus {fine -1 is refused} -body {
    pulser::vddr -1
} -returnCodes error -result {fine code '-1' is not a whole number from 0 to 31}

test pulser-vddr-garbled {a fraction, a word and nothing are refused} -body {
    lmap fine {1.5 abc {}} {catch {pulser::vddr $fine}}
} -result {1 1 1}

# Tcl reads 017 as octal 15 and 0x1f as 31, so both must be refused rather than read.
test pulser-vddr-radix {a fine code in octal or hex notation is refused} -body {
    lmap fine {017 0x1f} {catch {pulser::vddr $fine}}
} -result {1 1}

test pulser-lsbshare {a fine LSB is 11/384 of the amplitude at fine 0 and 11/725 at fine 31} -body {
    # (1/32) / (12/11) and (1/32) / (725/352), V_REF dropping out
    list [format %.6f [pulser::lsbshare 0]] [format %.6f [pulser::lsbshare 31]]
} -result {0.028646 0.015172}

# Request edges and reading windows in ns
test pulser-request {each module rises 20 ns after the one before and falls in the reverse order} -body {
    # pulse 2 starts at 100 + 2 * 1000; om falls 2 * 20 ns after the 400 ns width, s2 right at its end
    lmap module {om s1 s2} {pulser::request $module 2 2}
} -result {{2100 2540} {2120 2520} {2140 2500}}

test pulser-reading {the reading window is the last 50 ns before the first module falls} -body {
    list [pulser::reading 0 0] [pulser::reading 2 0] [pulser::reading 1 3]
} -result {{450 500} {450 500} {3450 3500}}

# Replay of the logic edges
test pulser-replaypwl {10 to 90 % ramps carried out to 0 and 100 %, sorted, and repeated every period} -body {
    # rise: slope 0.4/0.8 = 0.5 ns from 110 - 0.05; fall: slope 0.08/0.8 = 0.1 ns from 500 - 0.01
    pulser::replaypwl {ph1_om {0 {{fall 500.0 500.08} {rise 110.0 110.4}}}} ph1_om 0 2
} -result {pwl(0 0 109.95n 0 110.45n 1.8 499.99n 1.8 500.09n 0.0 1109.95n 0 1110.45n 1.8 1499.99n 1.8 1500.09n 0.0)}

test pulser-replaypwl-short {ph2 starts high, and a ramp shorter than 20 ps is stretched to 20 ps} -body {
    # slope max(0.008/0.8, 0.02) = 0.02 ns from 100 - 0.002
    pulser::replaypwl {ph2_om {0 {{fall 100.0 100.008}}}} ph2_om 0 1
} -result {pwl(0 1.8 100.00n 1.8 100.02n 0.0)}

# Logic run
test pulser-logic-right {every edge from the start of its period, still phases empty} -body {
    set edges [pulser::logicedges [codes_text logic_run.txt]]
    set rounded [lmap item [dict get $edges ph1_om 1] {
        lassign $item sense t10 t90
        list $sense [format %.2f $t10] [format %.2f $t90]
    }]
    list [lsort [dict keys $edges]] $rounded \
        [lmap net {ph1_om ph2_om ph1_s1 ph2_s1 ph1_s2 ph2_s2} {lmap coarse {0 1 2} {llength [dict get $edges $net $coarse]}}]
} -result {{ph1_om ph1_s1 ph1_s2 ph2_om ph2_s1 ph2_s2} {{rise 110.22 110.40} {fall 520.27 520.38}} {{2 2 2} {2 2 2} {0 2 2} {0 2 2} {0 0 2} {0 0 2}}}

test pulser-logic-garbled {an edge time with a letter in it} -body {
    pulser::logicedges [codes_text logic_run_garbled.txt]
} -returnCodes error -result {logic run: cannot read 'edge ph2_s1 2 rise 2.53O19E-06 2.53057E-06'}

test pulser-logic-failed {an edge left at -1 by a failed measure} -body {
    pulser::logicedges [codes_text logic_run_failed.txt]
} -returnCodes error -result {logic run: cannot read 'edge ph1_s1 1 fall 1.50027E-06 -1'}

test pulser-logic-nan {an edge measured as nan} -body {
    pulser::logicedges [codes_text logic_run_nan.txt]
} -returnCodes error -result {logic run: cannot read 'edge ph1_om 0 fall nan nan'}

test pulser-logic-moving {a still phase that rises to 0.41 V} -body {
    pulser::logicedges [codes_text logic_run_moving.txt]
} -returnCodes error -result {logic run: ph1_s2 moves between -0.000157203 and 0.412687 V at coarse 1, where it must stay at 0.0 V}

test pulser-logic-missing {an edge missing} -body {
    pulser::logicedges [codes_text logic_run_missing.txt]
} -returnCodes error -result {logic run gave 29 phase edges and still phases, expected 30}

test pulser-logic-empty {an empty log} -body {
    pulser::logicedges ""
} -returnCodes error -result {logic run gave 0 phase edges and still phases, expected 30}

# The count alone does not find these, since each keeps 30 lines.
test pulser-logic-twice {an edge given twice in place of another} -body {
    pulser::logicedges [codes_text logic_run_twice.txt]
} -returnCodes error -result {logic run: ph1_om has two rise edges at coarse 1}

test pulser-logic-still-edge {an edge of a phase that must stay still, in place of its still line} -body {
    pulser::logicedges [codes_text logic_run_still_edge.txt]
} -returnCodes error -result {logic run: ph1_s2 has a rise edge at coarse 0, where it must stay still}

test pulser-logic-unknown {a still line of a net that the logic does not have} -body {
    pulser::logicedges [codes_text logic_run_unknown.txt]
} -returnCodes error -result {logic run: cannot read 'still ph2_sx 0 1.77591 1.83172'}

test pulser-logic-switch-still {a still line of a phase that must switch, in place of its edges} -body {
    pulser::logicedges [codes_text logic_run_switch_still.txt]
} -returnCodes error -result {logic run: ph1_s1 is still at coarse 1, where it must switch}

test pulser-logic-still-twice {a still line given twice in place of an edge} -body {
    pulser::logicedges [codes_text logic_run_still_twice.txt]
} -returnCodes error -result {logic run: ph2_s2 is still twice at coarse 1}

# Trains
test pulser-trains-right {one train, its charges in pC} -body {
    set train [lindex [pulser::trains [codes_case train_lines.txt right]] 0]
    list [lmap name {coarse fine pulses converged amp prev move rise} {dict get $train $name}] \
        [dict map {edge charge} [dict get $train shoot] {format %.3g $charge}]
} -result {{1 16 3 1 2.5162 2.51687 0.00771 2.141E-08} {om_rise 6.1e-06 om_fall 0 s1_rise 3.9e-06 s1_fall 1.2e-07}}

test pulser-trains-session {trains among other lines, one of them not converged} -body {
    set trains [pulser::trains [codes_case train_lines.txt session]]
    list [llength $trains] \
        [lmap train $trains {lmap name {coarse fine pulses converged} {dict get $train $name}}] \
        [dict keys [dict get [lindex $trains 1] shoot]]
} -result {2 {{0 0 2 1} {2 31 4 0}} {om_rise om_fall s1_rise s1_fall s2_rise s2_fall}}

test pulser-trains-shoot-failed {a shoot charge left at -1 by a failed measure} -body {
    pulser::trains [codes_case train_lines.txt shoot_failed]
} -returnCodes error -match glob -result {trains: cannot read 'q_s1_fall -1' in 'train 1 16 *'}

test pulser-trains-garbled {an amplitude with a letter in it} -body {
    pulser::trains [codes_case train_lines.txt garbled]
} -returnCodes error -match glob -result {trains: cannot read 'train 1 16 3 1 2.5l62 *'}

test pulser-trains-nan {a rise time of nan} -body {
    pulser::trains [codes_case train_lines.txt nan]
} -returnCodes error -match glob -result {trains: cannot read 'train 1 16 3 1 2.5162 2.51687 0.00771 nan *'}

test pulser-trains-short {the last charge without its value} -body {
    pulser::trains [codes_case train_lines.txt short]
} -returnCodes error -match glob -result {trains: cannot read 'train * q_s1_fall'}

test pulser-trains-long {a word after the last charge} -body {
    pulser::trains [codes_case train_lines.txt long]
} -returnCodes error -match glob -result {trains: cannot read 'train * q_s1_fall 1.2E-19 0'}

test pulser-trains-head {a line that ends before the rise time} -body {
    pulser::trains [codes_case train_lines.txt head_only]
} -returnCodes error -result {trains: cannot read 'train 1 16 3 1 2.5162 2.51687 0.00771'}

test pulser-trains-no-pair {a coarse 1 line without the fall charge of s1} -body {
    pulser::trains [codes_case train_lines.txt no_pair]
} -returnCodes error -match glob -result {trains: coarse 1 gives the charges q_om_rise q_om_fall q_s1_rise, expected q_om_rise q_om_fall q_s1_rise q_s1_fall, in 'train 1 16 *'}

test pulser-trains-coarse3 {a train at coarse 3} -body {
    pulser::trains [codes_case train_lines.txt coarse3]
} -returnCodes error -match glob -result {trains: cannot read 'train 3 16 *'}

if {[info script] eq $::argv0} {
    set failed [expr {$::tcltest::numTests(Failed) > 0}]
    cleanupTests
    exit $failed
}
