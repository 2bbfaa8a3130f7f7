#!/usr/bin/env tclsh
# Hand checks of the primitives' figures against signoff's extracted ones

package require json

namespace eval hand {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corner tt
    variable tolerance 0.25

    # switch on-resistance
    variable cell sw_p_w40_f8_l0p5_rn
    variable model sky130_fd_pr__pfet_g5v0d10v5
    variable vds 0.1
    variable vdd 3.3

    # MiM array; area and periphery capacitance from the kit's electrical table
    variable capcell cap_m3_r6_c6_sm2
    variable capmodel sky130_fd_pr__cap_mim_m3_1
    variable cmima 2.0
    variable cmimp 0.19
}

proc hand::read_text {path what} {
    if {![file isfile $path]} {
        error "no $what at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Width, length and multiplier of the cell's one device line
proc hand::netlist_device {path cell model} {
    set text [read_text $path netlist]
    set inside 0
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0} {
            continue
        }
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
        } elseif {[lindex $words 0] in {.ends .subckt}} {
            set inside 0
        } elseif {$inside && $model in $words} {
            lappend found $words
        }
    }
    if {[llength $found] != 1} {
        error "$path has [llength $found] $model lines in $cell, expected exactly 1"
    }

    set device [dict create m 1 nf 1]
    foreach word [lindex $found 0] {
        if {[regexp {^(w|l|m|nf)=([0-9.eE+-]+)$} $word -> key value]} {
            if {![string is double -strict $value]} {
                error "$path gives $key=$value, which is not a number"
            }
            dict set device $key $value
        }
    }
    foreach key {w l} {
        if {![dict exists $device $key]} {
            error "$path gives no $key for $model in $cell"
        }
    }
    # The hand figure scales one finger by m, so a device drawn with nf > 1 would be miscounted.
    if {[dict get $device nf] != 1} {
        error "$path gives nf=[dict get $device nf] for $model in $cell, expected nf=1 with m fingers"
    }
    return $device
}

# Drain current of one finger, from ngspice at tt and 27 C
proc hand::finger_current {w l} {
    variable model
    variable vdd
    variable vds
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $library]} {
        error "no model library at $library"
    }

    set deck [join [list \
        "* one finger of $model, w=$w l=$l" \
        ".lib $library tt" \
        ".temp 27" \
        "vsource s 0 $vdd" \
        "vbody b 0 $vdd" \
        "vgate g 0 0" \
        "vdrain d 0 [expr {$vdd - $vds}]" \
        "xfinger d g s b $model w=$w l=$l nf=1" \
        ".control" \
        "set num_threads=1" \
        "set numdgt=10" \
        "op" \
        "let finger_a = abs(i(vdrain))" \
        "print finger_a" \
        ".endc" \
        ".end"] \n]
    set channel [file tempfile deckfile ron_hand.sp]
    puts $channel $deck
    close $channel

    # Skip any .spiceinit so a local one cannot change the models' behaviour.
    set failed [catch {exec ngspice -n -b -D ngbehavior=hsa $deckfile 2>@1} output]
    file delete $deckfile
    if {$failed} {
        error "ngspice failed on one finger: [string trim $output]"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error} $line]} {
            error "ngspice reported: [string trim $line]"
        }
    }
    if {![regexp -line {^finger_a = (\S+)$} $output -> current]
            || ![string is double -strict $current] || $current <= 0} {
        error "ngspice printed no finger current:\n$output"
    }
    return $current
}

# One figure of signoff's report
proc hand::report_figure {path name} {
    set text [read_text $path report]
    if {[catch {json::json2dict $text} report]} {
        error "$path is not readable JSON: $report"
    }
    if {[catch {dict get $report figures $name} value]} {
        error "$path has no figure $name"
    }
    if {![string is double -strict $value]} {
        error "$path gives $name as '$value', which is not a number"
    }
    return $value
}

# The value of a row at one corner, from spec/values.csv next to the report
proc hand::corner_value {path row corner} {
    set text [read_text $path "per-corner table"]
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not begin with the header row,where,value,unit,netlist"
    }
    foreach line [lrange $lines 1 end] {
        lassign [split [string trim $line] ,] name where value unit netlist
        if {$name ne $row || $where ne $corner} {
            continue
        }
        if {$netlist ne "layout"} {
            error "$path gives $row at $corner from the $netlist netlist, not the extracted one"
        }
        if {![string is double -strict $value]} {
            error "$path gives $row at $corner as '$value', which is not a number"
        }
        return $value
    }
    error "$path has no $row at $corner"
}

# Relative deviation of the extracted figure from the hand one
proc hand::compare {hand extracted tolerance} {
    if {![string is double -strict $hand] || $hand <= 0} {
        error "hand figure '$hand' is not a positive number"
    }
    set deviation [expr {($extracted - $hand) / $hand}]
    set agrees [expr {abs($deviation) <= $tolerance}]
    return [dict create deviation $deviation agrees $agrees]
}

proc hand::ron {report} {
    variable root
    variable cell
    variable model
    variable corner
    variable vds
    variable tolerance
    set row switch_ron

    set netlist [file join $root build spice $cell.spice]
    set values [file join [file dirname $report] spec values.csv]

    # Extracted figure
    report_figure $report spec.$row
    set extracted [corner_value $values $row $corner]

    # Hand figure
    set device [netlist_device $netlist $cell $model]
    dict with device {}
    set current [finger_current $w $l]
    set hand [expr {$vds / ($m * $current)}]

    # Comparison
    set result [compare $hand $extracted $tolerance]
    set verdict [expr {[dict get $result agrees] ? "ok" : "MISMATCH"}]
    puts [format "%s %s: extracted %.2f ohm, hand %.2f ohm (%s x %.4g uA, w=%s l=%s), %+.2f %%, limit %.0f %%: %s" \
        $row $corner $extracted $hand $m [expr {$current * 1e6}] $w $l \
        [expr {100 * [dict get $result deviation]}] [expr {100 * $tolerance}] $verdict]
    return [dict get $result agrees]
}

# Capacitance of the array's active units by the kit's area and periphery values
proc hand::capacitance {units w l} {
    variable cmima
    variable cmimp
    return [expr {$units * ($cmima * $w * $l + $cmimp * 2 * ($w + $l)) * 1e-15}]
}

# Active MiM units of a cell's subcircuit: count, w and l of the lines between top and bot
proc hand::capunits {path cell model} {
    set text [read_text $path netlist]
    set found {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
        } elseif {[lindex $words 0] eq ".ends"} {
            set inside 0
        } elseif {$inside && [lrange $words 1 3] eq [list top bot $model]} {
            lappend found $words
        }
    }
    if {[llength $found] != 1} {
        error "$path has [llength $found] active $model lines in $cell, expected exactly 1"
    }
    set unit [dict create m 1]
    foreach word [lindex $found 0] {
        if {[regexp {^(w|l|m)=([0-9.eE+-]+)$} $word -> key value] && [string is double -strict $value]} {
            dict set unit $key $value
        }
    }
    foreach key {w l} {
        if {![dict exists $unit $key]} {
            error "$path gives no $key for $model in $cell"
        }
    }
    return $unit
}

# The density row against the hand capacitance over signoff's own cell area,
# so that the area the bench divides by is checked too.
proc hand::cap {report} {
    variable root
    variable capcell
    variable capmodel
    variable corner
    variable tolerance
    set row caparray_density

    set values [file join [file dirname $report] spec values.csv]
    report_figure $report spec.$row
    set extracted [corner_value $values $row $corner]
    set area [report_figure $report $capcell.area_um2]

    set unit [capunits [file join $root build spice $capcell.spice] $capcell $capmodel]
    dict with unit {}
    set farad [capacitance $m $w $l]
    set density [expr {$farad * 1e15 / $area}]

    set result [compare $density $extracted $tolerance]
    set verdict [expr {[dict get $result agrees] ? "ok" : "MISMATCH"}]
    puts [format "%s %s: extracted %.4f fF/um2, hand %.4f fF/um2 (%s units of %s x %s um, %.3f pF over %.1f um2), %+.2f %%, limit %.0f %%: %s" \
        $row $corner $extracted $density $m $w $l [expr {$farad * 1e12}] $area \
        [expr {100 * [dict get $result deviation]}] [expr {100 * $tolerance}] $verdict]
    return [dict get $result agrees]
}

proc hand::main {arguments} {
    variable root
    set checks {ron cap}
    if {[llength $arguments] < 1 || [lindex $arguments 0] ni $checks || [llength $arguments] > 2} {
        error "usage: hand.tcl ron|cap ?report.json?"
    }
    set report [file join $root build signoff prims report.json]
    if {[llength $arguments] == 2} {
        set report [file normalize [lindex $arguments 1]]
    }
    return [[lindex $arguments 0] $report]
}

if {[info script] eq $::argv0} {
    if {[catch {hand::main $::argv} agrees]} {
        puts stderr "hand: $agrees"
        exit 1
    }
    exit [expr {$agrees ? 0 : 1}]
}
