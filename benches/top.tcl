#!/usr/bin/env tclsh
# top bench: one steady-state train at coarse 2, fine 31, from the idle operating point

source [file join [file dirname [file normalize [info script]]] pulser.tcl]

namespace eval top {
    variable coarse 2
    variable fine 31
}

proc top::run {} {
    variable coarse
    variable fine
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set dir $::env(SIGNOFF_DIR)

    set edges [pulser::logicedges [pulser::ngspice $dir logic [pulser::logicdeck $::env(SIGNOFF_HEADER)]]]
    set lines [pulser::trainhead $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $edges $::env(SIGNOFF_VDD)]
    lappend lines .control "set num_threads=1" {*}[pulser::train $coarse $fine] .endc .end
    set trains [pulser::trains [pulser::ngspice $dir train [join $lines \n]]]
    if {[llength $trains] != 1} {
        error "the train session echoed [llength $trains] trains, expected 1"
    }
    set train [lindex $trains 0]

    # A train that does not converge fails the row rather than the run.
    set amp [dict get $train amp]
    if {![dict get $train converged]} {
        puts "top: no two successive amplitudes agreed within $pulser::agree LSB in $pulser::pulses pulses, last [format %.4f $amp] V"
        set amp 0
    }
    puts [format "amp_v = %.5f" $amp]
    puts "pulses = [dict get $train pulses]"
    puts "converged = [dict get $train converged]"
    puts [format "rise_ns = %.3f" [expr {[dict get $train rise] * 1e9}]]
    puts [format "move_mv = %.4f" [expr {[dict get $train move] * 1e3}]]
    puts [format "move_lsb = %.4f" [expr {[dict get $train move] / ($amp > 0 ? $amp : [dict get $train amp]) / [pulser::lsbshare $fine]}]]
    set largest 0.0
    dict for {edge charge} [dict get $train shoot] {
        puts [format "shoot_%s_pc = %.4g" $edge $charge]
        set largest [expr {max($largest, $charge)}]
    }
    puts [format "shoot_pc = %.4g" $largest]
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    if {[catch top::run message]} {
        puts stderr "top: $message"
        exit 1
    }
}
