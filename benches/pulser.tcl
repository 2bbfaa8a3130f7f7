# Shared parts of the pulser benches: timing, the logic run and its replay, trains

namespace eval pulser {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # timing in ns: first EN edge, period, pulse width, module delay, dead time
    variable t0 100
    variable period 1000
    variable width 400
    variable delay 20
    variable dead 10
    variable edge 0.2

    # load, and the reading and movement windows at the end of a plateau
    variable load 10p
    variable window 50
    variable movement 100

    # Ladder relation of the LDO: R1 of one unit, R2 of eleven, V_REF 0.842 V.
    variable vref 0.842
    variable r1 1.0
    variable r2 11.0
    variable bits 5

    # V_REF on its pin
    variable pin 0.842

    # Trains: most pulses, agreement in fine LSB, and the most time step.
    # Against 0.5 ns, a 2 ns step halved the run time and moved the top
    # code's amplitude by 0.5 mV (0.007 LSB), where 10 ns moved it by 5 mV.
    variable pulses 4
    variable agree 0.1
    variable step 2n

    # modules from the output end
    variable modules {om s1 s2}

    # the kit's MiM units, and the arrays of C_S and C_DEC
    variable mimmodels {sky130_fd_pr__cap_mim_m3_1 sky130_fd_pr__cap_mim_m3_2}
    variable storagecell cap_m3_r10_c15
    variable reservoircell cap_m3_r11_c11_k2

}

# The kit's xhigh_po model lets an operating point settle on states with
# hundreds of volts across a resistor, where its voltage coefficient turns
# the resistance negative, and no start-up reaches them. So every operating
# point starts from guesses for the LDO's output and for every net of its
# resistor strings, inside the instance named by prefix. The inner nets are
# the schematic's.
proc pulser::ldoguesses {prefix output} {
    variable pin
    set guesses [list "v($output)=1.3" "v(${prefix}fb)=$pin" "v(${prefix}vrb)=$pin" "v(${prefix}soft)=$pin"]
    lappend guesses "v(${prefix}rs1)=$pin"
    set step 0
    foreach net {r2a r2b r2c r2d r2e r2f r2g r2h r2i r2j} {
        incr step
        lappend guesses "v($prefix$net)=[format %.4f [expr {$pin * (11 - $step) / 11.0}]]"
    }
    foreach net {n0 n1 n2 n3 m0 m1 m2 m3 m4 mt} {
        lappend guesses "v(${prefix}xladder.$net)=[format %.4f [expr {$pin / 2.0}]]"
    }
    foreach net {rb1 rb2 rb3} level {2.7 2.1 1.5} {
        lappend guesses "v($prefix$net)=$level"
    }
    return [join $guesses]
}

# V_DDR of a fine code by the ladder relation
proc pulser::vddr {fine} {
    variable vref
    variable r1
    variable r2
    variable bits
    set codes [expr {2 ** $bits}]
    if {![regexp {^(0|[1-9][0-9]*)$} $fine] || $fine >= $codes} {
        error "fine code '$fine' is not a whole number from 0 to [expr {$codes - 1}]"
    }
    return [expr {$vref * (1.0 + $r1 / $r2 + $r1 * double($fine) / $codes)}]
}

# A plain decimal number, as ngspice prints one. string is double also takes nan, inf and hex.
proc pulser::number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# seconds of a SPICE number with a scale letter, as the load is written
proc pulser::seconds {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp {^([0-9]+\.?[0-9]*)([fpnum]?)$} $text -> number scale]} {
        error "cannot read '$text' as a number with a scale letter"
    }
    return [expr {$number * ($scale eq "" ? 1.0 : [dict get $scales $scale])}]
}

proc pulser::text {path what} {
    if {![file isfile $path]} {
        error "no $what at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The capacitor parameter set (nom, low or high) that a run's header includes
proc pulser::capset {header} {
    set sets [lsort -unique [regexp -all -inline {parameters_cap_(?:nom|low|high)\.spice} [text $header "run header"]]]
    if {[llength $sets] != 1} {
        error "$header includes [llength $sets] capacitor parameter sets, expected one"
    }
    regexp {parameters_cap_(\w+)\.spice} [lindex $sets 0] -> set
    return $set
}

# The kit's MiM area capacitance and width bias in one of its parameter sets
# (nom, low or high). The header of every run sets corner_factor to 1 and
# switches the process and mismatch terms off.
proc pulser::kitmim {set} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    if {$set ni {nom low high}} {
        error "capacitor parameter set '$set' is not nom, low or high"
    }
    set folder [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]
    set path [file join $folder parameters_cap_$set.spice]
    set text [pulser::text $path "kit capacitor parameters"]
    set values {}
    foreach name {sw_cap_mim_ca sw_cap_mim_dw} {
        if {![regexp "\\.param\\s+$name\\s*=\\s*\\S(\[-0-9.eE\]+)\\+corner_factor\\*(\[-0-9.eE\]+)\\S" $text -> base shift]
                || ![pulser::number $base] || ![pulser::number $shift]} {
            error "$path gives no value of $name that we can read"
        }
        dict set values $name [expr {$base + $shift}]
    }

    # The formula is read back from the models, so that a kit that changes it
    # stops the bench rather than skewing C_S.
    variable mimmodels
    set path [file join $folder models_capacitors.spice]
    set text [pulser::text $path "kit capacitor models"]
    set text [regsub -all {\n\+} $text " "]
    set text [regsub -all {[ \t]+} $text " "]
    foreach model $mimmodels {
        if {![regexp "\\.subckt $model (.*?)\\.ends $model" $text -> body]} {
            error "$path has no subcircuit $model"
        }
        foreach piece [list "wc = \u007bw+sw_cap_mim_dw*1e6\u007d" "lc = \u007bl+sw_cap_mim_dw*1e6\u007d" \
                "carea = \u007bsw_cap_mim_ca*wc*lc*" "c1 c0 c1 c = \u007bcarea\u007d"] {
            if {[string first $piece $body] < 0} {
                error "$path no longer has '$piece' in $model, which the MiM capacitance assumes"
            }
        }
    }
    return $values
}

# Capacitance of a MiM cell from its units between top and bot, in farad,
# with the count of units
proc pulser::mim {path cell set} {
    variable mimmodels
    set kit [kitmim $set]
    set ca [dict get $kit sw_cap_mim_ca]
    set dw [expr {[dict get $kit sw_cap_mim_dw] * 1e6}]
    set inside 0
    set farad 0.0
    set units 0
    foreach line [split [pulser::text $path "$cell netlist"] \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            continue
        } elseif {[lindex $words 0] eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [lindex $words 3] ni $mimmodels} {
            continue
        }
        # a dummy unit has both plates on one net and adds nothing
        if {[lindex $words 1] eq [lindex $words 2]} {
            continue
        }
        if {[lsort [lrange $words 1 2]] ne {bot top}} {
            error "$path has a MiM unit of $cell on [join [lrange $words 1 2] { and }], not between top and bot"
        }
        set unit [dict create m 1]
        foreach word [lrange $words 4 end] {
            if {[regexp {^(w|l|m)=(.*)$} $word -> key value]} {
                if {![pulser::number $value]} {
                    error "$path gives $key=$value in $cell, which is not a number"
                }
                dict set unit $key $value
            }
        }
        foreach key {w l} {
            if {![dict exists $unit $key]} {
                error "$path gives no $key for a MiM unit of $cell"
            }
        }
        dict with unit {
            set farad [expr {$farad + $m * $ca * ($w + $dw) * ($l + $dw)}]
            incr units $m
        }
    }
    if {$units == 0} {
        error "$path has no MiM units in $cell"
    }
    return [dict create farad $farad units $units]
}

# A fine LSB as a share of the amplitude at a fine code. Every charge in the
# stack scales with V_DDR, so the amplitude is proportional to it and one
# fine step moves the amplitude by the same share as it moves V_DDR.
proc pulser::lsbshare {fine} {
    return [expr {([vddr 31] - [vddr 0]) / 31.0 / [vddr $fine]}]
}

# Request edges of one module at a coarse setting, in ns, for pulse p:
# rising k delays after EN, falling in the reverse order.
proc pulser::request {module coarse pulse} {
    variable t0
    variable period
    variable width
    variable delay
    variable modules
    set k [lsearch $modules $module]
    set base [expr {$t0 + $pulse * $period}]
    set rise [expr {$base + $k * $delay}]
    set fall [expr {$base + $width + max($coarse - $k, 0) * $delay}]
    return [list $rise $fall]
}

# reading window of pulse p at a coarse setting: the last ns of the plateau
proc pulser::reading {coarse pulse} {
    variable window
    set fall [lindex [request [lindex $pulser::modules $coarse] $coarse $pulse] 1]
    return [list [expr {$fall - $window}] $fall]
}

# The logic alone at this corner: one period per coarse setting, its phase
# outputs loaded as the level converters' inputs load them. Returns the deck.
proc pulser::logicdeck {header} {
    variable modules
    variable dead
    variable period
    set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set lines [list "* pulser control logic alone" ".include $header" ".include $kit" \
        ".include [file join $pulser::root cells pl_logic.spice]" "vddl vddl 0 1.8"]

    # Each coarse setting gets one period of its own: coarse c in period c.
    foreach module $modules {
        foreach {suffix shift} [list "" 0 _d $dead] {
            set points [list 0 0]
            foreach coarse {0 1 2} {
                lassign [request $module $coarse $coarse] rise fall
                foreach {time level} [list [expr {$rise + $shift}] 1.8 [expr {$fall + $shift}] 0] {
                    lappend points ${time}n [expr {1.8 - $level}] [expr {$time + $pulser::edge}]n $level
                }
            }
            lappend lines "ven_$module$suffix en_$module$suffix 0 pwl([join $points])"
        }
    }
    foreach bit {0 1} {
        set points [list 0 0]
        set level 0
        foreach coarse {1 2} {
            set start [expr {$coarse * $period}]
            lappend points ${start}n $level
            set level [expr {$coarse >> $bit & 1 ? 1.8 : 0}]
            lappend points [expr {$start + 1}]n $level
        }
        lappend lines "vc$bit c$bit 0 pwl([join $points])"
    }
    lappend lines "xlogic en_om en_om_d en_s1 en_s1_d en_s2 en_s2_d c0 c1 ph1_om ph2_om ph1_s1 ph2_s1 ph1_s2 ph2_s2 vddl 0 pl_logic"
    foreach module $modules {
        foreach phase {ph1 ph2} {
            # input of one level converter: its inverter and latch NMOS, about 20 fF
            lappend lines "cin_${phase}_$module ${phase}_$module 0 20f"
        }
    }

    # Every edge of every phase that moves at a coarse setting, the times at
    # which it has made 10 % and 90 % of its swing echoed for the replay, and the extremes of one that must not
    # move. A failed measure leaves -1 behind, which the reader refuses.
    lappend lines .control "set num_threads=1" "tran 1n [expr {3 * $period}]n"
    foreach module $modules {
        foreach phase {ph1 ph2} {
            set net ${phase}_$module
            foreach coarse {0 1 2} {
                set from [expr {$coarse * $period}]
                set to [expr {$from + $period}]
                if {[moves $module $coarse]} {
                    foreach sense {rise fall} first {0.18 1.62} last {1.62 0.18} {
                        lappend lines "let e10 = -1" "let e90 = -1" \
                            "meas tran e10 when v($net)=$first $sense=1 from=${from}n to=${to}n" \
                            "meas tran e90 when v($net)=$last $sense=1 from=${from}n to=${to}n" \
                            "echo edge $net $coarse $sense \$&e10 \$&e90"
                    }
                } else {
                    lappend lines "let low = -1" "let high = -1" \
                        "meas tran low min v($net) from=${from}n to=${to}n" \
                        "meas tran high max v($net) from=${from}n to=${to}n" \
                        "echo still $net $coarse \$&low \$&high"
                }
            }
        }
    }
    lappend lines .endc .end
    return [join $lines \n]
}

# true when a module switches at a coarse setting
proc pulser::moves {module coarse} {
    return [expr {[lsearch $pulser::modules $module] <= $coarse}]
}

# Edges of the logic run: dict net -> coarse -> list of {sense t10 t90} in ns,
# t10 and t90 being the times at 10 % and 90 % of the swing,
# from the start of the period, empty for a phase that stays at its idle level
proc pulser::logicedges {log} {
    variable period
    variable modules
    set edges {}
    foreach module $modules {
        foreach phase {ph1 ph2} {
            foreach coarse {0 1 2} {
                dict set edges ${phase}_$module $coarse {}
            }
        }
    }

    # The count at the end finds a missing line only if none is given twice
    # and none belongs to a phase of the other kind.
    set count 0
    set seen {}
    foreach line [split $log \n] {
        if {[string match "edge *" $line]} {
            if {![regexp {^edge (ph[12]_(\w+)) ([012]) (rise|fall) (\S+) (\S+)$} $line -> net module coarse sense t10 t90]
                    || ![number $t10] || ![number $t90]
                    || $t10 < 0 || $t90 <= $t10 || ![dict exists $edges $net]} {
                error "logic run: cannot read '$line'"
            }
            if {![moves $module $coarse]} {
                error "logic run: $net has a $sense edge at coarse $coarse, where it must stay still"
            }
            if {[dict exists $seen $net $coarse $sense]} {
                error "logic run: $net has two $sense edges at coarse $coarse"
            }
            dict set seen $net $coarse $sense 1
            set start [expr {$coarse * $period}]
            dict with edges {
                dict lappend $net $coarse [list $sense [expr {$t10 * 1e9 - $start}] [expr {$t90 * 1e9 - $start}]]
            }
            incr count
        } elseif {[string match "still *" $line]} {
            if {![regexp {^still (ph([12])_(\w+)) ([012]) (\S+) (\S+)$} $line -> net phase module coarse low high]
                    || ![number $low] || ![number $high] || ![dict exists $edges $net]} {
                error "logic run: cannot read '$line'"
            }
            if {[moves $module $coarse]} {
                error "logic run: $net is still at coarse $coarse, where it must switch"
            }
            if {[dict exists $seen $net $coarse still]} {
                error "logic run: $net is still twice at coarse $coarse"
            }
            dict set seen $net $coarse still 1
            set idle [expr {$phase == 2 ? 1.8 : 0.0}]
            if {abs($low - $idle) > 0.1 || abs($high - $idle) > 0.1} {
                error "logic run: $net moves between $low and $high V at coarse $coarse, where it must stay at $idle V"
            }
            incr count
        }
    }
    set expected 0
    foreach module $modules {
        foreach coarse {0 1 2} {
            incr expected [expr {[moves $module $coarse] ? 4 : 2}]
        }
    }
    if {$count != $expected} {
        error "logic run gave $count phase edges and still phases, expected $expected"
    }
    return $edges
}

# PWL text of one phase net replayed at a coarse setting for n pulses. The
# level before the first edge is the idle one, ph2 high and ph1 low.
proc pulser::replaypwl {edges net coarse count} {
    variable period
    set level [expr {[string match ph2_* $net] ? 1.8 : 0}]
    set points [list 0 $level]
    set list [lsort -real -index 1 [dict get $edges $net $coarse]]
    for {set pulse 0} {$pulse < $count} {incr pulse} {
        foreach item $list {
            lassign $item sense t10 t90
            # The 10 to 90 % ramp is carried out to 0 and 100 %, on a 10 ps
            # grid: the same edge replayed for several coarse settings then
            # gives one breakpoint, where times 0.1 ps apart stalled the step.
            set slope [expr {max(($t90 - $t10) / 0.8, 0.02)}]
            set start [expr {$t10 - 0.1 * $slope + $pulse * $period}]
            set from [expr {$sense eq "rise" ? 0 : 1.8}]
            lappend points [format %.2fn $start] $from [format %.2fn [expr {$start + $slope}]] [expr {1.8 - $from}]
        }
    }
    return "pwl([join $points])"
}

# run ngspice on a deck in the run folder, returning its output; a failed run is an error
proc pulser::ngspice {dir name deck} {
    set path [file join $dir $name.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    set status [catch {exec ngspice -b $path 2>@1} output]
    set channel [open [file join $dir $name.out] w]
    puts $channel $output
    close $channel
    if {$status} {
        error "ngspice on $name.sp failed: [lindex [split [string trim $output] \n] end]"
    }
    # An operating point that strays to hundreds of volts across a resistor
    # overflows the xhigh_po model's voltage coefficient, and ngspice then
    # goes on to gmin stepping. That message, with the line it names, is the
    # only error let through, and every bench checks the solution it reads.
    set lines [split $output \n]
    set index 0
    foreach line $lines {
        if {[regexp {^Error: [-+0-9.eE]+, 2 out of range for \^$} $line]
                && [regexp {^\s+in line b\.\S+\.brbody$} [lindex $lines [expr {$index + 1}]]]} {
            incr index
            continue
        }
        if {[regexp -nocase {^\s*error|simulation interrupted due to error|timestep too small|no convergence} $line]} {
            error "ngspice on $name.sp: $line"
        }
        incr index
    }
    return $output
}

# Switch devices of each module inside the pulser, by the edge on which they
# must already be off: the ph2 devices once ph1 rises, the transmission gate
# once ph2 rises.
namespace eval pulser {
    variable devices {
        om {rise {xcore.xom.xm7 n} fall {xcore.xom.xpp p xcore.xom.xpn n}}
        s1 {rise {xcore.xsa.xm3 n xcore.xsa.xpd n} fall {xcore.xsa.xsp p xcore.xsa.xsn n}}
        s2 {rise {xcore.xsb.xm3 n xcore.xsb.xpd n} fall {xcore.xsb.xsp p xcore.xsb.xsn n}}
    }
}

proc pulser::current {path kind} {
    return "@m.xdut.$path.msky130_fd_pr__${kind}fet_g5v0d10v5\[id\]"
}

# Lines that put the pulser in a deck: supplies, V_REF, the fine code and
# the pick of the coarse setting as parameters, which alterparam sets before
# a reset, the load, and the operating point guesses. With powerup at 1 the
# supplies and V_REF rise from 0 over the first microsecond. The fine code
# steps from code to code2 at tcode seconds.
proc pulser::dut {vdd} {
    variable load
    variable pin
    set lines [list ".param code=31 code2=31 tcode=1 powerup=0 pick0=1 pick1=0 pick2=0 pickidle=0" \
        "vddi vddi 0 pwl(0 \{$vdd * (1 - powerup)\} 1u $vdd)" "vddl vddl 0 pwl(0 \{1.8 * (1 - powerup)\} 1u 1.8)" \
        "vref vref 0 pwl(0 \{$pin * (1 - powerup)\} 1u $pin)" "cl vpulse 0 $load"]
    for {set bit 0} {$bit < 5} {incr bit} {
        set weight [expr {2 ** $bit}]
        set before "\{1.8 * (floor(code / $weight) - 2 * floor(code / [expr {2 * $weight}]))\}"
        set after "\{1.8 * (floor(code2 / $weight) - 2 * floor(code2 / [expr {2 * $weight}]))\}"
        lappend lines "vfine$bit fine$bit 0 pwl(0 $before \{tcode\} $before \{tcode + 1e-9\} $after)"
    }
    lappend lines "xdut vddi vddl 0 vref fine0 fine1 fine2 fine3 fine4 ph1_om ph2_om ph1_s1 ph2_s1 ph1_s2 ph2_s2 vpulse vddr pulser" \
        ".nodeset [ldoguesses xdut.xldo. vddr]"
    return $lines
}

# Control lines that set the fine code and the coarse pick, then start again
# from the netlist, so the next operating point begins from the guesses
# rather than from the last solution.
proc pulser::setcode {coarse fine} {
    return [list "alterparam pick0 = [expr {$coarse == 0}]" "alterparam pick1 = [expr {$coarse == 1}]" \
        "alterparam pick2 = [expr {$coarse == 2}]" "alterparam pickidle = [expr {$coarse eq "idle"}]" \
        "alterparam code = $fine" "alterparam code2 = $fine" reset]
}

# The train deck: the replayed phases of all three coarse settings, each on
# nodes of its own, and a selector that passes those of the coarse setting
# whose pick is 1, so every train of a corner runs in one session. The
# selector is a sum of products, since a conditional one stalled the time
# step at edges of the phases it did not pass.
proc pulser::trainhead {header netlist edges vdd {count 0}} {
    variable modules
    variable pulses
    if {$count <= 0} {
        set count $pulses
    }
    set lines [list "* pulser trains" ".include $header" ".include $netlist" {*}[dut $vdd] \
        "vpick0 pick0 0 \{pick0\}" "vpick1 pick1 0 \{pick1\}" "vpick2 pick2 0 \{pick2\}" \
        "vpickidle pickidle 0 \{pickidle\}" \
        "* the trapezoidal rule stalls on the sub-ns edges of the replayed phases" ".option method=gear"]
    foreach module $modules {
        foreach phase {ph1 ph2} {
            set net ${phase}_$module
            foreach coarse {0 1 2} {
                lappend lines "v${net}_$coarse ${net}_$coarse 0 [replaypwl $edges $net $coarse $count]"
            }
            lappend lines "v${net}_idle ${net}_idle 0 [expr {$phase eq "ph2" ? 1.8 : 0}]" \
                "b$net $net 0 v = v(pick0) * v(${net}_0) + v(pick1) * v(${net}_1) + v(pick2) * v(${net}_2) + v(pickidle) * v(${net}_idle)"
        }
    }
    return $lines
}

# The device currents that the shoot-through charges integrate. The control
# lines save them again after every "delete all", which removes saves along
# with breakpoints; a save holds for the whole of the run it starts with.
proc pulser::saves {} {
    variable devices
    set saves {}
    dict for {module edges} $devices {
        dict for {sense list} $edges {
            foreach {path kind} $list {
                lappend saves [current $path $kind]
            }
        }
    }
    return "save all [join $saves]"
}

# Control lines of one train at a coarse setting and fine code: pulses from
# the idle operating point until two successive amplitudes agree within the
# agreement in fine LSB, or the most pulses have run. The last pulse gives
# the amplitude, its plateau's movement, its rise and the shoot-through
# charge of every edge, echoed on one line. A limit below the most pulses
# runs that many at most, for studies that need no steady state.
proc pulser::train {coarse fine {limit 0}} {
    variable pulses
    if {$limit > 0} {
        set pulses $limit
    }
    variable period
    variable window
    variable movement
    variable agree
    variable step
    variable devices
    variable delay
    variable dead
    variable modules
    variable t0
    variable width
    lassign [reading $coarse 0] - first
    set stop [expr {[lindex [reading $coarse [expr {$pulses - 1}]] 1] + $coarse * $delay + $dead + 130}]
    set lines [list "* train at coarse $coarse, fine $fine" {*}[setcode $coarse $fine] \
        "delete all" [saves] "let wend = ${first}e-9" \
        "stop when time > \$&wend" "tran $step ${stop}n" \
        "let wbeg = wend - ${window}e-9" "meas tran amp avg v(vpulse) from=\$&wbeg to=\$&wend" \
        "let n = 1" "let prev = amp" "let converged = 0" \
        "while n < $pulses" \
        "  let wend = wend + ${period}e-9" "  let wbeg = wend - ${window}e-9" \
        "  delete all" "  stop when time > \$&wend" "  resume" \
        "  meas tran amp avg v(vpulse) from=\$&wbeg to=\$&wend" "  let n = n + 1" \
        "  if abs(amp - prev) <= [expr {$agree * [lsbshare $fine]}] * abs(amp)" \
        "    let converged = 1" "    break" "  end" "  let prev = amp" "end"]

    # The last pulse runs on through its falling edges, to the end of the
    # last shoot-through window. A measure past the end of the run gives 0
    # without an error, so every window is checked against the time reached.
    set tail [expr {$coarse * $delay + $dead + 120}]
    lappend lines "let tend = wend + ${tail}e-9" "delete all" "stop when time > \$&tend" "resume" \
        "let reached = time\[length(time) - 1\]"

    # plateau movement and rise of the last pulse
    lappend lines "let mbeg = wend - ${movement}e-9" \
        "meas tran vstart find v(vpulse) at=\$&mbeg" "meas tran vend find v(vpulse) at=\$&wend" \
        "let move = vend - vstart" "let base = ${t0}e-9 + (n - 1) * ${period}e-9" \
        "let lo = 0.1 * amp" "let hi = 0.9 * amp" "let t10 = -1" "let t90 = -1" \
        "meas tran t10 when v(vpulse)=\$&lo rise=1 from=\$&base" \
        "meas tran t90 when v(vpulse)=\$&hi rise=1 from=\$&base" "let rise = t90 - t10"

    lassign [shoot $coarse] shootlines names
    lappend lines {*}$shootlines
    set echo "echo train $coarse $fine \$&n \$&converged \$&amp \$&prev \$&move \$&rise"
    foreach name $names {
        append echo " $name \$&$name"
    }
    lappend lines $echo
    return $lines
}

# the numbers of the one echoed line that starts with a word
proc pulser::echoed {output word} {
    set found {}
    foreach line [split $output \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq $word} {
            lappend found [lrange $words 1 end]
        }
    }
    if {[llength $found] != 1} {
        error "the run echoed [llength $found] '$word' lines, expected 1"
    }
    set values [lindex $found 0]
    foreach value $values {
        if {![number $value]} {
            error "cannot read '$word $values'"
        }
    }
    return $values
}

# V_DDR's highest point from the last step of the pulse that starts at the
# vector base to the time in the vector named by end, echoed as got_peak
proc pulser::peak {coarse end} {
    variable delay
    variable dead
    return [list "let pstart = base + [expr {$coarse * $delay + $dead}]e-9" \
        "meas tran vpeak max v(vddr) from=\$&pstart to=\$&$end" "echo got_peak \$&vpeak"]
}

# V_DDR's rise above the ladder relation at a fine code, in its LSB
proc pulser::overshoot {peak fine} {
    return [expr {($peak - [vddr $fine]) / (([vddr 31] - [vddr 0]) / 31.0)}]
}

# Shoot-through: the charge through the devices that must be off, over the
# 100 ns after the other phase's request turns on, on the pulse that starts
# at the vector base; a window past the vector reached counts as -1.
# Returns the control lines and the names of the charges.
proc pulser::shoot {coarse} {
    variable modules
    variable devices
    variable delay
    variable dead
    variable width
    set lines {}
    set names {}
    foreach module $modules {
        if {![moves $module $coarse]} {
            continue
        }
        set k [lsearch $modules $module]
        set rise [expr {$k * $delay + $dead}]
        set fall [expr {$width + max($coarse - $k, 0) * $delay + $dead}]
        foreach sense {rise fall} offset [list $rise $fall] {
            set sum {}
            foreach {path kind} [dict get $devices $module $sense] {
                lappend sum "abs([current $path $kind])"
            }
            set name q_${module}_$sense
            lappend lines "let i_$name = [join $sum { + }]" \
                "let qbeg = base + ${offset}e-9" "let qend = qbeg + 100e-9" "let $name = -1" \
                "meas tran $name integ i_$name from=\$&qbeg to=\$&qend" \
                "if reached < qend" "  let $name = -1" "end"
            lappend names $name
        }
    }
    return [list $lines $names]
}

# Trains echoed by a session: list of dicts with coarse, fine, pulses,
# converged, amp, prev, move, rise and the shoot charges in pC by edge
proc pulser::trains {output} {
    variable bits
    variable modules
    set trains {}
    foreach line [split $output \n] {
        if {![string match "train *" $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 9 || [llength $words] % 2 == 0} {
            error "trains: cannot read '$line'"
        }
        lassign $words - coarse fine count converged amp prev move rise
        if {$coarse ni {0 1 2} || ![regexp {^(0|[1-9][0-9]*)$} $fine] || $fine >= 2 ** $bits} {
            error "trains: cannot read '$line'"
        }
        foreach value [list $count $converged $amp $prev $move $rise] {
            if {![number $value]} {
                error "trains: cannot read '$line'"
            }
        }
        set shoot {}
        set names {}
        foreach {name value} [lrange $words 9 end] {
            if {![regexp {^q_(\w+)_(rise|fall)$} $name -> module sense] || ![number $value] || $value < 0} {
                error "trains: cannot read '$name $value' in '$line'"
            }
            dict set shoot ${module}_$sense [expr {$value * 1e12}]
            lappend names $name
        }

        # every edge of every module that switches at this coarse setting, once
        set expected {}
        foreach module $modules {
            if {[moves $module $coarse]} {
                lappend expected q_${module}_rise q_${module}_fall
            }
        }
        if {[lsort $names] ne [lsort $expected]} {
            error "trains: coarse $coarse gives the charges [join $names], expected [join $expected], in '$line'"
        }
        lappend trains [dict create coarse $coarse fine $fine pulses [expr {int($count)}] \
            converged [expr {$converged > 0.5}] amp $amp prev $prev move $move rise $rise shoot $shoot]
    }
    return $trains
}
