#!/usr/bin/env tclsh
# cost bench: seconds per simulated us of the pulser with replayed phases and with the control logic live

source [file join [file dirname [file normalize [info script]]] pulser.tcl]

namespace eval cost {
    # simulated time of each timed piece, in pulses of 1 us
    variable pulses 4
}

# MOS devices of a subcircuit, counting through the hierarchy of the netlist
proc cost::devices {text cell} {
    set bodies {}
    set current {}
    foreach line [split [string tolower $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt"} {
            set current [lindex $words 1]
            dict set bodies $current {}
        } elseif {[lindex $words 0] eq ".ends"} {
            set current {}
        } elseif {$current ne "" && [string index [lindex $words 0] 0] eq "x"} {
            dict lappend bodies $current $words
        }
    }
    return [count $bodies [string tolower $cell]]
}

# the subcircuit or model of an instance is its last word before the parameters
proc cost::count {bodies cell} {
    if {![dict exists $bodies $cell]} {
        error "no subcircuit $cell in the netlist"
    }
    set total 0
    foreach words [dict get $bodies $cell] {
        set model [lindex $words end]
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            set model $word
        }
        if {[string match sky130_fd_pr__*fet* $model]} {
            incr total
        } elseif {[dict exists $bodies $model]} {
            incr total [count $bodies $model]
        }
    }
    return $total
}

# wall time of one ngspice run in seconds
proc cost::timed {dir name deck} {
    set start [clock milliseconds]
    pulser::ngspice $dir $name $deck
    return [expr {([clock milliseconds] - $start) / 1000.0}]
}

proc cost::run {} {
    variable pulses
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set dir $::env(SIGNOFF_DIR)
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    set edges [pulser::logicedges [pulser::ngspice $dir logic [pulser::logicdeck $header]]]
    set head [pulser::trainhead $header $netlist $edges $::env(SIGNOFF_VDD)]
    set stop [expr {$pulses * $pulser::period + $pulser::t0}]

    # the models and the operating point alone, then a fixed train at the top code
    set load [timed $dir load [join [list {*}$head .control "set num_threads=1" op .endc .end] \n]]
    set train [join [list {*}$head .control "set num_threads=1" {*}[pulser::setcode 2 31] \
        "tran $pulser::step ${stop}n" .endc .end] \n]
    set replayed [timed $dir replayed $train]

    # the same train with the logic live: the requests as in the logic run, now for coarse 2 in every period
    set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set lines [list "* pulser with the control logic live" ".include $header" ".include $netlist" ".include $kit" \
        ".include [file join $pulser::root cells pl_logic.spice]" {*}[pulser::dut $::env(SIGNOFF_VDD)] \
        "vc0 c0 0 0" "vc1 c1 0 1.8" ".option method=gear"]
    foreach module $pulser::modules {
        foreach {suffix shift} [list "" 0 _d $pulser::dead] {
            set points [list 0 0]
            for {set pulse 0} {$pulse < $pulses} {incr pulse} {
                lassign [pulser::request $module 2 $pulse] rise fall
                foreach {time level} [list [expr {$rise + $shift}] 1.8 [expr {$fall + $shift}] 0] {
                    lappend points ${time}n [expr {1.8 - $level}] [expr {$time + $pulser::edge}]n $level
                }
            }
            lappend lines "ven_$module$suffix en_$module$suffix 0 pwl([join $points])"
        }
    }
    lappend lines "xlogic en_om en_om_d en_s1 en_s1_d en_s2 en_s2_d c0 c1 ph1_om ph2_om ph1_s1 ph2_s1 ph1_s2 ph2_s2 vddl 0 pl_logic" \
        .control "set num_threads=1" "tran $pulser::step ${stop}n" .endc .end
    set live [timed $dir live [join $lines \n]]

    # device counts
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set logic [open [file join $pulser::root cells pl_logic.spice]]
    set cells [read $logic]
    close $logic
    set channel [open $kit]
    append cells \n [read $channel]
    close $channel

    set us [expr {$stop / 1000.0}]
    puts [format "load_s = %.2f" $load]
    puts [format "replayed_s_per_us = %.3f" [expr {($replayed - $load) / $us}]]
    puts [format "live_s_per_us = %.3f" [expr {($live - $load) / $us}]]
    puts "core_devices = [devices $text pulser]"
    puts "logic_devices = [devices $cells pl_logic]"
    puts [format "simulated_us = %.2f" $us]
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    if {[catch cost::run message]} {
        puts stderr "cost: $message"
        exit 1
    }
}
