# limits.tcl: netlist reading, control lines, output reading, merging, and one ngspice run
package require tcltest
namespace import -force ::tcltest::*

set limits_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $limits_root tcl model limits.tcl]
set limits_cases [file join $limits_root tests cases]

proc limits_text {name} {
    set channel [open [file join $::limits_cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc limits_block {} {
    return [limits::devices [limits_text limits_block.spice] blk xdut {din dout 0}]
}

proc limits_names {devices} {
    return [lmap device $devices {dict get $device name}]
}

# limits_run.txt with one device's figure set to a value
proc limits_with {output index figure value} {
    set pattern "(?n)^limits p1 $index $figure \\S+"
    if {![regsub $pattern $output "limits p1 $index $figure $value" output]} {
        error "limits_run.txt has no $figure line for device $index"
    }
    return $output
}

proc limits_worst {output figure} {
    set worst [dict get [limits::read $output [limits_block] p1] $figure]
    return [list [dict get $worst device] [format %.5f [dict get $worst value]]]
}

# Netlist reading
#
# By hand: blk's in, out and vss are din, dout and 0 in the deck, and mid and
# leaf pass them down. Leaf's port mid is mid's inner node n1, so
# xdut.xmid.n1, and leaf's inner node is xdut.xmid.xleaf.inner. vpp is
# global. The logic cell and the resistor are left out.
test limits-block {devices two levels down, with their nodes} -body {
    join [lmap device [limits_block] {list [dict get $device name] [dict get $device kind] [dict get $device nodes]}] \n
} -result [join {
    {xdut.xmid.xleaf.xn1 nmos {d dout g din s 0 b 0}}
    {xdut.xmid.xleaf.xp1 pmos {d dout g din s vpp b vpp}}
    {xdut.xmid.xleaf.xc1 mim {top xdut.xmid.xleaf.inner bot xdut.xmid.n1}}
    {xdut.xmid.xc2 mim {top xdut.xmid.n1 bot 0}}
} \n]

test limits-block-models {both MiM models and both 5 V MOS models} -body {
    lmap device [limits_block] {dict get $device model}
} -result {sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__pfet_g5v0d10v5 sky130_fd_pr__cap_mim_m3_1 sky130_fd_pr__cap_mim_m3_2}

test limits-block-gnd {a deck node named gnd is ground} -body {
    dict get [lindex [limits::devices [limits_text limits_block.spice] blk XDUT {din dout GND}] 0] nodes
} -result {d dout g din s 0 b 0}

test limits-flat {one flat subcircuit, parasitics left out} -body {
    join [lmap device [limits::devices [limits_text limits_flat.spice] flat xdut {in out 0 vdd}] {
        list [dict get $device name] [dict get $device nodes]
    }] \n
} -result [join {
    {xdut.x0 {d xdut.a_120_n40# g in s 0 b 0}}
    {xdut.x1 {d xdut.a_120_n40# g in s vdd b vdd}}
    {xdut.x2 {top out bot xdut.a_120_n40#}}
} \n]

test limits-instance {nodes and cell of the deck's instance} -body {
    limits::instance [limits_text limits_tiny_bench.spice] xdut
} -result {{nd ng ns nb pd pg 0 pb or} tiny}

test limits-instance-top {only the deck's own instance line counts, not its title or a subcircuit's line} -body {
    limits::instance [limits_text limits_deck.sp] xdut
} -result {{n1 n2 gnd} blk}

test limits-kit-cell {a subcircuit named like a kit device is that device} -body {
    set device [lindex [limits::devices [limits_text limits_kitcell.spice] one xdut {a b 0}] 0]
    list [dict get $device name] [dict get $device kind] [dict get $device nodes]
} -result {xdut.xn1 nmos {d a g b s 0 b 0}}

test limits-unknown-model {a device of a model that is neither known nor a subcircuit fails} -body {
    limits::devices [limits_text limits_unknown.spice] blk xdut {din dout 0}
} -returnCodes error -match glob -result {*xdut.xmid.xleaf.xu1 is of model 'sky130_fd_pr__nfet_nokit'*}

test limits-no-top {a netlist without the top cell fails} -body {
    limits::devices [limits_text limits_notop.spice] blk xdut {din dout 0}
} -returnCodes error -result {limits: the netlist has no subcircuit blk}

test limits-port-count {a deck node list that does not fit the ports fails} -body {
    limits::devices [limits_text limits_block.spice] blk xdut {din dout}
} -returnCodes error -result {limits: instance xdut connects 2 nodes to the 3 ports of blk}

test limits-terminals {a 5 V MOS of three terminals fails} -body {
    limits::devices [limits_text limits_terminals.spice] short xdut {a b 0}
} -returnCodes error -match glob -result {*xdut.xn1 of model sky130_fd_pr__nfet_g5v0d10v5 has 3 terminals, expected 4}

test limits-no-devices {a cell without any device to check fails} -body {
    limits::devices [limits_text limits_empty.spice] empty xdut {a b}
} -returnCodes error -result {limits: empty has no 5 V MOS and no MiM capacitor}

# Control lines
test limits-lines-mim {the lines of a MiM with its bottom plate on ground} -body {
    join [limits::lines [lrange [limits_block] 3 3] p1] \n
} -result [join {
    {let limv_p1_1_mim = vecmax(abs(v("xdut.xmid.n1") - 0))}
    {let limt_p1_1_mim = vecmin(time + 1e30 * ((abs(v("xdut.xmid.n1") - 0)) lt limv_p1_1_mim))}
    {echo limits p1 1 mim $&limv_p1_1_mim $&limt_p1_1_mim}
} \n]

test limits-lines-count {three lines for each figure of each device} -body {
    llength [limits::lines [limits_block] p1]
} -result [expr {3 * (4 + 4 + 1 + 1)}]

test limits-lines-tag {a tag that is no lower-case word fails} -body {
    limits::lines [limits_block] P-1
} -returnCodes error -result {limits: tag 'P-1' is not a lower-case word}

# Output reading
test limits-run {the largest of each figure in the made-up run} -body {
    set result [limits::read [limits_text limits_run.txt] [limits_block] p1]
    join [lmap {figure worst} $result {list $figure [dict get $worst device] [dict get $worst value] [dict get $worst time]}] \n
} -result [join {
    {vgs xdut.xmid.xleaf.xp1 3.30004 5.1e-7}
    {vgd xdut.xmid.xleaf.xn1 3.29871 1.51e-7}
    {vds xdut.xmid.xleaf.xn1 3.30012 1.5e-7}
    {vbs xdut.xmid.xleaf.xp1 0.002113 3.3e-7}
    {mim xdut.xmid.xleaf.xc1 1.8 2.4e-7}
} \n]

test limits-run-inside {the made-up run is inside every limit} -body {
    limits::over [limits::read [limits_text limits_run.txt] [limits_block] p1]
} -result {}

# Just past and just inside each limit
foreach {figure index limit} {vgs 1 5.5 vgd 2 5.5 vds 1 11.0 vbs 2 5.5 mim 4 5.0} {
    set past [format %.4f [expr {$limit + 0.0001}]]
    set inside [format %.4f [expr {$limit - 0.0001}]]
    test limits-past-$figure "$figure of $past V is past $limit V" -body {
        limits::over [limits::read [limits_with [limits_text limits_run.txt] $index $figure $past] [limits_block] p1]
    } -result $figure
    test limits-inside-$figure "$figure of $inside V is inside $limit V" -body {
        limits::over [limits::read [limits_with [limits_text limits_run.txt] $index $figure $inside] [limits_block] p1]
    } -result {}
}

test limits-at-limit {a figure exactly at its limit is inside} -body {
    limits::over [limits::read [limits_with [limits_text limits_run.txt] 1 vds 11.0] [limits_block] p1]
} -result {}

# Unequal values, the worst device first and last
foreach {figure first last} {vgs 1 2 vgd 1 2 vds 1 2 vbs 1 2 mim 3 4} {
    test limits-first-$figure "the worst $figure on the first device" -body {
        set output [limits_with [limits_text limits_run.txt] $first $figure 4.6]
        limits_worst [limits_with $output $last $figure 4.5] $figure
    } -result [list [lindex [limits_names [limits_block]] $first-1] 4.60000]
    test limits-last-$figure "the worst $figure on the last device" -body {
        set output [limits_with [limits_text limits_run.txt] $first $figure 4.5]
        limits_worst [limits_with $output $last $figure 4.6] $figure
    } -result [list [lindex [limits_names [limits_block]] $last-1] 4.60000]
}

test limits-equal {of equal values the first device in the netlist is taken} -body {
    set output [limits_with [limits_text limits_run.txt] 4 mim 1.8]
    limits_worst $output mim
} -result {xdut.xmid.xleaf.xc1 1.80000}

test limits-negative {a forward-biased junction reads as a negative vbs} -body {
    set output [limits_with [limits_text limits_run.txt] 1 vbs -0.2]
    limits_worst [limits_with $output 2 vbs -0.1] vbs
} -result {xdut.xmid.xleaf.xp1 -0.10000}

# Bad output
test limits-missing {a missing device line fails} -body {
    limits::read [limits_text limits_run_missing.txt] [limits_block] p1
} -returnCodes error -result {limits: piece p1 has no vgd line for xdut.xmid.xleaf.xp1}

test limits-garbled {a garbled value fails} -body {
    limits::read [limits_text limits_run_garbled.txt] [limits_block] p1
} -returnCodes error -result {limits: cannot read 'limits p1 1 vds 3.3OO12 1.5E-07'}

test limits-nan {a value of nan fails} -body {
    limits::read [limits_text limits_run_nan.txt] [limits_block] p1
} -returnCodes error -result {limits: cannot read 'limits p1 4 mim nan 9E-08'}

test limits-twice {a figure given twice fails} -body {
    limits::read [limits_text limits_run_twice.txt] [limits_block] p1
} -returnCodes error -result {limits: vgs of xdut.xmid.xleaf.xn1 is given twice in piece p1}

test limits-other-tag {the lines of another piece do not count} -body {
    limits::read [limits_text limits_run.txt] [limits_block] p2
} -returnCodes error -result {limits: piece p2 has no vgs line for xdut.xmid.xleaf.xn1}

test limits-short {a line short of its value, as echo leaves it, fails} -body {
    limits::read [limits_with [limits_text limits_run.txt] 3 mim {}] [limits_block] p1
} -returnCodes error -result {limits: cannot read 'limits p1 3 mim  2.4E-07'}

test limits-index {a line of a device that is not in the list fails} -body {
    limits::read "[limits_text limits_run.txt]\nlimits p1 5 mim 1.0 1E-07" [limits_block] p1
} -returnCodes error -result {limits: 'limits p1 5 mim 1.0 1E-07' names device 5 of 4}

test limits-wrong-figure {a MOS figure on a MiM fails} -body {
    limits::read "[limits_text limits_run.txt]\nlimits p1 3 vgs 1.0 1E-07" [limits_block] p1
} -returnCodes error -result {limits: 'limits p1 3 vgs 1.0 1E-07' gives vgs for xdut.xmid.xleaf.xc1, a mim device}

# Merging pieces
proc limits_piece {vgs mim} {
    return [dict create vgs [dict create value $vgs device xdut.a time 1e-7] mim [dict create value $mim device xdut.c time 2e-7]]
}

test limits-merge-first {the worst vgs in the first piece and the worst mim in the last} -body {
    set merged [limits::merge [dict create rise [limits_piece 5.2 3.0] fall [limits_piece 4.1 3.9]]]
    list [dict get $merged vgs piece] [dict get $merged vgs value] [dict get $merged mim piece] [dict get $merged mim value]
} -result {rise 5.2 fall 3.9}

test limits-merge-last {the same pieces in the other order} -body {
    set merged [limits::merge [dict create fall [limits_piece 4.1 3.9] rise [limits_piece 5.2 3.0]]]
    list [dict get $merged vgs piece] [dict get $merged vgs value] [dict get $merged mim piece] [dict get $merged mim value]
} -result {rise 5.2 fall 3.9}

test limits-merge-figures {a piece short of a figure fails} -body {
    limits::merge [dict create rise [limits_piece 5.2 3.0] fall [dict create vgs [dict create value 1.0 device xdut.a time 0]]]
} -returnCodes error -result {limits: piece fall gives the figures vgs, expected mim vgs}

test limits-merge-none {no pieces fail} -body {
    limits::merge {}
} -returnCodes error -result {limits: no pieces to merge}

test limits-over-unknown {a figure without a maximum fails} -body {
    limits::over {vxx {value 1.0 device xdut.a time 0}}
} -returnCodes error -result {limits: no maximum for figure 'vxx'}

# One ngspice run at tt on limits_tiny.spice, driven by limits_tiny_bench.spice.
# Piece both has every device, piece pmos the PMOS alone, so that its own
# figures are read too. Piece cut follows a second transient that saves no
# MiM node, and must fail.
proc limits_ngspice {} {
    if {[info exists ::limits_ngspice_run]} {
        return $::limits_ngspice_run
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set bench [limits_text limits_tiny_bench.spice]
    lassign [limits::instance $bench xdut] nodes cell
    set devices [limits::devices [limits_text limits_tiny.spice] $cell xdut $nodes]
    set deck [list "* device-limit check on a tiny block" ".lib $library tt" ".temp 27" \
        ".include [file join $::limits_cases limits_tiny.spice]" $bench \
        .control "set num_threads=1" "tran 0.5n 60n" \
        {*}[limits::lines $devices both] {*}[limits::lines [lrange $devices 1 1] pmos] \
        "let hand_vgd = abs(v(ng) - v(nd))" "meas tran hand_vgd_max max hand_vgd" \
        "save nd ng ns nb pd pg pb" "tran 0.5n 60n" {*}[limits::lines $devices cut] .endc .end]

    set channel [file tempfile deckfile limits_test.sp]
    puts $channel [join $deck \n]
    close $channel
    set errors [file rootname $deckfile].err
    set failed [catch {exec ngspice -n -b -D ngbehavior=hsa $deckfile 2> $errors} output]
    set channel [open $errors r]
    set stderr [read $channel]
    close $channel
    file delete $deckfile $errors
    if {$failed} {
        error "ngspice failed on the tiny block: $output"
    }
    set ::limits_ngspice_run [dict create devices $devices output $output stderr $stderr]
    return $::limits_ngspice_run
}

proc limits_figures {tag} {
    set run [limits_ngspice]
    set devices [dict get $run devices]
    if {$tag eq "pmos"} {
        set devices [lrange $devices 1 1]
    }
    set result [limits::read [dict get $run output] $devices $tag]
    return [join [lmap {figure worst} $result {
        format "%s %s %.4f %.1fn" $figure [dict get $worst device] [dict get $worst value] [expr {[dict get $worst time] * 1e9}]
    }] \n]
}

# By hand from the sources, largest at a corner of the PWLs: NMOS vgs |5.1 - 0| at 40 ns,
# vgd |0 - 5.0| held from 30 to 35 ns and so given at 30 ns, vds |5.3 - 0| at 20 ns,
# vbs source side 5.1 + 0.3 at 40 ns; MiM |-2.5 - 1.7| at 30 ns.
test limits-ngspice {every figure of the tiny block at tt equals the hand value} -body {
    limits_figures both
} -result [join {
    {vgs xdut.xn 5.1000 40.0n}
    {vgd xdut.xn 5.0000 30.0n}
    {vds xdut.xn 5.3000 20.0n}
    {vbs xdut.xn 5.4000 40.0n}
    {mim xdut.xc 4.2000 30.0n}
} \n]

# PMOS with its source on ground: vgs |2.0| at 30 ns, vgd |-0.4 - 4.0| at
# 10 ns, vds 4.0 at 10 ns, vbs drain side 3.0 + 2.0 at 40 ns.
test limits-ngspice-pmos {the PMOS figures equal the hand values} -body {
    limits_figures pmos
} -result [join {
    {vgs xdut.xp 2.0000 30.0n}
    {vgd xdut.xp 4.4000 10.0n}
    {vds xdut.xp 4.0000 10.0n}
    {vbs xdut.xp 5.0000 40.0n}
} \n]

# On the plateau meas gives a later time than the first, so both times are
# held to the plateau only.
test limits-ngspice-measure {the NMOS vgd agrees with a measure of |v(ng) - v(nd)| to 1 mV, both on the plateau} -body {
    set run [limits_ngspice]
    if {![regexp -line {^hand_vgd_max\s+=\s+(\S+) at=\s+(\S+)} [dict get $run output] -> measured at]} {
        error "the run printed no hand_vgd_max"
    }
    set result [limits::read [dict get $run output] [dict get $run devices] both]
    set plateau {time {expr {$time >= 29.999e-9 && $time <= 35.001e-9}}}
    list [expr {abs([dict get $result vgd value] - $measured) < 1e-3}] \
        [apply $plateau [dict get $result vgd time]] [apply $plateau $at]
} -result {1 1 1}

test limits-ngspice-cut {a node missing from the saved data fails, from the output alone} -body {
    set run [limits_ngspice]
    limits::read [dict get $run output] [dict get $run devices] cut
} -returnCodes error -result {limits: cannot read 'limits cut 3 mim'}

test limits-ngspice-cut-errors {a node missing from the saved data fails on ngspice's error} -body {
    set run [limits_ngspice]
    limits::read "[dict get $run stderr]\n[dict get $run output]" [dict get $run devices] cut
} -returnCodes error -match glob -result {limits: ngspice could not compute mim of xdut.xc: Error: *limv_cut_3_mim*}

# Alone, exit non-zero on a failure because cleanupTests does not. Under all.tcl, leave the totals to it.
if {[info script] eq $::argv0} {
    set failed [expr {$::tcltest::numTests(Failed) > 0}]
    cleanupTests
    exit $failed
}
