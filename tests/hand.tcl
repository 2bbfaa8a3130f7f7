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
    set current [printed [simulate $deck "one finger"] finger_a "one finger"]
    if {$current <= 0} {
        error "ngspice gave a finger current of $current"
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

# Differential pair and current mirror
namespace eval hand {
    variable spice [file join $root build spice]
    variable paircell pr_n_w4_l0p6_m4_abba_d1_rp
    variable pairmodel sky130_fd_pr__nfet_g5v0d10v5
    variable pairdeck [file join $root benches pair_offset.sp]
    variable mirrorcell mr_p_1to4_w2_l1_d1_rn
    variable mirrormodel sky130_fd_pr__pfet_g5v0d10v5
    variable mirrordeck [file join $root benches mirror_ratio.sp]
    variable mirrorratio 4
    variable frequency 1e6

    # schematic bounds (mV, %) and the sign test's shift and band (mV)
    variable offsetideal 0.05
    variable ratioideal 0.1
    variable skew 1.0
    variable skewband 0.02

    # extracted against the wiring estimates: relative band, and a floor in the figure's unit
    variable wiringtolerance 0.25
    variable offsetfloor 0.005
    variable ratiofloor 0.005
    variable captolerance 0.1
}

# A SPICE number with its scale, other letters ignored as SPICE does
proc hand::spice_number {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa suffix]} {
        error "'$text' is not a number"
    }
    # Small scales divide, so that 10u is exactly 1e-05.
    set suffix [string tolower $suffix]
    foreach {prefix operator scale} {meg * 1e6 mil * 25.4e-6 t * 1e12 g * 1e9 k * 1e3
            m / 1e3 u / 1e6 n / 1e9 p / 1e12 f / 1e15} {
        if {[string match $prefix* $suffix]} {
            return [expr double($mantissa) $operator $scale]
        }
    }
    return [expr {double($mantissa)}]
}

# The numbers of a deck's .param lines
proc hand::deck_parameters {deck} {
    set parameters {}
    foreach line [split [read_text $deck "bench deck"] \n] {
        if {![regexp -nocase {^\s*\.param\s+(.*)$} $line -> rest]} {
            continue
        }
        foreach {-> name value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $rest] {
            dict set parameters [string tolower $name] [spice_number $value]
        }
    }
    return $parameters
}

proc hand::deck_parameter {parameters name deck} {
    if {![dict exists $parameters $name]} {
        error "$deck sets no parameter $name"
    }
    return [dict get $parameters $name]
}

# The kit's tt section with its includes made absolute. A .lib call reads the same files twenty times slower.
proc hand::kit_models {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set folder [file dirname $library]
    set lines {}
    set inside 0
    set closed 0
    foreach line [split [read_text $library "model library"] \n] {
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lrange $words 0 1]]
        if {$key eq ".lib tt"} {
            set inside 1
        } elseif {$inside && $key eq ".endl tt"} {
            set closed 1
            break
        } elseif {$inside && [string tolower [lindex $words 0]] eq ".include"} {
            lappend lines ".include [file join $folder [string trim [lindex $words 1] {"'}]]"
        } elseif {$inside} {
            lappend lines $line
        }
    }
    if {!$closed} {
        error "$library has no closed tt section"
    }
    return [join $lines \n]
}

# Runs a deck and returns every "name = number" that it printed
proc hand::simulate {deck what} {
    set channel [file tempfile deckfile hand.sp]
    puts $channel $deck
    close $channel

    # Skip any .spiceinit so a local one cannot change the models' behaviour.
    set failed [catch {exec ngspice -n -b -D ngbehavior=hsa $deckfile 2>@1} output]
    file delete $deckfile
    if {$failed} {
        error "ngspice failed on $what: [string trim $output]"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error|not available|singular matrix} $line]} {
            error "ngspice reported on $what: [string trim $line]"
        }
    }
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} [string trim $line] -> name value]
                && [string is double -strict $value]} {
            dict set values [string tolower $name] $value
        }
    }
    return $values
}

proc hand::printed {values name what} {
    if {![dict exists $values $name]} {
        error "$what printed no $name"
    }
    return [dict get $values $name]
}

# A bench deck on one netlist at tt and 27 C. Parameters given here follow the deck's own, so they win.
proc hand::bench {deck netlist {parameters {}}} {
    variable vdd
    if {![file isfile $netlist]} {
        error "no netlist at $netlist"
    }
    set body {}
    foreach line [lrange [split [read_text $deck "bench deck"] \n] 1 end] {
        if {[string tolower [string trim $line]] eq ".end"} {
            break
        }
        lappend body $line
    }
    set lines [list "* [file tail $deck] on $netlist" [kit_models] ".temp 27" ".param vdd=$vdd" \
        ".include $netlist" {*}$body]
    dict for {name value} $parameters {
        lappend lines ".param $name=$value"
    }
    lappend lines .end
    return [simulate [join $lines \n] "[file tail $deck] on [file tail $netlist]"]
}

# Ports and element lines of one subcircuit, lower case, continuations joined
proc hand::subckt {path cell} {
    set lines {}
    foreach line [split [read_text $path netlist] \n] {
        set line [string tolower [string trim $line]]
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set ports {}
    set elements {}
    set found 0
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index $line 0] eq "*"} {
            continue
        }
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            if {$inside} {
                incr found
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] < 0} {
                        lappend ports $word
                    }
                }
            }
        } elseif {[lindex $words 0] eq ".ends"} {
            set inside 0
        } elseif {$inside} {
            lappend elements $words
        }
    }
    if {$found != 1} {
        error "$path has $found subcircuits $cell, expected exactly 1"
    }
    return [dict create ports $ports elements $elements]
}

# The port that a node lies on: the port itself, or one of its pieces NET__* after extraction with resistance
proc hand::port_of {node ports} {
    if {$node in $ports} {
        return $node
    }
    if {[regexp {^(.+?)__} $node -> net] && $net in $ports} {
        return $net
    }
    return {}
}

# The devices of one model, with the port under each terminal
proc hand::devices {circuit model} {
    set ports [dict get $circuit ports]
    set found {}
    foreach words [dict get $circuit elements] {
        set name [lindex $words 0]
        set at [lsearch -exact $words $model]
        if {[string index $name 0] ne "x" || $at < 0} {
            continue
        }
        if {$at != 5} {
            error "$name has [expr {$at - 1}] terminals, expected 4"
        }
        set nodes [lrange $words 1 4]
        set nets {}
        foreach node $nodes {
            set net [port_of $node $ports]
            if {$net eq ""} {
                error "node $node of $name lies on none of the ports $ports"
            }
            lappend nets $net
        }
        set sizes [dict create m 1 nf 1]
        foreach word [lrange $words 6 end] {
            if {[regexp {^(w|l|m|nf)=(\S+)$} $word -> key value]} {
                dict set sizes $key [spice_number $value]
            }
        }
        foreach key {w l} {
            if {![dict exists $sizes $key]} {
                error "$name gives no $key"
            }
        }
        dict set sizes weight [expr {[dict get $sizes w] * [dict get $sizes m] * [dict get $sizes nf]}]
        lappend found [dict create name $name nodes $nodes nets $nets sizes $sizes \
            instance [lrange $words 6 end]]
    }
    return $found
}

# Devices by the drain port that their channel reaches, gates on the port given for it.
# A device that touches no drain or gate port, or one whose channel is shorted and whose
# gate is on no gate port, is a dummy and is left out.
proc hand::sides {devices gates source} {
    set sides {}
    dict for {drain gate} $gates {
        dict set sides $drain {}
    }
    foreach device $devices {
        lassign [dict get $device nets] d g s b
        lassign [dict get $device nodes] dnode gnode snode
        set side {}
        if {[dict exists $gates $d] && $s eq $source} {
            set side $d
        } elseif {[dict exists $gates $s] && $d eq $source} {
            set side $s
            lassign [list $snode $dnode] dnode snode
        }
        if {$side ne "" && $g eq [dict get $gates $side]} {
            dict lappend sides $side [dict merge $device [dict create drain $dnode gate $gnode source $snode]]
            continue
        }
        if {$d eq $s && $g ni [dict values $gates]} {
            continue
        }
        set touches 0
        foreach net [list $d $g $s $b] {
            if {[dict exists $gates $net] || $net in [dict values $gates]} {
                set touches 1
            }
        }
        if {$side eq "" && !$touches} {
            continue
        }
        error "[dict get $device name] joins [join [dict get $device nets] {, }], neither a side nor a dummy"
    }
    dict for {drain members} $sides {
        if {[llength $members] == 0} {
            error "no device has its drain on $drain"
        }
    }
    return $sides
}

proc hand::side_weight {members} {
    set total 0.0
    foreach device $members {
        set total [expr {$total + [dict get $device sizes weight]}]
    }
    return $total
}

# Node voltages of a subcircuit's resistors alone, every port held at 0, with currents fed in at nodes
proc hand::wiring {circuit feeds} {
    set ports [dict get $circuit ports]
    set names [dict create 0 0]
    set lines [list "* wiring alone" ".option rshunt=1e12"]
    set count 0
    foreach words [dict get $circuit elements] {
        if {[string index [lindex $words 0] 0] ne "r"} {
            continue
        }
        set ends {}
        foreach node [lrange $words 1 2] {
            if {![dict exists $names $node]} {
                dict set names $node n[dict size $names]
            }
            lappend ends [dict get $names $node]
        }
        lappend lines "r[incr count] [join $ends] [spice_number [lindex $words 3]]"
    }
    foreach port $ports {
        if {[dict exists $names $port]} {
            lappend lines "vport_$port [dict get $names $port] 0 0"
        }
    }

    set voltages {}
    set probes {}
    dict for {node current} $feeds {
        if {$node in $ports} {
            dict set voltages $node 0.0
        } elseif {![dict exists $names $node]} {
            error "node $node is reached by no resistor"
        } else {
            lappend lines "ifeed[incr count] 0 [dict get $names $node] $current"
            lappend probes $node
        }
    }
    if {[llength $probes] == 0} {
        return $voltages
    }

    lappend lines .control "set num_threads=1" op
    foreach node $probes {
        lappend lines "print v([dict get $names $node])"
    }
    lappend lines .endc .end
    set values [simulate [join $lines \n] "the wiring alone"]
    foreach node $probes {
        dict set voltages $node [printed $values "v([dict get $names $node])" "the wiring alone"]
    }
    return $voltages
}

# Current fed into the wiring at every drain and source node by each side's nominal current, split by width.
# The polarity is +1 for n-channel and -1 for p-channel, whose drains feed current into the drain wiring.
proc hand::feeds {sides currents polarity} {
    set feeds {}
    dict for {side members} $sides {
        set total [side_weight $members]
        foreach device $members {
            set current [expr {[dict get $currents $side] * [dict get $device sizes weight] / $total}]
            foreach {node sign} [list [dict get $device drain] -1 [dict get $device source] 1] {
                set before [expr {[dict exists $feeds $node] ? [dict get $feeds $node] : 0.0}]
                dict set feeds $node [expr {$before + $sign * $polarity * $current}]
            }
            if {![dict exists $feeds [dict get $device gate]]} {
                dict set feeds [dict get $device gate] 0.0
            }
        }
    }
    return $feeds
}

# Change of a side's current from its wiring alone, with the ports held, and the side's summed gm, gds
# and conductance into its source. Body pieces carry no current, so the body stays at its port.
proc hand::side_change {members voltages small polarity} {
    set change 0.0
    set gm 0.0
    set gds 0.0
    set gmbs 0.0
    foreach device $members {
        set name [dict get $device name]
        set vd [dict get $voltages [dict get $device drain]]
        set vg [dict get $voltages [dict get $device gate]]
        set vs [dict get $voltages [dict get $device source]]
        set one [dict get $small $name]
        set change [expr {$change + $polarity * ([dict get $one gm] * ($vg - $vs)
            + [dict get $one gds] * ($vd - $vs) - [dict get $one gmbs] * $vs)}]
        set gm [expr {$gm + [dict get $one gm]}]
        set gds [expr {$gds + [dict get $one gds]}]
        set gmbs [expr {$gmbs + [dict get $one gmbs]}]
    }
    return [dict create change $change gm $gm gds $gds source [expr {$gm + $gmbs + $gds}]]
}

# Devices of both sides with their wiring taken away, biased as in the bench. Returns the instance lines
# and the let lines that read each device's gm, gmbs and gds after an op.
proc hand::collapsed {sides model} {
    set lines {}
    set reads {}
    set index 0
    dict for {side members} $sides {
        foreach device $members {
            set instance xd[incr index]
            lappend lines "$instance [join [dict get $device nets]] $model [join [dict get $device instance]]"
            foreach key {gm gmbs gds} {
                lappend reads "let d${index}_$key = @m.$instance.m$model\[$key\]" "print d${index}_$key"
            }
        }
    }
    return [list $lines $reads]
}

# gm, gmbs and gds of every side device by its name, from the printed values of a collapsed run
proc hand::small_signal {sides values what} {
    set small {}
    set index 0
    dict for {side members} $sides {
        foreach device $members {
            incr index
            foreach key {gm gmbs gds} {
                dict set small [dict get $device name] $key [expr {abs([printed $values d${index}_$key $what])}]
            }
        }
    }
    return $small
}

# Capacitors between a port's pieces and any other node, summed by the port on the far side
# ("" for a node on none, such as the substrate)
proc hand::wiring_capacitance {circuit net} {
    set ports [dict get $circuit ports]
    set totals {}
    foreach words [dict get $circuit elements] {
        if {[string index [lindex $words 0] 0] ne "c"} {
            continue
        }
        set far [lmap node [lrange $words 1 2] {port_of $node $ports}]
        if {[llength [lsearch -all -exact $far $net]] != 1} {
            continue
        }
        set other [lindex [lsearch -all -inline -not -exact $far $net] 0]
        set before [expr {[dict exists $totals $other] ? [dict get $totals $other] : 0.0}]
        dict set totals $other [expr {$before + [spice_number [lindex $words 3]]}]
    }
    return $totals
}

# Agreement within a relative band plus an absolute floor, signs included
proc hand::near {hand measured tolerance floor} {
    set band [expr {$tolerance * abs($hand) + $floor}]
    return [dict create difference [expr {$measured - $hand}] band $band \
        agrees [expr {abs($measured - $hand) <= $band}]]
}

# The extracted figure that a row holds at the corner, reproduced by our own run of the deck on the same netlist
proc hand::reproduced {values row corner ours} {
    set theirs [corner_value $values $row $corner]
    if {abs(abs($ours) - $theirs) > 1e-3 * $theirs + 1e-4} {
        error "$row at $corner: our run of the deck on the extracted netlist gives [format %.6g $ours], the report $theirs; the netlist or the deck changed since signoff ran"
    }
    return $theirs
}

proc hand::verdict {agrees} {
    return [expr {$agrees ? "ok" : "MISMATCH"}]
}

# The pair's offset and drain capacitance
proc hand::pair {report} {
    variable spice
    variable paircell
    variable pairmodel
    variable pairdeck
    variable corner
    variable frequency
    variable offsetideal
    variable skew
    variable skewband
    variable wiringtolerance
    variable offsetfloor
    variable captolerance
    set values [file join [file dirname $report] spec values.csv]
    set extracted [file join [file dirname $report] netlists $paircell.spice]
    set schematic [file join $spice $paircell.spice]
    set agrees 1

    # Schematic: ideal matching, then a known shift on side A
    set ideal [printed [bench $pairdeck $schematic] offset_signed_mv "the schematic pair"]
    set ok [expr {abs($ideal) < $offsetideal}]
    set agrees [expr {$agrees && $ok}]
    puts [format "pair_offset schematic %s: %+.5f mV, bound %.2f mV: %s" $corner $ideal $offsetideal [verdict $ok]]

    set shifted [printed [bench $pairdeck $schematic [dict create skew [expr {$skew * 1e-3}]]] \
        offset_signed_mv "the schematic pair with a shift"]
    set moved [expr {$shifted - $ideal}]
    set ok [expr {abs($moved - $skew) <= $skewband}]
    set agrees [expr {$agrees && $ok}]
    puts [format "pair_offset sign %s: gate A lowered by %.1f mV moves the offset by %+.5f mV, band %.2f mV: %s" \
        $corner $skew $moved $skewband [verdict $ok]]

    # Extracted, by our own run of the deck
    report_figure $report spec.pair_offset
    report_figure $report spec.pair_cap
    set run [bench $pairdeck $extracted]
    set offset [printed $run offset_signed_mv "the extracted pair"]
    reproduced $values pair_offset $corner $offset
    reproduced $values pair_cap $corner [printed $run drain_cap_mismatch_pct "the extracted pair"]

    # Devices without wiring: small-signal values and drain capacitance
    set parameters [deck_parameters $pairdeck]
    foreach name {vcm vdrain itail} {
        set $name [deck_parameter $parameters $name $pairdeck]
    }
    set circuit [subckt $extracted $paircell]
    set sides [sides [devices $circuit $pairmodel] {da ga db gb} s]
    lassign [collapsed $sides $pairmodel] instances reads
    set deck [join [list "* $paircell devices without wiring" [kit_models] ".temp 27" \
        {*}$instances \
        "vga ga 0 $vcm" "vgb gb 0 $vcm" "vbody b 0 0" "itail s 0 $itail" \
        "vda da 0 dc $vdrain ac 0" "vdb db 0 dc $vdrain ac 0" \
        .control "set num_threads=1" op {*}$reads \
        "alter vda acmag = 1" "ac lin 1 $frequency $frequency" "let a_im = imag(i(vda))" "print a_im" \
        "alter vda acmag = 0" "alter vdb acmag = 1" "ac lin 1 $frequency $frequency" \
        "let b_im = imag(i(vdb))" "print b_im" .endc .end] \n]
    set devicerun [simulate $deck "the pair's devices"]
    set small [small_signal $sides $devicerun "the pair's devices"]

    # Offset estimate from the wiring: each side's current change over its gm
    set half [expr {$itail / 2.0}]
    set voltages [wiring $circuit [feeds $sides [dict create da $half db $half] 1]]
    set a [side_change [dict get $sides da] $voltages $small 1]
    set b [side_change [dict get $sides db] $voltages $small 1]
    set hand [expr {1e3 * ([dict get $b change] / [dict get $b gm] - [dict get $a change] / [dict get $a gm])}]
    set result [near $hand $offset $wiringtolerance $offsetfloor]
    set agrees [expr {$agrees && [dict get $result agrees]}]
    puts [format "pair_offset %s: extracted %+.5f mV, hand %+.5f mV from the wiring (%d + %d fingers), difference %+.5f mV, band %.5f mV: %s" \
        $corner $offset $hand [llength [dict get $sides da]] [llength [dict get $sides db]] \
        [dict get $result difference] [dict get $result band] [verdict [dict get $result agrees]]]

    # Drain capacitance: the devices' own plus every wiring capacitor on the net. The tail holds the
    # current, so a capacitor to s sends its current back through the driven side by that side's share.
    set pi [expr {acos(-1)}]
    set hands {}
    set conductance [expr {[dict get $a source] + [dict get $b source]}]
    foreach net {da db} side [list $a $b] figure {ca_ff cb_ff} current {a_im b_im} {
        set devices [expr {-[printed $devicerun $current "the pair's devices"] / (2 * $pi * $frequency)}]
        set wires 0.0
        dict for {other capacitance} [wiring_capacitance $circuit $net] {
            if {$other eq "s"} {
                set capacitance [expr {$capacitance * (1 - [dict get $side source] / $conductance)}]
            }
            set wires [expr {$wires + $capacitance}]
        }
        set handcap [expr {($devices + $wires) * 1e15}]
        lappend hands $handcap
        set measured [printed $run $figure "the extracted pair"]
        set result [compare $handcap $measured $captolerance]
        set agrees [expr {$agrees && [dict get $result agrees]}]
        puts [format "pair_cap %s: %s extracted %.3f fF, hand %.3f fF (devices %.3f + wiring %.3f), %+.2f %%, limit %.0f %%: %s" \
            $corner $net $measured $handcap [expr {$devices * 1e15}] [expr {$wires * 1e15}] \
            [expr {100 * [dict get $result deviation]}] [expr {100 * $captolerance}] [verdict [dict get $result agrees]]]
    }
    lassign $hands handa handb
    puts [format "pair_cap %s: mismatch extracted %.3f %%, hand %.3f %%" $corner \
        [printed $run drain_cap_mismatch_pct "the extracted pair"] [expr {200 * abs($handa - $handb) / ($handa + $handb)}]]
    return $agrees
}

# Output over input width of a mirror's subcircuit, with the finger count of each side
proc hand::finger_ratio {path cell model} {
    set sides [sides [devices [subckt $path $cell] $model] {din din dout din} s]
    set lengths {}
    foreach side {din dout} {
        foreach device [dict get $sides $side] {
            lappend lengths [dict get $device sizes l]
        }
    }
    if {[llength [lsort -unique -real $lengths]] != 1} {
        error "$path gives the mirror's devices lengths [lsort -unique -real $lengths], expected one"
    }
    set counts {}
    foreach side {din dout} {
        set fingers 0
        foreach device [dict get $sides $side] {
            incr fingers [expr {int([dict get $device sizes m] * [dict get $device sizes nf])}]
        }
        lappend counts $fingers
    }
    set ratio [expr {[side_weight [dict get $sides dout]] / [side_weight [dict get $sides din]]}]
    return [dict create ratio $ratio input [lindex $counts 0] output [lindex $counts 1]]
}

# The mirror's current ratio
proc hand::mirror {report} {
    variable spice
    variable vdd
    variable mirrorcell
    variable mirrormodel
    variable mirrordeck
    variable mirrorratio
    variable corner
    variable ratioideal
    variable wiringtolerance
    variable ratiofloor
    set values [file join [file dirname $report] spec values.csv]
    set extracted [file join [file dirname $report] netlists $mirrorcell.spice]
    set schematic [file join $spice $mirrorcell.spice]
    set agrees 1

    # Widths of the schematic
    set fingers [finger_ratio $schematic $mirrorcell $mirrormodel]
    set ok [expr {abs([dict get $fingers ratio] - $mirrorratio) < 1e-9}]
    set agrees [expr {$agrees && $ok}]
    puts [format "mirror_ratio widths: %d output over %d input fingers, width ratio %.6g, expected %d: %s" \
        [dict get $fingers output] [dict get $fingers input] [dict get $fingers ratio] $mirrorratio [verdict $ok]]

    # Schematic
    set ideal [printed [bench $mirrordeck $schematic] ratio_signed_pct "the schematic mirror"]
    set ok [expr {abs($ideal) < $ratioideal}]
    set agrees [expr {$agrees && $ok}]
    puts [format "mirror_ratio schematic %s: %+.5f %%, bound %.2f %%: %s" $corner $ideal $ratioideal [verdict $ok]]

    # Extracted, by our own run of the deck
    report_figure $report spec.mirror_ratio
    set measured [printed [bench $mirrordeck $extracted] ratio_signed_pct "the extracted mirror"]
    reproduced $values mirror_ratio $corner $measured

    # Devices without wiring, biased as in the bench
    set iin [deck_parameter [deck_parameters $mirrordeck] iin $mirrordeck]
    set circuit [subckt $extracted $mirrorcell]
    set sides [sides [devices $circuit $mirrormodel] {din din dout din} s]
    lassign [collapsed $sides $mirrormodel] instances reads
    set deck [join [list "* $mirrorcell devices without wiring" [kit_models] ".temp 27" \
        {*}$instances \
        "vin din sink 0" "iin sink 0 $iin" "eout dout 0 din 0 1" "vsource s 0 $vdd" "vbody b 0 $vdd" \
        .control "set num_threads=1" op {*}$reads .endc .end] \n]
    set small [small_signal $sides [simulate $deck "the mirror's devices"] "the mirror's devices"]

    # Error estimate from the wiring. The input current is held, so the gate and both drains move
    # together by what the input side needs, and the output follows by its own gm + gds.
    set ratio [expr {[side_weight [dict get $sides dout]] / [side_weight [dict get $sides din]]}]
    set voltages [wiring $circuit [feeds $sides [dict create din $iin dout [expr {$ratio * $iin}]] -1]]
    set in [side_change [dict get $sides din] $voltages $small -1]
    set out [side_change [dict get $sides dout] $voltages $small -1]
    set follow [expr {([dict get $out gm] + [dict get $out gds]) / ([dict get $in gm] + [dict get $in gds])}]
    set change [expr {[dict get $out change] - $follow * [dict get $in change]}]
    set hand [expr {100 * ($change / ($ratio * $iin) + $ratio / $mirrorratio - 1)}]
    set result [near $hand $measured $wiringtolerance $ratiofloor]
    set agrees [expr {$agrees && [dict get $result agrees]}]
    puts [format "mirror_ratio %s: extracted %+.5f %%, hand %+.5f %% from the wiring and widths, difference %+.5f %%, band %.5f %%: %s" \
        $corner $measured $hand [dict get $result difference] [dict get $result band] [verdict [dict get $result agrees]]]
    return $agrees
}

# R-2R ladder
namespace eval hand {
    variable r2rcell r2r_b5_d2
    variable r2rports {out b0 b1 b2 b3 b4 term dum sub}
    variable r2rdeck [file join $root benches r2r.sp]
    variable r2rbits 5
    variable r2rtemperature 27

    # Steps in LSB. The floor is 0.001 LSB because the kit's voltage coefficients, which the hand
    # solve leaves out, move a step by up to 0.0003 LSB. A run without wiring misses the extracted
    # ladder's 0.005 LSB step by 0.0049 LSB, three times the band there.
    variable r2rsteptolerance 0.1
    variable r2rstepfloor 0.001

    # Output in volts. The same coefficients bow the output by up to 0.03 % of its value, so 0.1 %
    # leaves room for them and still catches a gain error, which the steps cannot see. The floor
    # keeps a band at code 0, where both read 0 V.
    variable r2rvolttolerance 0.001
    variable r2rvoltfloor 1e-5

    variable kitresistors {continuous/models_resistors.spice rescap/sky130_fd_pr__model__res.model.spice}
    variable kitscope {}
}

source [file join $hand::root benches r2r_post.tcl]

# The kit's gauss and agauss at their mean, as at tt with the Monte Carlo switches off
namespace eval hand::tcl::mathfunc {
    proc kit_mean {args} {
        return [lindex $args 0]
    }
}

# Value of a SPICE expression. Names are looked up in scope, a dict of name to expression that is
# evaluated on demand. Every node voltage v(...) reads as 0, which drops the kit's voltage coefficients.
proc hand::spice_value {text scope {seen {}}} {
    set rest [string tolower $text]
    set tcl {}
    set quote 0
    while {[set rest [string trimleft $rest]] ne ""} {
        if {[regexp {^((?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?[a-z]*)(.*)$} $rest -> number rest]} {
            append tcl [spice_number $number]
        } elseif {[regexp {^([a-z_][a-z0-9_]*)\s*\((.*)$} $rest -> function rest]} {
            if {$function eq "v"} {
                if {![regexp {^[^()]*\)(.*)$} $rest -> rest]} {
                    error "'$text' has an unclosed v("
                }
                append tcl 0.0
            } elseif {$function in {gauss agauss}} {
                append tcl "kit_mean("
            } elseif {$function in {max min abs sqrt log exp tanh pow}} {
                append tcl "$function\("
            } else {
                error "'$text' calls $function, which the hand calculation does not know"
            }
        } elseif {[regexp {^([a-z_][a-z0-9_]*)(.*)$} $rest -> name rest]} {
            if {$name in $seen} {
                error "$name is defined by itself"
            }
            if {![dict exists $scope $name]} {
                error "'$text' uses $name, which is not defined"
            }
            append tcl "([spice_value [dict get $scope $name] $scope [linsert $seen end $name]])"
        } elseif {[regexp {^(\*\*|[-+*/(),])(.*)$} $rest -> symbol rest]} {
            append tcl $symbol
        } elseif {[regexp {^([{}'])(.*)$} $rest -> symbol rest]} {
            if {$symbol eq "'"} {
                set symbol [expr {$quote ? ")" : "("}]
                set quote [expr {!$quote}]
            }
            append tcl [string map {\{ ( \} )} $symbol]
        } else {
            error "'$text' cannot be read at '$rest'"
        }
    }
    if {[catch {namespace eval ::hand [list expr $tcl]} value]} {
        error "'$text' cannot be evaluated: $value"
    }
    return [expr {double($value)}]
}

# Statements of a SPICE text, lower case, continuations joined and comments dropped
proc hand::statements {text} {
    set statements {}
    foreach line [split $text \n] {
        set line [string trim [regsub {;.*$} [string tolower $line] {}]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $statements]} {
            lset statements end "[lindex $statements end] [string range $line 1 end]"
        } else {
            lappend statements $line
        }
    }
    return $statements
}

# name = value pairs of a statement's text, each value running up to the next name
proc hand::assignments {text} {
    set matches [regexp -all -indices -inline {([a-z_][a-z0-9_]*)\s*=(?!=)} $text]
    set count [expr {[llength $matches] / 2}]
    set pairs {}
    for {set index 0} {$index < $count} {incr index} {
        set equals [lindex $matches [expr {2 * $index}] 1]
        set name [string range $text {*}[lindex $matches [expr {2 * $index + 1}]]]
        set stop end
        if {$index + 1 < $count} {
            set stop [expr {[lindex $matches [expr {2 * $index + 2}] 0] - 1}]
        }
        set value [string trim [string range $text [expr {$equals + 1}] $stop]]
        if {$value eq ""} {
            error "'$text' gives no value to $name"
        }
        lappend pairs $name $value
    }
    return $pairs
}

# The kit's parameters at tt: the .param lines of the tt section and of the parameter and global files it includes
proc hand::kit_scope {} {
    variable kitscope
    if {[dict size $kitscope]} {
        return $kitscope
    }
    set scope {}
    foreach line [split [kit_models] \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".param"} {
            set scope [dict merge $scope [assignments [string range [string tolower [string trim $line]] 6 end]]]
        } elseif {$first eq ".include" && [regexp {^(parameters_.*|models_global)\.spice$} [file tail [lindex $words 1]]]} {
            foreach statement [statements [read_text [lindex $words 1] "kit parameters"]] {
                if {[string match ".param*" $statement]} {
                    set scope [dict merge $scope [assignments [string range $statement 6 end]]]
                }
            }
        }
    }
    foreach name {sw_sky130_fd_pr__res_xhigh_po_rs sw_poly_head_res sw_polycd mc_mm_switch} {
        if {![dict exists $scope $name]} {
            error "the kit's tt section defines no $name"
        }
    }
    set kitscope $scope
    return $scope
}

# Header parameters and statements of one subcircuit of the kit's resistor files
proc hand::kit_subckt {name} {
    variable kitresistors
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    foreach file $kitresistors {
        set path [file join $::env(PDK_ROOT) sky130A libs.tech combined $file]
        set inside 0
        set body {}
        foreach statement [statements [read_text $path "kit resistor models"]] {
            set words [regexp -all -inline {\S+} $statement]
            if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $name} {
                set inside 1
                set header [assignments $statement]
            } elseif {$inside && [lindex $words 0] eq ".ends"} {
                return [dict create header $header body $body]
            } elseif {$inside} {
                lappend body $statement
            }
        }
    }
    error "no kit subcircuit $name in $kitresistors"
}

# Resistance of one kit resistor from its model's equations at tt, between its first two terminals.
# The kit's voltage coefficients (body field and substrate bias) are left out, since v() reads as 0.
proc hand::kit_resistance {model parameters temperature} {
    set subckt [kit_subckt $model]
    set scope [dict merge [kit_scope] [dict get $subckt header] $parameters]
    set resistors {}
    set models {}
    set inner {}
    foreach statement [dict get $subckt body] {
        set words [regexp -all -inline {\S+} $statement]
        set first [lindex $words 0]
        if {$first eq ".param"} {
            set scope [dict merge $scope [assignments [string range $statement 6 end]]]
        } elseif {$first eq ".model" && [lindex $words 2] eq "r"} {
            dict set models [lindex $words 1] [assignments [join [lrange $words 3 end]]]
        } elseif {[string index $first 0] eq "r"} {
            lappend resistors [lrange $words 0 3] [assignments [join [lrange $words 4 end]]]
        } elseif {[string index $first 0] eq "x" && [string match sky130_fd_pr__res_* [lindex $words 4]]} {
            lappend inner $words
        }
    }

    # a wrapper of one inner resistor, such as a fixed width
    if {[llength $resistors] == 0 && [llength $inner] == 1} {
        set words [lindex $inner 0]
        set values {}
        foreach {name value} [assignments [join [lrange $words 5 end]]] {
            dict set values $name [spice_value $value $scope]
        }
        return [kit_resistance [lindex $words 4] $values $temperature]
    }

    # the series path from r0 to r1
    set total 0.0
    set node r0
    set used {}
    while {$node ne "r1"} {
        set found 0
        foreach {element values} $resistors {
            lassign $element name one two kind
            if {$one ne $node && $two ne $node || $name in $used} {
                continue
            }
            set found 1
            lappend used $name
            set node [expr {$one eq $node ? $two : $one}]
            if {![dict exists $values r] || ![dict exists $models $kind]} {
                error "$model: $name has no r or no model $kind"
            }
            set ohms [spice_value [dict get $values r] $scope]
            set card [dict get $models $kind]
            set coefficients {}
            foreach key {tc1 tc2 tnom} {
                if {![dict exists $card $key]} {
                    error "$model: model $kind gives no $key"
                }
                dict set coefficients $key [spice_value [dict get $card $key] $scope]
            }
            # ngspice 45 runs the xhigh_po body as a behavioral resistor and applies no temperature
            # coefficient to it. At 27 C that moves every unit alike by 0.5 %, which the DNL does not see.
            dict with coefficients {}
            set rise [expr {$temperature - $tnom}]
            set total [expr {$total + $ohms * (1 + $tc1 * $rise + $tc2 * $rise * $rise)}]
            break
        }
        if {!$found} {
            error "$model: no series path of resistors from r0 to r1"
        }
    }
    if {[llength $used] != [llength $resistors] / 2} {
        error "$model: [expr {[llength $resistors] / 2 - [llength $used]}] resistors lie off the path from r0 to r1"
    }
    return $total
}

# The ladder's resistors as {name node node ohms}: kit units by their model and wiring resistors as written
proc hand::ladder_resistors {circuit temperature} {
    set resistors {}
    set units {}
    foreach words [dict get $circuit elements] {
        set name [lindex $words 0]
        switch -glob -- $name {
            c* {
                continue
            }
            r* {
                if {[llength $words] != 4 || [catch {spice_number [lindex $words 3]} ohms] || $ohms <= 0} {
                    error "cannot read the wiring resistor '[join $words]'"
                }
                lappend resistors [list $name [lindex $words 1] [lindex $words 2] $ohms]
            }
            x* {
                set at [lsearch -regexp $words =]
                set at [expr {$at < 0 ? [llength $words] : $at}]
                set model [lindex $words $at-1]
                if {![string match sky130_fd_pr__res_xhigh_po* $model] || $at != 5} {
                    error "'[join $words]' is not a res_xhigh_po unit with three terminals"
                }
                set parameters {}
                set count 1.0
                foreach word [lrange $words $at end] {
                    if {![regexp {^(l|w|m|mult)=(.+)$} $word -> key value] || [catch {spice_number $value} value]} {
                        error "cannot read '$word' of $name"
                    }
                    if {$key eq "m"} {
                        set count $value
                    } else {
                        dict set parameters $key $value
                    }
                }
                if {![dict exists $parameters l]} {
                    error "$name gives no l"
                }
                set key [list $model $parameters]
                if {![dict exists $units $key]} {
                    dict set units $key [kit_resistance $model $parameters $temperature]
                }
                lappend resistors [list $name [lindex $words 1] [lindex $words 2] \
                    [expr {[dict get $units $key] / $count}]]
            }
            default {
                error "'[join $words]' is neither a unit, a wiring resistor nor a capacitor"
            }
        }
    }
    return [dict create resistors $resistors units $units]
}

# Voltage of one node of a resistor network for each case, a case being a dict of held node voltages.
# Only the probe's part of the network, cut at the held nodes, is solved.
proc hand::network {resistors cases probe} {
    set held [dict keys [lindex $cases 0]]
    if {$probe in $held} {
        return [lmap case $cases {dict get $case $probe}]
    }

    # nodes that the probe reaches without crossing a held node
    set reach [dict create $probe 0]
    set queue [list $probe]
    set touches {}
    while {[llength $queue]} {
        set node [lindex $queue 0]
        set queue [lrange $queue 1 end]
        foreach resistor $resistors {
            lassign $resistor name one two
            if {$one ne $node && $two ne $node} {
                continue
            }
            set other [expr {$one eq $node ? $two : $one}]
            if {$other in $held} {
                dict set touches $other 1
            } elseif {![dict exists $reach $other]} {
                dict set reach $other [dict size $reach]
                lappend queue $other
            }
        }
    }
    if {[dict size $touches] == 0} {
        error "node $probe reaches no held node"
    }

    # nodal equations, one right-hand column per case
    set size [dict size $reach]
    set width [expr {$size + [llength $cases]}]
    set matrix [lrepeat $size [lrepeat $width 0.0]]
    foreach resistor $resistors {
        lassign $resistor name one two ohms
        set conductance [expr {1.0 / $ohms}]
        foreach {here there} [list $one $two $two $one] {
            if {![dict exists $reach $here]} {
                continue
            }
            set row [dict get $reach $here]
            lset matrix $row $row [expr {[lindex $matrix $row $row] + $conductance}]
            if {[dict exists $reach $there]} {
                set column [dict get $reach $there]
                lset matrix $row $column [expr {[lindex $matrix $row $column] - $conductance}]
            } elseif {$there in $held} {
                set column $size
                foreach case $cases {
                    lset matrix $row $column [expr {[lindex $matrix $row $column] + $conductance * [dict get $case $there]}]
                    incr column
                }
            }
        }
    }

    # Gaussian elimination with partial pivoting
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row $pivot} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $pivot]) > abs([lindex $matrix $best $pivot])} {
                set best $row
            }
        }
        if {abs([lindex $matrix $best $pivot]) < 1e-18} {
            error "the network around $probe is singular"
        }
        if {$best != $pivot} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $best]
            lset matrix $best $swap
        }
        set top [lindex $matrix $pivot]
        set lead [lindex $top $pivot]
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            set line [lindex $matrix $row]
            set factor [expr {[lindex $line $pivot] / $lead}]
            if {$factor == 0} {
                continue
            }
            for {set column $pivot} {$column < $width} {incr column} {
                lset line $column [expr {[lindex $line $column] - $factor * [lindex $top $column]}]
            }
            lset matrix $row $line
        }
    }
    set target [dict get $reach $probe]
    set volts {}
    for {set case 0} {$case < [llength $cases]} {incr case} {
        set solution [lrepeat $size 0.0]
        for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
            set line [lindex $matrix $row]
            set sum [lindex $line [expr {$size + $case}]]
            for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
                set sum [expr {$sum - [lindex $line $column] * [lindex $solution $column]}]
            }
            lset solution $row [expr {$sum / [lindex $line $row]}]
        }
        lappend volts [lindex $solution $target]
    }
    return $volts
}

# Held port voltages of the bench for every code: bits high at vh, the rest at 0
proc hand::ladder_cases {ports bits high} {
    set cases {}
    for {set code 0} {$code < 2 ** $bits} {incr code} {
        set case {}
        foreach port $ports {
            if {[regexp {^b([0-9]+)$} $port -> bit]} {
                dict set case $port [expr {($code >> $bit) & 1 ? $high : 0.0}]
            } elseif {$port ne "out"} {
                dict set case $port 0.0
            }
        }
        dict set case 0 0.0
        lappend cases $case
    }
    return $cases
}

# Measured against hand values item by item, each within near's band. The worst is the item with
# the largest share of its band, the first of equal ones, and misses lists every item outside.
proc hand::worst_near {hands measured tolerance floor} {
    if {$floor <= 0} {
        error "the floor $floor leaves no band at a hand value of 0"
    }
    if {[llength $hands] == 0 || [llength $hands] != [llength $measured]} {
        error "[llength $measured] measured values against [llength $hands] hand values"
    }
    set worst {}
    set misses {}
    set index 0
    foreach hand $hands value $measured {
        foreach {what number} [list "hand value" $hand "measured value" $value] {
            if {![string is double -strict $number]} {
                error "$what '$number' of item $index is not a number"
            }
        }
        set result [near $hand $value $tolerance $floor]
        set share [expr {abs([dict get $result difference]) / [dict get $result band]}]
        if {![dict get $result agrees]} {
            lappend misses $index
        }
        if {$worst eq "" || $share > [dict get $worst share]} {
            set worst [dict merge $result [dict create index $index share $share hand $hand measured $value]]
        }
        incr index
    }
    return [dict create agrees [expr {[llength $misses] == 0}] misses $misses worst $worst]
}

# The ladder's DNL steps and output from the extracted resistors against the bench's tt run, code by code
proc hand::r2r {report} {
    variable r2rcell
    variable r2rports
    variable r2rdeck
    variable r2rbits
    variable r2rtemperature
    variable r2rsteptolerance
    variable r2rstepfloor
    variable r2rvolttolerance
    variable r2rvoltfloor
    variable corner
    set folder [file dirname $report]
    set row r2r_dnl

    # Simulated, and the same run as the report's figure
    report_figure $report spec.$row
    set pairs [r2r::codes [file join $folder spec r2r $corner run.log]]
    set simulated [dnl::compute $pairs rising]
    set reported [corner_value [file join $folder spec values.csv] $row $corner]
    if {abs([dict get $simulated worst] - $reported) > 1e-5 * $reported + 1e-9} {
        error "$row at $corner: the run log gives [format %.6g [dict get $simulated worst]], the report $reported; the log is from another run"
    }
    set output [lmap {code value} [lsort -stride 2 -integer -index 0 $pairs] {expr {double($value)}}]

    # Hand: the extracted resistors solved at every code
    set circuit [subckt [file join $folder netlists $r2rcell.spice] $r2rcell]
    if {[dict get $circuit ports] ne $r2rports} {
        error "$r2rcell has ports [dict get $circuit ports], expected $r2rports"
    }
    set ladder [ladder_resistors $circuit $r2rtemperature]
    set high [deck_parameter [deck_parameters $r2rdeck] vh $r2rdeck]
    set volts [network [dict get $ladder resistors] [ladder_cases $r2rports $r2rbits $high] out]
    set handpairs {}
    foreach value $volts {
        lappend handpairs [expr {[llength $handpairs] / 2}] $value
    }
    set hand [dnl::compute $handpairs rising]
    set units [dict values [dict get $ladder units]]
    set wiring [llength [lsearch -all -index 0 -glob [dict get $ladder resistors] r*]]
    puts [format "r2r_dnl %s: extracted %.5f LSB at code %d, hand %.5f LSB at code %d (units of %s ohm, %d wiring resistors)" \
        $corner [dict get $simulated worst] [dict get $simulated worstcode] [dict get $hand worst] \
        [dict get $hand worstcode] [join [lmap unit $units {format %.1f $unit}] {, }] $wiring]

    # Steps
    set steps [worst_near [dict get $hand steps] [dict get $simulated steps] $r2rsteptolerance $r2rstepfloor]
    foreach code [dict get $steps misses] {
        set ours [lindex [dict get $hand steps] $code]
        set theirs [lindex [dict get $simulated steps] $code]
        puts [format "r2r_dnl %s step %d to %d: extracted %+.5f LSB, hand %+.5f LSB, difference %+.5f LSB: MISMATCH" \
            $corner $code [expr {$code + 1}] $theirs $ours [expr {$theirs - $ours}]]
    }
    set worst [dict get $steps worst]
    set code [dict get $worst index]
    puts [format "r2r_dnl %s steps: worst at code %d to %d, extracted %+.5f LSB, hand %+.5f LSB, difference %+.5f LSB, band %.5f LSB (%.0f %% + %.3f LSB), %d of %d outside: %s" \
        $corner $code [expr {$code + 1}] [dict get $worst measured] [dict get $worst hand] \
        [dict get $worst difference] [dict get $worst band] [expr {100 * $r2rsteptolerance}] $r2rstepfloor \
        [llength [dict get $steps misses]] [llength [dict get $hand steps]] [verdict [dict get $steps agrees]]]

    # Output voltage
    set outputs [worst_near $volts $output $r2rvolttolerance $r2rvoltfloor]
    foreach code [dict get $outputs misses] {
        puts [format "r2r_out %s code %d: extracted %.4f mV, hand %.4f mV, difference %+.4f mV: MISMATCH" \
            $corner $code [expr {1e3 * [lindex $output $code]}] [expr {1e3 * [lindex $volts $code]}] \
            [expr {1e3 * ([lindex $output $code] - [lindex $volts $code])}]]
    }
    set worst [dict get $outputs worst]
    puts [format "r2r_out %s: worst at code %d, extracted %.4f mV, hand %.4f mV, difference %+.4f mV, band %.4f mV (%.2f %% + %.3f mV), %d of %d outside: %s" \
        $corner [dict get $worst index] [expr {1e3 * [dict get $worst measured]}] [expr {1e3 * [dict get $worst hand]}] \
        [expr {1e3 * [dict get $worst difference]}] [expr {1e3 * [dict get $worst band]}] \
        [expr {100 * $r2rvolttolerance}] [expr {1e3 * $r2rvoltfloor}] \
        [llength [dict get $outputs misses]] [llength $volts] [verdict [dict get $outputs agrees]]]

    return [expr {[dict get $steps agrees] && [dict get $outputs agrees]}]
}

proc hand::main {arguments} {
    variable root
    set checks {ron cap pair mirror r2r}
    if {[llength $arguments] < 1 || [lindex $arguments 0] ni $checks || [llength $arguments] > 2} {
        error "usage: hand.tcl ron|cap|pair|mirror|r2r ?report.json?"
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
