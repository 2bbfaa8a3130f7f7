# Figures of the pulser's 96 codes from V_DDR at every fine code and the amplitudes of some

source [file join [file dirname [file normalize [info script]]] dnl.tcl]

namespace eval codes {
    variable coarses {0 1 2}
    variable fines 32
}

# V_DDR by fine code, every code from 0 to 31 exactly once
proc codes::rail {pairs} {
    variable fines
    if {[llength $pairs] % 2} {
        error "codes: [llength $pairs] items do not make fine code and V_DDR pairs"
    }
    set rail {}
    foreach {fine value} $pairs {
        if {![regexp {^[0-9]+$} $fine] || [scan $fine %d] >= $fines} {
            error "codes: fine code '$fine' is not a whole number from 0 to [expr {$fines - 1}]"
        }
        set fine [scan $fine %d]
        if {[dict exists $rail $fine]} {
            error "codes: V_DDR of fine code $fine is given twice"
        }
        dict set rail $fine [dnl::number $value "V_DDR of fine code $fine"]
    }
    for {set fine 0} {$fine < $fines} {incr fine} {
        if {![dict exists $rail $fine]} {
            error "codes: V_DDR of fine code $fine is missing"
        }
    }
    return $rail
}

# Amplitudes by {coarse fine}, fine 0 and 31 of every coarse setting among them
proc codes::simulated {triples} {
    variable coarses
    variable fines
    if {[llength $triples] % 3} {
        error "codes: [llength $triples] items do not make coarse, fine and amplitude triples"
    }
    set amps {}
    foreach {coarse fine value} $triples {
        if {$coarse ni $coarses} {
            error "codes: coarse setting '$coarse' is not one of $coarses"
        }
        if {![regexp {^[0-9]+$} $fine] || [scan $fine %d] >= $fines} {
            error "codes: fine code '$fine' is not a whole number from 0 to [expr {$fines - 1}]"
        }
        set key [list $coarse [scan $fine %d]]
        if {[dict exists $amps $key]} {
            error "codes: the amplitude at coarse $coarse, fine [lindex $key 1] is given twice"
        }
        dict set amps $key [dnl::number $value "amplitude at coarse $coarse, fine [lindex $key 1]"]
    }
    foreach coarse $coarses {
        foreach fine [list 0 [expr {$fines - 1}]] {
            if {![dict exists $amps [list $coarse $fine]]} {
                error "codes: the amplitude at coarse $coarse, fine $fine is missing"
            }
        }
    }
    return $amps
}

# Amplitude of every code: simulated where it was, elsewhere linear in V_DDR
# between fine 0 and 31 of its coarse setting. Returns {coarse fine} -> amplitude.
proc codes::table {rail amps} {
    variable coarses
    variable fines
    set last [expr {$fines - 1}]
    set span [expr {[dict get $rail $last] - [dict get $rail 0]}]
    if {$span == 0} {
        error "codes: V_DDR is the same at fine 0 and $last"
    }
    set table {}
    foreach coarse $coarses {
        set low [dict get $amps [list $coarse 0]]
        set high [dict get $amps [list $coarse $last]]
        for {set fine 0} {$fine < $fines} {incr fine} {
            set key [list $coarse $fine]
            if {[dict exists $amps $key]} {
                dict set table $key [dict get $amps $key]
            } else {
                dict set table $key [linear $rail $low $high $fine]
            }
        }
    }
    return $table
}

proc codes::linear {rail low high fine} {
    set last [expr {[dict size $rail] - 1}]
    set share [expr {([dict get $rail $fine] - [dict get $rail 0]) / ([dict get $rail $last] - [dict get $rail 0])}]
    return [expr {$low + ($high - $low) * $share}]
}

# The codes figures: bottom amplitude, monotonicity over all 96 codes, the
# largest fine DNL with LSB = (A(c,31) - A(c,0))/31, and the largest error of
# the linear reading at the simulated codes between the ends, in that LSB.
proc codes::figures {rail amps} {
    variable coarses
    variable fines
    set last [expr {$fines - 1}]
    set table [table $rail $amps]

    # fine steps of each coarse setting, rising in volts
    set monotonic 1
    set worst -1.0
    set worstat {}
    set lsbs {}
    foreach coarse $coarses {
        set pairs {}
        for {set fine 0} {$fine < $fines} {incr fine} {
            lappend pairs $fine [dict get $table [list $coarse $fine]]
        }
        set result [dnl::compute $pairs rising]
        dict set lsbs $coarse [dict get $result lsb]
        if {![dict get $result monotonic]} {
            set monotonic 0
        }
        if {[dict get $result worst] > $worst} {
            set worst [dict get $result worst]
            set worstat [list $coarse [dict get $result worstcode]]
        }
    }

    # coarse steps at each fine code
    foreach coarse [lrange $coarses 1 end] {
        set below [expr {$coarse - 1}]
        for {set fine 0} {$fine < $fines} {incr fine} {
            if {[dict get $table [list $coarse $fine]] <= [dict get $table [list $below $fine]]} {
                set monotonic 0
            }
        }
    }

    # the linear reading against the codes simulated between the ends
    set interp 0.0
    set interpat {}
    set checked {}
    dict for {key amp} $amps {
        lassign $key coarse fine
        if {$fine == 0 || $fine == $last} {
            continue
        }
        dict set checked $coarse 1
        set low [dict get $amps [list $coarse 0]]
        set high [dict get $amps [list $coarse $last]]
        set error [expr {abs($amp - [linear $rail $low $high $fine]) / abs([dict get $lsbs $coarse])}]
        if {$interpat eq {} || $error > $interp} {
            set interp $error
            set interpat $key
        }
    }

    # A coarse setting with only its ends simulated has nothing to check the reading against.
    foreach coarse $coarses {
        if {![dict exists $checked $coarse]} {
            error "codes: no amplitude simulated between fine 0 and $last at coarse $coarse, so its linear reading is unchecked"
        }
    }

    return [dict create amp_bottom [dict get $table {0 0}] monotonic $monotonic \
        dnl_max $worst dnl_at $worstat interp_err $interp interp_at $interpat lsbs $lsbs table $table]
}
