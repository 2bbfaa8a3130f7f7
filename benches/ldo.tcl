#!/usr/bin/env tclsh
# ldo bench: loop gain of the LDO, broken at its sense line, at three DC loads with C_DEC alone and with both C_S

source [file join [file dirname [file normalize [info script]]] pulser.tcl]

namespace eval ldo {
    # capacitor loads by name: C_DEC alone, then C_DEC and both C_S, which
    # are tied to vddr through their charge switches while the phases are idle
    variable caps {dec 0 all 1}
    variable codes {0 31}

    # DC loads drawn from vout in uA, and the top code's average load at
    # 1 MHz, where tau is read with C_DEC alone
    variable loads {0 100 1000}
    variable average 70

    # the walk to each load in us: a ramp, then a hold of many loop time constants
    variable ramp 0.5
    variable hold 2

    # how far an operating point may sit from the ladder relation, and from
    # the walk's state at its load, in V
    variable away 0.5
    variable drift 0.005
}

# The deck without control lines: the LDO alone with its loads on vout and
# the two injections at the break between vout and sense, a voltage source
# in series and a current source into sense. The control lines pick which
# one carries the AC signal. The DC load is a current source, walked up by
# a PWL in the transient and set by alter for the operating points.
proc ldo::deck {header netlist vdd {nodesets {}}} {
    set spice [file join $pulser::root build spice]
    set lines [list "* LDO loop gain" ".include $header" ".include $netlist" \
        ".include [file join $spice cap_m3_r11_c11_k2.spice]" ".include [file join $spice cap_m3_r10_c15.spice]" \
        ".param code=31 withcs=1" "vddi vddi 0 $vdd" "vddl vddl 0 1.8" "vref vref 0 $pulser::pin"]
    for {set bit 0} {$bit < 5} {incr bit} {
        set weight [expr {2 ** $bit}]
        lappend lines "vfine$bit fine$bit 0 \{1.8 * (floor(code / $weight) - 2 * floor(code / [expr {2 * $weight}]))\}"
    }

    # The arrays of C_S hang on a resistor of 1 mohm or 1 pohm, which leaves
    # them on or off vout without a second netlist.
    lappend lines "xldo vddi vddl 0 vref vout sense fine0 fine1 fine2 fine3 fine4 pl_ldo" \
        "xdec vout 0 cap_m3_r11_c11_k2" "rcs vout cs \{1e-3 + (1 - withcs) * 1e15\}" \
        "xcs1 cs 0 cap_m3_r10_c15" "xcs2 cs 0 cap_m3_r10_c15" "iload vout 0 dc 0 [walk]" \
        "vinject vout sense dc 0 ac 1" "iinject 0 sense dc 0 ac 0"
    if {[llength $nodesets]} {
        lappend lines ".nodeset [join [lmap {node value} $nodesets {format "v(%s)=%s" $node $value}]]"
    } else {
        lappend lines ".nodeset [join [guesses $netlist]]"
    }
    return $lines
}

# The operating-point guesses of the schematic's nets that the netlist has.
# An extracted netlist renames inner nets, and ngspice warns of a nodeset on
# a node that is missing, on the same stream as the lines the bench reads.
proc ldo::guesses {netlist} {
    set words [regexp -all -inline {\S+} [pulser::text $netlist netlist]]
    set kept {}
    foreach guess [pulser::ldoguesses xldo. vout] {
        if {![regexp {^v\(xldo\.([^)]+)\)=} $guess -> net] || $net in $words} {
            lappend kept $guess
        }
    }
    return $kept
}

# The DC loads of each code in uA, rising: the three loads, and at code 31
# the top code's average load as well
proc ldo::levels {code} {
    variable loads
    variable average
    set list $loads
    if {$code == 31} {
        lappend list $average
    }
    return [lsort -integer -unique $list]
}

# Times in us at which the walk reaches the end of each load's hold, by load
proc ldo::times {} {
    variable ramp
    variable hold
    set times {}
    set time 0
    foreach load [levels 31] {
        if {$load > 0} {
            set time [expr {$time + $ramp}]
        }
        set time [expr {$time + $hold}]
        dict set times $load $time
    }
    return $times
}

# PWL of the load current through the walk, in A. Code 0 takes no
# reading at the average load.
proc ldo::walk {} {
    variable ramp
    set points {0 0}
    set before 0
    foreach {load end} [times] {
        if {$load > 0} {
            lappend points [format %gu [expr {$before + $ramp}]] [format %gu $load]
        }
        lappend points [format %gu $end] [format %gu $load]
        set before $end
    }
    return "pwl([join $points])"
}

# Every plain node of a netlist that an operating point printed, with its
# voltage: no device-internal node, no branch, and no node that a source of
# the bench holds
proc ldo::nodes {output} {
    set held {vddi vddl vref fine0 fine1 fine2 fine3 fine4}
    set nodes {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> node value] && ![string match *#* $node] && $node ni $held} {
            if {![pulser::number $value]} {
                error "cannot read '$line'"
            }
            dict set nodes $node $value
        }
    }
    if {![dict exists $nodes vout]} {
        error "the operating point printed no vout"
    }
    return $nodes
}

# The state of the LDO at every load of both codes. Operating points at
# 1 mA, fresh or continued from a DC sweep, settled on states with
# thousands of volts across the divider, where the xhigh_po model's
# resistance turns negative. A transient never leaves the physical branch
# here, so one walks the load up through every level, and the node
# voltages at the end of each hold become the nodesets of that case's
# operating point. Returns code -> load -> nodes, for the given codes or
# for both of the bench.
proc ldo::states {dir header netlist vdd {codes {}}} {
    if {![llength $codes]} {
        set codes $ldo::codes
    }
    set base [deck $header $netlist $vdd]

    # the nodes, from the operating point at no load
    set lines [list {*}$base .control "set num_threads=1"]
    foreach code $codes {
        lappend lines "alterparam code = $code" reset op "echo nodes $code begin" "print all" "echo nodes $code end"
    }
    lappend lines .endc .end
    set output [pulser::ngspice $dir nodes [join $lines \n]]
    set names {}
    foreach code $codes {
        set first [string first "nodes $code begin" $output]
        set last [string first "nodes $code end" $output]
        if {$first < 0 || $last < $first} {
            error "the operating point at code $code printed no nodes"
        }
        set names [dict keys [nodes [string range $output $first $last]]]
    }

    # the walk, from the operating point at no load
    set times [times]
    set lines [list {*}$base .control "set num_threads=1"]
    foreach code $codes {
        lappend lines "alterparam code = $code" "alterparam withcs = 0" reset "tran 4n [lindex $times end]u"
        foreach load [levels $code] {
            set time [expr {[dict get $times $load] - 0.005}]
            foreach node $names {
                lappend lines "meas tran level find v($node) at=${time}u" "echo state $code $load $node \$&level"
            }
        }
    }
    lappend lines .endc .end
    return [walked [pulser::ngspice $dir walk [join $lines \n]] $codes $names]
}

# The states that a walk's session echoed: code -> load -> nodes, each code
# with every load of its own and each state with every node, and vout near
# the ladder relation
proc ldo::walked {output codes names} {
    variable away
    set states {}
    foreach line [split $output \n] {
        if {![string match "state *" $line]} {
            continue
        }
        if {![regexp {^state (\d+) (\d+) (\S+) (\S+)$} $line -> code load node value] || ![pulser::number $value]} {
            error "cannot read '$line'"
        }
        dict set states $code $load $node $value
    }
    foreach code $codes {
        foreach load [levels $code] {
            if {![dict exists $states $code $load]
                    || [lsort [dict keys [dict get $states $code $load]]] ne [lsort $names]} {
                error "the walk gave no whole state at code $code and $load uA"
            }
            set vout [dict get $states $code $load vout]
            if {abs($vout - [pulser::vddr $code]) > $away} {
                error "the walk left vout at [format %.4f $vout] V at code $code and $load uA, off the ladder relation by more than $away V"
            }
        }
    }
    return $states
}

# The deck of one code and load: its state as nodesets, and both capacitor
# loads. With the series source alone, A is its current and B the voltage
# at sense; with the current source alone, D is the voltage at sense. The
# loop gain with the break's own loading is then
# T = -(B^2 + B - A D) / (B^2 - A D). A and B are taken over from the first
# run's plot by its name.
proc ldo::casedeck {header netlist vdd code load nodes} {
    variable caps
    set lines [list {*}[deck $header $netlist $vdd $nodes] .control "set num_threads=1"]
    foreach cap [dict keys $caps] {
        set name ${cap}_${load}_$code
        lappend lines "* code $code, $cap, $load uA" "alterparam code = $code" \
            "alterparam withcs = [dict get $caps $cap]" reset "alter iload dc = ${load}e-6" \
            "alter vinject acmag = 1" "alter iinject acmag = 0" \
            op "let iq_$name = -i(vddi)" "set iq = \"\$&iq_$name\"" "let vout_$name = v(vout)" "set vout = \"\$&vout_$name\"" \
            "ac dec 40 1k 1g" "let a_$name = i(vinject)" "let b_$name = v(sense)" "set first = \$curplot" \
            "alter vinject acmag = 0" "alter iinject acmag = 1" "ac dec 40 1k 1g" "let d_$name = v(sense)" \
            "let a_$name = {\$first}.a_$name" "let b_$name = {\$first}.b_$name" \
            "let t_$name = -(b_$name * b_$name + b_$name - a_$name * d_$name) / (b_$name * b_$name - a_$name * d_$name)" \
            "let db_$name = db(t_$name)" "let ph_$name = 180 * cph(t_$name) / pi" \
            "let ugf_$name = -1" "let at_$name = -999" \
            "meas ac ugf_$name when db_$name=0 fall=1" "meas ac at_$name find ph_$name when db_$name=0 fall=1" \
            "let dc_$name = db_$name\[0\]" \
            "echo loop $code $cap $load \$&ugf_$name \$&at_$name \$&dc_$name \$iq \$vout"
    }
    lappend lines .endc .end
    return [join $lines \n]
}

# Every case of the bench as code, capacitor load and DC load
proc ldo::cases {} {
    variable caps
    variable codes
    set cases {}
    foreach code $codes {
        foreach cap [dict keys $caps] {
            foreach load [levels $code] {
                lappend cases [list $code $cap $load]
            }
        }
    }
    return $cases
}

# The loop lines of the sessions: every expected case once, each with a
# crossing, with vout near the ladder relation and, where the walk gave a
# state, where the walk left it. The margin is 180 degrees plus the phase
# there. Returns the cases, each with code, cap, load, pm, ugf and gain, the
# least margin over the three DC loads, and tau at the average load with
# C_DEC alone where that case is expected. walked is code -> load -> vout.
proc ldo::margins {output walked {expected {}}} {
    variable loads
    variable average
    variable away
    variable drift
    if {![llength $expected]} {
        set expected [cases]
    }
    set cases {}
    set seen {}
    foreach line [split $output \n] {
        if {![string match "loop *" $line]} {
            continue
        }
        if {![regexp {^loop (\d+) (\w+) (\d+) (\S+) (\S+) (\S+) (\S+) (\S+)$} $line -> code cap load ugf phase gain iq vout]
                || ![pulser::number $ugf] || ![pulser::number $phase] || ![pulser::number $gain] || ![pulser::number $iq]
                || ![pulser::number $vout]} {
            error "cannot read '$line'"
        }
        set case [list $code $cap $load]
        if {$case ni $expected} {
            error "'$line' names a case the bench does not run"
        }
        if {$case in $seen} {
            error "the sessions gave the case at code $code with $cap and $load uA twice"
        }
        lappend seen $case
        if {abs($vout - [pulser::vddr $code]) > $away} {
            error "the operating point at code $code with $cap and $load uA left vout at [format %.4f $vout] V, off the ladder relation by more than $away V"
        }
        if {[dict exists $walked $code $load] && abs($vout - [dict get $walked $code $load]) > $drift} {
            error "the operating point at code $code with $cap and $load uA left vout at [format %.4f $vout] V, the walk at [format %.4f [dict get $walked $code $load]] V"
        }
        if {$ugf <= 0 || $phase < -360} {
            error "the loop at code $code with $cap and $load uA has no unity-gain crossing between 1 kHz and 1 GHz"
        }
        lappend cases [dict create code $code cap $cap load $load pm [expr {180.0 + $phase}] ugf $ugf gain $gain]
    }
    if {[llength $cases] != [llength $expected]} {
        error "the sessions gave [llength $cases] loop cases, expected [llength $expected]"
    }
    set result [dict create cases $cases]
    set margins {}
    foreach case $cases {
        dict with case {
            if {$load in $loads} {
                lappend margins $pm
            }
            if {$load == $average && $cap eq "dec" && $code == 31} {
                dict set result tau [expr {1.0 / (2 * acos(-1) * $ugf)}]
            }
        }
    }
    if {[llength $margins]} {
        dict set result least [tcl::mathfunc::min {*}$margins]
    }
    return $result
}

# Every case at this corner: the walk, then one session per code and load.
# Returns what margins returns.
proc ldo::measure {dir header netlist vdd} {
    variable codes
    set states [states $dir $header $netlist $vdd]
    set output {}
    set vouts {}
    foreach code $codes {
        foreach load [levels $code] {
            set nodes [dict get $states $code $load]
            dict set vouts $code $load [dict get $nodes vout]
            append output [pulser::ngspice $dir loop_${code}_$load [casedeck $header $netlist $vdd $code $load $nodes]] \n
        }
    }
    return [margins $output $vouts]
}

proc ldo::run {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set margins [measure $::env(SIGNOFF_DIR) $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $::env(SIGNOFF_VDD)]
    foreach case [dict get $margins cases] {
        dict with case {
            puts [format "pm_%s_%du_c%d_deg = %.2f" $cap $load $code $pm]
            puts [format "ugf_%s_%du_c%d_mhz = %.4f" $cap $load $code [expr {$ugf / 1e6}]]
            puts [format "gain_%s_%du_c%d_db = %.2f" $cap $load $code $gain]
        }
    }
    if {![dict exists $margins tau] || ![dict exists $margins least]} {
        error "the cases gave no tau or no least margin"
    }
    puts [format "tau_ns = %.2f" [expr {[dict get $margins tau] * 1e9}]]
    puts [format "pm_deg = %.2f" [dict get $margins least]]
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    if {[catch ldo::run message]} {
        puts stderr "ldo: $message"
        exit 1
    }
}
