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
} -returnCodes error -result {usage: hand.tcl ron|cap|pair|mirror|r2r ?report.json?}

# Pair and mirror, on made-up netlists in a scratch folder
set hand_scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] hand_test_[pid]]
file delete -force $hand_scratch
file mkdir $hand_scratch

proc hand_file {name text} {
    set path [file join $::hand_scratch $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

set pair_pieces [hand_file pieces.spice {* made-up extraction with pieces, a swapped finger and three dummies
.subckt pieces da db ga gb s b
X0 da__1 ga__1 s__1 b sky130_fd_pr__nfet_g5v0d10v5 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.6
X1 s__2 gb db__1 b sky130_fd_pr__nfet_g5v0d10v5 w=4
+ l=0.6
X2 b__2 b__2 b__2 b__2 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.6
X3 s__1 b s__2 b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.6
X4 da__1 b da b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.6
R0 da da__1 10
R1 s s__1 100
R2 s s__2 1
R3 ga ga__1 50
R4 b b__2 2
C0 da__1 0 1f
C1 da da__1 5f
C2 da__1 db 0.5f
C3 da s__1 2f
.ends
.subckt wrong_gate da db ga gb s b
X0 da gb s b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.6
X1 db gb s b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.6
.ends
.subckt one_side da db ga gb s b
X0 da ga s b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.6
.ends
.subckt shorted_gate da db ga gb s b
X0 da ga s b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.6
X1 db ga db b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.6
X2 db gb s b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.6
.ends
.subckt stray da db ga gb s b
X0 da ga n1 b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.6
.ends
.subckt twice da s
.ends
.subckt twice da s
.ends}]

set mirror_cells [hand_file mirrors.spice {* made-up mirror schematics
.subckt one_to_four din dout s b
X0 din din s b sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 m=2
X1 dout din s b sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 m=8
X2 b b b b sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 m=2
.ends
.subckt one_to_three din dout s b
X0 din din s b sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1
X1 s din dout b sky130_fd_pr__pfet_g5v0d10v5 w=6 l=1 m=1
.ends
.subckt two_lengths din dout s b
X0 din din s b sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1
X1 dout din s b sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 m=4
.ends}]

# Numbers and parameters
test number-plain {a plain number} -body {
    hand::spice_number 2.83715e-16
} -result 2.83715e-16

test number-scales {scale suffixes, meg before m} -body {
    lmap text {15u 1meg 2m 3.3v} {format %g [hand::spice_number $text]}
} -result {1.5e-05 1e+06 0.002 3.3}

test number-garbled {text that is no number fails} -body {
    hand::spice_number u15
} -returnCodes error -result {'u15' is not a number}

test deck-pair {the pair bench's bias is read from its .param line} -body {
    set parameters [hand::deck_parameters $hand::pairdeck]
    lmap name {vcm vdrain itail skew} {format %g [dict get $parameters $name]}
} -result {1.5 2 1.5e-05 0}

test deck-mirror {the mirror bench's input current} -body {
    format %g [hand::deck_parameter [hand::deck_parameters $hand::mirrordeck] iin mirror_ratio.sp]
} -result 1e-05

test deck-missing {a parameter that the deck does not set fails} -body {
    hand::deck_parameter [hand::deck_parameters $hand::mirrordeck] itail mirror_ratio.sp
} -returnCodes error -result {mirror_ratio.sp sets no parameter itail}

test kit-models {the kit's tt section, with absolute includes and no .lib call} -body {
    set models [hand::kit_models]
    list [string match "*.include $::env(PDK_ROOT)/*/continuous/models_fet.spice*" $models] \
        [lsearch -regexp [split $models \n] {^\s*\.lib}]
} -result {1 -1}

# Netlist
test subckt-ports {ports and elements, the continuation joined} -body {
    set circuit [hand::subckt $pair_pieces pieces]
    list [dict get $circuit ports] [llength [dict get $circuit elements]] \
        [lindex [dict get $circuit elements] 1 end]
} -result {{da db ga gb s b} 14 l=0.6}

test subckt-missing {a netlist without the cell fails} -body {
    hand::subckt $pair_pieces nothing
} -returnCodes error -match glob -result {*has 0 subcircuits nothing, expected exactly 1}

test subckt-twice {a cell written twice fails} -body {
    hand::subckt $pair_pieces twice
} -returnCodes error -match glob -result {*has 2 subcircuits twice, expected exactly 1}

test port-of {pieces belong to their port, other nodes to none} -body {
    set ports {da db ga gb s b}
    lmap node {da__label0xt1 ga s__4 untied_substrate 0} {hand::port_of $node $ports}
} -result {da ga s {} {}}

test devices-stray {a terminal on no port fails} -body {
    hand::devices [hand::subckt $pair_pieces stray] sky130_fd_pr__nfet_g5v0d10v5
} -returnCodes error -result {node n1 of x0 lies on none of the ports da db ga gb s b}

test sides-pair {each side by its drain, a swapped finger turned round, the dummies left out} -body {
    set circuit [hand::subckt $pair_pieces pieces]
    set sides [hand::sides [hand::devices $circuit sky130_fd_pr__nfet_g5v0d10v5] {da ga db gb} s]
    lmap side {da db} {
        set device [lindex [dict get $sides $side] 0]
        list [dict get $device name] [dict get $device drain] [dict get $device gate] [dict get $device source]
    }
} -result {{x0 da__1 ga__1 s__1} {x1 db__1 gb s__2}}

test sides-dummy-gate {a shorted device with its gate on a gate port is no dummy} -body {
    set circuit [hand::subckt $pair_pieces shorted_gate]
    hand::sides [hand::devices $circuit sky130_fd_pr__nfet_g5v0d10v5] {da ga db gb} s
} -returnCodes error -result {x1 joins db, ga, db, b, neither a side nor a dummy}

test sides-gate {a finger on the other side's gate fails} -body {
    set circuit [hand::subckt $pair_pieces wrong_gate]
    hand::sides [hand::devices $circuit sky130_fd_pr__nfet_g5v0d10v5] {da ga db gb} s
} -returnCodes error -result {x0 joins da, gb, s, b, neither a side nor a dummy}

test sides-empty {a side without devices fails} -body {
    set circuit [hand::subckt $pair_pieces one_side]
    hand::sides [hand::devices $circuit sky130_fd_pr__nfet_g5v0d10v5] {da ga db gb} s
} -returnCodes error -result {no device has its drain on db}

# Wiring
test wiring-drops {1 uA through 100 and 10 ohm} -body {
    set circuit [hand::subckt $pair_pieces pieces]
    set voltages [hand::wiring $circuit {da__1 -1e-6 s__1 1e-6 ga__1 0.0 db 0.0}]
    lmap node {da__1 s__1 ga__1 db} {format %.4g [dict get $voltages $node]}
} -result {-1e-05 0.0001 0 0}

test wiring-unreached {a node that no resistor reaches fails} -body {
    hand::wiring [hand::subckt $pair_pieces pieces] {db__9 1e-6}
} -returnCodes error -result {node db__9 is reached by no resistor}

test wiring-capacitance {capacitors on a net by the far port, the net's own left out} -body {
    set totals [hand::wiring_capacitance [hand::subckt $pair_pieces pieces] da]
    lmap other {{} db s} {format %.3g [expr {[dict get $totals $other] * 1e15}]}
} -result {1 0.5 2}

# Finger counts
test fingers-readme {8 output over 2 input fingers} -body {
    set fingers [hand::finger_ratio $mirror_cells one_to_four sky130_fd_pr__pfet_g5v0d10v5]
    lmap key {ratio input output} {dict get $fingers $key}
} -result {4.0 2 8}

test fingers-width {a wider output finger counts by its width} -body {
    dict get [hand::finger_ratio $mirror_cells one_to_three sky130_fd_pr__pfet_g5v0d10v5] ratio
} -result 3.0

test fingers-lengths {two lengths fail} -body {
    hand::finger_ratio $mirror_cells two_lengths sky130_fd_pr__pfet_g5v0d10v5
} -returnCodes error -match glob -result {*lengths 1.0 2.0, expected one}

# Agreement with signs
test near-inside {within 25 % plus the floor} -body {
    dict get [hand::near 0.36 0.44 0.25 0.005] agrees
} -result 1

test near-sign {a swapped sign fails} -body {
    dict get [hand::near 0.36 -0.36 0.25 0.005] agrees
} -result 0

test near-twice {a factor of 2 fails} -body {
    dict get [hand::near 0.36 0.72 0.25 0.005] agrees
} -result 0

test near-floor {near zero, the floor holds} -body {
    dict get [hand::near 0.001 -0.003 0.25 0.005] agrees
} -result 1

test reproduced-same {our run matches the table} -body {
    set values [hand_file run/values.csv "row,where,value,unit,netlist\npair_offset,tt,0.031,mV,layout"]
    hand::reproduced $values pair_offset tt -0.031
} -result 0.031

test reproduced-differs {a run that does not match the table fails} -body {
    hand::reproduced [file join $hand_scratch run values.csv] pair_offset tt 0.062
} -returnCodes error -match glob -result {pair_offset at tt: our run of the deck*gives 0.062, the report 0.031;*}

# Benches on made-up cells with source resistors. 7.5 uA through 100 ohm is 0.75 mV before the body effect.
set pair_resistor {* pair with a source resistor on one side
.subckt pr_n_w4_l0p6_m4_abba_d1_rp da db ga gb s b
X0 da ga s__%s b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.6 nf=1 m=4
X1 db gb s__%s b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.6 nf=1 m=4
R0 s__a s %s
R1 s__b s %s
.ends}

test bench-pair-a {100 ohm under side A needs gate A higher, by I R to 1.5 I R} -body {
    set netlist [hand_file resistor_a.spice [format $pair_resistor a b 100 0.001]]
    set offset [dict get [hand::bench $hand::pairdeck $netlist] offset_signed_mv]
    expr {$offset > 0.75 && $offset < 1.125}
} -result 1

test bench-pair-b {the same under side B reads as much the other way} -body {
    set netlist [hand_file resistor_b.spice [format $pair_resistor a b 0.001 100]]
    set offset [dict get [hand::bench $hand::pairdeck $netlist] offset_signed_mv]
    expr {$offset < -0.75 && $offset > -1.125}
} -result 1

test bench-pair-skew {a 1 mV skew moves a matched pair's offset by +1 mV} -body {
    set netlist [hand_file resistor_none.spice [format $pair_resistor a b 0.001 0.001]]
    set offset [dict get [hand::bench $hand::pairdeck $netlist {skew 1m}] offset_signed_mv]
    format %.3f $offset
} -result 1.000

test bench-pair-cap {10 fF on drain B alone adds 10 fF to B and nothing to A} -body {
    set text [format $pair_resistor a b 0.001 0.001]
    set plain [hand::bench $hand::pairdeck [hand_file cap_none.spice $text]]
    set loaded [hand::bench $hand::pairdeck [hand_file cap_b.spice [string map {.ends "C0 db 0 10f\n.ends"} $text]]]
    list [format %.3f [expr {[dict get $loaded cb_ff] - [dict get $plain cb_ff]}]] \
        [expr {abs([dict get $loaded ca_ff] - [dict get $plain ca_ff]) < 1e-3}]
} -result {10.000 1}

set mirror_resistor {* mirror with source resistors
.subckt mr_p_1to4_w2_l1_d1_rn din dout s b
X0 din din s__in b sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 m=2
X1 dout din s__out b sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 m=8
R0 s s__in %s
R1 s s__out %s
.ends}

test bench-mirror-output {a resistor under the output lowers the ratio} -body {
    set netlist [hand_file mirror_out.spice [format $mirror_resistor 0.001 10]]
    expr {[dict get [hand::bench $hand::mirrordeck $netlist] ratio_signed_pct] < -0.1}
} -result 1

test bench-mirror-input {a resistor under the input raises it} -body {
    set netlist [hand_file mirror_in.spice [format $mirror_resistor 40 0.001]]
    expr {[dict get [hand::bench $hand::mirrordeck $netlist] ratio_signed_pct] > 0.1}
} -result 1

test bench-mirror-scaled {resistors scaled 4 to 1 with the widths cancel} -body {
    set netlist [hand_file mirror_both.spice [format $mirror_resistor 40 10]]
    expr {abs([dict get [hand::bench $hand::mirrordeck $netlist] ratio_signed_pct]) < 0.005}
} -result 1

# Whole checks on made-up schematics and extractions
proc hand_run {name cell schematic extracted figures} {
    set folder [file join $::hand_scratch $name]
    hand_file $name/spice/$cell.spice $schematic
    set netlist [hand_file $name/run/netlists/$cell.spice $extracted]
    set values "row,where,value,unit,netlist"
    set json {}
    foreach {row deck printed} $figures {
        set value [expr {abs([dict get [hand::bench $deck $netlist] $printed])}]
        append values "\n$row,tt,$value,x,layout"
        lappend json "\"spec.$row\": $value"
    }
    hand_file $name/run/spec/values.csv $values
    return [hand_file $name/run/report.json "{\"figures\": {[join $json {, }]}}"]
}

set pair_extracted {* made-up extraction
.subckt pr_n_w4_l0p6_m4_abba_d1_rp da db ga gb s b
X0 da__1 ga__1 s__1 b__1 sky130_fd_pr__nfet_g5v0d10v5 ad=0.56 pd=4.28 as=1.06 ps=8.53 w=4 l=0.6
X1 s__2 ga__1 da__1 b__1 sky130_fd_pr__nfet_g5v0d10v5 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.6
X2 db__1 gb__1 s__2 b__1 sky130_fd_pr__nfet_g5v0d10v5 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.6
X3 s__3 gb__1 db__1 b__1 sky130_fd_pr__nfet_g5v0d10v5 ad=0.56 pd=4.28 as=1.06 ps=8.53 w=4 l=0.6
X4 b__1 b__1 b__1 b__1 sky130_fd_pr__nfet_g5v0d10v5 ad=1.06 pd=8.53 as=0 ps=0 w=4 l=0.6
R0 da da__1 25
R1 db db__1 20
R2 s s__1 150
R3 s s__2 60
R4 s s__3 90
R5 ga ga__1 300
R6 gb gb__1 300
R7 b b__1 5
C0 da__1 0 2f
C1 db__1 0 1.5f
C2 da__1 s__2 0.8f
C3 da__1 db__1 0.3f
C4 db__1 ga__1 0.2f
.ends}

test pair-whole {the pair check agrees on a made-up extraction} -body {
    set report [hand_run pair $hand::paircell [format $pair_resistor a b 0.001 0.001] $pair_extracted \
        [list pair_offset $hand::pairdeck offset_signed_mv pair_cap $hand::pairdeck drain_cap_mismatch_pct]]
    set saved $hand::spice
    set hand::spice [file join $hand_scratch pair spice]
    try {
        hand::pair $report
    } finally {
        set hand::spice $saved
    }
} -result 1

test pair-whole-stale {a report that the netlist no longer gives fails} -body {
    set values [file join $hand_scratch pair run spec values.csv]
    set channel [open $values r]
    set text [read $channel]
    close $channel
    hand_file pair/run/spec/values.csv [regsub {pair_offset,tt,[^,]+,} $text {pair_offset,tt,9.9,}]
    set saved $hand::spice
    set hand::spice [file join $hand_scratch pair spice]
    try {
        hand::pair [file join $hand_scratch pair run report.json]
    } finally {
        set hand::spice $saved
    }
} -returnCodes error -match glob -result {pair_offset at tt: our run*the report 9.9;*}

set mirror_extracted {* made-up extraction
.subckt mr_p_1to4_w2_l1_d1_rn din dout s b
X0 dout__1 din__g s__1 b sky130_fd_pr__pfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X1 s__2 din__g dout__1 b sky130_fd_pr__pfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X2 din__1 din__g s__3 b sky130_fd_pr__pfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X3 s__3 din__g din__1 b sky130_fd_pr__pfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X4 dout__2 din__g s__4 b sky130_fd_pr__pfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X5 s__4 din__g dout__2 b sky130_fd_pr__pfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X6 dout__2 din__g s__5 b sky130_fd_pr__pfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X7 s__5 din__g dout__1 b sky130_fd_pr__pfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X8 dout__1 din__g s__1 b sky130_fd_pr__pfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X9 s__2 din__g dout__2 b sky130_fd_pr__pfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
R0 din din__1 15
R1 din__1 din__g 200
R2 dout dout__1 10
R3 dout dout__2 12
R4 s s__1 30
R5 s s__2 25
R6 s s__3 20
R7 s s__4 35
R8 s s__5 30
.ends}

test mirror-whole {the mirror check agrees on a made-up extraction} -body {
    set report [hand_run mirror $hand::mirrorcell [format $mirror_resistor 0.001 0.001] $mirror_extracted \
        [list mirror_ratio $hand::mirrordeck ratio_signed_pct]]
    set saved $hand::spice
    set hand::spice [file join $hand_scratch mirror spice]
    try {
        hand::mirror $report
    } finally {
        set hand::spice $saved
    }
} -result 1

# R-2R ladder: kit equations, nodal solution, bench log and the whole check
set r2r_cases [file join $hand::root tests cases]

test kit-value {names, functions, node voltages read as 0 and division in floating point} -body {
    set scope {l 30 w 1.41 half {'1/2'}}
    lmap text {{l-0.0592} {2*v(a,b)+max(1,half)} {sqrt(w*l)**2} {agauss(3,1,1)*gauss(1,0.1,1)}} {
        format %.6g [hand::spice_value $text $scope]
    }
} -result {29.9408 1 42.3 3}

test kit-value-unknown {a name that is not defined fails} -body {
    hand::spice_value {l*rs} {l 30}
} -returnCodes error -result {'l*rs' uses rs, which is not defined}

test kit-value-function {a function outside the known set fails} -body {
    hand::spice_value {limit(l,1,2)} {l 30}
} -returnCodes error -result {'limit(l,1,2)' calls limit, which the hand calculation does not know}

test kit-value-loop {a name defined by itself fails} -body {
    hand::spice_value {a+1} {a {b*2} b {a}}
} -returnCodes error -result {a is defined by itself}

test kit-value-garbled {text that is no expression fails} -body {
    hand::spice_value {l $ 2} {l 30}
} -returnCodes error -result {'l $ 2' cannot be read at '$ 2'}

test kit-assignments {values run up to the next name, braces and sums kept} -body {
    hand::assignments {leff = {l-0.0592} bp2 = -0.1228 rs = {2000.0+corner_factor*0.0} + mc*gauss(0,0.04,1)}
} -result {leff {{l-0.0592}} bp2 -0.1228 rs {{2000.0+corner_factor*0.0} + mc*gauss(0,0.04,1)}}

# One unit at tnom: body 2000 ohm/sq over 29.9408 by 1.354 um, two heads of 188.2/2.764 ohm
test kit-unit {a 1.41 x 30 um unit by the model's equations at 25 C} -body {
    format %.3f [hand::kit_resistance sky130_fd_pr__res_xhigh_po_1p41 {l 30} 25]
} -result [format %.3f [expr {2000 * 29.9408 / 1.354 + 2 * 188.2 / 2.764}]]

test kit-unit-warm {the model cards' temperature coefficients at 27 C} -body {
    format %.3f [hand::kit_resistance sky130_fd_pr__res_xhigh_po_1p41 {l 30} 27]
} -result [format %.3f [expr {2000 * 29.9408 / 1.354 * (1 + (-1.47e-3 - 5e-7 * 2000) * 2 + 2.7e-6 * 4)
    + 2 * 188.2 / 2.764 * (1 - 4.3e-4 * 2 - 1.3e-5 * 4)}]]

test kit-unit-ngspice {ngspice gives the same unit at 25 C and 1 mV} -body {
    set deck [join [list "* one unit" [hand::kit_models] ".temp 25" "v1 a 0 1m" \
        "x1 a 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=30" \
        .control "set num_threads=1" "set numdgt=10" op "let unit_ohm = 1m / abs(i(v1))" "print unit_ohm" .endc .end] \n]
    set simulated [hand::printed [hand::simulate $deck "one unit"] unit_ohm "one unit"]
    set hand [hand::kit_resistance sky130_fd_pr__res_xhigh_po_1p41 {l 30} 25]
    expr {abs($simulated / $hand - 1) < 1e-5}
} -result 1

test kit-unknown-model {a resistor that the kit does not have fails} -body {
    hand::kit_resistance sky130_fd_pr__res_nokit {l 30} 27
} -returnCodes error -match glob -result {no kit subcircuit sky130_fd_pr__res_nokit in *}

# Nodal solution. At out: (1 - v)/1k - v/2k + (0.5 - v)/2k = 0 gives 0.625 V, and with a at 0 and b at 1 V, 0.25 V.
set r2r_held {{a 1.0 b 0.5 0 0.0} {a 0.0 b 1.0 0 0.0}}

test network-three {three resistors about one node, two cases at once} -body {
    set circuit [hand::subckt [file join $r2r_cases r2r_three.spice] three]
    set volts [hand::network [dict get [hand::ladder_resistors $circuit 27] resistors] $r2r_held out]
    lmap value $volts {format %.6f $value}
} -result {0.625000 0.250000}

test network-pieces {a resistor in two pieces and a capacitor change nothing} -body {
    set circuit [hand::subckt [file join $r2r_cases r2r_three.spice] pieces]
    set volts [hand::network [dict get [hand::ladder_resistors $circuit 27] resistors] $r2r_held out]
    lmap value $volts {format %.6f $value}
} -result {0.625000 0.250000}

test network-floating {a probe that reaches no held node fails} -body {
    set circuit [hand::subckt [file join $r2r_cases r2r_three.spice] floating]
    hand::network [dict get [hand::ladder_resistors $circuit 27] resistors] $r2r_held out
} -returnCodes error -result {node out reaches no held node}

test network-garbled {a wiring resistor without a number fails} -body {
    hand::ladder_resistors [hand::subckt [file join $r2r_cases r2r_three.spice] garbled] 27
} -returnCodes error -result {cannot read the wiring resistor 'rw2 out 0 two'}

test network-stranger {a device that is no unit fails} -body {
    hand::ladder_resistors [hand::subckt [file join $r2r_cases r2r_three.spice] stranger] 27
} -returnCodes error -match glob -result {'m1 out a 0 0 *' is neither a unit, a wiring resistor nor a capacitor}

test network-missing {a missing netlist fails} -body {
    hand::subckt [file join $r2r_cases no_such.spice] r2r_b5_d2
} -returnCodes error -match glob -result {no netlist at *}

test network-garbled-unit {a unit with a garbled length fails} -body {
    hand::ladder_resistors [hand::subckt [file join $r2r_cases r2r_ladder_garbled.spice] r2r_b5_d2] 27
} -returnCodes error -result {cannot read 'l=x30' of x9}

# MSB 2R drawn as R: out = (lower code / 16 + 2 b4) / 3, so the LSB is 47/1488, the MSB step
# is 527/1488 (DNL 480/47) and every other step 31/1488 (DNL -16/47).
test ladder-msb-fault {the planted MSB fault gives its hand-derived DNL} -body {
    set circuit [hand::subckt [file join $r2r_cases r2r_ladder_msb.spice] r2r_b5_d2]
    set volts [hand::network [dict get [hand::ladder_resistors $circuit 27] resistors] \
        [hand::ladder_cases $hand::r2rports 5 1.0] out]
    set pairs {}
    foreach value $volts {
        lappend pairs [expr {[llength $pairs] / 2}] $value
    }
    set result [dnl::compute $pairs]
    set others [lsort -unique [lmap step [lreplace [dict get $result steps] 15 15] {format %.6f $step}]]
    list [format %.6f [dict get $result worst]] [dict get $result worstcode] $others
} -result [list [format %.6f [expr {480.0 / 47}]] 15 [format %.6f [expr {-16.0 / 47}]]]

test ladder-cases {bits held at the high level, the other ports at 0, out left free} -body {
    set case [lindex [hand::ladder_cases $hand::r2rports 5 1.0] 19]
    lmap port {b0 b1 b2 b3 b4 term dum sub 0} {dict get $case $port}
} -result {1.0 1.0 0.0 0.0 1.0 0.0 0.0 0.0 0.0}

# Bench log and post script
test r2r-log {the log's 32 codes, ngspice's other lines skipped} -body {
    set pairs [r2r::codes [file join $r2r_cases r2r_run.txt]]
    list [expr {[llength $pairs] / 2}] [lrange $pairs 0 3] [lrange $pairs end-1 end]
} -result {32 {0 0 1 0.03125} {31 0.96875}}

test r2r-log-short {31 codes fail} -body {
    r2r::codes [file join $r2r_cases r2r_run_short.txt]
} -returnCodes error -match glob -result {*gives 31 code lines, expected each of 0 to 31 once}

test r2r-log-garbled {a value with its unit fails} -body {
    r2r::codes [file join $r2r_cases r2r_run_garbled.txt]
} -returnCodes error -match glob -result {*line * is not a code and an output: r2r_code 7 0.21875V}

test r2r-log-cut {a code line without its value fails} -body {
    r2r::codes [file join $r2r_cases r2r_run_cut.txt]
} -returnCodes error -match glob -result {*is not a code and an output: r2r_code 20}

test r2r-log-missing {a missing log fails} -body {
    r2r::codes [file join $r2r_cases no_such.log]
} -returnCodes error -match glob -result {no run log at *}

proc r2r_post {log} {
    set folder [file join $::hand_scratch post_[file rootname [file tail $log]]]
    file mkdir $folder
    file copy -force $log [file join $folder run.log]
    set saved [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join $hand::root benches r2r_post.tcl] 2>@1} output]
    if {$saved eq ""} {
        unset ::env(SIGNOFF_DIR)
    } else {
        set ::env(SIGNOFF_DIR) $saved
    }
    return [list $status $output]
}

test r2r-post {equal steps print zero DNL} -body {
    r2r_post [file join $r2r_cases r2r_run.txt]
} -result {0 {dnl_lsb = 0
monotonic = 1
worst_code = 0}}

test r2r-post-short {the post script exits non-zero on 31 codes} -body {
    lindex [r2r_post [file join $r2r_cases r2r_run_short.txt]] 0
} -result 1

test r2r-post-falling {a falling log prints its mirror image's DNL and is not monotonic} -body {
    set lines {}
    for {set code 0} {$code < 32} {incr code} {
        lappend lines "r2r_code $code [expr {(31 - $code) / 32.0}]"
    }
    r2r_post [hand_file falling.log [join $lines \n]]
} -result {0 {dnl_lsb = 0
monotonic = 0
worst_code = 0}}

test r2r-post-garbled {and on an unparsed value} -body {
    r2r_post [file join $r2r_cases r2r_run_garbled.txt]
} -match glob -result {1 {r2r_post: *not a code and an output: r2r_code 7 0.21875V*}}

# Bands of the ladder check: steps 10 % + 0.001 LSB, output 0.1 % + 10 uV
test r2r-bands {the bands' values} -body {
    list $hand::r2rsteptolerance $hand::r2rstepfloor $hand::r2rvolttolerance $hand::r2rvoltfloor
} -result {0.1 0.001 0.001 1e-5}

proc r2r_step {hand measured} {
    dict get [hand::worst_near [list $hand] [list $measured] $hand::r2rsteptolerance $hand::r2rstepfloor] agrees
}

proc r2r_volt {hand measured} {
    dict get [hand::worst_near [list $hand] [list $measured] $hand::r2rvolttolerance $hand::r2rvoltfloor] agrees
}

test r2r-step-above {0.00149 LSB above a hand step of 0.005 LSB agrees, 0.00151 fails} -body {
    list [r2r_step 0.005 0.00649] [r2r_step 0.005 0.00651]
} -result {1 0}

test r2r-step-below {0.00149 LSB below agrees, 0.00151 fails} -body {
    list [r2r_step 0.005 0.00351] [r2r_step 0.005 0.00349]
} -result {1 0}

test r2r-step-negative {the band follows the size of a negative step} -body {
    list [r2r_step -0.005 -0.00649] [r2r_step -0.005 -0.00651] [r2r_step -0.005 0.005]
} -result {1 0 0}

test r2r-step-floor {at a hand step of 0 the floor alone, either way} -body {
    list [r2r_step 0.0 0.00099] [r2r_step 0.0 0.00101] [r2r_step 0.0 -0.00099] [r2r_step 0.0 -0.00101]
} -result {1 0 1 0}

test r2r-volt-above {0.50 mV above a hand output of 0.5 V agrees, 0.52 mV fails} -body {
    list [r2r_volt 0.5 0.5005] [r2r_volt 0.5 0.50052]
} -result {1 0}

test r2r-volt-below {0.50 mV below agrees, 0.52 mV fails} -body {
    list [r2r_volt 0.5 0.4995] [r2r_volt 0.5 0.49948]
} -result {1 0}

test r2r-volt-zero {at code 0 the floor alone} -body {
    list [r2r_volt 0.0 9e-6] [r2r_volt 0.0 1.1e-5] [r2r_volt 0.0 -1.1e-5]
} -result {1 0 0}

test r2r-worst-later {the worst is the item with the largest difference, later in the list} -body {
    set result [hand::worst_near {0 0 0} {0.0002 0.0007 0.0004} 0.1 0.001]
    list [dict get $result agrees] [dict get $result worst index] [dict get $result worst difference]
} -result {1 1 0.0007}

test r2r-worst-earlier {and earlier} -body {
    set result [hand::worst_near {0 0 0} {0.0007 0.0002 0.0004} 0.1 0.001]
    list [dict get $result agrees] [dict get $result worst index] [dict get $result worst difference]
} -result {1 0 0.0007}

test r2r-worst-share {the worst is by share of its band, not by the bare difference, in both orders} -body {
    set first [hand::worst_near {0.01 0.0} {0.0115 0.0009} 0.1 0.001]
    set second [hand::worst_near {0.0 0.01} {0.0009 0.0115} 0.1 0.001]
    list [dict get $first worst index] [format %.2f [dict get $first worst share]] \
        [dict get $second worst index] [format %.2f [dict get $second worst share]]
} -result {1 0.90 0 0.90}

test r2r-worst-tie {of two equal shares the first is kept} -body {
    dict get [hand::worst_near {0 0} {0.0005 -0.0005} 0.1 0.001] worst index
} -result 0

test r2r-worst-misses {every item outside is listed, the worst is the furthest out} -body {
    set result [hand::worst_near {0 0 0 0} {0.002 0.0 -0.003 0.0015} 0.1 0.001]
    list [dict get $result agrees] [dict get $result misses] [dict get $result worst index]
} -result {0 {0 2 3} 2}

test r2r-worst-lengths {lists of unequal length fail} -body {
    hand::worst_near {0 0 0} {0 0} 0.1 0.001
} -returnCodes error -result {2 measured values against 3 hand values}

test r2r-worst-empty {empty lists fail} -body {
    hand::worst_near {} {} 0.1 0.001
} -returnCodes error -result {0 measured values against 0 hand values}

test r2r-worst-floor {a floor of 0 fails} -body {
    hand::worst_near {0 0} {0 0} 0.1 0.0
} -returnCodes error -result {the floor 0.0 leaves no band at a hand value of 0}

test r2r-worst-garbled {a value that is not a number fails} -body {
    hand::worst_near {0 0} {0 abc} 0.1 0.001
} -returnCodes error -result {measured value 'abc' of item 1 is not a number}

# Whole check on made-up extractions, the log made by the bench deck itself
proc r2r_log {netlist {high {}}} {
    set body {}
    foreach line [lrange [split [hand::read_text $hand::r2rdeck "bench deck"] \n] 1 end] {
        if {[string tolower [string trim $line]] eq ".end"} {
            break
        }
        lappend body $line
    }
    if {$high ne ""} {
        lappend body ".param vh=$high"
    }
    set channel [file tempfile deckfile r2r_test.sp]
    puts $channel [join [list "* r2r bench on $netlist" [hand::kit_models] ".temp 27" ".include $netlist" {*}$body .end] \n]
    close $channel
    set output [exec ngspice -n -b -D ngbehavior=hsa $deckfile 2>@1]
    file delete $deckfile
    return $output
}

proc r2r_run {name netlist simulated {high {}}} {
    hand_file $name/netlists/r2r_b5_d2.spice [hand::read_text $netlist netlist]
    set log [hand_file $name/spec/r2r/tt/run.log [r2r_log $simulated $high]]
    set worst [format %.6g [dict get [dnl::compute [r2r::codes $log]] worst]]
    hand_file $name/spec/values.csv "row,where,value,unit,netlist\nr2r_dnl,tt,$worst,LSB,layout"
    return [hand_file $name/report.json "{\"figures\": {\"spec.r2r_dnl\": $worst}}"]
}

set r2r_good [file join $r2r_cases r2r_ladder.spice]
set r2r_drawn [file join $r2r_cases r2r_ladder_drawn.spice]
set r2r_fault [file join $r2r_cases r2r_ladder_msb.spice]
set r2r_schematic [file join $hand::root build spice r2r_b5_d2.spice]

# hand::r2r with its printed lines kept
proc r2r_printed {report} {
    rename ::puts ::r2r_puts
    proc ::puts {args} {
        uplevel #0 [list lappend ::r2r_lines [lindex $args end]]
    }
    set ::r2r_lines {}
    try {
        set agrees [hand::r2r $report]
    } finally {
        rename ::puts {}
        rename ::r2r_puts ::puts
    }
    return [list $agrees $::r2r_lines]
}

proc r2r_verdicts {printed} {
    lassign $printed agrees lines
    set verdicts [list $agrees]
    foreach prefix {"r2r_dnl tt steps:" "r2r_out tt:"} {
        set line [lsearch -inline -glob $lines "$prefix*"]
        lappend verdicts [lindex [split $line] end]
    }
    return $verdicts
}

test r2r-whole {the hand DNL of a made-up extraction agrees with the bench's} -body {
    hand::r2r [r2r_run r2r_good $r2r_good $r2r_good]
} -result 1

test r2r-whole-mismatch {a log from the MSB fault against the good netlist fails} -body {
    hand::r2r [r2r_run r2r_fault $r2r_good $r2r_fault]
} -result 0

test r2r-whole-drawn {the same on a made-up extraction at the drawn unit with about the real DNL} -body {
    r2r_verdicts [r2r_printed [r2r_run r2r_drawn $r2r_drawn $r2r_drawn]]
} -result {1 ok ok}

# The run of the schematic, which has no wiring, against a netlist with wiring
test r2r-whole-schematic {the schematic run against the drawn-unit extraction fails on its steps} -body {
    r2r_verdicts [r2r_printed [r2r_run r2r_schematic $r2r_drawn $r2r_schematic]]
} -result {0 MISMATCH ok}

test r2r-whole-schematic-old {the same steps lie inside the old fixed band of 0.02 LSB} -body {
    set folder [file join $hand_scratch r2r_schematic]
    set run [dnl::compute [r2r::codes [file join $folder spec r2r tt run.log]] rising]
    set circuit [hand::subckt [file join $folder netlists r2r_b5_d2.spice] r2r_b5_d2]
    set volts [hand::network [dict get [hand::ladder_resistors $circuit 27] resistors] \
        [hand::ladder_cases $hand::r2rports 5 1.0] out]
    set pairs {}
    foreach value $volts {
        lappend pairs [expr {[llength $pairs] / 2}] $value
    }
    set old [hand::worst_near [dict get [dnl::compute $pairs rising] steps] [dict get $run steps] 0.0 0.02]
    set largest [expr {abs([dict get $old worst difference])}]
    list [dict get $old agrees] [expr {$largest > 0.004 && $largest < 0.006}]
} -result {1 1}

test r2r-whole-schematic-wider {the schematic run against the 30 um extraction fails too} -body {
    r2r_verdicts [r2r_printed [r2r_run r2r_schematic_30 $r2r_good $r2r_schematic]]
} -match glob -result {0 MISMATCH *}

# A run at another high level has the same steps, so only the output band sees it
test r2r-whole-gain {a run at 1.002 V against a deck at 1.0 V fails on its output} -body {
    r2r_verdicts [r2r_printed [r2r_run r2r_gain $r2r_drawn $r2r_drawn 1.002]]
} -result {0 ok MISMATCH}

test r2r-whole-gain-small {a run at 1.0005 V stays inside} -body {
    r2r_verdicts [r2r_printed [r2r_run r2r_gain_small $r2r_drawn $r2r_drawn 1.0005]]
} -result {1 ok ok}

# The same run written with its bit sense inverted, code k holding the output of code 31 - k
test r2r-whole-inverted {an inverted run is not monotonic and fails on its output} -body {
    set report [r2r_run r2r_inverted $r2r_drawn $r2r_drawn]
    set log [file join $hand_scratch r2r_inverted spec r2r tt run.log]
    set lines [lmap {code value} [r2r::codes $log] {format "r2r_code %d %s" [expr {31 - $code}] $value}]
    hand_file r2r_inverted/spec/r2r/tt/run.log [join $lines \n]
    set result [dnl::compute [r2r::codes $log] rising]
    set worst [format %.6g [dict get $result worst]]
    hand_file r2r_inverted/spec/values.csv "row,where,value,unit,netlist\nr2r_dnl,tt,$worst,LSB,layout"
    hand_file r2r_inverted/report.json "{\"figures\": {\"spec.r2r_dnl\": $worst}}"
    list [dict get $result monotonic] {*}[r2r_verdicts [r2r_printed $report]]
} -result {0 0 ok MISMATCH}

test r2r-whole-stale {a log that is not the report's run fails} -body {
    hand_file r2r_good/spec/values.csv "row,where,value,unit,netlist\nr2r_dnl,tt,0.0123,LSB,layout"
    hand::r2r [file join $hand_scratch r2r_good report.json]
} -returnCodes error -match glob -result {r2r_dnl at tt: the run log gives *, the report 0.0123; the log is from another run}

test r2r-whole-missing-log {a missing run log fails} -body {
    file delete [file join $hand_scratch r2r_fault spec r2r tt run.log]
    hand::r2r [file join $hand_scratch r2r_fault report.json]
} -returnCodes error -match glob -result {no run log at *}

test r2r-whole-missing-netlist {a missing netlist fails} -body {
    set report [r2r_run r2r_nonetlist $r2r_good $r2r_good]
    file delete [file join $hand_scratch r2r_nonetlist netlists r2r_b5_d2.spice]
    hand::r2r $report
} -returnCodes error -match glob -result {no netlist at *}

test r2r-whole-missing-report {a missing report fails} -body {
    hand::r2r [file join $hand_scratch r2r_none report.json]
} -returnCodes error -match glob -result {no report at *}

test r2r-whole-garbled-log {a garbled line in the run log fails} -body {
    file copy -force [file join $r2r_cases r2r_run_garbled.txt] [file join $hand_scratch r2r_nonetlist spec r2r tt run.log]
    hand::r2r [file join $hand_scratch r2r_nonetlist report.json]
} -returnCodes error -match glob -result {*is not a code and an output: r2r_code 7 0.21875V}

test r2r-whole-garbled-netlist {a garbled line in the netlist fails} -body {
    set report [r2r_run r2r_garbled $r2r_good $r2r_good]
    file copy -force [file join $r2r_cases r2r_ladder_garbled.spice] [file join $hand_scratch r2r_garbled netlists r2r_b5_d2.spice]
    hand::r2r $report
} -returnCodes error -result {cannot read 'l=x30' of x9}

file delete -force $hand_scratch

test finger-current {one 5 x 0.5 um finger of the switch at the bench's bias} -body {
    set current [hand::finger_current 5 0.5]
    expr {$current > 60e-6 && $current < 80e-6 ? "in range" : $current}
} -result {in range}

# Alone, exit non-zero on a failure because cleanupTests does not. Under all.tcl, leave the totals to it.
if {[info script] eq $::argv0} {
    set failed [expr {$::tcltest::numTests(Failed) > 0}]
    cleanupTests
    exit $failed
}
