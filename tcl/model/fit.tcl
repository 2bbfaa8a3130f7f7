# Fit of C_S and C_P to simulated amplitudes, the calibration table and its error

source [file join [file dirname [file normalize [info script]]] charge.tcl]

namespace eval fit {
    variable coarses {0 1 2}
    variable fines 32
    variable modules 2

    # fit codes, most iterations, and the step size that counts as converged
    variable codes {{1 0} {1 31} {2 0} {2 31}}
    variable iterations 100
    variable settled 1e-18
}

# What the model needs besides C_S and C_P: V_DDR by fine code, C_L, C_DEC,
# tau at the two loads of the ldo bench and the time from the last step to
# the reading window by coarse setting. Every value is checked here.
proc fit::setup {vddr cl cdec loads taus after} {
    variable coarses
    variable fines
    if {[dict size $vddr] != $fines} {
        error "fit: V_DDR is given at [dict size $vddr] fine codes, expected $fines"
    }
    for {set fine 0} {$fine < $fines} {incr fine} {
        if {![dict exists $vddr $fine]} {
            error "fit: V_DDR of fine code $fine is missing"
        }
        dict set checked $fine [charge::value [dict get $vddr $fine] "V_DDR of fine code $fine"]
    }
    if {[llength $loads] != 2 || [llength $taus] != 2} {
        error "fit: tau needs two loads and two values"
    }
    lassign [lmap load $loads {charge::value $load "ldo bench load"}] small large
    if {$large <= $small} {
        error "fit: the ldo bench's loads must rise, not $small and $large"
    }
    foreach coarse $coarses {
        if {![dict exists $after $coarse]} {
            error "fit: the time after the last step at coarse $coarse is missing"
        }
        dict set times $coarse [charge::value [dict get $after $coarse] "time after the last step at coarse $coarse"]
    }
    return [dict create vddr $checked cl [charge::value $cl C_L 1] cdec [charge::value $cdec C_DEC] \
        loads [list $small $large] taus [lmap tau $taus {charge::value $tau tau}] after $times]
}

# tau at a rail capacitance, linear between the two loads and beyond them
proc fit::tau {setup capacitance} {
    lassign [dict get $setup loads] small large
    lassign [dict get $setup taus] first second
    set tau [expr {$first + ($second - $first) * ($capacitance - $small) / ($large - $small)}]
    if {$tau <= 0} {
        error "fit: tau comes to [format %.3g $tau] s at [format %.4g $capacitance] F of rail"
    }
    return $tau
}

# Model amplitude of one code
proc fit::model {setup coarse fine cs cp} {
    variable modules
    dict with setup {}
    set tau [tau $setup [charge::rail $coarse $cs $cp $cl $cdec $modules]]
    return [charge::steps $coarse [dict get $vddr $fine] $cs $cp $cl $cdec $tau [dict get $after $coarse] $modules]
}

# relative errors of the fit codes
proc fit::residuals {setup amps cs cp} {
    variable codes
    set residuals {}
    foreach key $codes {
        lassign $key coarse fine
        lappend residuals [expr {[dict get $amps $key] / [model $setup $coarse $fine $cs $cp] - 1.0}]
    }
    return $residuals
}

proc fit::squares {list} {
    set sum 0.0
    foreach value $list {
        set sum [expr {$sum + $value * $value}]
    }
    return $sum
}

# Gauss-Newton on C_S and C_P in pF from the drawn C_S and 1 pF, with the
# step halved while it does not lower the sum of squares. The values are
# free, so a fit outside the drawn spread shows as such. Returns cs, cp, the
# iterations, the residuals and the codes.
proc fit::fit {setup amps drawn} {
    variable codes
    variable iterations
    variable settled
    foreach key $codes {
        if {![dict exists $amps $key]} {
            error "fit: the amplitude at coarse [lindex $key 0], fine [lindex $key 1] is missing"
        }
    }
    set cs [charge::value $drawn "drawn C_S"]
    set cp 1e-12
    set unit 1e-12
    set residuals [residuals $setup $amps $cs $cp]
    for {set count 1} {$count <= $iterations} {incr count} {
        set ds [expr {1e-3 * $unit}]
        set dp [expr {1e-4 * $unit}]
        set a [lmap high [residuals $setup $amps [expr {$cs + $ds}] $cp] low $residuals {expr {($high - $low) / $ds}}]
        set b [lmap high [residuals $setup $amps $cs [expr {$cp + $dp}]] low $residuals {expr {($high - $low) / $dp}}]
        set aa 0.0
        set ab 0.0
        set bb 0.0
        set ar 0.0
        set br 0.0
        foreach x $a y $b r $residuals {
            set aa [expr {$aa + $x * $x}]
            set ab [expr {$ab + $x * $y}]
            set bb [expr {$bb + $y * $y}]
            set ar [expr {$ar + $x * $r}]
            set br [expr {$br + $y * $r}]
        }
        set det [expr {$aa * $bb - $ab * $ab}]
        if {$det <= 0} {
            error "fit: C_S and C_P cannot be told apart at these codes"
        }
        set stepcs [expr {-($bb * $ar - $ab * $br) / $det}]
        set stepcp [expr {-($aa * $br - $ab * $ar) / $det}]

        # halve the step until the sum of squares falls
        set before [squares $residuals]
        for {set halving 0} {$halving < 30} {incr halving} {
            set trycs [expr {$cs + $stepcs}]
            if {$trycs > 0} {
                set tried [residuals $setup $amps $trycs [expr {$cp + $stepcp}]]
                if {[squares $tried] <= $before} {
                    break
                }
            }
            set stepcs [expr {$stepcs / 2.0}]
            set stepcp [expr {$stepcp / 2.0}]
        }
        if {$halving == 30} {
            return [dict create cs $cs cp $cp iterations $count residuals $residuals codes $codes]
        }
        set cs [expr {$cs + $stepcs}]
        set cp [expr {$cp + $stepcp}]
        set residuals $tried
        if {abs($stepcs) < $settled && abs($stepcp) < $settled} {
            return [dict create cs $cs cp $cp iterations $count residuals $residuals codes $codes]
        }
    }
    error "fit: no convergence in $iterations iterations (C_S [format %.4g $cs] F, C_P [format %.4g $cp] F)"
}

# Problems of a fit against the drawn C_S's spread: C_S inside it, C_P from
# zero to a tenth of the drawn C_S. Returns a list of sentences.
proc fit::bounds {fit low high drawn} {
    set problems {}
    set cs [dict get $fit cs]
    set cp [dict get $fit cp]
    if {$cs < $low || $cs > $high} {
        lappend problems [format "the fitted C_S of %.2f pF lies outside the drawn spread of %.2f to %.2f pF" \
            [expr {$cs * 1e12}] [expr {$low * 1e12}] [expr {$high * 1e12}]]
    }
    if {$cp < 0 || $cp > $drawn / 10.0} {
        lappend problems [format "the fitted C_P of %.3f pF lies outside 0 to %.2f pF" \
            [expr {$cp * 1e12}] [expr {$drawn * 1e11}]]
    }
    return $problems
}

# Model amplitude of all 96 codes, {coarse fine} -> volts
proc fit::amplitudes {setup cs cp} {
    variable coarses
    variable fines
    set model {}
    foreach coarse $coarses {
        for {set fine 0} {$fine < $fines} {incr fine} {
            dict set model [list $coarse $fine] [model $setup $coarse $fine $cs $cp]
        }
    }
    return $model
}

# fine LSB of every coarse setting of a 96-code table
proc fit::lsbs {table} {
    variable coarses
    variable fines
    set last [expr {$fines - 1}]
    set lsbs {}
    foreach coarse $coarses {
        set lsb [expr {([dict get $table [list $coarse $last]] - [dict get $table [list $coarse 0]]) / double($last)}]
        if {$lsb <= 0} {
            error "fit: the amplitude does not rise from fine 0 to $last at coarse $coarse"
        }
        dict set lsbs $coarse $lsb
    }
    return $lsbs
}

# Model error of every code in percent, the largest over all, and the
# largest over the fit codes, the other simulated codes and the codes read
# as linear, each with the code where it is.
proc fit::errors {model table simulated} {
    variable codes
    set result {}
    foreach group {all fit held linear} {
        dict set result $group [dict create worst -1.0 at {}]
    }
    dict for {key amp} $table {
        set predicted [dict get $model $key]
        set error [expr {100.0 * abs($amp - $predicted) / abs($predicted)}]
        if {$key in $codes} {
            set group fit
        } elseif {[dict exists $simulated $key]} {
            set group held
        } else {
            set group linear
        }
        foreach name [list all $group] {
            if {$error > [dict get $result $name worst]} {
                dict set result $name [dict create worst $error at $key]
            }
        }
    }
    return $result
}

# The calibration table over requests from low to high: every interval with
# the code whose model amplitude is nearest in its own coarse setting's model
# LSB. The choice changes only where two codes' weighted distances are
# equal, so the candidate edges are those points, and the code of each piece
# between them is taken at its middle. Returns {from to coarse fine} rows.
proc fit::table {model low high} {
    if {!($high > $low)} {
        error "fit: the request range [format %.5f $low] to [format %.5f $high] V is empty"
    }
    set lsbs [lsbs $model]
    set points {}
    dict for {key amp} $model {
        lappend points [list $key $amp [dict get $lsbs [lindex $key 0]]]
    }
    set edges [list $low $high]
    set count [llength $points]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $points $i] - mi li
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $points $j] - mj lj
            set between [expr {($mi * $lj + $mj * $li) / ($li + $lj)}]
            if {$between > $low && $between < $high} {
                lappend edges $between
            }
            if {$li != $lj} {
                set outside [expr {($mi * $lj - $mj * $li) / ($lj - $li)}]
                if {$outside > $low && $outside < $high} {
                    lappend edges $outside
                }
            }
        }
    }
    set edges [lsort -real -unique $edges]

    set rows {}
    foreach from [lrange $edges 0 end-1] to [lrange $edges 1 end] {
        set middle [expr {($from + $to) / 2.0}]
        set best {}
        foreach point $points {
            lassign $point key amp lsb
            set distance [expr {abs($middle - $amp) / $lsb}]
            if {$best eq {} || $distance < $nearest} {
                set best $key
                set nearest $distance
            }
        }
        if {[llength $rows] && [lrange [lindex $rows end] 2 3] eq $best} {
            lset rows end 1 $to
        } else {
            lappend rows [list $from $to {*}$best]
        }
    }
    return $rows
}

# Worst error of the table over every request, in the simulated fine LSB of
# the chosen code's coarse setting. On one row the error is the distance to
# one amplitude, so it is largest at a row's end, and fit::covered must have
# passed the rows first. The same is given for the rows whose code is
# outside the fit. Returns worst, at, code, held and heldat.
proc fit::calerr {rows table} {
    variable codes
    if {![llength $rows]} {
        error "fit: the calibration table is empty"
    }
    set lsbs [lsbs $table]
    set result [dict create worst -1.0 at {} code {} held -1.0 heldat {}]
    foreach row $rows {
        lassign $row from to coarse fine
        set key [list $coarse $fine]
        if {![dict exists $table $key]} {
            error "fit: the table names coarse $coarse, fine $fine, which has no amplitude"
        }
        set amp [dict get $table $key]
        set lsb [dict get $lsbs $coarse]
        foreach request [list $from $to] {
            set error [expr {abs($request - $amp) / $lsb}]
            if {$error > [dict get $result worst]} {
                dict set result worst $error
                dict set result at $request
                dict set result code $key
            }
            if {$key ni $codes && $error > [dict get $result held]} {
                dict set result held $error
                dict set result heldat $request
            }
        }
    }
    return $result
}

# The rows must run from low to high without a gap, since calerr judges
# only the requests that a row holds.
proc fit::covered {rows low high} {
    set previous $low
    foreach row $rows {
        lassign $row from to
        if {$from != $previous || !($to > $from)} {
            error "fit: the calibration table holds no row from [format %.6f $previous] V on"
        }
        set previous $to
    }
    if {$previous != $high} {
        error "fit: the calibration table holds no row from [format %.6f $previous] V on"
    }
}

# The table as text, one row a line
proc fit::write {rows path} {
    set channel [open $path w]
    puts $channel "# calibration table written by benches/codes.tcl: request from, request to (V), coarse, fine"
    foreach row $rows {
        lassign $row from to coarse fine
        puts $channel [format "%.6f %.6f %d %d" $from $to $coarse $fine]
    }
    close $channel
}
