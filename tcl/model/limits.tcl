# Voltages across the 5 V devices and MiM capacitors of a block, from ngspice transients

namespace eval limits {
    # largest allowed figure in V, from the kit's 5.0V/10.5V FET and MiM pages
    variable maximum {vgs 5.5 vgd 5.5 vds 11.0 vbs 5.5 mim 5.0}

    # figures by device kind
    variable figures {nmos {vgs vgd vds vbs} pmos {vgs vgd vds vbs} mim {mim}}

    variable models {
        sky130_fd_pr__nfet_g5v0d10v5 nmos
        sky130_fd_pr__pfet_g5v0d10v5 pmos
        sky130_fd_pr__cap_mim_m3_1 mim
        sky130_fd_pr__cap_mim_m3_2 mim
    }

    # Models that none of the limits apply to. Anything else that is neither
    # listed nor a subcircuit of the netlist stops the reader, so a device
    # cannot drop out of the check unnoticed.
    variable ignored {sky130_fd_sc_* sky130_fd_pr__nfet_01v8* sky130_fd_pr__pfet_01v8* sky130_fd_pr__res_*}
}

# Netlist reading

# Statements of a SPICE text in lower case, continuations joined and comments dropped
proc limits::statements {text} {
    set statements {}
    foreach line [split [string tolower $text] \n] {
        regsub {\s[$;].*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $statements]} {
                error "limits: continuation line '$line' has nothing to continue"
            }
            lset statements end "[lindex $statements end] [string range $line 1 end]"
            continue
        }
        lappend statements $line
    }
    return $statements
}

# Words of a statement. Braced and quoted expressions stay whole, and
# "w = 1" becomes "w=1".
proc limits::words {statement} {
    regsub -all {\s*=\s*} $statement = statement
    return [regexp -all -inline {(?:\{[^\}]*\}|'[^']*'|[^\s\{\}'])+} $statement]
}

proc limits::parameter {word} {
    return [expr {[string first = $word] >= 0}]
}

# a value in a SPICE line, with or without a scale suffix
proc limits::value {word} {
    return [regexp {^([-+]?([0-9]+\.?[0-9]*|\.[0-9]+)(e[-+]?[0-9]+)?[a-z]*|\{.*\}|'.*')$} $word]
}

# kind of a model: nmos, pmos, mim, ignored, or empty when unknown
proc limits::kind {model} {
    variable models
    variable ignored
    if {[dict exists $models $model]} {
        return [dict get $models $model]
    }
    foreach pattern $ignored {
        if {[string match $pattern $model]} {
            return ignored
        }
    }
    return ""
}

# Subcircuits of a netlist text: dict name -> ports, body (list of word
# lists) and the global nodes. Elements outside every subcircuit belong to
# a deck, not to the block, and are not kept.
proc limits::parse {text} {
    set cells {}
    set globals {}
    set current ""
    foreach statement [statements $text] {
        set words [words $statement]
        set first [lindex $words 0]
        switch -- $first {
            .subckt {
                if {$current ne ""} {
                    error "limits: subcircuit [lindex $words 1] is defined inside $current"
                }
                set current [lindex $words 1]
                if {$current eq ""} {
                    error "limits: a .subckt line gives no name"
                }
                if {[dict exists $cells $current]} {
                    error "limits: subcircuit $current is defined twice"
                }
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {$word eq "params:" || [parameter $word]} {
                        break
                    }
                    lappend ports $word
                }
                set body {}
            }
            .ends {
                if {$current eq ""} {
                    error "limits: .ends outside any subcircuit"
                }
                dict set cells $current [dict create ports $ports body $body]
                set current ""
            }
            .global {
                lappend globals {*}[lrange $words 1 end]
            }
            default {
                if {$current ne "" && [string index $first 0] ne "."} {
                    lappend body $words
                }
            }
        }
    }
    if {$current ne ""} {
        error "limits: subcircuit $current has no .ends"
    }
    return [dict create cells $cells globals $globals]
}

# Nodes and model of an instance line, its parameters left out
proc limits::instance_words {words} {
    set kept {}
    foreach word [lrange $words 1 end] {
        if {$word eq "params:"} {
            break
        }
        if {![parameter $word]} {
            lappend kept $word
        }
    }
    return [list [lrange $kept 0 end-1] [lindex $kept end]]
}

# Nodes of an instance at the top of a deck and the subcircuit it places,
# as a list {nodes subcircuit}. The deck's first line is its title.
proc limits::instance {deck name} {
    set name [string tolower $name]
    set found {}
    set inside 0
    foreach statement [statements [join [lrange [split $deck \n] 1 end] \n]] {
        set words [words $statement]
        switch -- [lindex $words 0] {
            .subckt {
                set inside 1
            }
            .ends {
                set inside 0
            }
            default {
                if {!$inside && [lindex $words 0] eq $name} {
                    lappend found [instance_words $words]
                }
            }
        }
    }
    if {[llength $found] != 1} {
        error "limits: the deck has [llength $found] lines of instance $name, expected 1"
    }
    return [lindex $found 0]
}

# Every 5 V MOS and MiM capacitor of subcircuit top, placed as instance in a
# deck that connects its ports to nodes. Each device is a dict of name,
# kind, model and nodes (d g s b, or top bot), the nodes given as ngspice
# vector names, 0 for ground. A device with m= is one device.
proc limits::devices {text top instance nodes} {
    set netlist [parse $text]
    set cells [dict get $netlist cells]
    set top [string tolower $top]
    if {![dict exists $cells $top]} {
        error "limits: the netlist has no subcircuit $top"
    }
    set ports [dict get $cells $top ports]
    if {[llength $nodes] != [llength $ports]} {
        error "limits: instance $instance connects [llength $nodes] nodes to the [llength $ports] ports of $top"
    }
    set map {}
    foreach port $ports node $nodes {
        set node [string tolower $node]
        dict set map $port [expr {$node eq "gnd" ? "0" : $node}]
    }
    set devices {}
    expand $cells [dict get $netlist globals] $top [string tolower $instance] $map devices
    if {![llength $devices]} {
        error "limits: $top has no 5 V MOS and no MiM capacitor"
    }
    return $devices
}

proc limits::expand {cells globals cell path map listname {depth 0}} {
    upvar $listname devices
    if {$depth > 100} {
        error "limits: $path is nested more than 100 levels deep, so $cell places itself"
    }
    foreach words [dict get $cells $cell body] {
        set element [lindex $words 0]
        set name $path.$element
        set letter [string index $element 0]

        # nodes and model by element letter
        switch -- $letter {
            x {
                lassign [instance_words $words] locals model
            }
            m {
                set locals [lrange $words 1 4]
                set model [lindex $words 5]
            }
            r - c - l {
                set locals [lrange $words 1 2]
                set model ""
                foreach word [lrange $words 3 end] {
                    if {![parameter $word] && ![value $word]} {
                        set model $word
                        break
                    }
                }
                if {$model eq ""} {
                    continue
                }
            }
            v - i - b - e - f - g - h - k - t {
                continue
            }
            default {
                set locals {}
                set model ""
                foreach word [lrange $words 1 end] {
                    if {![parameter $word] && ![value $word]} {
                        set model $word
                    }
                }
            }
        }

        # vector names of the nodes
        set vectors {}
        foreach node $locals {
            if {[dict exists $map $node]} {
                lappend vectors [dict get $map $node]
            } elseif {$node in {0 gnd}} {
                lappend vectors 0
            } elseif {$node in $globals} {
                lappend vectors $node
            } else {
                lappend vectors $path.$node
            }
        }

        # A subcircuit named like a kit device is that device.
        set kind [kind $model]
        if {$letter eq "x" && $kind ni {nmos pmos mim} && [dict exists $cells $model]} {
            set ports [dict get $cells $model ports]
            if {[llength $ports] != [llength $vectors]} {
                error "limits: $name connects [llength $vectors] nodes to the [llength $ports] ports of $model"
            }
            set inner {}
            foreach port $ports vector $vectors {
                dict set inner $port $vector
            }
            expand $cells $globals $model $name $inner devices [expr {$depth + 1}]
            continue
        }

        switch -- $kind {
            "" {
                error "limits: $name is of model '$model', which is neither a known device nor a subcircuit of the netlist"
            }
            ignored {
                continue
            }
            mim {
                set terminals {top bot}
            }
            default {
                set terminals {d g s b}
            }
        }
        if {$letter ni {x m c}} {
            error "limits: $name is of model $model but is no instance line"
        }
        if {[llength $vectors] != [llength $terminals]} {
            error "limits: $name of model $model has [llength $vectors] terminals, expected [llength $terminals]"
        }
        set nodes {}
        foreach terminal $terminals vector $vectors {
            dict set nodes $terminal $vector
        }
        lappend devices [dict create name $name kind $kind model $model nodes $nodes]
    }
}

# Control lines

# A node in an ngspice expression. The name is quoted so that nodes named
# like the operators (ne, or, and) or holding dots and brackets still parse.
proc limits::probe {node} {
    if {$node eq "0"} {
        return 0
    }
    if {[string first \" $node] >= 0} {
        error "limits: node $node cannot be quoted for ngspice"
    }
    return "v(\"$node\")"
}

# Waveform of each figure of a device, as ngspice expressions. The reverse
# body bias is the larger of the two junctions, max(a, c) being written as
# (a + c + |a - c|) / 2 because ngspice has no elementwise max.
proc limits::expressions {device} {
    set nodes [dict get $device nodes]
    if {[dict get $device kind] eq "mim"} {
        return [list mim "abs([probe [dict get $nodes top]] - [probe [dict get $nodes bot]])"]
    }
    foreach terminal {d g s b} {
        set $terminal [probe [dict get $nodes $terminal]]
    }
    set figures [list vgs "abs($g - $s)" vgd "abs($g - $d)" vds "abs($d - $s)"]
    if {[dict get $device kind] eq "nmos"} {
        lappend figures vbs "($s + $d - 2 * $b + abs($s - $d)) / 2"
    } else {
        lappend figures vbs "(2 * $b - $s - $d + abs($d - $s)) / 2"
    }
    return $figures
}

proc limits::tag {tag} {
    if {![regexp {^[a-z][a-z0-9]*$} $tag]} {
        error "limits: tag '$tag' is not a lower-case word"
    }
}

# Lines for the .control section after a transient: the largest of every
# figure and its time, echoed as "limits TAG INDEX FIGURE VALUE TIME", the
# index counting devices from 1. The time is the first at which the largest
# value is reached, every other time point being pushed out to 1e30 s. Each
# piece of a run gets a tag of its own.
# A node that ngspice does not have leaves the value undefined, and echo
# then prints a line short of its value, which the reader refuses.
proc limits::lines {devices tag} {
    tag $tag
    set lines {}
    set index 0
    foreach device $devices {
        incr index
        foreach {figure expression} [expressions $device] {
            set value limv_${tag}_${index}_$figure
            set time limt_${tag}_${index}_$figure
            lappend lines "let $value = vecmax($expression)" \
                "let $time = vecmin(time + 1e30 * (($expression) lt $value))" \
                "echo limits $tag $index $figure \$&$value \$&$time"
        }
    }
    return $lines
}

# Output reading

proc limits::number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# The largest of every figure in the output of one piece: dict figure ->
# value, device, time. Every device must have a line for each of its
# figures, and every line must read.
proc limits::read {output devices tag} {
    variable figures
    tag $tag
    set count [llength $devices]
    set found {}
    foreach line [split $output \n] {
        set line [string trim $line]

        # errors that name a figure of this piece
        if {[regexp "(limv|limt)_${tag}_(\[0-9\]+)_(\[a-z\]+)" $line -> - index figure]
                && [regexp -nocase {error} $line]} {
            set device [expr {$index >= 1 && $index <= $count ? [dict get [lindex $devices $index-1] name] : "device $index"}]
            error "limits: ngspice could not compute $figure of $device: $line"
        }

        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "limits" || [lindex $words 1] ne $tag} {
            continue
        }
        if {[llength $words] != 6} {
            error "limits: cannot read '$line'"
        }
        lassign $words - - index figure value time
        if {![regexp {^[1-9][0-9]*$} $index] || $index > $count} {
            error "limits: '$line' names device $index of $count"
        }
        set device [lindex $devices $index-1]
        if {$figure ni [dict get $figures [dict get $device kind]]} {
            error "limits: '$line' gives $figure for [dict get $device name], a [dict get $device kind] device"
        }
        if {![number $value] || ![number $time] || $time < 0} {
            error "limits: cannot read '$line'"
        }
        if {[dict exists $found $index $figure]} {
            error "limits: $figure of [dict get $device name] is given twice in piece $tag"
        }
        dict set found $index $figure [list $value $time]
    }

    # Devices are taken in netlist order, so the first of equal values wins.
    set result {}
    set index 0
    foreach device $devices {
        incr index
        foreach figure [dict get $figures [dict get $device kind]] {
            if {![dict exists $found $index $figure]} {
                error "limits: piece $tag has no $figure line for [dict get $device name]"
            }
            lassign [dict get $found $index $figure] value time
            if {![dict exists $result $figure] || $value > [dict get $result $figure value]} {
                dict set result $figure [dict create value [expr {double($value)}] \
                    device [dict get $device name] time [expr {double($time)}]]
            }
        }
    }
    return $result
}

# The largest of every figure over several pieces, given as a dict piece ->
# result of read; each figure's dict gains the piece it came from.
proc limits::merge {pieces} {
    if {![dict size $pieces]} {
        error "limits: no pieces to merge"
    }
    set expected [lsort [dict keys [lindex [dict values $pieces] 0]]]
    set merged {}
    dict for {piece result} $pieces {
        if {[lsort [dict keys $result]] ne $expected} {
            error "limits: piece $piece gives the figures [lsort [dict keys $result]], expected $expected"
        }
        dict for {figure worst} $result {
            if {![dict exists $merged $figure] || [dict get $worst value] > [dict get $merged $figure value]} {
                dict set merged $figure [dict replace $worst piece $piece]
            }
        }
    }
    return $merged
}

# Figures of a result past their maximum, in the order of the maximum table
proc limits::over {result} {
    variable maximum
    dict for {figure -} $result {
        if {![dict exists $maximum $figure]} {
            error "limits: no maximum for figure '$figure'"
        }
    }
    set over {}
    dict for {figure limit} $maximum {
        if {[dict exists $result $figure] && [dict get $result $figure value] > $limit} {
            lappend over $figure
        }
    }
    return $over
}
