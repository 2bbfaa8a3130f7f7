#!/usr/bin/env tclsh
# codes bench, short form: V_DDR at every fine code, trains at fine 0, 15, 16 and 31 of each coarse setting

source [file join [file dirname [file normalize [info script]]] pulser.tcl]
source [file join $pulser::root tcl model codes.tcl]
source [file join $pulser::root tcl model fit.tcl]
source [file join $pulser::root benches ldo.tcl]

namespace eval codesbench {
    variable fines {0 15 16 31}

    # The model's tau is the loop's at the current with which the LDO puts
    # back a pulse's charge, in uA. The rail recovers from a step's droop
    # far faster than the loop's tau at no load.
    variable recovery 1000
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

    # A fit that cannot run or leaves the drawn spread fails both of its rows.
    if {[llength $unsettled]} {
        puts "model_err_pct = 99"
        puts "cal_err_lsb = 99"
        return
    }
    if {[catch {model $dir [dict get $figures table] [codes::simulated $triples]} problem]} {
        puts "codes: $problem"
        puts "model_err_pct = 99"
        puts "cal_err_lsb = 99"
    }
}

# The fitted model, its error over all 96 codes and the calibration table
proc codesbench::model {dir table simulated} {
    set header $::env(SIGNOFF_HEADER)
    set setup [setup $dir $header]
    set spice [file join $pulser::root build spice]
    set drawn [dict get [pulser::mim [file join $spice $pulser::storagecell.spice] $pulser::storagecell [pulser::capset $header]] farad]
    set low [dict get [pulser::mim [file join $spice $pulser::storagecell.spice] $pulser::storagecell low] farad]
    set high [dict get [pulser::mim [file join $spice $pulser::storagecell.spice] $pulser::storagecell high] farad]

    set fit [fit::fit $setup $simulated $drawn]
    puts "codes: fit on [join [lmap key [dict get $fit codes] {format "coarse %d fine %d" {*}$key}] {, }]\
        in [dict get $fit iterations] iterations, C_S drawn [format %.2f [expr {$drawn * 1e12}]] pF at this corner"
    puts [format "fit_cs_pf = %.3f" [expr {[dict get $fit cs] * 1e12}]]
    puts [format "fit_cp_pf = %.4f" [expr {[dict get $fit cp] * 1e12}]]
    set problems [fit::bounds $fit $low $high $drawn]

    set model [fit::amplitudes $setup [dict get $fit cs] [dict get $fit cp]]
    set errors [fit::errors $model $table $simulated]
    foreach group {fit held linear} name {fit held linear} {
        puts [format "model_err_%s_pct = %.4f" $name [dict get $errors $group worst]]
    }
    dict with errors all {
        puts [format "codes: largest model error %.4f %% at coarse %d, fine %d" $worst {*}$at]
    }

    set low [tcl::mathfunc::min {*}[dict values $table]]
    set high [tcl::mathfunc::max {*}[dict values $table]]
    set rows [fit::table $model $low $high]
    fit::covered $rows $low $high
    fit::write $rows [file join $dir calibration.txt]
    set calibration [fit::calerr $rows $table]
    puts [format "cal_err_held_lsb = %.4f" [dict get $calibration held]]
    puts [format "codes: largest calibration error %.4f LSB at a request of %.5f V, coarse %d, fine %d; %d table rows" \
        [dict get $calibration worst] [dict get $calibration at] {*}[dict get $calibration code] [llength $rows]]

    if {[llength $problems]} {
        error "[join $problems {; }], so the fit describes another circuit"
    }
    puts [format "model_err_pct = %.4f" [dict get $errors all worst]]
    puts [format "cal_err_lsb = %.4f" [dict get $calibration worst]]
}

# The model's inputs at this corner: V_DDR by the ladder relation, C_L,
# C_DEC at the corner's capacitor parameters, tau from the ldo bench's loop
# at code 31 and the recovery current, with C_DEC alone and with both C_S,
# and the time from each coarse setting's last step to the middle of its
# reading window.
proc codesbench::setup {dir header} {
    variable recovery
    set load $recovery
    set state [dict get [ldo::states $dir $header $::env(SIGNOFF_NETLIST) $::env(SIGNOFF_VDD) 31] 31 $load]
    set deck [ldo::casedeck $header $::env(SIGNOFF_NETLIST) $::env(SIGNOFF_VDD) 31 $load $state]
    set loop [ldo::margins [pulser::ngspice $dir loop $deck] [dict create 31 [dict create $load [dict get $state vout]]] \
        [list [list 31 dec $load] [list 31 all $load]]]
    set taus {}
    foreach cap {dec all} {
        foreach case [dict get $loop cases] {
            if {[dict get $case cap] eq $cap} {
                lappend taus [expr {1.0 / (2 * acos(-1) * [dict get $case ugf])}]
            }
        }
    }

    set spice [file join $pulser::root build spice]
    set capset [pulser::capset $header]
    set cdec [dict get [pulser::mim [file join $spice $pulser::reservoircell.spice] $pulser::reservoircell $capset] farad]
    set storage [dict get [pulser::mim [file join $spice $pulser::storagecell.spice] $pulser::storagecell $capset] farad]
    puts [format "tau_dec_ns = %.2f" [expr {[lindex $taus 0] * 1e9}]]
    puts [format "tau_all_ns = %.2f" [expr {[lindex $taus 1] * 1e9}]]

    set vddr {}
    for {set fine 0} {$fine < 32} {incr fine} {
        dict set vddr $fine [pulser::vddr $fine]
    }
    set after {}
    foreach coarse {0 1 2} {
        lassign [pulser::reading $coarse 0] from to
        set step [lindex [pulser::request [lindex $pulser::modules $coarse] $coarse 0] 0]
        dict set after $coarse [expr {(($from + $to) / 2.0 - $step - $pulser::dead) * 1e-9}]
    }
    return [fit::setup $vddr [pulser::seconds $pulser::load] $cdec [list $cdec [expr {$cdec + 2 * $storage}]] $taus $after]
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    if {[catch codesbench::run message]} {
        puts stderr "codes: $message"
        exit 1
    }
}
