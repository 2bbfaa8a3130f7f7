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
    lappend lines .control "set num_threads=1" {*}[pulser::train $coarse $fine] {*}[pulser::peak $coarse wend] \
        "meas tran vidle find v(vddr) at=[expr {$pulser::t0 / 2}]n" "echo got_idle \$&vidle" .endc .end
    set output [pulser::ngspice $dir train [join $lines \n]]

    # An operating point on the xhigh_po model's false branch starts the
    # train far off the ladder relation.
    set idle [pulser::echoed $output got_idle]
    if {abs($idle - [pulser::vddr $fine]) > 0.1} {
        error "V_DDR starts the train at $idle V, off the ladder relation's [format %.4f [pulser::vddr $fine]] V"
    }
    set trains [pulser::trains $output]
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
    puts [format "overshoot_lsb = %.4f" [pulser::overshoot [pulser::echoed $output got_peak] $fine]]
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
