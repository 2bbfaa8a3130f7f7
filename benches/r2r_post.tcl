#!/usr/bin/env tclsh
# Figures of the r2r bench from the codes that its deck echoed into run.log

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl model dnl.tcl]

namespace eval r2r {
    variable codes 32
}

# Code and output pairs of a bench log, every code exactly once
proc r2r::codes {path} {
    variable codes
    if {![file isfile $path]} {
        error "no run log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set pairs {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {![string match r2r_code* $line]} {
            continue
        }
        if {![regexp {^r2r_code\s+([0-9]+)\s+(\S+)$} $line -> code value]
                || [catch {dnl::number $value "output of code $code"}]} {
            error "$path line $number is not a code and an output: $line"
        }
        lappend pairs $code $value
    }

    set expected {}
    for {set code 0} {$code < $codes} {incr code} {
        lappend expected $code
    }
    set found [lsort -integer [lmap {code value} $pairs {scan $code %d}]]
    if {$found ne $expected} {
        error "$path gives [llength $found] code lines, expected each of 0 to [expr {$codes - 1}] once"
    }
    return $pairs
}

proc r2r::main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set result [dnl::compute [codes [file join $::env(SIGNOFF_DIR) run.log]] rising]
    puts [format "dnl_lsb = %.6g" [dict get $result worst]]
    puts "monotonic = [dict get $result monotonic]"
    puts "worst_code = [dict get $result worstcode]"
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    if {[catch r2r::main message]} {
        puts stderr "r2r_post: $message"
        exit 1
    }
}
