#!/usr/bin/env tclsh
# drive bench: power-up, a top-code train from idle, full-scale code steps and a piece with the logic live

source [file join [file dirname [file normalize [info script]]] pulser.tcl]
source [file join $pulser::root tcl model limits.tcl]

namespace eval drive {
    # pulses of each piece; the step of the fine code falls between the
    # first two pulses of the up step, and a microsecond into the idle one
    variable powerup 6
    variable train 8
    variable up 4
    variable idle 4
    variable between 1050

    # one LSB of V_DDR
    variable lsb [expr {[pulser::vddr 31] - [pulser::vddr 30]}]
}

# V_DDR sampled just before each pulse of a piece, or every microsecond when idle
proc drive::samples {count} {
    set lines {}
    for {set pulse 1} {$pulse < $count} {incr pulse} {
        set time [expr {$pulser::t0 + $pulse * $pulser::period - 2}]
        lappend lines "meas tran s$pulse find v(vddr) at=${time}n"
    }
    set echo "echo got_samples"
    for {set pulse 1} {$pulse < $count} {incr pulse} {
        append echo " \$&s$pulse"
    }
    lappend lines $echo
    return $lines
}

# Settling time in us after a step at a time in ns: the first sample from
# which every later one stays within one LSB of the last.
proc drive::settling {samples step} {
    variable lsb
    set final [lindex $samples end]
    set settled [llength $samples]
    for {set index [expr {[llength $samples] - 1}]} {$index >= 0} {incr index -1} {
        if {abs([lindex $samples $index] - $final) > $lsb} {
            break
        }
        set settled $index
    }
    if {$settled >= [llength $samples] - 1} {
        error "V_DDR is still moving by more than one LSB at the end of the piece"
    }
    set time [expr {$pulser::t0 + ($settled + 1) * $pulser::period - 2}]
    return [expr {max($time - $step, 0) / 1000.0}]
}

proc drive::run {} {
    variable powerup
    variable train
    variable up
    variable idle
    variable between
    variable lsb
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set dir $::env(SIGNOFF_DIR)
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    set vdd $::env(SIGNOFF_VDD)
    set edges [pulser::logicedges [pulser::ngspice $dir logic [pulser::logicdeck $header]]]
    set head [pulser::trainhead $header $netlist $edges $vdd [expr {max($powerup, $train, $up, $idle)}]]

    # every 5 V device and MiM of the block, checked after each piece
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set devices [limits::devices $text pulser xdut [lindex [limits::instance [join $head \n] xdut] 0]]
    set pieces {}

    # power-up with the top code pulsing from the start
    set lines [list {*}$head .control "set num_threads=1" {*}[pulser::setcode 2 31] "alterparam powerup = 1" reset \
        "tran $pulser::step [expr {$pulser::t0 + $powerup * $pulser::period}]n uic" "meas tran top max v(vddr)" \
        "echo got_peak \$&top" {*}[samples $powerup] {*}[limits::lines $devices powerup] .endc .end]
    set output [pulser::ngspice $dir powerup [join $lines \n]]
    dict set pieces powerup [limits::read $output $devices powerup]
    set rails [pulser::echoed $output got_samples]
    set final [lindex $rails end]
    if {abs($final - [pulser::vddr 31]) > 0.1} {
        error "V_DDR ends power-up at $final V, off the ladder relation's [format %.4f [pulser::vddr 31]] V"
    }
    set within -1
    foreach rail $rails index [lsearch -all $rails *] {
        if {abs($rail - $final) <= $lsb && $within < 0} {
            set within [expr {($pulser::t0 + ($index + 1) * $pulser::period) / 1000.0}]
        } elseif {abs($rail - $final) > $lsb} {
            set within -1
        }
    }
    if {$within < 0} {
        error "V_DDR is not within one LSB of its final value by the end of power-up"
    }
    puts [format "powerup_overshoot_lsb = %.4f" [expr {([pulser::echoed $output got_peak] - $final) / $lsb}]]
    puts [format "powerup_us = %.3f" $within]

    # the top-code train from the idle operating point, eight periods
    set base [expr {$pulser::t0 + ($train - 1) * $pulser::period}]
    set lines [list {*}$head .control "set num_threads=1" {*}[pulser::setcode 2 31] "delete all" [pulser::saves] \
        "tran $pulser::step [expr {$base + $pulser::period}]n" "let iq = -i(vddi)\[0\]" "echo got_idle \$&iq"]
    for {set pulse 0} {$pulse < $train} {incr pulse} {
        lassign [pulser::reading 2 $pulse] from to
        lappend lines "meas tran a$pulse avg v(vpulse) from=${from}n to=${to}n"
    }
    set amps {}
    for {set pulse 0} {$pulse < $train} {incr pulse} {
        lappend amps "\$&a$pulse"
    }
    lappend lines "echo got_amps [join $amps]" "let base = ${base}e-9" "let reached = time\[length(time) - 1\]" \
        "let lo = 0.1 * a[expr {$train - 1}]" "let hi = 0.9 * a[expr {$train - 1}]" \
        "meas tran t10 when v(vpulse)=\$&lo rise=1 from=\$&base" "meas tran t90 when v(vpulse)=\$&hi rise=1 from=\$&base" \
        "let rise = t90 - t10" "echo got_rise \$&rise" \
        "let power = -v(vddi) * i(vddi)" "meas tran energy integ power from=${base}n to=[expr {$base + $pulser::period}]n" \
        "echo got_energy \$&energy"
    lassign [pulser::reading 2 [expr {$train - 1}]] from to
    lappend lines "let wend = ${to}e-9" {*}[pulser::peak 2 wend] \
        "meas tran vstart find v(vpulse) at=[expr {$to - $pulser::movement}]n" "meas tran vend find v(vpulse) at=${to}n" \
        "let move = vend - vstart" "echo got_move \$&move"
    lassign [pulser::shoot 2] shootlines names
    lappend lines {*}$shootlines "echo got_shoot [join [lmap name $names {string cat \$& $name}]]" \
        {*}[limits::lines $devices train] .endc .end
    set output [pulser::ngspice $dir train [join $lines \n]]
    dict set pieces train [limits::read $output $devices train]
    set amps [pulser::echoed $output got_amps]
    set last [lindex $amps end]
    puts [format "iq_ua = %.3f" [expr {[pulser::echoed $output got_idle] * 1e6}]]
    puts [format "amp_v = %.5f" $last]
    puts [format "train_drift_lsb = %.4f" [expr {abs($last - [lindex $amps 1]) / ($last * [pulser::lsbshare 31])}]]
    puts [format "rise_ns = %.3f" [expr {[pulser::echoed $output got_rise] * 1e9}]]
    puts [format "overshoot_lsb = %.4f" [pulser::overshoot [pulser::echoed $output got_peak] 31]]
    set move [pulser::echoed $output got_move]
    puts [format "move_mv = %.4f" [expr {$move * 1e3}]]
    puts [format "move_lsb = %.4f" [expr {$move / ($last * [pulser::lsbshare 31])}]]
    set largest 0.0
    foreach name $names charge [pulser::echoed $output got_shoot] {
        if {$charge < 0} {
            error "the shoot-through window of $name lies past the end of the train"
        }
        regexp {^q_(.*)$} $name -> edge
        puts [format "shoot_%s_pc = %.4g" $edge [expr {$charge * 1e12}]]
        set largest [expr {max($largest, $charge * 1e12)}]
    }
    puts [format "shoot_pc = %.4g" $largest]
    set energy [pulser::echoed $output got_energy]

    # full-scale steps: 31 to 0 with the phases idle, 0 to 31 while pulsing
    set settle {}
    foreach {piece from to coarse count step} [list down 31 0 idle $idle 1000 up 0 31 2 $up $between] {
        set lines [list {*}$head .control "set num_threads=1" {*}[pulser::setcode $coarse $from] \
            "alterparam code2 = $to" "alterparam tcode = ${step}e-9" reset \
            "tran $pulser::step [expr {$pulser::t0 + $count * $pulser::period}]n" {*}[samples $count] \
            {*}[limits::lines $devices $piece] .endc .end]
        set output [pulser::ngspice $dir $piece [join $lines \n]]
        dict set pieces $piece [limits::read $output $devices $piece]
        set rails [pulser::echoed $output got_samples]
        if {abs([lindex $rails end] - [pulser::vddr $to]) > 0.1} {
            error "V_DDR ends the $piece step at [lindex $rails end] V, off the ladder relation's [format %.4f [pulser::vddr $to]] V"
        }
        set time [settling $rails $step]
        puts [format "settle_%s_us = %.3f" $piece $time]
        lappend settle $time
    }
    puts [format "settle_us = %.3f" [tcl::mathfunc::max {*}$settle]]

    # one period with the control logic live, for V_DDL's energy
    set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set lines [list "* pulser with the control logic live" ".include $header" ".include $netlist" ".include $kit" \
        ".include [file join $pulser::root cells pl_logic.spice]" {*}[pulser::dut $vdd] \
        "vc0 c0 0 0" "vc1 c1 0 1.8" ".option method=gear"]
    foreach module $pulser::modules {
        foreach {suffix shift} [list "" 0 _d $pulser::dead] {
            lassign [pulser::request $module 2 0] rise fall
            set points [list 0 0 [expr {$rise + $shift}]n 0 [expr {$rise + $shift + $pulser::edge}]n 1.8 \
                [expr {$fall + $shift}]n 1.8 [expr {$fall + $shift + $pulser::edge}]n 0]
            lappend lines "ven_$module$suffix en_$module$suffix 0 pwl([join $points])"
        }
    }
    lappend lines "xlogic en_om en_om_d en_s1 en_s1_d en_s2 en_s2_d c0 c1 ph1_om ph2_om ph1_s1 ph2_s1 ph1_s2 ph2_s2 vddl 0 pl_logic" \
        .control "set num_threads=1" "tran $pulser::step [expr {$pulser::t0 + $pulser::period}]n" \
        "let power = -v(vddl) * i(vddl)" "meas tran energy integ power from=${pulser::t0}n to=[expr {$pulser::t0 + $pulser::period}]n" \
        "echo got_energy \$&energy" {*}[limits::lines $devices live] .endc .end
    set output [pulser::ngspice $dir live [join $lines \n]]
    dict set pieces live [limits::read $output $devices live]
    set logic [pulser::echoed $output got_energy]
    puts [format "energy_pj = %.3f" [expr {($energy + $logic) * 1e12}]]
    puts [format "energy_ratio = %.4f" [expr {($energy + $logic) / ([pulser::seconds $pulser::load] * $last * $last)}]]

    # the largest voltages over every piece
    dict for {figure worst} [limits::merge $pieces] {
        set name [expr {$figure eq "mim" ? "vmim" : $figure}]
        puts [format "%s_max_v = %.4f" $name [dict get $worst value]]
        puts "drive: largest $figure at [dict get $worst device], [format %.1f [expr {[dict get $worst time] * 1e9}]] ns into [dict get $worst piece]"
    }
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    if {[catch drive::run message]} {
        puts stderr "drive: $message"
        exit 1
    }
}
