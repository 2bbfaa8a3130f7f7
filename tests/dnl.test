# dnl.tcl: endpoint LSB, worst step, monotonicity by sense and refused input
package require tcltest
namespace import -force ::tcltest::*

set dnl_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $dnl_root tcl model dnl.tcl]

proc dnl_table {name} {
    set channel [open [file join $::dnl_root tests cases dnl_tables.txt] r]
    set text [read $channel]
    close $channel
    set lines [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}]
    return [dict get [join $lines \n] $name]
}

proc dnl_of {name args} {
    return [dnl::compute [dnl_table $name] {*}$args]
}

proc dnl_rounded {values} {
    return [lmap value $values {format %.4f $value}]
}

# Around half an LSB
test dnl-past-half {a step of 1.501 LSB is just past 0.5} -body {
    set result [dnl_of past_half]
    list [format %.4f [dict get $result worst]] [expr {[dict get $result worst] > 0.5}] [dict get $result worstcode]
} -result {0.5010 1 0}

test dnl-under-half {a step of 1.499 LSB is just under 0.5} -body {
    set result [dnl_of under_half]
    list [format %.4f [dict get $result worst]] [expr {[dict get $result worst] < 0.5}] [dict get $result worstcode]
} -result {0.4990 1 0}

test dnl-past-half-steps {every step of the table past 0.5} -body {
    dnl_rounded [dict get [dnl_of past_half] steps]
} -result {0.5010 -0.2500 -0.2510}

# Equal and unequal steps
test dnl-equal {equal steps give zero DNL} -body {
    set result [dnl_of equal]
    list [dict get $result lsb] [dnl_rounded [dict get $result steps]] [dict get $result worst] [dict get $result monotonic]
} -result {0.125 {0.0000 0.0000 0.0000 0.0000 0.0000 0.0000 0.0000} 0.0 1}

test dnl-worst-first {the worst step at the first code} -body {
    set result [dnl_of worst_first]
    list [dnl_rounded [dict get $result steps]] [format %.4f [dict get $result worst]] [dict get $result worstcode]
} -result {{0.3000 -0.1000 -0.1000 -0.1000} 0.3000 0}

test dnl-worst-last {the worst step at the last code} -body {
    set result [dnl_of worst_last]
    list [dnl_rounded [dict get $result steps]] [format %.4f [dict get $result worst]] [dict get $result worstcode]
} -result {{-0.1000 -0.1000 -0.1000 0.3000} 0.3000 3}

test dnl-shuffled {pairs in any order are sorted by code} -body {
    expr {[dnl_of shuffled] eq [dnl_of worst_last]}
} -result 1

test dnl-offset-codes {codes need not start at 0, and the worst code is the lower code of its step} -body {
    set result [dnl_of offset_codes]
    list [format %.4f [dict get $result lsb]] [dnl_rounded [dict get $result steps]] [dict get $result worstcode]
} -result {0.1000 {0.0000 0.6000 -0.3000 -0.3000} 13}

# Monotonicity under the rising rule, which is the default
test dnl-backward {a step back is not monotonic} -body {
    set result [dnl_of backward rising]
    list [dict get $result monotonic] [format %.4f [dict get $result worst]] [dict get $result worstcode]
} -result {0 1.1000 1}

test dnl-flat {a flat step is not monotonic either} -body {
    set result [dnl_of flat rising]
    list [dict get $result monotonic] [dnl_rounded [dict get $result steps]]
} -result {0 {0.0000 -1.0000 1.0000}}

test dnl-rising-monotonic {a rising table with unequal steps is monotonic} -body {
    dict get [dnl_of worst_last rising] monotonic
} -result 1

test dnl-tiny-rise {a step that rises by 1 uV is monotonic} -body {
    dict get [dnl_of tiny_rise rising] monotonic
} -result 1

test dnl-tiny-fall {a step that falls by 1 uV is not} -body {
    dict get [dnl_of tiny_fall rising] monotonic
} -result 0

test dnl-default-rising {without a sense the rule is rising} -body {
    list [dict get [dnl_of falling] monotonic] [expr {[dnl_of flat] eq [dnl_of flat rising]}]
} -result {0 1}

# A falling table fails the rising rule with its DNL still given
test dnl-falling-rising {a falling table is not monotonic under rising} -body {
    set result [dnl_of falling rising]
    list [format %.4f [dict get $result lsb]] [dnl_rounded [dict get $result steps]] \
        [format %.4f [dict get $result worst]] [dict get $result worstcode] [dict get $result monotonic]
} -result {-1.0000 {0.0000 0.1000 -0.1000} 0.1000 1 0}

test dnl-ladder-inverted {the V_DDR ladder with its bit sense inverted is not monotonic} -body {
    set pairs {}
    for {set code 0} {$code < 32} {incr code} {
        lappend pairs $code [expr {1.734 - 0.0263 * $code}]
    }
    set rising [dnl::compute $pairs rising]
    set either [dnl::compute $pairs either]
    list [dict get $rising monotonic] [dict get $either monotonic] \
        [expr {[dict get $rising steps] eq [dict get $either steps]}] [expr {[dict get $rising worst] < 1e-9}]
} -result {0 1 1 1}

# Under either, a falling table reads as its mirror image
test dnl-falling {a falling table has a negative LSB and is monotonic} -body {
    set result [dnl_of falling either]
    list [format %.4f [dict get $result lsb]] [dnl_rounded [dict get $result steps]] \
        [dict get $result worstcode] [dict get $result monotonic]
} -result {-1.0000 {0.0000 0.1000 -0.1000} 1 1}

test dnl-falling-mirror {a falling table gives the steps of its mirror image} -body {
    expr {[dnl_rounded [dict get [dnl_of falling either] steps]] eq [dnl_rounded [dict get [dnl_of rising_mirror either] steps]]}
} -result 1

test dnl-falling-back {a step up in a falling table is not monotonic} -body {
    set result [dnl_of falling_back either]
    list [dict get $result monotonic] [format %.4f [dict get $result worst]] [dict get $result worstcode]
} -result {0 1.1000 1}

test dnl-either-backward {a step back in a rising table fails under either too} -body {
    list [dict get [dnl_of backward either] monotonic] [dict get [dnl_of flat either] monotonic] \
        [dict get [dnl_of worst_last either] monotonic]
} -result {0 0 1}

# Refused input
test dnl-odd {a code without its value} -body {
    dnl_of odd
} -returnCodes error -result {dnl: 5 items do not make code and value pairs}

test dnl-word {a value that is a word} -body {
    dnl_of word
} -returnCodes error -result {dnl: value of code 1 'abc' is not a number}

test dnl-nan {nan is not a number} -body {
    dnl_of nan
} -returnCodes error -result {dnl: value of code 1 'nan' is not a number}

test dnl-unit {a value with its unit} -body {
    dnl_of unit
} -returnCodes error -result {dnl: value of code 1 '1.0V' is not a number}

test dnl-fraction {a code that is not a whole number} -body {
    dnl_of fraction
} -returnCodes error -result {dnl: code '1.5' is not a whole number}

test dnl-single {one code} -body {
    dnl_of single
} -returnCodes error -result {dnl: 1 codes given, at least 2 needed}

test dnl-empty {no codes} -body {
    dnl_of empty
} -returnCodes error -result {dnl: 0 codes given, at least 2 needed}

test dnl-repeated {a code given twice} -body {
    dnl_of repeated
} -returnCodes error -result {dnl: code 1 is given twice}

test dnl-gap {a code left out} -body {
    dnl_of gap
} -returnCodes error -result {dnl: code 2 is missing between 0 and 4}

test dnl-zero-lsb {equal end values} -body {
    dnl_of zero_lsb
} -returnCodes error -result {dnl: codes 0 and 2 have the same value, so the LSB is zero}

test dnl-sense-garbled {a sense that is neither rising nor either} -body {
    dnl_of equal falling
} -returnCodes error -result {dnl: sense 'falling' is neither rising nor either}

test dnl-sense-case {the sense is matched exactly} -body {
    dnl_of equal Rising
} -returnCodes error -result {dnl: sense 'Rising' is neither rising nor either}

test dnl-sense-empty {an empty sense} -body {
    dnl_of equal {}
} -returnCodes error -result {dnl: sense '' is neither rising nor either}

test dnl-sense-extra {a third argument} -body {
    dnl_of equal rising either
} -returnCodes error -match glob -result {wrong # args*}

test dnl-one-line {every refusal is one line} -body {
    set lines {}
    foreach name {odd word nan unit fraction single empty repeated gap zero_lsb} {
        catch {dnl_of $name} message
        lappend lines [llength [split $message \n]]
    }
    catch {dnl_of equal falling} message
    lappend lines [llength [split $message \n]]
    lsort -unique $lines
} -result 1

if {[info script] eq $::argv0} {
    set failed [expr {$::tcltest::numTests(Failed) > 0}]
    cleanupTests
    exit $failed
}
