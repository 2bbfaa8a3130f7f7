#!/usr/bin/env tclsh
# Hand checks of the pulser's top and codes figures at tt

package require json

namespace eval pulserhand {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corner tt

    # bands
    variable bottomtolerance 0.01
    variable toptolerance 0.05
    variable dnlband 1e-4
    variable riseband 5.0
    variable shoottolerance 0.02
    variable shootfloor 1e-9

    # fine codes that the codes bench simulates at every coarse setting
    variable fines {0 15 16 31}

    # Ideal-switch model of the top train. The schematic's parasitics at o1, o2
    # and vpulse are junction and gate capacitances that no hand value gives,
    # so we assume 1 pF at each of them. The LDO is a source at V_DDR(31)
    # behind 750 ohm, which on C_DEC is its loop's time constant.
    variable ron 10
    variable rldo 750
    variable parasitic 1e-12
    variable pulses 4
    variable storagecell cap_m3_r10_c15
    variable reservoircell cap_m3_r11_c11_k2
    variable mimmodels {sky130_fd_pr__cap_mim_m3_1 sky130_fd_pr__cap_mim_m3_2}
    variable scratches 0
}

source [file join $pulserhand::root benches top.tcl]

proc pulserhand::read_text {path what} {
    if {![file isfile $path]} {
        error "no $what at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A SPICE number with its scale
proc pulserhand::spice_number {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa suffix]} {
        error "'$text' is not a number"
    }
    set suffix [string tolower $suffix]
    foreach {prefix operator scale} {meg * 1e6 t * 1e12 g * 1e9 k * 1e3
            m / 1e3 u / 1e6 n / 1e9 p / 1e12 f / 1e15} {
        if {[string match $prefix* $suffix]} {
            return [expr double($mantissa) $operator $scale]
        }
    }
    return [expr {double($mantissa)}]
}

proc pulserhand::near {hand measured tolerance floor} {
    set band [expr {$tolerance * abs($hand) + $floor}]
    return [dict create hand $hand measured $measured difference [expr {$measured - $hand}] band $band \
        agrees [expr {abs($measured - $hand) <= $band}]]
}

proc pulserhand::verdict {agrees} {
    return [expr {$agrees ? "ok" : "MISMATCH"}]
}

# Report and per-corner table

proc pulserhand::report {path} {
    set text [read_text $path report]
    if {[catch {json::json2dict $text} report]} {
        error "$path is not readable JSON: $report"
    }
    if {![dict exists $report figures]} {
        error "$path has no figures"
    }
    return $report
}

# A row at one corner: its value and the netlist that it was simulated on.
# Until the pulser is laid out the rows hold the schematic, and signoff then
# names the row's figure in the report after the netlist.
proc pulserhand::row {report row corner} {
    set figures [dict get [pulserhand::report $report] figures]
    set path [file join [file dirname $report] spec values.csv]
    set lines [split [string trim [read_text $path "per-corner table"]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not begin with the header row,where,value,unit,netlist"
    }
    set found {}
    foreach line [lrange $lines 1 end] {
        lassign [split [string trim $line] ,] name where value unit netlist
        if {$name eq $row && $where eq $corner} {
            lappend found [list $value $netlist]
        }
    }
    if {[llength $found] != 1} {
        error "$path has [llength $found] rows $row at $corner, expected exactly 1"
    }
    lassign [lindex $found 0] value netlist
    if {![pulser::number $value]} {
        error "$path gives $row at $corner as '$value', which is not a number"
    }
    switch -- $netlist {
        layout {set figure spec.$row}
        schematic {set figure spec.$row.schematic}
        default {error "$path gives $row at $corner from the netlist '$netlist', neither layout nor schematic"}
    }
    if {![dict exists $figures $figure]} {
        error "$report has no figure $figure"
    }
    return [dict create value [expr {double($value)}] netlist $netlist]
}

# Bench logs

# The "name = value" lines that a bench printed at one corner, values as text
proc pulserhand::printed {report bench corner} {
    set path [file join [file dirname $report] spec $bench $corner command.log]
    set printed {}
    foreach line [split [read_text $path "$bench log"] \n] {
        if {[regexp {^(\w+) = (.*)$} [string trim $line] -> name value]} {
            if {[dict exists $printed $name]} {
                error "$path prints $name twice"
            }
            dict set printed $name $value
        }
    }
    return [dict create path $path figures $printed]
}

proc pulserhand::figure {log name} {
    set path [dict get $log path]
    if {![dict exists $log figures $name]} {
        error "$path has no line '$name = number'"
    }
    set value [dict get $log figures $name]
    if {![pulser::number $value]} {
        error "$path gives $name as '$value', which is not a number"
    }
    return [expr {double($value)}]
}

# A row's value against the figure its bench printed, so that a log left
# from another run is never compared in place of the report's
proc pulserhand::same_run {row value log name} {
    set printed [figure $log $name]
    if {abs($printed - $value) > 1e-5 * abs($value) + 1e-9} {
        error "$row is $value in the report, but [dict get $log path] gives $name = $printed; the log is from another run"
    }
    return $printed
}

# Row, log and figure of a row whose bench printed it at the corner
proc pulserhand::reported {report bench row name} {
    variable corner
    set value [dict get [row $report $row $corner] value]
    set log [printed $report $bench $corner]
    same_run $row $value $log $name
    return [dict create value $value log $log]
}

# Bottom amplitude: at coarse 0 the load hangs on V_DDR, and the LDO puts
# back the load's charge within the plateau, so the amplitude is V_DDR(0)
# as the codes bench's operating point gives it.
proc pulserhand::bottom_hand {rail} {
    return [dict get $rail 0]
}

proc pulserhand::bottom {report} {
    variable corner
    variable bottomtolerance
    set measured [dict get [reported $report codes amp_bottom amp_bottom_v] value]
    set hand [bottom_hand [rail [file join [file dirname $report] spec codes $corner trains.out]]]
    set result [near $hand $measured $bottomtolerance 0.0]
    dict set result line [format "amp_bottom %s: codes %.5f V, hand %.5f V (V_DDR(0) at the operating point), difference %+.2f mV, band %.2f mV (%g %%): %s" \
        $corner $measured $hand [expr {1e3 * [dict get $result difference]}] [expr {1e3 * [dict get $result band]}] \
        [expr {100 * $bottomtolerance}] [verdict [dict get $result agrees]]]
    return $result
}

# Top amplitude against a second simulation with ideal parts

# The kit's MiM area capacitance and width bias, nominal. The header of every
# run sets corner_factor to 1 and switches the process and mismatch terms off.
proc pulserhand::kit_mim {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set folder [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]
    set path [file join $folder parameters_cap_nom.spice]
    set text [read_text $path "kit capacitor parameters"]
    set values {}
    foreach name {sw_cap_mim_ca sw_cap_mim_dw} {
        if {![regexp "\\.param\\s+$name\\s*=\\s*\\S(\[-0-9.eE\]+)\\+corner_factor\\*(\[-0-9.eE\]+)\\S" $text -> base shift]
                || ![pulser::number $base] || ![pulser::number $shift]} {
            error "$path gives no value of $name that we can read"
        }
        dict set values $name [expr {$base + $shift}]
    }

    # The formula is read back from the models, so that a kit that changes it
    # stops the check rather than skewing C_S.
    variable mimmodels
    set path [file join $folder models_capacitors.spice]
    set text [read_text $path "kit capacitor models"]
    set text [regsub -all {\n\+} $text " "]
    set text [regsub -all {[ \t]+} $text " "]
    foreach model $mimmodels {
        if {![regexp "\\.subckt $model (.*?)\\.ends $model" $text -> body]} {
            error "$path has no subcircuit $model"
        }
        foreach piece [list "wc = \u007bw+sw_cap_mim_dw*1e6\u007d" "lc = \u007bl+sw_cap_mim_dw*1e6\u007d" \
                "carea = \u007bsw_cap_mim_ca*wc*lc*" "c1 c0 c1 c = \u007bcarea\u007d"] {
            if {[string first $piece $body] < 0} {
                error "$path no longer has '$piece' in $model, which the hand capacitance assumes"
            }
        }
    }
    return $values
}

# Capacitance of a MiM cell from its units between top and bot
proc pulserhand::mim_capacitance {path cell} {
    variable mimmodels
    set kit [kit_mim]
    set ca [dict get $kit sw_cap_mim_ca]
    set dw [expr {[dict get $kit sw_cap_mim_dw] * 1e6}]
    set inside 0
    set farad 0.0
    set units 0
    foreach line [split [read_text $path "$cell netlist"] \n] {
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

# PWL of one phase over the pulses: ph1 high from the request's rise plus
# the dead time to its fall, ph2 low from the rise to the fall plus the dead time
proc pulserhand::phase_pwl {module phase coarse count} {
    set idle [expr {$phase eq "ph2" ? 1 : 0}]
    set points [list 0 $idle]
    if {[pulser::moves $module $coarse]} {
        for {set pulse 0} {$pulse < $count} {incr pulse} {
            lassign [pulser::request $module $coarse $pulse] rise fall
            if {$phase eq "ph1"} {
                set edges [list [expr {$rise + $pulser::dead}] $fall]
            } else {
                set edges [list $rise [expr {$fall + $pulser::dead}]]
            }
            set level $idle
            foreach time $edges {
                set next [expr {1 - $level}]
                lappend points ${time}n $level [expr {$time + $pulser::edge}]n $next
                set level $next
            }
        }
    }
    return "pwl([join $points])"
}

proc pulserhand::ideal_deck {storage reservoir rail} {
    variable ron
    variable rldo
    variable parasitic
    variable pulses
    set coarse $::top::coarse
    lassign [pulser::reading $coarse [expr {$pulses - 1}]] from to
    set lines [list "* top train with ideal switches and capacitors" \
        "vsrc vsrc 0 [format %.6f $rail]" "rldo vsrc vddr $rldo" \
        "cdec vddr 0 [format %.6g $reservoir]" "cl vpulse 0 $pulser::load" \
        "cs2 o2 x2 [format %.6g $storage]" "cs1 o1 x1 [format %.6g $storage]" \
        "cp1 o1 0 $parasitic" "cp2 o2 0 $parasitic" "cpv vpulse 0 $parasitic" \
        ".model ideal sw vt=0.5 vh=0.1 ron=$ron roff=1e12"]

    # SAM2 on vddr, SAM1 on SAM2, the output module on SAM1
    lappend lines "sc2 o2 vddr ph2_s2 0 ideal" "sd2 x2 0 ph2_s2 0 ideal" "ss2 x2 vddr ph1_s2 0 ideal" \
        "sc1 o1 vddr ph2_s1 0 ideal" "sd1 x1 0 ph2_s1 0 ideal" "ss1 x1 o2 ph1_s1 0 ideal" \
        "sdo vpulse 0 ph2_om 0 ideal" "spo vpulse o1 ph1_om 0 ideal"
    foreach module $pulser::modules {
        foreach phase {ph1 ph2} {
            lappend lines "v${phase}_$module ${phase}_$module 0 [phase_pwl $module $phase $coarse $pulses]"
        }
    }
    lappend lines .control "set num_threads=1" "tran 0.1n [expr {$to + 10}]n" \
        "meas tran amp avg v(vpulse) from=${from}n to=${to}n" "echo ideal_amp \$&amp" .endc .end
    return [join $lines \n]
}

# A scratch folder of our own, removed by the caller. Magic's interpreter has
# no clock command, so a count keeps the names apart.
proc pulserhand::scratch {name} {
    variable scratches
    incr scratches
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base pulserhand_${name}_[pid]_$scratches]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc pulserhand::ideal_amplitude {storage reservoir rail} {
    set folder [scratch ideal]
    try {
        set output [pulser::ngspice $folder ideal [ideal_deck $storage $reservoir $rail]]
    } finally {
        file delete -force $folder
    }
    set found [regexp -all -inline -line {^ideal_amp (\S+)$} $output]
    if {[llength $found] != 2 || ![pulser::number [lindex $found 1]]} {
        error "the ideal-switch run printed no amplitude"
    }
    return [expr {double([lindex $found 1])}]
}

proc pulserhand::top {report} {
    variable root
    variable corner
    variable toptolerance
    variable storagecell
    variable reservoircell
    variable pulses
    set measured [dict get [reported $report top amp_top amp_v] value]
    set storage [dict get [mim_capacitance [file join $root build spice $storagecell.spice] $storagecell] farad]
    set reservoir [dict get [mim_capacitance [file join $root build spice $reservoircell.spice] $reservoircell] farad]
    set rail [dict get [rail [file join [file dirname $report] spec codes $corner trains.out]] $::top::fine]
    set hand [ideal_amplitude $storage $reservoir $rail]
    set result [near $hand $measured $toptolerance 0.0]
    dict set result line [format "amp_top %s: top %.5f V, ideal switches %.5f V (C_S %.2f pF, C_DEC %.2f pF, %g pF assumed at o1, o2 and vpulse, ron %g ohm, %d pulses), difference %+.2f mV, band %.2f mV (%g %%): %s" \
        $corner $measured $hand [expr {$storage * 1e12}] [expr {$reservoir * 1e12}] [expr {$pulserhand::parasitic * 1e12}] \
        $pulserhand::ron $pulses \
        [expr {1e3 * [dict get $result difference]}] [expr {1e3 * [dict get $result band]}] \
        [expr {100 * $toptolerance}] [verdict [dict get $result agrees]]]
    return $result
}

# DNL and the linear reading, from the codes bench's amplitudes and rail

# V_DDR of every fine code, from the rail lines of the codes session
proc pulserhand::rail {path} {
    set rail {}
    foreach line [split [read_text $path "codes session output"] \n] {
        if {![string match "rail *" $line]} {
            continue
        }
        if {![regexp {^rail ([0-9]+) (\S+)$} [string trim $line] -> fine value] || ![pulser::number $value]} {
            error "$path: cannot read '$line'"
        }
        scan $fine %d fine
        if {$fine > 31} {
            error "$path gives V_DDR of fine code $fine, past 31"
        }
        if {[dict exists $rail $fine]} {
            error "$path gives V_DDR of fine code $fine twice"
        }
        dict set rail $fine [expr {double($value)}]
    }
    for {set fine 0} {$fine < 32} {incr fine} {
        if {![dict exists $rail $fine]} {
            error "$path gives no V_DDR of fine code $fine"
        }
    }
    return $rail
}

proc pulserhand::amplitudes {log} {
    variable fines
    set amps {}
    foreach coarse {0 1 2} {
        foreach fine $fines {
            dict set amps $coarse $fine [figure $log amp_c${coarse}_f${fine}_v]
        }
    }
    return $amps
}

# Largest fine DNL step and largest error of the linear reading, each with
# where it lies. Codes that were not simulated are linear in V_DDR between
# fine 0 and 31 of their coarse setting.
proc pulserhand::linearity {rail amps} {
    set span [expr {[dict get $rail 31] - [dict get $rail 0]}]
    if {$span == 0} {
        error "V_DDR is the same at fine 0 and 31"
    }
    set dnl -1.0
    set interp -1.0
    foreach coarse {0 1 2} {
        set low [dict get $amps $coarse 0]
        set high [dict get $amps $coarse 31]
        set lsb [expr {($high - $low) / 31.0}]
        if {$lsb == 0} {
            error "the amplitude at coarse $coarse is the same at fine 0 and 31"
        }
        set table {}
        for {set fine 0} {$fine < 32} {incr fine} {
            set linear [expr {$low + ($high - $low) * ([dict get $rail $fine] - [dict get $rail 0]) / $span}]
            if {[dict exists $amps $coarse $fine]} {
                set amp [dict get $amps $coarse $fine]
                set miss [expr {abs($amp - $linear) / abs($lsb)}]
                if {$fine != 0 && $fine != 31 && $miss > $interp} {
                    set interp $miss
                    set interpat [list $coarse $fine]
                }
            } else {
                set amp $linear
            }
            lappend table $amp
        }
        for {set fine 0} {$fine < 31} {incr fine} {
            set step [expr {abs(([lindex $table [expr {$fine + 1}]] - [lindex $table $fine]) / $lsb - 1.0)}]
            if {$step > $dnl} {
                set dnl $step
                set dnlat [list $coarse $fine]
            }
        }
    }
    if {$interp < 0} {
        error "no amplitude was simulated between fine 0 and 31"
    }
    return [dict create dnl $dnl dnlat $dnlat interp $interp interpat $interpat]
}

proc pulserhand::codes_linearity {report} {
    variable corner
    set path [file join [file dirname $report] spec codes $corner trains.out]
    set log [printed $report codes $corner]
    return [linearity [rail $path] [amplitudes $log]]
}

proc pulserhand::dnl {report} {
    variable corner
    variable dnlband
    set measured [dict get [reported $report codes dnl dnl_max_lsb] value]
    set ours [codes_linearity $report]
    lassign [dict get $ours dnlat] coarse fine
    set result [near [dict get $ours dnl] $measured 0.0 $dnlband]
    dict set result line [format "dnl %s: codes %.5f LSB, ours %.5f LSB at coarse %d, fine %d to %d, difference %+.6f LSB, band %.6f LSB: %s" \
        $corner $measured [dict get $ours dnl] $coarse $fine [expr {$fine + 1}] \
        [dict get $result difference] $dnlband [verdict [dict get $result agrees]]]
    return $result
}

proc pulserhand::interp {report} {
    variable corner
    variable dnlband
    set measured [dict get [reported $report codes mc_method interp_err_lsb] value]
    set ours [codes_linearity $report]
    lassign [dict get $ours interpat] coarse fine
    set result [near [dict get $ours interp] $measured 0.0 $dnlband]
    dict set result line [format "mc_method %s: codes %.5f LSB, ours %.5f LSB at coarse %d, fine %d, difference %+.6f LSB, band %.6f LSB: %s" \
        $corner $measured [dict get $ours interp] $coarse $fine \
        [dict get $result difference] $dnlband [verdict [dict get $result agrees]]]
    return $result
}

# Rise: the three steps come T_D1 apart, so 10 to 90 % spans about two of them.
proc pulserhand::rise {report} {
    variable corner
    variable riseband
    set log [dict get [reported $report top amp_top amp_v] log]
    set measured [figure $log rise_ns]
    set hand [expr {2.0 * $pulser::delay}]
    set result [near $hand $measured 0.0 $riseband]
    dict set result line [format "rise %s: top %.3f ns, hand %.3f ns (2 x T_D1), difference %+.3f ns, band %.3f ns: %s" \
        $corner $measured $hand [dict get $result difference] $riseband [verdict [dict get $result agrees]]]
    return $result
}

# Shoot-through charge at the output module's falling edge, integrated
# again from the top bench's own deck

# Charge under a sampled waveform from one time to another, by the
# trapezoid rule with the ends interpolated
proc pulserhand::trapezoid {points from to} {
    if {[llength $points] < 4 || [llength $points] % 2} {
        error "[llength $points] items do not make two or more time and value pairs"
    }
    if {$to <= $from} {
        error "the window from $from to $to s is empty"
    }
    if {[lindex $points 0] > $from || [lindex $points end-1] < $to} {
        error "the waveform from [lindex $points 0] to [lindex $points end-1] s does not cover $from to $to s"
    }
    set sum 0.0
    set count 0
    set previous {}
    foreach {time value} $points {
        if {$previous ne {}} {
            lassign $previous before level
            if {$time < $before} {
                error "time runs back from $before to $time s"
            }
            set start [expr {max($before, $from)}]
            set end [expr {min($time, $to)}]
            if {$end > $start} {
                set slope [expr {($value - $level) / ($time - $before)}]
                set first [expr {$level + $slope * ($start - $before)}]
                set last [expr {$level + $slope * ($end - $before)}]
                set sum [expr {$sum + ($end - $start) * ($first + $last) / 2.0}]
            }
        }
        if {$time >= $from && $time <= $to} {
            incr count
        }
        set previous [list $time $value]
    }
    return [dict create charge $sum points $count]
}

proc pulserhand::waveform {path} {
    set points {}
    foreach line [split [read_text $path "written current"] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {[llength $words] != 2 || ![pulser::number [lindex $words 0]] || ![pulser::number [lindex $words 1]]} {
            error "$path: cannot read '$line'"
        }
        lappend points {*}[lmap word $words {expr {double($word)}}]
    }
    return $points
}

# The deck with its includes pointed at the copies and the current written out
proc pulserhand::shoot_deck {text folder current} {
    set lines {}
    set includes {}
    set meases 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.include\s+(\S+)$} [string trim $line] -> path]} {
            set name [file tail $path]
            if {$name ni {header.spice cells.spice}} {
                error "the top deck includes $path, neither header.spice nor cells.spice"
            }
            lappend includes $name
            set line ".include [file join $folder $name]"
        }
        lappend lines $line
        if {[regexp "^meas tran q_$current integ i_q_$current from=" [string trim $line]]} {
            incr meases
            lappend lines "wrdata [file join $folder current.txt] i_q_$current" "echo window \$&qbeg \$&qend"
        }
    }
    if {[lsort $includes] ne {cells.spice header.spice}} {
        error "the top deck includes [join $includes {, }], expected header.spice and cells.spice once each"
    }
    if {$meases != 1} {
        error "the top deck integrates q_$current $meases times, expected once"
    }
    return [join $lines \n]
}

proc pulserhand::shoot_charge {deck header cells current} {
    set folder [scratch shoot]
    try {
        file copy $header [file join $folder header.spice]
        file copy $cells [file join $folder cells.spice]
        set text [shoot_deck [read_text $deck "top deck"] $folder $current]
        set output [pulser::ngspice $folder train $text]
        set found [regexp -all -inline -line {^window (\S+) (\S+)$} $output]
        if {[llength $found] != 3 || ![pulser::number [lindex $found 1]] || ![pulser::number [lindex $found 2]]} {
            error "the rerun of the top deck printed no window for q_$current"
        }
        lassign [lrange $found 1 2] from to
        set result [trapezoid [waveform [file join $folder current.txt]] $from $to]
    } finally {
        file delete -force $folder
    }
    return [dict merge $result [dict create from $from to $to]]
}

# 2 % of the larger charge, so that either one may be the larger
proc pulserhand::shoot_compare {ours theirs} {
    variable shoottolerance
    variable shootfloor
    set band [expr {$shoottolerance * max(abs($ours), abs($theirs)) + $shootfloor}]
    set difference [expr {$theirs - $ours}]
    return [dict create hand $ours measured $theirs difference $difference band $band \
        agrees [expr {abs($difference) <= $band}]]
}

proc pulserhand::shoot {report} {
    variable corner
    variable shoottolerance
    variable shootfloor
    set log [dict get [reported $report top amp_top amp_v] log]
    set measured [figure $log shoot_om_fall_pc]
    set folder [file join [file dirname $report] spec top $corner]
    foreach name {train.sp header.spice cells.spice} {
        if {![file isfile [file join $folder $name]]} {
            error "no top deck file at [file join $folder $name]"
        }
    }
    set ours [shoot_charge [file join $folder train.sp] [file join $folder header.spice] \
        [file join $folder cells.spice] om_fall]
    set charge [expr {[dict get $ours charge] * 1e12}]
    set result [shoot_compare $charge $measured]
    dict set result line [format "shoot_om_fall %s: top %.4g pC, ours %.4g pC (trapezoid over %d points from %.1f to %.1f ns of the top deck rerun; an independent integration, not an independent simulation), difference %+.3g pC, band %.3g pC (%g %% + %g pC): %s" \
        $corner $measured $charge [dict get $ours points] [expr {[dict get $ours from] * 1e9}] [expr {[dict get $ours to] * 1e9}] \
        [dict get $result difference] [dict get $result band] [expr {100 * $shoottolerance}] $shootfloor \
        [verdict [dict get $result agrees]]]
    return $result
}

proc pulserhand::main {arguments} {
    variable root
    variable corner
    if {[llength $arguments] > 1} {
        error "usage: pulserhand.tcl ?report.json?"
    }
    set report [file join $root build signoff pulser report.json]
    if {[llength $arguments] == 1} {
        set report [file normalize [lindex $arguments 0]]
    }
    set agrees 1
    foreach {check name} {bottom amp_bottom top amp_top dnl dnl interp mc_method rise rise shoot shoot_om_fall} {
        if {[catch {$check $report} result]} {
            puts "$name $corner: cannot check: $result"
            set agrees 0
            continue
        }
        puts [dict get $result line]
        if {![dict get $result agrees]} {
            set agrees 0
        }
    }
    return $agrees
}

if {[info script] eq $::argv0} {
    if {[catch {pulserhand::main $::argv} agrees]} {
        puts stderr "pulserhand: $agrees"
        exit 1
    }
    exit [expr {$agrees ? 0 : 1}]
}
