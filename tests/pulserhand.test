# pulserhand.tcl: bands, parsers and one run of each simulated check
package require tcltest
namespace import -force ::tcltest::*

source [file join [file dirname [file normalize [info script]]] pulserhand.tcl]
set pulserhand_cases [file join $pulserhand::root tests cases]
set pulserhand_scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] pulserhand_test_[pid]]
file delete -force $pulserhand_scratch
file mkdir $pulserhand_scratch

# The made-up run laid out as signoff writes it, under a name of its own;
# returns its report. The cases are kept flat because git ignores spec/ and *.log.
proc pulserhand_copy {name} {
    set folder [file join $::pulserhand_scratch $name]
    set cases [file join $::pulserhand_cases pulserhand_run]
    foreach {from to} {report.json report.json values.csv spec/values.csv
            codes_command.txt spec/codes/tt/command.log codes_trains.out spec/codes/tt/trains.out
            top_command.txt spec/top/tt/command.log top_train.sp spec/top/tt/train.sp
            top_header.spice spec/top/tt/header.spice top_cells.spice spec/top/tt/cells.spice} {
        set path [file join $folder $to]
        file mkdir [file dirname $path]
        file copy [file join $cases $from] $path
    }
    return [file join $folder report.json]
}

proc pulserhand_path {report args} {
    return [file join [file dirname $report] {*}$args]
}

proc pulserhand_read {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc pulserhand_write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Every line that begins with key replaced by line, or dropped when line is empty
proc pulserhand_replace {path key line} {
    set lines {}
    foreach old [split [pulserhand_read $path] \n] {
        if {![string match "$key*" $old]} {
            lappend lines $old
        } elseif {$line ne ""} {
            lappend lines $line
        }
    }
    pulserhand_write $path [join $lines \n]
}

proc pulserhand_log {report bench name value} {
    set line [expr {$value eq "" ? "" : "$name = $value"}]
    pulserhand_replace [pulserhand_path $report spec $bench tt command.log] "$name = " $line
}

proc pulserhand_row {report row value {netlist schematic}} {
    set line [expr {$value eq "" ? "" : "$row,tt,$value,,$netlist"}]
    pulserhand_replace [pulserhand_path $report spec values.csv] "$row,tt," $line
}

# a figure that the row and the log give alike
proc pulserhand_both {report bench row name value} {
    pulserhand_row $report $row $value
    pulserhand_log $report $bench $name $value
}

proc pulserhand_agrees {result} {
    return [dict get $result agrees]
}

# Bottom amplitude: V_DDR(0) of the made-up run's rail, 0.918545 V
test pulserhand-bottom-hand {the hand value is the rail at fine 0} -body {
    format %.6f [pulserhand::bottom_hand [pulserhand::rail [file join $::pulserhand_cases pulserhand_run codes_trains.out]]]
} -result 0.918545

test pulserhand-bottom-run {the made-up run agrees} -body {
    set result [pulserhand::bottom [pulserhand_copy bottom_run]]
    list [dict get $result agrees] [dict get $result measured] [format %.5f [dict get $result band]]
} -result {1 0.911 0.00919}

proc pulserhand_bottom {name share} {
    set report [pulserhand_copy $name]
    pulserhand_both $report codes amp_bottom amp_bottom_v [format %.6f [expr {0.918545 * (1 + $share)}]]
    return [pulserhand_agrees [pulserhand::bottom $report]]
}

test pulserhand-bottom-above {0.99 % above agrees, 1.01 % fails} -body {
    list [pulserhand_bottom bottom_above_in 0.0099] [pulserhand_bottom bottom_above_out 0.0101]
} -result {1 0}

test pulserhand-bottom-below {0.99 % below agrees, 1.01 % fails} -body {
    list [pulserhand_bottom bottom_below_in -0.0099] [pulserhand_bottom bottom_below_out -0.0101]
} -result {1 0}

# A weakness kept in view: the band is wider than the load's effect, so a
# bench that printed V_DDR(0) in place of the amplitude would still agree.
test pulserhand-bottom-rail-itself {V_DDR(0) itself agrees} -body {
    set report [pulserhand_copy bottom_rail_itself]
    pulserhand_both $report codes amp_bottom amp_bottom_v 0.918545
    pulserhand_agrees [pulserhand::bottom $report]
} -result 1

test pulserhand-bottom-no-rail {a codes session without its rail fails} -body {
    set report [pulserhand_copy bottom_norail]
    file delete [pulserhand_path $report spec codes tt trains.out]
    pulserhand::bottom $report
} -returnCodes error -match glob -result {*trains.out*}

test pulserhand-bottom-missing-report {a missing report fails} -body {
    set report [pulserhand_copy bottom_noreport]
    file delete $report
    pulserhand::bottom $report
} -returnCodes error -match glob -result {no report at *}

test pulserhand-bottom-garbled-report {a cut-off report fails} -body {
    set report [pulserhand_copy bottom_garbledreport]
    pulserhand_write $report "\{\"figures\": \{\"spec.amp_bottom.schematic\": 0.91\}"
    pulserhand::bottom $report
} -returnCodes error -match glob -result {*is not readable JSON*}

test pulserhand-bottom-no-figure {a report without the row's figure fails} -body {
    set report [pulserhand_copy bottom_nofigure]
    pulserhand_write $report {{"figures": {"spec.amp_top.schematic": 4.58126}}}
    pulserhand::bottom $report
} -returnCodes error -match glob -result {*has no figure spec.amp_bottom.schematic}

test pulserhand-bottom-no-row {a table without the row at tt fails} -body {
    set report [pulserhand_copy bottom_norow]
    pulserhand_row $report amp_bottom ""
    pulserhand::bottom $report
} -returnCodes error -match glob -result {*has 0 rows amp_bottom at tt, expected exactly 1}

test pulserhand-bottom-garbled-row {a value in the table that is not a number fails} -body {
    set report [pulserhand_copy bottom_garbledrow]
    pulserhand_row $report amp_bottom 0.9l1
    pulserhand::bottom $report
} -returnCodes error -match glob -result {*gives amp_bottom at tt as '0.9l1', which is not a number}

test pulserhand-bottom-layout {a row from the layout needs the figure without the netlist's name} -body {
    set report [pulserhand_copy bottom_layout]
    pulserhand_row $report amp_bottom 0.911 layout
    pulserhand::bottom $report
} -returnCodes error -match glob -result {*has no figure spec.amp_bottom}

test pulserhand-bottom-layout-figure {and agrees with it} -body {
    set report [pulserhand_copy bottom_layout_figure]
    pulserhand_row $report amp_bottom 0.911 layout
    pulserhand_write $report {{"figures": {"spec.amp_bottom": 0.911}}}
    pulserhand_agrees [pulserhand::bottom $report]
} -result 1

test pulserhand-bottom-netlist {a netlist that is neither layout nor schematic fails} -body {
    set report [pulserhand_copy bottom_netlist]
    pulserhand_row $report amp_bottom 0.911 nokit
    pulserhand::bottom $report
} -returnCodes error -match glob -result {*from the netlist 'nokit', neither layout nor schematic}

test pulserhand-bottom-no-log-figure {a log without amp_bottom_v fails} -body {
    set report [pulserhand_copy bottom_nologfigure]
    pulserhand_log $report codes amp_bottom_v ""
    pulserhand::bottom $report
} -returnCodes error -match glob -result {*has no line 'amp_bottom_v = number'}

test pulserhand-bottom-garbled-log {a value in the log that is not a number fails} -body {
    set report [pulserhand_copy bottom_garbledlog]
    pulserhand_log $report codes amp_bottom_v 0.91l00
    pulserhand::bottom $report
} -returnCodes error -match glob -result {*gives amp_bottom_v as '0.91l00', which is not a number}

test pulserhand-bottom-twice {a log that prints a figure twice fails} -body {
    set report [pulserhand_copy bottom_twice]
    set path [pulserhand_path $report spec codes tt command.log]
    pulserhand_write $path "[pulserhand_read $path]\namp_bottom_v = 0.91100\n"
    pulserhand::bottom $report
} -returnCodes error -match glob -result {*prints amp_bottom_v twice}

test pulserhand-bottom-missing-log {a missing log fails} -body {
    set report [pulserhand_copy bottom_nolog]
    file delete [pulserhand_path $report spec codes tt command.log]
    pulserhand::bottom $report
} -returnCodes error -match glob -result {no codes log at *}

test pulserhand-bottom-stale {a log from another run than the report fails} -body {
    set report [pulserhand_copy bottom_stale]
    pulserhand_log $report codes amp_bottom_v 0.91200
    pulserhand::bottom $report
} -returnCodes error -match glob -result {amp_bottom is 0.911 in the report, but * gives amp_bottom_v = 0.912; the log is from another run}

# Top amplitude: the band around the ideal-switch value
set pulserhand_ideal 4.59273

test pulserhand-top-above {4.99 % above the ideal-switch value agrees, 5.01 % fails} -body {
    lmap share {0.0499 0.0501} {pulserhand_agrees [pulserhand::near $pulserhand_ideal [expr {$pulserhand_ideal * (1 + $share)}] 0.05 0.0]}
} -result {1 0}

test pulserhand-top-below {4.99 % below agrees, 5.01 % fails} -body {
    lmap share {0.0499 0.0501} {pulserhand_agrees [pulserhand::near $pulserhand_ideal [expr {$pulserhand_ideal * (1 - $share)}] 0.05 0.0]}
} -result {1 0}

test pulserhand-top-coarse {two supplies stacked in place of three fail} -body {
    pulserhand_agrees [pulserhand::near $pulserhand_ideal [expr {$pulserhand_ideal * 2 / 3}] 0.05 0.0]
} -result 0

# MiM cells by the kit's formula: 2 fF/um2 on (w + 0.15)(l + 0.15) um
set pulserhand_caps [file join $pulserhand_cases pulserhand_caps.spice]

test pulserhand-mim-storage {150 units of 20 x 20 um are 121.81 pF} -body {
    set cap [pulserhand::mim_capacitance $pulserhand_caps cap_storage]
    list [dict get $cap units] [format %.2f [expr {[dict get $cap farad] * 1e12}]]
} -result {150 121.81}

test pulserhand-mim-layers {two layers of 121, one written the other way round} -body {
    set cap [pulserhand::mim_capacitance $pulserhand_caps cap_layers]
    list [dict get $cap units] [format %.2f [expr {[dict get $cap farad] * 1e12}]]
} -result {242 196.51}

test pulserhand-mim-dummies {a dummy ring adds nothing} -body {
    set cap [pulserhand::mim_capacitance [file join $pulserhand_cases cap_array.spice] cap_m3_r3_c3_d1]
    list [dict get $cap units] [format %.4f [expr {[dict get $cap farad] * 1e12}]]
} -result {9 7.3084}

test pulserhand-mim-none {a cell without MiM units fails} -body {
    pulserhand::mim_capacitance $pulserhand_caps cap_none
} -returnCodes error -match glob -result {*has no MiM units in cap_none}

test pulserhand-mim-stray {a unit on another net fails} -body {
    pulserhand::mim_capacitance $pulserhand_caps cap_stray
} -returnCodes error -match glob -result {*has a MiM unit of cap_stray on top and n1, not between top and bot}

test pulserhand-mim-garbled {a width that is not a number fails} -body {
    pulserhand::mim_capacitance $pulserhand_caps cap_garbled
} -returnCodes error -match glob -result {*gives w=2o in cap_garbled, which is not a number}

test pulserhand-mim-nolength {a unit without its length fails} -body {
    pulserhand::mim_capacitance $pulserhand_caps cap_nolength
} -returnCodes error -match glob -result {*gives no l for a MiM unit of cap_nolength}

test pulserhand-mim-missing {a missing netlist fails} -body {
    pulserhand::mim_capacitance [file join $pulserhand_cases no_such.spice] cap_storage
} -returnCodes error -match glob -result {no cap_storage netlist at *}

test pulserhand-mim-nokit {a kit that is not there fails} -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $pulserhand_scratch nokit]
    try {
        pulserhand::mim_capacitance $pulserhand_caps cap_storage
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -returnCodes error -match glob -result {no kit capacitor parameters at */nokit/*}

# Phases of the ideal deck from the bench's requests
test pulserhand-phase-om {ph1 of the output module is high from 10 ns after its request to the request's fall} -body {
    pulserhand::phase_pwl om ph1 2 1
} -result {pwl(0 0 110n 0 110.2n 1 540n 1 540.2n 0)}

test pulserhand-phase-s2 {ph2 of SAM2 is low from its request to 10 ns after the request's fall} -body {
    pulserhand::phase_pwl s2 ph2 2 1
} -result {pwl(0 1 140n 1 140.2n 0 510n 0 510.2n 1)}

test pulserhand-phase-idle {a module that does not switch at a coarse setting stays idle} -body {
    list [pulserhand::phase_pwl s2 ph1 0 4] [pulserhand::phase_pwl s2 ph2 0 4]
} -result {{pwl(0 0)} {pwl(0 1)}}

test pulserhand-top-run {one ideal-switch run against the made-up run's amplitude} -body {
    set result [pulserhand::top [pulserhand_copy top_run]]
    list [dict get $result agrees] [dict get $result measured] [format %.2f [dict get $result hand]]
} -result {1 4.63846 4.59}

test pulserhand-top-missing-log {a missing top log fails before the run} -body {
    set report [pulserhand_copy top_nolog]
    file delete [pulserhand_path $report spec top tt command.log]
    pulserhand::top $report
} -returnCodes error -match glob -result {no top log at *}

test pulserhand-top-no-row {a table without amp_top at tt fails} -body {
    set report [pulserhand_copy top_norow]
    pulserhand_row $report amp_top ""
    pulserhand::top $report
} -returnCodes error -match glob -result {*has 0 rows amp_top at tt, expected exactly 1}

# DNL and the linear reading on tables whose answer is known: V_DDR even in
# fine code, the amplitude (coarse + 1) times V_DDR, then fine 15 or 16 moved
# by a share of its coarse setting's LSB
proc pulserhand_table {moves} {
    set rail {}
    for {set fine 0} {$fine < 32} {incr fine} {
        dict set rail $fine [expr {0.9 + 0.8 * $fine / 31.0}]
    }
    set amps {}
    foreach coarse {0 1 2} {
        foreach fine {0 15 16 31} {
            dict set amps $coarse $fine [expr {($coarse + 1) * [dict get $rail $fine]}]
        }
    }
    foreach {coarse fine share} $moves {
        set lsb [expr {($coarse + 1) * 0.8 / 31.0}]
        dict set amps $coarse $fine [expr {[dict get $amps $coarse $fine] + $share * $lsb}]
    }
    return [list $rail $amps]
}

proc pulserhand_linearity {moves} {
    set result [pulserhand::linearity {*}[pulserhand_table $moves]]
    return [list [format %.4f [dict get $result dnl]] [dict get $result dnlat] \
        [format %.4f [dict get $result interp]] [dict get $result interpat]]
}

test pulserhand-linear-even {an even table has no DNL and no error} -body {
    set result [pulserhand_linearity {}]
    list [lindex $result 0] [lindex $result 2]
} -result {0.0000 0.0000}

set pulserhand_coarse0 {0 15 0.1 0 16 0.3 2 15 0.05 2 16 0.2}
set pulserhand_coarse2 {0 15 0.05 0 16 0.2 2 15 0.1 2 16 0.3}

test pulserhand-linear-coarse0 {0.3 LSB at coarse 0 against 0.2 LSB at coarse 2: coarse 0 is the worst} -body {
    pulserhand_linearity $pulserhand_coarse0
} -result {0.3000 {0 16} 0.3000 {0 16}}

test pulserhand-linear-coarse2 {0.2 LSB at coarse 0 against 0.3 LSB at coarse 2: coarse 2 is the worst} -body {
    pulserhand_linearity $pulserhand_coarse2
} -result {0.3000 {2 16} 0.3000 {2 16}}

test pulserhand-linear-fine15 {0.25 LSB at fine 15 against 0.1 LSB at fine 16} -body {
    pulserhand_linearity {1 15 0.25 1 16 0.1}
} -result {0.2500 {1 14} 0.2500 {1 15}}

test pulserhand-linear-fine16 {0.1 LSB at fine 15 against 0.25 LSB at fine 16} -body {
    pulserhand_linearity {1 15 0.1 1 16 0.25}
} -result {0.2500 {1 16} 0.2500 {1 16}}

test pulserhand-linear-below {amplitudes below the line count by the size of their steps and errors} -body {
    pulserhand_linearity {2 15 -0.1 2 16 -0.4}
} -result {0.4000 {2 16} 0.4000 {2 16}}

test pulserhand-linear-flat {equal amplitudes at fine 0 and 31 fail} -body {
    lassign [pulserhand_table {}] rail amps
    dict set amps 1 31 [dict get $amps 1 0]
    pulserhand::linearity $rail $amps
} -returnCodes error -result {the amplitude at coarse 1 is the same at fine 0 and 31}

test pulserhand-linear-rail {equal V_DDR at fine 0 and 31 fails} -body {
    lassign [pulserhand_table {}] rail amps
    dict set rail 31 [dict get $rail 0]
    pulserhand::linearity $rail $amps
} -returnCodes error -result {V_DDR is the same at fine 0 and 31}

# The same tables written into a made-up run
proc pulserhand_codes {name moves} {
    set report [pulserhand_copy $name]
    lassign [pulserhand_table $moves] rail amps
    set path [pulserhand_path $report spec codes tt trains.out]
    pulserhand_replace $path "rail " ""
    pulserhand_write $path "[pulserhand_read $path]\n[join [lmap {fine value} $rail {format "rail %d %.8f" $fine $value}] \n]\n"
    dict for {coarse row} $amps {
        dict for {fine value} $row {
            pulserhand_log $report codes amp_c${coarse}_f${fine}_v [format %.8f $value]
        }
    }
    return $report
}

test pulserhand-dnl-coarse0 {the worst at coarse 0 from a run's files} -body {
    set report [pulserhand_codes dnl_coarse0 $pulserhand_coarse0]
    pulserhand_both $report codes dnl dnl_max_lsb 0.30000
    set result [pulserhand::dnl $report]
    list [dict get $result agrees] [string match "*at coarse 0, fine 16 to 17,*" [dict get $result line]]
} -result {1 1}

test pulserhand-dnl-coarse2 {and at coarse 2} -body {
    set report [pulserhand_codes dnl_coarse2 $pulserhand_coarse2]
    pulserhand_both $report codes dnl dnl_max_lsb 0.30000
    set result [pulserhand::dnl $report]
    list [dict get $result agrees] [string match "*at coarse 2, fine 16 to 17,*" [dict get $result line]]
} -result {1 1}

test pulserhand-dnl-second {a bench that reports the lesser of the two fails} -body {
    set report [pulserhand_codes dnl_second $pulserhand_coarse0]
    pulserhand_both $report codes dnl dnl_max_lsb 0.20000
    pulserhand_agrees [pulserhand::dnl $report]
} -result 0

test pulserhand-interp-coarse0 {the largest error of the linear reading at coarse 0} -body {
    set report [pulserhand_codes interp_coarse0 {0 15 0.3 2 16 0.2}]
    pulserhand_both $report codes mc_method interp_err_lsb 0.30000
    set result [pulserhand::interp $report]
    list [dict get $result agrees] [string match "*at coarse 0, fine 15,*" [dict get $result line]]
} -result {1 1}

test pulserhand-interp-coarse2 {and at coarse 2} -body {
    set report [pulserhand_codes interp_coarse2 {0 15 0.2 2 16 0.3}]
    pulserhand_both $report codes mc_method interp_err_lsb 0.30000
    set result [pulserhand::interp $report]
    list [dict get $result agrees] [string match "*at coarse 2, fine 16,*" [dict get $result line]]
} -result {1 1}

test pulserhand-dnl-run {the made-up run's figures agree} -body {
    set report [pulserhand_copy dnl_run]
    list [pulserhand_agrees [pulserhand::dnl $report]] [pulserhand_agrees [pulserhand::interp $report]]
} -result {1 1}

proc pulserhand_codes_band {check row name shift} {
    set report [pulserhand_copy ${check}_[string map {- m . p} $shift]]
    set ours [dict get [pulserhand::codes_linearity $report] [expr {$check eq "dnl" ? "dnl" : "interp"}]]
    pulserhand_both $report codes $row $name [format %.8f [expr {$ours + $shift}]]
    return [pulserhand_agrees [pulserhand::$check $report]]
}

test pulserhand-dnl-band {0.99e-4 LSB either way agrees, 1.01e-4 LSB fails} -body {
    lmap shift {0.99e-4 1.01e-4 -0.99e-4 -1.01e-4} {pulserhand_codes_band dnl dnl dnl_max_lsb $shift}
} -result {1 0 1 0}

test pulserhand-interp-band {the same for the linear reading} -body {
    lmap shift {0.99e-4 1.01e-4 -0.99e-4 -1.01e-4} {pulserhand_codes_band interp mc_method interp_err_lsb $shift}
} -result {1 0 1 0}

test pulserhand-dnl-missing-amp {a log without the amplitude at coarse 2, fine 16 fails} -body {
    set report [pulserhand_copy dnl_noamp]
    pulserhand_log $report codes amp_c2_f16_v ""
    pulserhand::dnl $report
} -returnCodes error -match glob -result {*has no line 'amp_c2_f16_v = number'}

test pulserhand-dnl-garbled-amp {an amplitude that is not a number fails} -body {
    set report [pulserhand_copy dnl_garbledamp]
    pulserhand_log $report codes amp_c0_f15_v 1.3O237
    pulserhand::interp $report
} -returnCodes error -match glob -result {*gives amp_c0_f15_v as '1.3O237', which is not a number}

test pulserhand-dnl-no-figure {a log without dnl_max_lsb fails} -body {
    set report [pulserhand_copy dnl_nofigure]
    pulserhand_log $report codes dnl_max_lsb ""
    pulserhand::dnl $report
} -returnCodes error -match glob -result {*has no line 'dnl_max_lsb = number'}

test pulserhand-dnl-no-row {a table without mc_method at tt fails} -body {
    set report [pulserhand_copy interp_norow]
    pulserhand_row $report mc_method ""
    pulserhand::interp $report
} -returnCodes error -match glob -result {*has 0 rows mc_method at tt, expected exactly 1}

test pulserhand-rail-missing {a session without the rail of fine 20 fails} -body {
    set report [pulserhand_copy rail_missing]
    pulserhand_replace [pulserhand_path $report spec codes tt trains.out] "rail 20 " ""
    pulserhand::dnl $report
} -returnCodes error -match glob -result {*gives no V_DDR of fine code 20}

test pulserhand-rail-garbled {a rail line with its unit fails} -body {
    set report [pulserhand_copy rail_garbled]
    pulserhand_replace [pulserhand_path $report spec codes tt trains.out] "rail 7 " "rail 7 1.10273V"
    pulserhand::dnl $report
} -returnCodes error -match glob -result {*cannot read 'rail 7 1.10273V'}

test pulserhand-rail-twice {a rail given twice fails} -body {
    set report [pulserhand_copy rail_twice]
    pulserhand_replace [pulserhand_path $report spec codes tt trains.out] "rail 7 " "rail 7 1.10273\nrail 7 1.10273"
    pulserhand::dnl $report
} -returnCodes error -match glob -result {*gives V_DDR of fine code 7 twice}

test pulserhand-rail-missing-file {a missing session output fails} -body {
    set report [pulserhand_copy rail_nofile]
    file delete [pulserhand_path $report spec codes tt trains.out]
    pulserhand::dnl $report
} -returnCodes error -match glob -result {no codes session output at *}

# Rise: 2 x T_D1 = 40 ns, 5 ns either way
proc pulserhand_rise {name value} {
    set report [pulserhand_copy $name]
    pulserhand_log $report top rise_ns $value
    return [pulserhand_agrees [pulserhand::rise $report]]
}

test pulserhand-rise-run {the made-up run's 41.226 ns agrees} -body {
    dict get [pulserhand::rise [pulserhand_copy rise_run]] measured
} -result 41.226

test pulserhand-rise-band {4.99 ns either way agrees, 5.01 ns fails} -body {
    list [pulserhand_rise rise_above_in 44.99] [pulserhand_rise rise_above_out 45.01] \
        [pulserhand_rise rise_below_in 35.01] [pulserhand_rise rise_below_out 34.99]
} -result {1 0 1 0}

test pulserhand-rise-missing {a log without rise_ns fails} -body {
    set report [pulserhand_copy rise_missing]
    pulserhand_log $report top rise_ns ""
    pulserhand::rise $report
} -returnCodes error -match glob -result {*has no line 'rise_ns = number'}

test pulserhand-rise-garbled {a rise that is not a number fails} -body {
    set report [pulserhand_copy rise_garbled]
    pulserhand_log $report top rise_ns nan
    pulserhand::rise $report
} -returnCodes error -match glob -result {*gives rise_ns as 'nan', which is not a number}

test pulserhand-rise-stale {a top log from another run than the report fails} -body {
    set report [pulserhand_copy rise_stale]
    pulserhand_log $report top amp_v 4.63472
    pulserhand::rise $report
} -returnCodes error -match glob -result {amp_top is 4.63846 in the report, but * gives amp_v = 4.63472; the log is from another run}

test pulserhand-rise-missing-report {a missing report fails} -body {
    pulserhand::rise [file join $pulserhand_scratch rise_none report.json]
} -returnCodes error -match glob -result {no report at *}

# Shoot-through: 2 % of the larger charge plus 1e-9 pC
# 2.03 % of the smaller charge is 1.99 % of the larger, inside; 2.05 % of the smaller is 2.009 % of the larger, past.
test pulserhand-shoot-ours-less {the bench's charge 2.03 % above ours agrees, 2.05 % fails} -body {
    lmap theirs {1.0203 1.0205} {pulserhand_agrees [pulserhand::shoot_compare 1.0 $theirs]}
} -result {1 0}

test pulserhand-shoot-ours-more {ours 2.03 % above the bench's agrees, 2.05 % fails} -body {
    lmap ours {1.0203 1.0205} {pulserhand_agrees [pulserhand::shoot_compare $ours 1.0]}
} -result {1 0}

test pulserhand-shoot-floor {at no charge the floor alone} -body {
    lmap theirs {0.9e-9 1.1e-9} {pulserhand_agrees [pulserhand::shoot_compare 0.0 $theirs]}
} -result {1 0}

test pulserhand-shoot-edge {the rising edge's charge in place of the falling one's fails} -body {
    pulserhand_agrees [pulserhand::shoot_compare 4.716e-06 9.639e-06]
} -result 0

test pulserhand-trapezoid {a triangle of 1 over 2 has an area of 1, and 0.875 from 0.5 on} -body {
    set points {0 0 1 1 2 0}
    lmap window {{0 2} {0.5 2}} {dict get [pulserhand::trapezoid $points {*}$window] charge}
} -result {1.0 0.875}

test pulserhand-trapezoid-inside {a window between two samples interpolates both ends} -body {
    format %.4f [dict get [pulserhand::trapezoid {0 0 1 1 2 0} 0.25 0.75] charge]
} -result 0.2500

test pulserhand-trapezoid-short {a waveform that ends before the window does fails} -body {
    pulserhand::trapezoid {0 0 1 1 2 0} 0.5 2.5
} -returnCodes error -result {the waveform from 0 to 2 s does not cover 0.5 to 2.5 s}

test pulserhand-trapezoid-back {time that runs back fails} -body {
    pulserhand::trapezoid {0 0 2 1 1 0 3 0} 0 3
} -returnCodes error -result {time runs back from 2 to 1 s}

test pulserhand-trapezoid-one {a single sample fails} -body {
    pulserhand::trapezoid {0 0} 0 0
} -returnCodes error -result {2 items do not make two or more time and value pairs}

test pulserhand-waveform-garbled {a written value that is not a number fails} -body {
    set path [file join $pulserhand_scratch garbled.txt]
    pulserhand_write $path " 0.0 1e-3\n 1e-9 abc\n"
    pulserhand::waveform $path
} -returnCodes error -match glob -result {*cannot read ' 1e-9 abc'}

test pulserhand-waveform-three {three columns fail} -body {
    set path [file join $pulserhand_scratch three.txt]
    pulserhand_write $path " 0.0 1e-3\n 1e-9 1e-3 2\n"
    pulserhand::waveform $path
} -returnCodes error -match glob -result {*cannot read ' 1e-9 1e-3 2'}

set pulserhand_deck [pulserhand_read [file join $pulserhand_cases pulserhand_run top_train.sp]]

test pulserhand-deck-rewritten {includes point at the copies and the current is written after its measure} -body {
    set lines [split [pulserhand::shoot_deck $pulserhand_deck /scratch om_fall] \n]
    set at [lsearch -glob $lines "meas tran q_om_fall *"]
    list [lsearch -all -inline -glob $lines .include*] [lrange $lines [expr {$at + 1}] [expr {$at + 2}]]
} -result {{{.include /scratch/header.spice} {.include /scratch/cells.spice}} {{wrdata /scratch/current.txt i_q_om_fall} {echo window $&qbeg $&qend}}}

test pulserhand-deck-no-measure {a deck that does not integrate the charge fails} -body {
    pulserhand::shoot_deck $pulserhand_deck /scratch s2_fall
} -returnCodes error -result {the top deck integrates q_s2_fall 0 times, expected once}

test pulserhand-deck-twice {a deck that integrates it twice fails} -body {
    set line "meas tran q_om_fall integ i_q_om_fall from=\$&qbeg to=\$&qend"
    pulserhand::shoot_deck [string map [list $line "$line\n$line"] $pulserhand_deck] /scratch om_fall
} -returnCodes error -result {the top deck integrates q_om_fall 2 times, expected once}

test pulserhand-deck-no-cells {a deck without its cells fails} -body {
    set lines [lsearch -all -inline -not -glob [split $pulserhand_deck \n] "*cells.spice"]
    pulserhand::shoot_deck [join $lines \n] /scratch om_fall
} -returnCodes error -result {the top deck includes header.spice, expected header.spice and cells.spice once each}

test pulserhand-deck-other {a deck that includes another file fails} -body {
    pulserhand::shoot_deck ".include /elsewhere/models.spice\n$pulserhand_deck" /scratch om_fall
} -returnCodes error -result {the top deck includes /elsewhere/models.spice, neither header.spice nor cells.spice}

test pulserhand-shoot-run {one rerun of the made-up deck: 49 pC of its triangle lie in the window} -body {
    set result [pulserhand::shoot [pulserhand_copy shoot_run]]
    list [dict get $result agrees] [format %.4f [dict get $result hand]] [dict get $result measured]
} -result {1 49.0000 49.0}

test pulserhand-shoot-missing-deck {a run without the deck's cells fails} -body {
    set report [pulserhand_copy shoot_nocells]
    file delete [pulserhand_path $report spec top tt cells.spice]
    pulserhand::shoot $report
} -returnCodes error -match glob -result {no top deck file at */cells.spice}

test pulserhand-shoot-no-figure {a log without shoot_om_fall_pc fails} -body {
    set report [pulserhand_copy shoot_nofigure]
    pulserhand_log $report top shoot_om_fall_pc ""
    pulserhand::shoot $report
} -returnCodes error -match glob -result {*has no line 'shoot_om_fall_pc = number'}

test pulserhand-shoot-garbled {a charge that is not a number fails} -body {
    set report [pulserhand_copy shoot_garbled]
    pulserhand_log $report top shoot_om_fall_pc 4.7l6e-06
    pulserhand::shoot $report
} -returnCodes error -match glob -result {*gives shoot_om_fall_pc as '4.7l6e-06', which is not a number}

test pulserhand-shoot-missing-log {a missing top log fails} -body {
    set report [pulserhand_copy shoot_nolog]
    file delete [pulserhand_path $report spec top tt command.log]
    pulserhand::shoot $report
} -returnCodes error -match glob -result {no top log at *}

# The whole command, its lines kept
proc pulserhand_main {arguments} {
    rename ::puts ::pulserhand_puts
    proc ::puts {args} {
        uplevel #0 [list lappend ::pulserhand_lines [lindex $args end]]
    }
    set ::pulserhand_lines {}
    try {
        set agrees [pulserhand::main $arguments]
    } finally {
        rename ::puts {}
        rename ::pulserhand_puts ::puts
    }
    return [list $agrees $::pulserhand_lines]
}

test pulserhand-main-usage {two arguments are refused} -body {
    pulserhand::main {one two}
} -returnCodes error -result {usage: pulserhand.tcl ?report.json?}

test pulserhand-main-missing {a missing report fails every check, each on its own line} -body {
    lassign [pulserhand_main [list [file join $pulserhand_scratch main_none report.json]]] agrees lines
    list $agrees [llength $lines] [lmap line $lines {lindex [split $line] 0}] \
        [llength [lsearch -all -glob $lines "* tt: cannot check: no report at *"]]
} -result {0 6 {amp_bottom amp_top dnl mc_method rise shoot_om_fall} 6}

file delete -force $pulserhand_scratch

# Alone, exit non-zero on a failure because cleanupTests does not. Under all.tcl, leave the totals to it.
if {[info script] eq $::argv0} {
    set failed [expr {$::tcltest::numTests(Failed) > 0}]
    cleanupTests
    exit $failed
}
