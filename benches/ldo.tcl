#!/usr/bin/env tclsh
# ldo bench: loop gain of the LDO, broken at its sense line, with C_DEC alone and with both C_S as well

source [file join [file dirname [file normalize [info script]]] pulser.tcl]

namespace eval ldo {
    # loads by name: C_DEC alone, then C_DEC and both C_S, which are tied to
    # vddr through their charge switches while the phases are idle
    variable loads {dec 0 all 1}
    variable codes {0 31}
}

# The deck: the LDO alone with its loads on vout and the two injections at
# the break between vout and sense, a voltage source in series and a current
# source into sense. inject picks which one carries the AC signal.
proc ldo::deck {header netlist vdd} {
    set spice [file join $pulser::root build spice]
    set lines [list "* LDO loop gain" ".include $header" ".include $netlist" \
        ".include [file join $spice cap_m3_r11_c11_k2.spice]" ".include [file join $spice cap_m3_r10_c15.spice]" \
        ".param code=31 withcs=1 inject=0" "vddi vddi 0 $vdd" "vddl vddl 0 1.8" "vref vref 0 $pulser::pin"]
    for {set bit 0} {$bit < 5} {incr bit} {
        set weight [expr {2 ** $bit}]
        lappend lines "vfine$bit fine$bit 0 \{1.8 * (floor(code / $weight) - 2 * floor(code / [expr {2 * $weight}]))\}"
    }

    # The arrays of C_S hang on a resistor of 1 mohm or 1 pohm, which leaves
    # them on or off vout without a second netlist.
    lappend lines "xldo vddi vddl 0 vref vout sense fine0 fine1 fine2 fine3 fine4 pl_ldo" \
        "xdec vout 0 cap_m3_r11_c11_k2" "rcs vout cs \{1e-3 + (1 - withcs) * 1e15\}" \
        "xcs1 cs 0 cap_m3_r10_c15" "xcs2 cs 0 cap_m3_r10_c15" \
        "vinject vout sense dc 0 ac \{1 - inject\}" "iinject 0 sense dc 0 ac \{inject\}" \
        ".nodeset v(vout)=1.3 v(xldo.fb)=0.842 v(xldo.vrb)=0.842"
    return $lines
}

# Control lines of one case. With the series source alone, A is its current
# and B the voltage at sense; with the current source alone, D is the
# voltage at sense. The loop gain with the break's own loading is then
# T = -(B^2 + B - A D) / (B^2 - A D). A and B are taken over from the first
# run's plot by its name.
proc ldo::case {code load withcs} {
    set name ${load}_$code
    return [list "* code $code, load $load" "alterparam code = $code" "alterparam withcs = $withcs" \
        "alterparam inject = 0" reset op "let iq_$name = -i(vddi)" "set iq = \"\$&iq_$name\"" "ac dec 40 1k 1g" \
        "let a_$name = i(vinject)" "let b_$name = v(sense)" "set first = \$curplot" \
        "alterparam inject = 1" reset "ac dec 40 1k 1g" "let d_$name = v(sense)" \
        "let a_$name = {\$first}.a_$name" "let b_$name = {\$first}.b_$name" \
        "let t_$name = -(b_$name * b_$name + b_$name - a_$name * d_$name) / (b_$name * b_$name - a_$name * d_$name)" \
        "let db_$name = db(t_$name)" "let ph_$name = 180 * cph(t_$name) / pi" \
        "let ugf_$name = -1" "let at_$name = -999" \
        "meas ac ugf_$name when db_$name=0 fall=1" "meas ac at_$name find ph_$name when db_$name=0 fall=1" \
        "let dc_$name = db_$name\[0\]" \
        "echo loop $code $load \$&ugf_$name \$&at_$name \$&dc_$name \$iq"]
}

# The loop lines of a session: every case once, each with a crossing. The
# margin is 180 degrees plus the phase there. Returns the cases, each with
# code, load, pm, ugf and gain, and the least margin.
proc ldo::margins {output} {
    variable loads
    variable codes
    set cases {}
    set seen {}
    foreach line [split $output \n] {
        if {![string match "loop *" $line]} {
            continue
        }
        if {![regexp {^loop (\d+) (\w+) (\S+) (\S+) (\S+) (\S+)$} $line -> code load ugf phase gain iq]
                || ![pulser::number $ugf] || ![pulser::number $phase] || ![pulser::number $gain] || ![pulser::number $iq]} {
            error "cannot read '$line'"
        }
        if {$code ni $codes || ![dict exists $loads $load]} {
            error "'$line' names a case the bench does not run"
        }
        if {"$code $load" in $seen} {
            error "the session gave the case at code $code with load $load twice"
        }
        lappend seen "$code $load"
        if {$ugf <= 0 || $phase < -360} {
            error "the loop at code $code with load $load has no unity-gain crossing between 1 kHz and 1 GHz"
        }
        lappend cases [dict create code $code load $load pm [expr {180.0 + $phase}] ugf $ugf gain $gain]
    }
    set expected [expr {[llength $codes] * [llength $loads] / 2}]
    if {[llength $cases] != $expected} {
        error "the session gave [llength $cases] loop cases, expected $expected"
    }
    return [dict create cases $cases least [tcl::mathfunc::min {*}[lmap case $cases {dict get $case pm}]]]
}

proc ldo::run {} {
    variable loads
    variable codes
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set lines [deck $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $::env(SIGNOFF_VDD)]
    lappend lines .control "set num_threads=1"
    foreach code $codes {
        foreach {load withcs} $loads {
            lappend lines {*}[case $code $load $withcs]
        }
    }
    lappend lines .endc .end
    set output [pulser::ngspice $::env(SIGNOFF_DIR) loop [join $lines \n]]

    set margins [margins $output]
    foreach case [dict get $margins cases] {
        dict with case {
            puts [format "pm_%s_c%d_deg = %.2f" $load $code $pm]
            puts [format "ugf_%s_c%d_mhz = %.4f" $load $code [expr {$ugf / 1e6}]]
            puts [format "gain_%s_c%d_db = %.2f" $load $code $gain]
        }
    }
    puts [format "pm_deg = %.2f" [dict get $margins least]]
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    if {[catch ldo::run message]} {
        puts stderr "ldo: $message"
        exit 1
    }
}
