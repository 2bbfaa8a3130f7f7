#!/usr/bin/env tclsh
# codes bench, short form: V_DDR at every fine code, trains at fine 0, 15, 16 and 31 of each coarse setting

source [file join [file dirname [file normalize [info script]]] pulser.tcl]
source [file join $pulser::root tcl model codes.tcl]

namespace eval codesbench {
    variable fines {0 15 16 31}
}

proc codesbench::run {} {
    variable fines
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set dir $::env(SIGNOFF_DIR)
    set edges [pulser::logicedges [pulser::ngspice $dir logic [pulser::logicdeck $::env(SIGNOFF_HEADER)]]]

    # one session: operating points at every fine code, then the trains
    set lines [pulser::trainhead $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $edges $::env(SIGNOFF_VDD)]
    lappend lines .control "set num_threads=1"
    for {set fine 0} {$fine < 32} {incr fine} {
        lappend lines {*}[pulser::setcode 0 $fine] op "let rail = v(vddr)" "echo rail $fine \$&rail" destroy
    }
    foreach coarse {0 1 2} {
        foreach fine $fines {
            lappend lines {*}[pulser::train $coarse $fine] destroy
        }
    }
    lappend lines .endc .end
    set output [pulser::ngspice $dir trains [join $lines \n]]

    # the rail and the trains as echoed
    set pairs {}
    foreach line [split $output \n] {
        if {[string match "rail *" $line]} {
            if {![regexp {^rail ([0-9]+) (\S+)$} $line -> fine value]} {
                error "cannot read '$line'"
            }
            lappend pairs $fine $value
        }
    }
    set rail [codes::rail $pairs]

    # a false operating point of the kit's resistor model shows as V_DDR far off the ladder relation
    dict for {fine value} $rail {
        if {abs($value - [pulser::vddr $fine]) > 0.1} {
            error "V_DDR at fine $fine is $value V, more than 0.1 V off the ladder relation's [format %.4f [pulser::vddr $fine]] V"
        }
    }
    set trains [pulser::trains $output]
    if {[llength $trains] != 3 * [llength $fines]} {
        error "the session echoed [llength $trains] trains, expected [expr {3 * [llength $fines]}]"
    }

    set triples {}
    set unsettled {}
    set worstshoot 0.0
    set worstmove 0.0
    foreach train $trains {
        dict with train {
            lappend triples $coarse $fine $amp
            puts [format "amp_c%d_f%d_v = %.5f" $coarse $fine $amp]
            puts [format "pulses_c%d_f%d = %d" $coarse $fine $pulses]
            puts [format "move_c%d_f%d_lsb = %.4f" $coarse $fine [expr {$move / abs($amp) / [pulser::lsbshare $fine]}]]
            set largest 0.0
            dict for {edge charge} $shoot {
                set largest [expr {max($largest, $charge)}]
            }
            puts [format "shoot_c%d_f%d_pc = %.4g" $coarse $fine $largest]
            if {!$converged} {
                lappend unsettled "coarse $coarse fine $fine"
            }
        }
        set worstshoot [expr {max($worstshoot, $largest)}]
        set worstmove [expr {max($worstmove, abs([dict get $train move]) / abs([dict get $train amp]) / [pulser::lsbshare [dict get $train fine]])}]
    }
    puts [format "shoot_pc = %.4g" $worstshoot]
    puts [format "move_lsb = %.4f" $worstmove]
    puts "unsettled = [llength $unsettled]"

    # A train that does not settle makes every figure of the table fail.
    set figures [codes::figures $rail [codes::simulated $triples]]
    if {[llength $unsettled]} {
        puts "codes: no two successive amplitudes agreed within $pulser::agree LSB in $pulser::pulses pulses at [join $unsettled {, }]"
        dict set figures amp_bottom 99
        dict set figures monotonic 0
        dict set figures dnl_max 99
        dict set figures interp_err 99
    }
    puts [format "amp_bottom_v = %.5f" [dict get $figures amp_bottom]]
    puts "monotonic = [dict get $figures monotonic]"
    puts [format "dnl_max_lsb = %.5f" [dict get $figures dnl_max]]
    puts [format "interp_err_lsb = %.5f" [dict get $figures interp_err]]
    dict for {coarse lsb} [dict get $figures lsbs] {
        puts [format "lsb_c%d_mv = %.4f" $coarse [expr {$lsb * 1e3}]]
    }
    puts "codes: largest DNL at coarse [lindex [dict get $figures dnl_at] 0], fine [lindex [dict get $figures dnl_at] 1];\
        largest interpolation error at coarse [lindex [dict get $figures interp_at] 0], fine [lindex [dict get $figures interp_at] 1]"
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    if {[catch codesbench::run message]} {
        puts stderr "codes: $message"
        exit 1
    }
}
