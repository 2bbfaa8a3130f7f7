# The pulser's amplitude from charge conservation (doc/model.rst)

namespace eval charge {
    # the proof's limit, in percent of the amplitude
    variable resolve 0.01
}

# A capacitance, voltage or time as a plain decimal number, positive unless
# zero is allowed.
proc charge::value {text what {zero 0}} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "charge: $what '$text' is not a plain decimal number"
    }
    set value [expr {double($text)}]
    if {$value < 0 || ($value == 0 && !$zero) || $value > 1e6} {
        error "charge: $what '$text' is out of range"
    }
    return $value
}

proc charge::coarse {text {most 6}} {
    if {![regexp {^(0|[1-9][0-9]*)$} $text] || $text > $most} {
        error "charge: coarse setting '$text' is not a whole number from 0 to $most"
    }
    return $text
}

# Capacitance from ladder node j to ground, looking up to the output:
# G_1 = C_P + C_L, then C_P plus C_S in series with the node above.
proc charge::loads {n cs cp cl} {
    set loads [list [expr {$cp + $cl}]]
    for {set j 2} {$j <= $n} {incr j} {
        set above [lindex $loads end]
        lappend loads [expr {$cp + $cs * $above / ($cs + $above)}]
    }
    return $loads
}

# Share of a step at the lower plate of module n that reaches the output
proc charge::transfer {n cs cp cl} {
    set share 1.0
    foreach load [loads $n $cs $cp $cl] {
        set share [expr {$share * $cs / ($cs + $load)}]
    }
    return $share
}

# Capacitance that a step at the lower plate of module n drives
proc charge::input {n cs cp cl} {
    set above [lindex [loads $n $cs $cp $cl] end]
    return [expr {$cs * $above / ($cs + $above)}]
}

# the arguments of stack and printed, checked
proc charge::checked {coarse vddr cs cp cl} {
    return [list [coarse $coarse] [value $vddr V_DDR] [value $cs C_S] [value $cp C_P 1] [value $cl C_L 1]]
}

# Ideal rail: A_0 = V_DDR, and module n's step adds V_DDR T_n.
proc charge::stack {coarse vddr cs cp cl} {
    lassign [checked $coarse $vddr $cs $cp $cl] coarse vddr cs cp cl
    set amp $vddr
    for {set n 1} {$n <= $coarse} {incr n} {
        set amp [expr {$amp + $vddr * [transfer $n $cs $cp $cl]}]
    }
    return $amp
}

# Equation (1) of the first reference paper as printed, its C_N read as C_S
# in series with C_(N-1) + C_P
proc charge::printed {coarse vddr cs cp cl} {
    lassign [checked $coarse $vddr $cs $cp $cl] coarse vddr cs cp cl
    set amp $vddr
    set cn $cs
    for {set n 1} {$n <= $coarse} {incr n} {
        if {$n > 1} {
            set cn [expr {$cs * ($cn + $cp) / ($cs + $cn + $cp)}]
        }
        set amp [expr {($cn * $vddr + ($cn + $cp + $cl) * $amp) / ($cn + $cp + $cl)}]
    }
    return $amp
}

# The block on its LDO, checked arguments (see steps)
proc charge::block {coarse vddr cs cp cl cdec tau after {modules 2}} {
    set modules [coarse $modules]
    return [steps [coarse $coarse $modules] [value $vddr V_DDR] [value $cs C_S] [value $cp C_P 1] \
        [value $cl C_L 1] [value $cdec C_DEC] [value $tau tau] [value $after "time after the last step" 1] $modules]
}

# Rail capacitance after the last step at a coarse setting: C_DEC, the
# modules still on the rail and what the stack puts on it.
proc charge::rail {coarse cs cp cl cdec modules} {
    set held [expr {$cdec + ($modules - $coarse) * ($cs + $cp)}]
    if {$coarse == 0} {
        return [expr {$held + $cl}]
    }
    return [expr {$held + [input $coarse $cs $cp $cl]}]
}

# The rail is C_DEC with the C_S of every module not yet switched, and the
# LDO puts nothing back during the steps. The output's C_L joins the rail,
# then each module leaves the rail and steps its lower plate from 0 to the
# rail, drawing the ladder's input charge from it; each droop stays locked
# in the C_S that leave after it. By the reading window, after seconds past
# the last step, the LDO has restored all but e^(-after/tau) of the droop,
# which reaches the output through the stack. Unchecked, so that a fit may
# pass through any value.
proc charge::steps {coarse vddr cs cp cl cdec tau after modules} {
    set held [expr {$cdec + $modules * ($cs + $cp)}]
    set rail [expr {$vddr * $held / ($held + $cl)}]
    set amp $rail
    for {set n 1} {$n <= $coarse} {incr n} {
        set held [expr {$cdec + ($modules - $n) * ($cs + $cp)}]
        set rail [expr {$rail * $held / ($held + [input $n $cs $cp $cl])}]
        set amp [expr {$amp + $rail * [transfer $n $cs $cp $cl]}]
    }
    set share [expr {$coarse ? [transfer $coarse $cs $cp $cl] : 1.0}]
    return [expr {$amp + $share * ($vddr - $rail) * (1.0 - exp(-$after / $tau))}]
}

# The proof run's amplitudes: "proof coarse C" then "amp = A" for every
# coarse setting from 0 to 6, exactly once. Returns coarse -> amplitude.
proc charge::readproof {output} {
    set amps {}
    set coarse {}
    foreach line [split $output \n] {
        if {[regexp {^proof coarse (\S+)$} $line -> text]} {
            if {$coarse ne {}} {
                error "charge: the proof gave no amplitude at coarse $coarse"
            }
            set coarse [coarse $text]
            if {[dict exists $amps $coarse]} {
                error "charge: the proof gave coarse $coarse twice"
            }
        } elseif {[regexp {^amp = (\S+)$} $line -> text]} {
            if {$coarse eq {}} {
                error "charge: the proof gave an amplitude without its coarse setting"
            }
            dict set amps $coarse [value $text "amplitude at coarse $coarse"]
            set coarse {}
        } elseif {[string match "proof*" $line] || [string match "amp *" $line]} {
            error "charge: cannot read '$line'"
        }
    }
    if {$coarse ne {}} {
        error "charge: the proof gave no amplitude at coarse $coarse"
    }
    for {set coarse 0} {$coarse <= 6} {incr coarse} {
        if {![dict exists $amps $coarse]} {
            error "charge: the proof gave no amplitude at coarse $coarse"
        }
    }
    return $amps
}

# The proof against a model command (stack or printed) at the paper's
# values on a 1 V rail. Returns the error in percent by coarse setting, the
# largest and where, and whether every one is within the limit.
proc charge::proof {output {model stack}} {
    variable resolve
    set errors {}
    set worst -1.0
    set at {}
    dict for {coarse amp} [readproof $output] {
        set expected [$model $coarse 1.0 2.7e-9 1.64e-12 51e-12]
        set error [expr {100.0 * ($amp - $expected) / $expected}]
        dict set errors $coarse $error
        if {abs($error) > $worst} {
            set worst [expr {abs($error)}]
            set at $coarse
        }
    }
    return [dict create errors $errors worst $worst at $at pass [expr {$worst <= $resolve}]]
}
