#!/usr/bin/env tclsh
# latch study: shoot-through charge over the V_DDR range at coarse 2, two pulses per code, and the dead times at the switch gates

source [file join [file dirname [file normalize [info script]]] pulser.tcl]

namespace eval latch {
    variable fines {0 2 4 6 8 10 12 14 16 18 20 22 24 26 28 31}
}

proc latch::run {} {
    variable fines
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set dir $::env(SIGNOFF_DIR)
    set edges [pulser::logicedges [pulser::ngspice $dir logic [pulser::logicdeck $::env(SIGNOFF_HEADER)]]]
    set lines [pulser::trainhead $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $edges $::env(SIGNOFF_VDD)]
    lappend lines .control "set num_threads=1"
    foreach fine $fines {
        lappend lines {*}[pulser::train 2 $fine 2]

        # Dead times of the last pulse at the gates: ph1's drive falling to
        # ph2's rising and back, per module, at half of V_DDI. These nets are
        # the schematic's, so the study runs on the schematic only.
        foreach module {om s1 s2} gates {{p1o p2o} {p1a p2a} {p1b p2b}} {
            lassign $gates one two
            lappend lines "let dr_$module = -1" "let df_$module = -1" \
                "meas tran a1 when v(xdut.xcore.$one)=1.65 rise=last" "meas tran a2 when v(xdut.xcore.$two)=1.65 fall=last" \
                "meas tran b1 when v(xdut.xcore.$one)=1.65 fall=last" "meas tran b2 when v(xdut.xcore.$two)=1.65 rise=last" \
                "let dr_$module = a1 - a2" "let df_$module = b2 - b1" \
                "echo dead $fine $module \$&dr_$module \$&df_$module"
        }
        lappend lines destroy
    }
    lappend lines .endc .end
    set output [pulser::ngspice $dir latch [join $lines \n]]

    foreach train [pulser::trains $output] {
        set fine [dict get $train fine]
        dict for {edge charge} [dict get $train shoot] {
            puts [format "shoot_f%d_%s_pc = %.4g" $fine $edge $charge]
        }
    }
    foreach line [split $output \n] {
        if {[regexp {^dead (\d+) (\w+) (\S+) (\S+)$} $line -> fine module rise fall]} {
            puts [format "dead_rise_f%d_%s_ns = %.3f" $fine $module [expr {$rise * 1e9}]]
            puts [format "dead_fall_f%d_%s_ns = %.3f" $fine $module [expr {$fall * 1e9}]]
        }
    }
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    if {[catch latch::run message]} {
        puts stderr "latch: $message"
        exit 1
    }
}
