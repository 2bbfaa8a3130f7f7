# Differential nonlinearity of a code-to-value table, by the endpoint LSB

namespace eval dnl {}

proc dnl::number {text what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "dnl: $what '$text' is not a number"
    }
    set value [expr {double($text)}]
    if {abs($value) > 1e300} {
        error "dnl: $what '$text' is out of range"
    }
    return $value
}

# pairs is a flat list (code value code value ...). With sense rising every step must rise in volts,
# and with either a falling table reads as its mirror image.
proc dnl::compute {pairs {sense rising}} {
    if {$sense ni {rising either}} {
        error "dnl: sense '$sense' is neither rising nor either"
    }
    if {[llength $pairs] % 2} {
        error "dnl: [llength $pairs] items do not make code and value pairs"
    }

    # table by code
    set table {}
    foreach {code value} $pairs {
        if {![regexp {^[0-9]+$} $code]} {
            error "dnl: code '$code' is not a whole number"
        }
        scan $code %d code
        set value [number $value "value of code $code"]
        if {[dict exists $table $code]} {
            error "dnl: code $code is given twice"
        }
        dict set table $code $value
    }
    set codes [lsort -integer [dict keys $table]]
    if {[llength $codes] < 2} {
        error "dnl: [llength $codes] codes given, at least 2 needed"
    }
    set first [lindex $codes 0]
    set last [lindex $codes end]
    if {$last - $first + 1 != [llength $codes]} {
        for {set code $first} {[dict exists $table $code]} {incr code} {}
        error "dnl: code $code is missing between $first and $last"
    }

    # The LSB keeps its sign, so a falling table has the steps of its mirror image under either sense.
    set span [expr {[dict get $table $last] - [dict get $table $first]}]
    if {$span == 0} {
        error "dnl: codes $first and $last have the same value, so the LSB is zero"
    }
    set lsb [expr {$span / ($last - $first)}]

    # steps, worst and monotonicity
    set steps {}
    set worst -1.0
    set worstcode $first
    set monotonic 1
    for {set code $first} {$code < $last} {incr code} {
        set rise [expr {[dict get $table [expr {$code + 1}]] - [dict get $table $code]}]
        set ratio [expr {$rise / $lsb}]
        set step [expr {$ratio - 1.0}]
        lappend steps $step
        if {abs($step) > $worst} {
            set worst [expr {abs($step)}]
            set worstcode $code
        }
        if {$sense eq "rising" ? $rise <= 0 : $ratio <= 0} {
            set monotonic 0
        }
    }
    return [dict create lsb $lsb steps $steps worst $worst worstcode $worstcode monotonic $monotonic]
}
