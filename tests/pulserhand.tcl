#!/usr/bin/env tclsh
# Hand checks of the pulser's top, codes, drive and ldo figures at tt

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
    variable scratches 0

    # bands of the drive, ldo and ladder checks
    variable iqtolerance 0.03
    variable trainband 0.1
    variable energyceiling 1.5
    variable pmband 3.0
    variable pmload 1000
    variable steptolerance 0.1

    # The rerun of the ldo deck must land within the walk's band of its
    # state, and the overshoot read from the same waveform within a
    # hundredth of an LSB (0.26 mV).
    variable walkband 0.005
    variable overshootband 0.01

    # The scan's step is under 0.002 of the smallest fine LSB, so a band of
    # 0.01 LSB holds it and the rounding of calibration.txt. The model band
    # is in points of percent and holds the rounding of the printed fit.
    variable calband 0.01
    variable scanpoints 100000
    variable modelband 0.002
    variable fitcodes {{1 0} {1 31} {2 0} {2 31}}

    # A node this far beyond the supplies, or V_DDR this far off the ladder
    # relation, marks a false operating point.
    variable opmargin 0.5
    variable railband 0.1

    # every resistor of the LDO's feedback and ladder is one of these units
    variable unitmodel sky130_fd_pr__res_xhigh_po_1p41
    variable unitlength 50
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

# The kit's MiM capacitance at its nominal parameters, which the header of
# every run at tt includes
proc pulserhand::mim_capacitance {path cell} {
    return [pulser::mim $path $cell nom]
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

# Calibration error by a dense scan of requests through the codes bench's table

# Amplitude of all 96 codes: simulated where it was, elsewhere linear in
# V_DDR between fine 0 and 31 of its coarse setting
proc pulserhand::code_table {rail amps} {
    set span [expr {[dict get $rail 31] - [dict get $rail 0]}]
    if {$span == 0} {
        error "V_DDR is the same at fine 0 and 31"
    }
    set table {}
    foreach coarse {0 1 2} {
        set low [dict get $amps $coarse 0]
        set high [dict get $amps $coarse 31]
        for {set fine 0} {$fine < 32} {incr fine} {
            if {[dict exists $amps $coarse $fine]} {
                set amp [dict get $amps $coarse $fine]
            } else {
                set amp [expr {$low + ($high - $low) * ([dict get $rail $fine] - [dict get $rail 0]) / $span}]
            }
            dict set table [list $coarse $fine] $amp
        }
    }
    return $table
}

# Rows of calibration.txt as {from to coarse fine}, each rising and
# starting where the one before ends
proc pulserhand::calibration_rows {path} {
    set rows {}
    foreach line [split [read_text $path "calibration table"] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4 || ![pulser::number [lindex $words 0]] || ![pulser::number [lindex $words 1]]
                || ![regexp {^[012]$} [lindex $words 2]] || ![regexp {^([0-9]|[12][0-9]|3[01])$} [lindex $words 3]]} {
            error "$path: cannot read '$line'"
        }
        lassign $words from to coarse fine
        if {!($to > $from)} {
            error "$path: the row '$line' does not rise"
        }
        if {[llength $rows] && $from != [lindex $rows end 1]} {
            error "$path: the row '$line' does not start where the one before ends"
        }
        lappend rows [list [expr {double($from)}] [expr {double($to)}] $coarse $fine]
    }
    if {![llength $rows]} {
        error "$path has no rows"
    }
    return $rows
}

# Worst error over evenly spaced requests from the bottom to the top
# amplitude, each looked up in the rows, in the simulated fine LSB of the
# chosen code's coarse setting
proc pulserhand::scan_table {rows table count} {
    set lsbs {}
    foreach coarse {0 1 2} {
        set lsb [expr {([dict get $table [list $coarse 31]] - [dict get $table [list $coarse 0]]) / 31.0}]
        if {$lsb <= 0} {
            error "the amplitude at coarse $coarse does not rise from fine 0 to 31"
        }
        dict set lsbs $coarse $lsb
    }
    set low [tcl::mathfunc::min {*}[dict values $table]]
    set high [tcl::mathfunc::max {*}[dict values $table]]

    # The table's ends are the bench's unrounded amplitudes written to 1 uV,
    # and the log's are rounded to 10 uV.
    set from [lindex $rows 0 0]
    set to [lindex $rows end 1]
    if {abs($from - $low) > 1e-5 || abs($to - $high) > 1e-5} {
        error [format "the table covers %.6f to %.6f V, but the amplitudes run from %.6f to %.6f V" $from $to $low $high]
    }

    set worst -1.0
    set index 0
    set last [expr {[llength $rows] - 1}]
    for {set point 0} {$point <= $count} {incr point} {
        set request [expr {$low + ($high - $low) * $point / double($count)}]
        while {$index < $last && $request > [lindex $rows $index 1]} {
            incr index
        }
        lassign [lindex $rows $index] - - coarse fine
        set error [expr {abs($request - [dict get $table [list $coarse $fine]]) / [dict get $lsbs $coarse]}]
        if {$error > $worst} {
            set worst $error
            set at $request
            set code [list $coarse $fine]
        }
    }
    set step [expr {($high - $low) / $count / [tcl::mathfunc::min {*}[dict values $lsbs]]}]
    return [dict create worst $worst at $at code $code step $step rows [llength $rows]]
}

proc pulserhand::calibration {report} {
    variable corner
    variable calband
    variable scanpoints
    set reported [reported $report codes calibration cal_err_lsb]
    set measured [dict get $reported value]
    set log [dict get $reported log]

    # The bench prints 99 for a fit that failed or left its bounds, and that is no table error.
    if {$measured == 99} {
        error "the codes bench printed cal_err_lsb = 99, so its fit failed or left the drawn spread and the table's error is not given"
    }
    set files [run_files $report codes {trains.out calibration.txt}]
    set table [code_table [rail [dict get $files trains.out]] [amplitudes $log]]
    set ours [scan_table [calibration_rows [dict get $files calibration.txt]] $table $scanpoints]
    set result [near [dict get $ours worst] $measured 0.0 $calband]
    dict set result line [format "calibration %s: codes %.4f LSB, ours %.4f LSB at a request of %.5f V, coarse %d, fine %d (%d requests through the %d rows of calibration.txt, a step of %.4f LSB), difference %+.4f LSB, band %.4f LSB: %s" \
        $corner $measured [dict get $ours worst] [dict get $ours at] {*}[dict get $ours code] [expr {$scanpoints + 1}] \
        [dict get $ours rows] [dict get $ours step] [dict get $result difference] $calband [verdict [dict get $result agrees]]]
    return $result
}

# Model error at the fit codes from the printed C_S, C_P and tau

# Amplitude of coarse 1 or 2 on the LDO, written out for two modules: the
# rail droops at each step, and by the reading window the LDO has put back
# all but e^(-after/tau) of the last droop, which reaches the output through
# the stack. tau is linear in the rail's capacitance between C_DEC alone and
# C_DEC with both drawn C_S.
proc pulserhand::fitted_amplitude {coarse vddr cs cp cl cdec storage taudec tauall after} {
    # ladder: loads of the upper nodes, step transfers and input capacitances
    set load1 [expr {$cp + $cl}]
    set input1 [expr {$cs * $load1 / ($cs + $load1)}]
    set load2 [expr {$cp + $input1}]
    set input2 [expr {$cs * $load2 / ($cs + $load2)}]
    set transfer1 [expr {$cs / ($cs + $load1)}]
    set transfer2 [expr {$transfer1 * $cs / ($cs + $load2)}]

    # rail when the output joins, after module 1 steps and after module 2
    set full [expr {$cdec + 2 * ($cs + $cp)}]
    set rail0 [expr {$vddr * $full / ($full + $cl)}]
    set rail1 [expr {$rail0 * ($cdec + $cs + $cp) / ($cdec + $cs + $cp + $input1)}]
    set rail2 [expr {$rail1 * $cdec / ($cdec + $input2)}]

    switch -- $coarse {
        1 {
            set amp [expr {$rail0 + $transfer1 * $rail1}]
            set droop [expr {$transfer1 * ($vddr - $rail1)}]
            set held [expr {$cdec + $cs + $cp + $input1}]
        }
        2 {
            set amp [expr {$rail0 + $transfer1 * $rail1 + $transfer2 * $rail2}]
            set droop [expr {$transfer2 * ($vddr - $rail2)}]
            set held [expr {$cdec + $input2}]
        }
        default {
            error "the written-out model covers coarse 1 and 2, not '$coarse'"
        }
    }
    set tau [expr {$taudec + ($tauall - $taudec) * ($held - $cdec) / (2.0 * $storage)}]
    if {$tau <= 0} {
        error [format "tau comes to %.3g s at coarse %d" $tau $coarse]
    }
    return [expr {$amp + $droop * (1.0 - exp(-$after / $tau))}]
}

# Seconds from a coarse setting's last step to the middle of its reading window
proc pulserhand::after_step {coarse} {
    lassign [pulser::reading $coarse 0] from to
    set step [lindex [pulser::request [lindex $pulser::modules $coarse] $coarse 0] 0]
    return [expr {(($from + $to) / 2.0 - $step - $pulser::dead) * 1e-9}]
}

# Model error in percent at each fit code, the printed amplitude against the written-out model
proc pulserhand::fit_errors {log storage reservoir} {
    variable fitcodes
    set cs [expr {[figure $log fit_cs_pf] * 1e-12}]
    set cp [expr {[figure $log fit_cp_pf] * 1e-12}]
    set taudec [expr {[figure $log tau_dec_ns] * 1e-9}]
    set tauall [expr {[figure $log tau_all_ns] * 1e-9}]
    if {$cs <= 0 || $taudec <= 0 || $tauall <= 0} {
        error "the codes log gives a C_S or tau that is not positive"
    }
    set load [pulser::seconds $pulser::load]
    set errors {}
    foreach key $fitcodes {
        lassign $key coarse fine
        set model [fitted_amplitude $coarse [pulser::vddr $fine] $cs $cp $load $reservoir $storage $taudec $tauall [after_step $coarse]]
        set amp [figure $log amp_c${coarse}_f${fine}_v]
        dict set errors $key [dict create model $model amp $amp error [expr {100.0 * abs($amp - $model) / abs($model)}]]
    }
    return $errors
}

# The codes bench prints the largest model error over the fit codes, so the
# written-out model at all four is compared with it, and coarse 2, fine 31 is shown.
proc pulserhand::model_fit {report} {
    variable root
    variable corner
    variable modelband
    variable storagecell
    variable reservoircell
    set log [dict get [reported $report codes model_err model_err_pct] log]
    set measured [figure $log model_err_fit_pct]
    set storage [dict get [mim_capacitance [file join $root build spice $storagecell.spice] $storagecell] farad]
    set reservoir [dict get [mim_capacitance [file join $root build spice $reservoircell.spice] $reservoircell] farad]
    set errors [fit_errors $log $storage $reservoir]
    set worst -1.0
    dict for {key values} $errors {
        if {[dict get $values error] > $worst} {
            set worst [dict get $values error]
            set at $key
        }
    }
    set result [near $worst $measured 0.0 $modelband]
    dict set result at $at
    dict set result errors $errors
    set top [dict get $errors {2 31}]
    dict set result line [format "model_err %s: at coarse 2, fine 31 the written-out model gives %.5f V and codes %.5f V, %.4f %%; over the fit codes codes %.4f %%, ours %.4f %% at coarse %d, fine %d (C_S %.3f pF, C_P %.4f pF, tau %.2f and %.2f ns as printed, C_DEC %.2f pF), difference %+.4f %%, band %.4f %%: %s" \
        $corner [dict get $top model] [dict get $top amp] [dict get $top error] $measured $worst {*}$at \
        [figure $log fit_cs_pf] [figure $log fit_cp_pf] [figure $log tau_dec_ns] [figure $log tau_all_ns] \
        [expr {$reservoir * 1e12}] [dict get $result difference] $modelband [verdict [dict get $result agrees]]]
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

# The top deck with its includes pointed at the copies in folder, and lines
# added after the one control line that matches pattern; what names that
# line in the error when it is missing or repeated
proc pulserhand::top_rerun {text folder pattern added what} {
    set lines {}
    set includes {}
    set matches 0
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
        if {[regexp $pattern [string trim $line]]} {
            incr matches
            lappend lines {*}$added
        }
    }
    if {[lsort $includes] ne {cells.spice header.spice}} {
        error "the top deck includes [join $includes {, }], expected header.spice and cells.spice once each"
    }
    if {$matches != 1} {
        error "the top deck $what $matches times, expected once"
    }
    return [join $lines \n]
}

# The deck with its includes pointed at the copies and the current written out
proc pulserhand::shoot_deck {text folder current} {
    return [top_rerun $text $folder "^meas tran q_$current integ i_q_$current from=" \
        [list "wrdata [file join $folder current.txt] i_q_$current" "echo window \$&qbeg \$&qend"] "integrates q_$current"]
}

# A rerun of the top deck in a scratch folder, with the deck's own header
# and cells. deck is the text that a rerun procedure made for that folder,
# word the echo of the window and file the waveform it writes. Returns the
# window's ends and the waveform's points.
proc pulserhand::top_window {report folder deck word file what} {
    set scratch [scratch $word]
    try {
        file copy [file join $folder header.spice] [file join $scratch header.spice]
        file copy [file join $folder cells.spice] [file join $scratch cells.spice]
        set output [simulate $report $scratch train [{*}$deck $scratch]]
        set found [regexp -all -inline -line "^$word (\\S+) (\\S+)\$" $output]
        if {[llength $found] != 3 || ![pulser::number [lindex $found 1]] || ![pulser::number [lindex $found 2]]} {
            error "the rerun of the top deck printed no window for $what"
        }
        lassign [lrange $found 1 2] from to
        set points [waveform [file join $scratch $file]]
    } finally {
        file delete -force $scratch
    }
    return [list $from $to $points]
}

proc pulserhand::shoot_charge {report deck header cells current} {
    if {[file dirname $header] ne [file dirname $deck] || [file dirname $cells] ne [file dirname $deck]} {
        error "the top deck's header and cells are not beside it"
    }
    set text [read_text $deck "top deck"]
    set rerun [list apply {{text current folder} {shoot_deck $text $folder $current} pulserhand} $text $current]
    lassign [top_window $report [file dirname $deck] $rerun window current.txt q_$current] from to points
    return [dict merge [trapezoid $points $from $to] [dict create from $from to $to]]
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
    set ours [shoot_charge $report [file join $folder train.sp] [file join $folder header.spice] \
        [file join $folder cells.spice] om_fall]
    set charge [expr {[dict get $ours charge] * 1e12}]
    set result [shoot_compare $charge $measured]
    dict set result line [format "shoot_om_fall %s: top %.4g pC, ours %.4g pC (trapezoid over %d points from %.1f to %.1f ns of the top deck rerun; an independent integration, not an independent simulation), difference %+.3g pC, band %.3g pC (%g %% + %g pC): %s" \
        $corner $measured $charge [dict get $ours points] [expr {[dict get $ours from] * 1e9}] [expr {[dict get $ours to] * 1e9}] \
        [dict get $result difference] [dict get $result band] [expr {100 * $shoottolerance}] $shootfloor \
        [verdict [dict get $result agrees]]]
    return $result
}

# Reruns and new decks on a run's netlists

# ngspice with the run's own .spiceinit, as signoff runs it. Without it the
# kit's mismatch and its xhigh_po model behave otherwise.
proc pulserhand::simulate {report folder name deck} {
    set init [file join [file dirname $report] spice]
    if {![file isfile [file join $init .spiceinit]]} {
        error "no .spiceinit at $init"
    }
    set saved [array get ::env SPICE_USERINIT_DIR]
    set ::env(SPICE_USERINIT_DIR) $init
    try {
        return [pulser::ngspice $folder $name $deck]
    } finally {
        unset ::env(SPICE_USERINIT_DIR)
        array set ::env $saved
    }
}

# Paths of files in a bench's run folder at the corner, by name
proc pulserhand::run_files {report bench names} {
    variable corner
    set folder [file join [file dirname $report] spec $bench $corner]
    set files {}
    foreach name $names {
        set path [file join $folder $name]
        if {![file isfile $path]} {
            error "no $bench run file at $path"
        }
        dict set files $name $path
    }
    return $files
}

# V_DDI as the run's header sets it
proc pulserhand::supply {path} {
    set found [regexp -all -inline -line {^\.param\s+vdd\s*=\s*(\S+)\s*$} [read_text $path header]]
    if {[llength $found] != 2 || ![pulser::number [lindex $found 1]]} {
        error "$path does not set vdd once to a number"
    }
    return [expr {double([lindex $found 1])}]
}

# The numbers of the one line that a run echoed after a word, count of them
# or any number of them when count is empty
proc pulserhand::said {output word {count {}}} {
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
    if {($count eq "" && [llength $values] == 0) || ($count ne "" && [llength $values] != $count)} {
        error "cannot read '$word $values'"
    }
    foreach value $values {
        if {![pulser::number $value]} {
            error "cannot read '$word $values'"
        }
    }
    return [lmap value $values {expr {double($value)}}]
}

# A run's deck with its includes pointed at the run's header and cells. The
# cells of build/spice, which the ldo deck includes, come from our own build.
proc pulserhand::repoint {text files what} {
    variable root
    set lines {}
    set includes {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.include\s+(\S+)$} [string trim $line] -> path]} {
            set name [file tail $path]
            set folder [file dirname $path]
            if {$name in {header.spice cells.spice}} {
                lappend includes $name
                set line ".include [dict get $files $name]"
            } elseif {[file tail $folder] eq "spice" && [file tail [file dirname $folder]] eq "build"
                    && [file isfile [file join $root build spice $name]]} {
                set line ".include [file join $root build spice $name]"
            } else {
                error "the $what includes $path, neither header.spice, cells.spice nor a cell of build/spice"
            }
        }
        lappend lines $line
    }
    if {[lsort $includes] ne {cells.spice header.spice}} {
        error "the $what includes [join $includes {, }], expected header.spice and cells.spice once each"
    }
    return $lines
}

# Node voltages of an operating point that a run printed between op_begin
# and op_end. The kit's xhigh_po model can settle on a false state with
# hundreds of volts across a resistor, so a node beyond the supplies fails.
proc pulserhand::operating_point {output vdd} {
    variable opmargin
    set lines [lmap line [split $output \n] {string trim $line}]
    set begin [lsearch -all -exact $lines op_begin]
    set end [lsearch -all -exact $lines op_end]
    if {[llength $begin] != 1 || [llength $end] != 1 || $end < $begin} {
        error "the run printed no operating point between op_begin and op_end"
    }
    set nodes {}
    foreach line [lrange $lines [expr {$begin + 1}] [expr {$end - 1}]] {
        if {$line eq ""} {
            continue
        }
        if {![regexp {^(\S+) = (\S+)$} $line -> name value] || ![pulser::number $value]} {
            error "cannot read '$line' in the operating point"
        }
        if {[string match *#branch $name]} {
            continue
        }
        if {$value < -$opmargin || $value > $vdd + $opmargin} {
            error "the operating point is false: $name is at $value V, beyond the supplies of 0 and $vdd V"
        }
        dict set nodes $name [expr {double($value)}]
    }
    if {[dict size $nodes] == 0} {
        error "the operating point has no node voltages"
    }
    return $nodes
}

# V_DDR of an operating point, refused off the ladder relation
proc pulserhand::on_ladder {nodes node fine} {
    variable railband
    if {![dict exists $nodes $node]} {
        error "the operating point has no node $node"
    }
    set value [dict get $nodes $node]
    set relation [pulser::vddr $fine]
    if {abs($value - $relation) > $railband} {
        error [format "the operating point is false: V_DDR is %.4f V at code %d, off the ladder relation's %.4f V by more than %g V" \
            $value $fine $relation $railband]
    }
    return $value
}

# Quiescent current of the LDO alone at code 31, against drive's at the idle
# operating point. The switching core draws nothing from vddi when idle but
# its level converters' leakage.

proc pulserhand::iq_deck {header cells reservoir vdd} {
    variable reservoircell
    set lines [list "* LDO alone at code 31 with C_DEC" ".include $header" ".include $cells" ".include $reservoir" \
        "vddi vddi 0 $vdd" "vddl vddl 0 1.8" "vref vref 0 $pulser::pin"]
    set fines {}
    for {set bit 0} {$bit < $pulser::bits} {incr bit} {
        lappend lines "vfine$bit fine$bit 0 1.8"
        lappend fines fine$bit
    }
    lappend lines "xldo vddi vddl 0 vref vout vout [join $fines] pl_ldo" "xdec vout 0 $reservoircell" \
        ".nodeset [pulser::ldoguesses xldo. vout]" .control "set num_threads=1" op \
        "echo op_begin" "print all" "echo op_end" "let iq = -i(vddi)" "echo quiescent \$&iq" .endc .end
    return [join $lines \n]
}

proc pulserhand::iq {report} {
    variable root
    variable corner
    variable iqtolerance
    variable reservoircell
    set measured [dict get [reported $report drive iq iq_ua] value]
    set files [run_files $report ldo {header.spice cells.spice}]
    set reservoir [file join $root build spice $reservoircell.spice]
    if {![file isfile $reservoir]} {
        error "no C_DEC netlist at $reservoir"
    }
    set vdd [supply [dict get $files header.spice]]
    set folder [scratch iq]
    try {
        set output [simulate $report $folder iq [iq_deck [dict get $files header.spice] [dict get $files cells.spice] $reservoir $vdd]]
    } finally {
        file delete -force $folder
    }
    set rail [on_ladder [operating_point $output $vdd] vout 31]
    set hand [expr {[lindex [said $output quiescent 1] 0] * 1e6}]
    set result [near $hand $measured $iqtolerance 0.0]
    dict set result line [format "iq %s: drive %.3f uA, LDO alone %.3f uA (code 31 with C_DEC, one operating point, V_DDR %.4f V), difference %+.3f uA, band %.3f uA (%g %%): %s" \
        $corner $measured $hand $rail [dict get $result difference] [dict get $result band] \
        [expr {100 * $iqtolerance}] [verdict [dict get $result agrees]]]
    return $result
}

# Settling of the 31 to 0 step, read again from every time point of a rerun
# of drive's down piece

proc pulserhand::settle_deck {text files wave} {
    set lines {}
    set echoes 0
    foreach line [repoint $text $files "down deck"] {
        lappend lines $line
        if {[string match "echo got_samples *" [string trim $line]]} {
            incr echoes
            lappend lines "wrdata $wave v(vddr)"
        }
    }
    if {$echoes != 1} {
        error "the down deck echoes its samples $echoes times, expected once"
    }
    return [join $lines \n]
}

# the time of the fine code's step, in seconds
proc pulserhand::step_time {text} {
    set found [regexp -all -inline -line {^\s*alterparam tcode = (\S+)\s*$} $text]
    if {[llength $found] != 2 || ![pulser::number [lindex $found 1]]} {
        error "the down deck does not set tcode once to a number"
    }
    return [expr {double([lindex $found 1])}]
}

# Seconds after the step from which V_DDR stays within one LSB of its last
# value, the crossing into the band interpolated between two points
proc pulserhand::settled {points step lsb} {
    if {[llength $points] < 4 || [llength $points] % 2} {
        error "[llength $points] items do not make two or more time and value pairs"
    }
    if {[lindex $points 0] > $step || [lindex $points end-1] <= $step} {
        error "the waveform from [lindex $points 0] to [lindex $points end-1] s does not cover the step at $step s"
    }
    set final [lindex $points end]
    set out -1
    set index 0
    set before [lindex $points 0]
    foreach {time value} $points {
        if {$time < $before} {
            error "time runs back from $before to $time s"
        }
        set before $time
        if {$time >= $step && abs($value - $final) > $lsb} {
            set out $index
        }
        incr index 2
    }
    if {$out < 0} {
        return 0.0
    }
    lassign [lrange $points $out [expr {$out + 3}]] time value next level
    set departure [expr {$value - $final}]
    set edge [expr {$departure > 0 ? $lsb : -$lsb}]
    set crossing [expr {$time + ($next - $time) * ($edge - $departure) / ($level - $value)}]
    return [expr {$crossing - $step}]
}

# Drive samples V_DDR once a period, so its settling lies up to one period
# after ours.
proc pulserhand::settle_window {ours measured} {
    set from [expr {$measured - $pulser::period / 1000.0}]
    return [dict create hand $ours measured $measured difference [expr {$measured - $ours}] from $from \
        agrees [expr {$ours >= $from && $ours <= $measured}]]
}

proc pulserhand::settle {report} {
    variable corner
    set log [dict get [reported $report drive settle settle_us] log]
    set measured [figure $log settle_down_us]
    set files [run_files $report drive {down.sp down.out header.spice cells.spice}]
    set text [read_text [dict get $files down.sp] "down deck"]
    set step [step_time $text]
    set lsb [expr {[pulser::vddr 31] - [pulser::vddr 30]}]
    set folder [scratch settle]
    try {
        set wave [file join $folder vddr.txt]
        set output [simulate $report $folder down [settle_deck $text $files $wave]]
        set original [said [read_text [dict get $files down.out] "down output"] got_samples]
        set again [said $output got_samples [llength $original]]
        foreach first $original second $again {
            if {abs($first - $second) > 1e-5 * abs($first) + 1e-9} {
                error "the rerun of down.sp samples V_DDR at [join $again], down.out at [join $original]; the deck is not the one that was run"
            }
        }
        set points [waveform $wave]
    } finally {
        file delete -force $folder
    }
    set ours [expr {[settled $points $step $lsb] * 1e6}]
    set result [settle_window $ours $measured]
    dict set result line [format "settle_down %s: drive %.3f us, ours %.3f us (from %d points of a rerun of its down deck, within %.2f mV of the last %.4f V after the step at %g us), difference %+.3f us, window %.3f to %.3f us: %s" \
        $corner $measured $ours [expr {[llength $points] / 2}] [expr {$lsb * 1e3}] [lindex $points end] [expr {$step * 1e6}] \
        [dict get $result difference] [dict get $result from] $measured [verdict [dict get $result agrees]]]
    return $result
}

# Train drift: drive's last pulse from idle against top's converged amplitude,
# within a tenth of a fine LSB
proc pulserhand::train {report} {
    variable corner
    variable trainband
    set top [dict get [reported $report top amp_top amp_v] value]
    set log [dict get [reported $report drive train train_drift_lsb] log]
    set measured [figure $log amp_v]
    set lsb [expr {$top * [pulser::lsbshare 31]}]
    set result [near $top $measured 0.0 [expr {$trainband * $lsb}]]
    dict set result line [format "train %s: drive %.5f V at the last pulse from idle, top %.5f V converged, difference %+.3f mV (%+.4f fine LSB), band %.3f mV (%g of a fine LSB of %.3f mV): %s" \
        $corner $measured $top [expr {1e3 * [dict get $result difference]}] [expr {[dict get $result difference] / $lsb}] \
        [expr {1e3 * [dict get $result band]}] $trainband [expr {1e3 * $lsb}] [verdict [dict get $result agrees]]]
    return $result
}

# Energy of a period. The supply gives at least V_DDI times the load's charge
# and the idle current's, and the gate drive and the pass device's headroom
# add the rest, up to half as much again.
proc pulserhand::energy_bounds {energy vdd load amp iq period} {
    variable energyceiling
    set charge [expr {$vdd * $load * $amp}]
    set idle [expr {$vdd * $iq * $period}]
    set floor [expr {$charge + $idle}]
    set ceiling [expr {$energyceiling * $floor}]
    return [dict create hand $floor measured $energy difference [expr {$energy - $floor}] \
        charge $charge idle $idle ceiling $ceiling agrees [expr {$energy >= $floor && $energy <= $ceiling}]]
}

proc pulserhand::energy {report} {
    variable corner
    variable energyceiling
    set log [dict get [reported $report drive energy energy_ratio] log]
    set measured [figure $log energy_pj]
    set amp [figure $log amp_v]
    set iq [figure $log iq_ua]
    set vdd [supply [dict get [run_files $report drive header.spice] header.spice]]
    set load [pulser::seconds $pulser::load]
    set result [energy_bounds [expr {$measured * 1e-12}] $vdd $load $amp [expr {$iq * 1e-6}] [expr {$pulser::period * 1e-9}]]
    set pj {}
    foreach key {hand charge idle ceiling difference} {
        dict set pj $key [expr {[dict get $result $key] * 1e12}]
    }
    dict set result line [format "energy %s: drive %.2f pJ, floor %.2f pJ (V_DDI %g V x C_L %g pF x %.5f V = %.2f pJ, plus V_DDI x iq %.3f uA x %g ns = %.2f pJ), ratio %.3f, difference %+.2f pJ, band %.2f to %.2f pJ (1 to %g x the floor): %s" \
        $corner $measured [dict get $pj hand] $vdd [expr {$load * 1e12}] $amp [dict get $pj charge] $iq $pulser::period \
        [dict get $pj idle] [expr {$measured / [dict get $pj hand]}] [dict get $pj difference] [dict get $pj hand] \
        [dict get $pj ceiling] $energyceiling [verdict [dict get $result agrees]]]
    return $result
}

# Phase margin at code 31 with C_DEC alone and 1 mA drawn from vout, by the
# series voltage source alone (Middlebrook). The return arrives at vout, so
# T = -v(vout) / v(sense). At the crossover vout's impedance is far below
# the divider's, and the break's loading no longer counts. The deck is the
# bench's own for that case, whose nodesets hold the state that its walk of
# the load reached, and the operating point must land there again.
proc pulserhand::loop_deck {text files load} {
    variable walkband
    set lines {}
    foreach line [repoint $text $files "ldo deck"] {
        if {[string trim $line] eq ".control"} {
            break
        }
        lappend lines $line
    }
    if {[llength [lsearch -all -regexp $lines {^vinject vout sense }]] != 1} {
        error "the ldo deck has no series source vinject from vout to sense"
    }
    if {[llength [lsearch -all -regexp $lines {^iload vout 0 }]] != 1} {
        error "the ldo deck has no load iload on vout"
    }
    if {[llength [lsearch -all -regexp $lines {^\.param\s.*\mcode=.*\mwithcs=}]] != 1} {
        error "the ldo deck has no parameters code and withcs"
    }
    set walked [regexp -all -inline {\mv\(vout\)=(\S+)} [join [lsearch -all -inline -regexp $lines {^\.nodeset\s}] \n]]
    if {[llength $walked] != 2 || ![pulser::number [lindex $walked 1]]} {
        error "the ldo deck sets no nodeset of vout, the state of its walk"
    }
    lappend lines .control "set num_threads=1" "alterparam code = 31" "alterparam withcs = 0" reset \
        "alter iload dc = ${load}e-6" "alter vinject acmag = 1" "alter iinject acmag = 0" \
        op "echo op_begin" "print all" "echo op_end" "ac dec 40 1k 1g" \
        "let t = -v(vout) / v(sense)" "let db_t = db(t)" "let ph_t = 180 * cph(t) / pi" "let ugf = -1" "let at = -999" \
        "meas ac ugf when db_t=0 fall=1" "meas ac at find ph_t when db_t=0 fall=1" "echo middlebrook \$&ugf \$&at" .endc .end
    return [list [join $lines \n] [expr {double([lindex $walked 1])}]]
}

proc pulserhand::middlebrook {output} {
    lassign [said $output middlebrook 2] ugf phase
    if {$ugf <= 0 || $phase < -360} {
        error "the voltage-injection loop has no unity-gain crossing between 1 kHz and 1 GHz"
    }
    return [dict create ugf $ugf pm [expr {180.0 + $phase}]]
}

proc pulserhand::ldo_pm {report} {
    variable corner
    variable pmband
    variable pmload
    variable walkband
    set name [format "pm_dec_%du_c31_deg" $pmload]
    set log [dict get [reported $report ldo ldo_pm pm_deg] log]
    set measured [figure $log $name]
    set deck loop_31_$pmload.sp
    set files [run_files $report ldo [list $deck header.spice cells.spice]]
    set vdd [supply [dict get $files header.spice]]
    lassign [loop_deck [read_text [dict get $files $deck] "ldo deck"] $files $pmload] text walked
    set folder [scratch loop]
    try {
        set output [simulate $report $folder loop $text]
    } finally {
        file delete -force $folder
    }
    set nodes [operating_point $output $vdd]
    if {![dict exists $nodes vout]} {
        error "the operating point has no node vout"
    }
    set vout [dict get $nodes vout]
    if {abs($vout - $walked) > $walkband} {
        error [format "the operating point is false: vout is %.4f V at %d uA, the walk left it at %.4f V" $vout $pmload $walked]
    }
    set ours [middlebrook $output]
    set result [near [dict get $ours pm] $measured 0.0 $pmband]
    dict set result line [format "ldo_pm %s: ldo %.2f deg (double injection, code 31, C_DEC alone, %d uA), ours %.2f deg (series voltage alone, crossing at %.4f MHz, vout %.4f V), difference %+.2f deg, band %.2f deg: %s" \
        $corner $measured $pmload [dict get $ours pm] [expr {[dict get $ours ugf] / 1e6}] $vout [dict get $result difference] $pmband \
        [verdict [dict get $result agrees]]]
    return $result
}

# Overshoot: V_DDR's highest point from the last step of the top code's last
# pulse to the end of its plateau, read from a rerun of the top deck with
# V_DDR written out, against the ladder relation at code 31 worked by hand,
# V_REF (1 + 1/11 + 31/32), in steps of V_REF / 32
proc pulserhand::peak_deck {text folder} {
    return [top_rerun $text $folder {^meas tran vpeak max v\(vddr\) from=} \
        [list "wrdata [file join $folder vddr.txt] v(vddr)" "echo peakwindow \$&pstart \$&wend"] "reads V_DDR's peak"]
}

# The highest value of a written waveform between two times, with the
# waveform interpolated at both ends
proc pulserhand::highest {points from to} {
    set best {}
    set previous {}
    foreach {time value} $points {
        if {$previous ne {}} {
            lassign $previous before level
            foreach edge [list $from $to] {
                if {$before < $edge && $time > $edge} {
                    set at [expr {$level + ($value - $level) * ($edge - $before) / ($time - $before)}]
                    set best [expr {$best eq {} ? $at : max($best, $at)}]
                }
            }
        }
        if {$time >= $from && $time <= $to} {
            set best [expr {$best eq {} ? $value : max($best, $value)}]
        }
        set previous [list $time $value]
    }
    if {$best eq {}} {
        error "the written V_DDR has no point between [format %.4g $from] and [format %.4g $to] s"
    }
    return $best
}

proc pulserhand::overshoot {report} {
    variable corner
    variable overshootband
    set log [dict get [reported $report top amp_top amp_v] log]
    set measured [figure $log overshoot_lsb]
    set folder [file join [file dirname $report] spec top $corner]
    foreach name {train.sp header.spice cells.spice} {
        if {![file isfile [file join $folder $name]]} {
            error "no top deck file at [file join $folder $name]"
        }
    }
    set text [read_text [file join $folder train.sp] "top deck"]
    lassign [top_window $report $folder [list peak_deck $text] peakwindow vddr.txt "V_DDR's peak"] from to points
    set peak [highest $points $from $to]
    set vref 0.842
    set target [expr {$vref * (1.0 + 1.0 / 11.0 + 31.0 / 32.0)}]
    set lsb [expr {$vref / 32.0}]
    set ours [expr {($peak - $target) / $lsb}]
    set result [near $ours $measured 0.0 $overshootband]
    dict set result line [format "overshoot %s: top %.4f LSB, ours %.4f LSB (V_DDR's highest %.5f V from %.1f to %.1f ns of the top deck rerun, against %.5f V in steps of %.3f mV), difference %+.4f LSB, band %.4f LSB: %s" \
        $corner $measured $ours $peak [expr {$from * 1e9}] [expr {$to * 1e9}] $target [expr {$lsb * 1e3}] \
        [dict get $result difference] $overshootband [verdict [dict get $result agrees]]]
    return $result
}

# V_DDR steps: the codes bench's rail against the ladder relation
# V_REF (1 + R1/R2 + k R1/R), R1, R2 and the ladder's R counted in units

# Subcircuits of a netlist as ports and lines of words, lower case
proc pulserhand::subcircuits {path} {
    set text [regsub -all {\n\+} [read_text $path netlist] " "]
    set cells {}
    set inside {}
    foreach line [split [string tolower $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        if {[lindex $words 0] eq ".subckt"} {
            set inside [lindex $words 1]
            dict set cells $inside ports [lsearch -all -inline -not [lrange $words 2 end] *=*]
            dict set cells $inside lines {}
        } elseif {[lindex $words 0] eq ".ends"} {
            set inside {}
        } elseif {$inside ne {}} {
            dict with cells $inside {
                lappend lines $words
            }
        }
    }
    return $cells
}

# Unit resistors of a cell as pairs of nets, dummies left out. Any other
# resistor fails, since the ratios must be those of unit counts.
proc pulserhand::units {cells cell path} {
    variable unitmodel
    variable unitlength
    if {![dict exists $cells $cell]} {
        error "$path has no subcircuit $cell"
    }
    set units {}
    foreach words [dict get $cells $cell lines] {
        set name [lindex $words 0]
        set model [lindex [lsearch -all -inline -not $words *=*] end]
        if {[string match r* $name]} {
            error "$path has a resistor $name in $cell that is not a unit $unitmodel l=$unitlength"
        }
        if {![string match x* $name] || ![string match sky130_fd_pr__res_* $model]} {
            continue
        }
        if {$model ne $unitmodel || [lsearch -all -inline $words *=*] ne "l=$unitlength"} {
            error "$path has a resistor $name in $cell that is not a unit $unitmodel l=$unitlength"
        }
        lassign [lrange $words 1 2] one two
        if {$one ne $two} {
            lappend units [list $one $two]
        }
    }
    return $units
}

# Resistance in units from a net to a set of grounded nets, by nodal
# analysis with one unit of current into the net
proc pulserhand::resistance {units from grounded} {
    if {$from in $grounded} {
        error "$from is one of the grounded nets"
    }
    set reached [list $from]
    set queue [list $from]
    while {[llength $queue]} {
        set queue [lassign $queue net]
        if {$net in $grounded} {
            continue
        }
        foreach unit $units {
            foreach {here there} [concat $unit [lreverse $unit]] {
                if {$here eq $net && $there ni $reached} {
                    lappend reached $there
                    lappend queue $there
                }
            }
        }
    }
    set nodes {}
    foreach net $reached {
        if {$net ni $grounded} {
            lappend nodes $net
        }
    }
    if {[llength $nodes] == [llength $reached]} {
        error "no unit connects $from to [join $grounded {, }]"
    }

    # conductance matrix, one row per node with the source column at the end
    set count [llength $nodes]
    set rows {}
    foreach node $nodes {
        lappend rows [lrepeat [expr {$count + 1}] 0.0]
    }
    foreach unit $units {
        lassign $unit one two
        if {$one ni $reached} {
            continue
        }
        foreach {here there} [list $one $two $two $one] {
            set row [lsearch -exact $nodes $here]
            if {$row < 0} {
                continue
            }
            lset rows $row $row [expr {[lindex $rows $row $row] + 1.0}]
            set column [lsearch -exact $nodes $there]
            if {$column >= 0} {
                lset rows $row $column [expr {[lindex $rows $row $column] - 1.0}]
            }
        }
    }
    lset rows 0 $count 1.0

    # Gaussian elimination with partial pivoting
    for {set column 0} {$column < $count} {incr column} {
        set pivot $column
        for {set row $column} {$row < $count} {incr row} {
            if {abs([lindex $rows $row $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $rows $pivot $column]) < 1e-12} {
            error "the units from $from to [join $grounded {, }] make a singular network"
        }
        set swap [lindex $rows $pivot]
        lset rows $pivot [lindex $rows $column]
        lset rows $column $swap
        for {set row [expr {$column + 1}]} {$row < $count} {incr row} {
            set factor [expr {[lindex $rows $row $column] / [lindex $rows $column $column]}]
            if {$factor == 0} {
                continue
            }
            for {set index $column} {$index <= $count} {incr index} {
                lset rows $row $index [expr {[lindex $rows $row $index] - $factor * [lindex $rows $column $index]}]
            }
        }
    }
    set voltages [lrepeat $count 0.0]
    for {set row [expr {$count - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $rows $row $count]
        for {set index [expr {$row + 1}]} {$index < $count} {incr index} {
            set sum [expr {$sum - [lindex $rows $row $index] * [lindex $voltages $index]}]
        }
        lset voltages $row [expr {$sum / [lindex $rows $row $row]}]
    }
    return [lindex $voltages 0]
}

# R1 from sense to fb and R2 from fb down to vss over the LDO's own units,
# the ladder's R at its output with every other port grounded, and the bits
# from its fine ports
proc pulserhand::ladder_hand {path {cell pl_ldo}} {
    set cells [subcircuits $path]
    set own [units $cells $cell $path]
    set r1 [resistance $own sense fb]
    set r2 [resistance $own fb vss]

    # the ladder: the one instance on fb whose cell holds units
    set ladders {}
    foreach words [dict get $cells $cell lines] {
        set nets [lsearch -all -inline -not [lrange $words 1 end] *=*]
        set model [lindex $nets end]
        set nets [lrange $nets 0 end-1]
        if {![string match x* [lindex $words 0]] || ![dict exists $cells $model] || "fb" ni $nets} {
            continue
        }
        if {[llength [units $cells $model $path]] > 0} {
            lappend ladders [list $model $nets]
        }
    }
    if {[llength $ladders] != 1} {
        error "$path has [llength $ladders] ladders of units on fb in $cell, expected 1"
    }
    lassign [lindex $ladders 0] ladder nets
    set ports [dict get $cells $ladder ports]
    if {[llength $ports] != [llength $nets]} {
        error "$path connects [llength $nets] nets to $ladder, which has [llength $ports] ports"
    }
    set out [lindex $ports [lsearch -exact $nets fb]]
    set r [resistance [units $cells $ladder $path] $out [lsearch -all -inline -not -exact $ports $out]]
    set bits [llength [lsearch -all -regexp [dict get $cells $cell ports] {^fine[0-9]+$}]]
    if {$bits == 0} {
        error "$path has no fine ports on $cell"
    }
    return [dict create r1 $r1 r2 $r2 r $r ladder $ladder bits $bits \
        step [expr {$pulser::pin * $r1 / $r / 2 ** $bits}] base [expr {$pulser::pin * (1.0 + $r1 / $r2)}]]
}

# Every step of the rail against the hand step; the furthest off is the worst
proc pulserhand::steps {rail step} {
    variable steptolerance
    set worst -1.0
    for {set fine 0} {$fine + 1 < [dict size $rail]} {incr fine} {
        set rise [expr {[dict get $rail [expr {$fine + 1}]] - [dict get $rail $fine]}]
        if {abs($rise - $step) > $worst} {
            set worst [expr {abs($rise - $step)}]
            set at $fine
            set worstrise $rise
        }
    }
    if {$worst < 0} {
        error "the rail has no step"
    }
    set result [near $step $worstrise $steptolerance 0.0]
    dict set result at $at
    return $result
}

proc pulserhand::vddr_steps {report} {
    variable corner
    variable steptolerance
    reported $report codes amp_bottom amp_bottom_v
    set files [run_files $report codes {trains.out cells.spice}]
    set hand [ladder_hand [dict get $files cells.spice]]
    set result [steps [rail [dict get $files trains.out]] [dict get $hand step]]
    set at [dict get $result at]
    dict set result line [format "vddr_steps %s: codes %.3f mV from fine %d to %d (the worst of %d steps), hand %.3f mV (V_REF %g V x R1/R / %d, R1 %g, R2 %g and the ladder's R %g units from the netlist), difference %+.3f mV, band %.3f mV (%g %%): %s" \
        $corner [expr {1e3 * [dict get $result measured]}] $at [expr {$at + 1}] [expr {2 ** [dict get $hand bits] - 1}] \
        [expr {1e3 * [dict get $hand step]}] $pulser::pin [expr {2 ** [dict get $hand bits]}] \
        [dict get $hand r1] [dict get $hand r2] [dict get $hand r] \
        [expr {1e3 * [dict get $result difference]}] [expr {1e3 * [dict get $result band]}] \
        [expr {100 * $steptolerance}] [verdict [dict get $result agrees]]]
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
    foreach {check name} {bottom amp_bottom top amp_top dnl dnl interp mc_method rise rise shoot shoot_om_fall overshoot overshoot
            iq iq settle settle_down train train energy energy ldo_pm ldo_pm vddr_steps vddr_steps
            calibration calibration model_fit model_err} {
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
