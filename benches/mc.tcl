#!/usr/bin/env tclsh
# mc bench, short form: V_DDR at all 32 fine codes of one mismatch sample, and whether its DNL and monotonicity pass

source [file join [file dirname [file normalize [info script]]] pulser.tcl]
source [file join $pulser::root tcl model dnl.tcl]

namespace eval mc {
    variable limit 0.5

    # ns per code, eight time constants of the loop with C_DEC alone, ns
    # of settling from rest, four of the soft start's from a preset within a
    # few mV, and the most time step in ns
    variable step 800
    variable settle 3000
    variable most 4
}

# one walk with the given most time step in ns
proc mc::walk {most} {
    variable step
    variable settle

    # The LDO alone with C_DEC: V_DDR's DNL sets the fine DNL of every
    # coarse setting, because the short form takes each amplitude as linear
    # in V_DDR. One transient starts from rest with the reference's nets
    # preset, settles, and then walks up through every code, reading V_DDR at
    # the end of each step. Every step rises by one LSB, so the pass device
    # drives it and the sink, whose offset grows with mismatch, is never
    # needed. Operating points, fresh at each code or even at code 0 alone,
    # landed on the xhigh_po model's false states in up to half of the
    # mismatch samples. A transient does too now and then, across the edges
    # of the level converters, less often the shorter its time step. So every
    # reading is checked, and a walk with a reading off the ladder relation
    # by more than 0.1 V runs again with a step a quarter as long.
    set spice [file join $pulser::root build spice]
    set lines [list "* V_DDR at every fine code" ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)" \
        ".include [file join $spice cap_m3_r11_c11_k2.spice]" \
        "vddi vddi 0 $::env(SIGNOFF_VDD)" "vddl vddl 0 1.8" "vref vref 0 $pulser::pin"]
    set order {}
    for {set code 0} {$code < 32} {incr code} {
        lappend order $code
    }
    for {set bit 0} {$bit < 5} {incr bit} {
        set points [list 0 0]
        set level 0
        foreach code [lrange $order 1 end] index [lrange [lsearch -all $order *] 1 end] {
            set next [expr {($code >> $bit) & 1 ? 1.8 : 0}]
            if {$next != $level} {
                set time [expr {$settle + $index * $step}]
                lappend points ${time}n $level [expr {$time + 10}]n $next
                set level $next
            }
        }
        lappend lines "vfine$bit fine$bit 0 pwl([join $points])"
    }
    lappend lines "xldo vddi vddl 0 vref vout vout fine0 fine1 fine2 fine3 fine4 pl_ldo" "xdec vout 0 cap_m3_r11_c11_k2" \
        ".ic v(xldo.soft)=$pulser::pin v(xldo.vrb)=$pulser::pin v(xldo.fb)=$pulser::pin v(vout)=[format %.4f [pulser::vddr 0]]" \
        .control "set num_threads=1" "tran ${most}n [expr {$settle + 32 * $step}]n uic" \
        "meas tran start find v(vout) at=[expr {$settle - 5}]n" "echo start \$&start"
    foreach code $order index [lsearch -all $order *] {
        set time [expr {$settle + ($index + 1) * $step - 5}]
        lappend lines "meas tran level find v(vout) at=${time}n" "echo rail $code \$&level"
    }
    lappend lines .endc .end
    set output [pulser::ngspice $::env(SIGNOFF_DIR) rail [join $lines \n]]
    return $output
}

# readings of a walk as code value pairs, or {} when one is off the ladder relation
proc mc::readings {output} {
    set pairs {}
    foreach line [split $output \n] {
        if {[string match "rail *" $line]} {
            if {![regexp {^rail ([0-9]+) (\S+)$} $line -> fine value] || ![pulser::number $value]} {
                error "cannot read '$line'"
            }
            if {abs($value - [pulser::vddr $fine]) > 0.1} {
                return {}
            }
            lappend pairs $fine $value
        }
    }
    if {[llength $pairs] != 64} {
        error "the session gave [expr {[llength $pairs] / 2}] rail values, expected 32"
    }
    return $pairs
}

proc mc::run {} {
    variable limit
    variable most
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set pairs [readings [walk $most]]
    set retried 0
    if {$pairs eq {}} {
        set retried 1
        set pairs [readings [walk [expr {$most / 4.0}]]]
        if {$pairs eq {}} {
            error "V_DDR left the ladder relation by more than 0.1 V in both walks"
        }
    }

    set result [dnl::compute $pairs rising]
    set pass [expr {[dict get $result monotonic] && [dict get $result worst] <= $limit}]
    puts "pass = $pass"
    puts "retried = $retried"
    puts [format "dnl_lsb = %.5f" [dict get $result worst]]
    puts "monotonic = [dict get $result monotonic]"
    puts [format "lsb_mv = %.4f" [expr {[dict get $result lsb] * 1e3}]]
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    if {[catch mc::run message]} {
        puts stderr "mc: $message"
        exit 1
    }
}
