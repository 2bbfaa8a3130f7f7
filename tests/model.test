# charge.tcl and fit.tcl against hand values, the proof run and a planted fault
package require tcltest
namespace import -force ::tcltest::*

set model_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $model_root tcl model fit.tcl]
set model_scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] model_test_[pid]]
file delete -force $model_scratch
file mkdir $model_scratch

proc model_near {value hand {tolerance 1e-12}} {
    return [expr {abs($value - $hand) <= $tolerance * abs($hand)}]
}

# The stack on an ideal rail at round values: C_S 100 pF, C_P 10 pF, C_L 40 pF.
# G_1 = 50 pF, so step 1 passes 100/150 = 2/3. G_2 = 10 + 100 * 50/150 = 130/3 pF,
# so step 2 passes 2/3 * 100/(100 + 130/3) = 2/3 * 30/43 = 20/43.
test model-stack-coarse0 {the output joins o_1, so A_0 = V_DDR} -body {
    list [charge::stack 0 1.0 100e-12 10e-12 40e-12] [charge::stack 0 1.5 100e-12 10e-12 40e-12]
} -result {1.0 1.5}

test model-stack-coarse1 {A_1 = 1 + 2/3 = 5/3 V} -body {
    model_near [charge::stack 1 1.0 100e-12 10e-12 40e-12] [expr {5 / 3.0}]
} -result 1

test model-stack-coarse2 {A_2 = 5/3 + 20/43 = 275/129 V} -body {
    set amp [charge::stack 2 1.0 100e-12 10e-12 40e-12]
    list [format %.6f $amp] [model_near $amp [expr {275 / 129.0}]]
} -result {2.131783 1}

test model-stack-vddr {the amplitude scales with V_DDR} -body {
    model_near [charge::stack 2 1.5 100e-12 10e-12 40e-12] [expr {1.5 * 275 / 129.0}]
} -result 1

test model-stack-bare {with no C_P and no load every step adds the whole of V_DDR} -body {
    charge::stack 6 1.0 100e-12 0 0
} -result 7.0

# The printed form: C_2 = 100 * 110/210 = 1100/21 pF, and step 2 adds
# C_2/(C_2 + 50 pF) = 1100/2150 = 22/43 in place of 20/43.
test model-printed-coarse2 {the printed form agrees at coarse 1 and reads 2/43 V high at coarse 2} -body {
    list [model_near [charge::printed 1 1.0 100e-12 10e-12 40e-12] [expr {5 / 3.0}]] \
        [model_near [charge::printed 2 1.0 100e-12 10e-12 40e-12] [expr {5 / 3.0 + 22 / 43.0}]]
} -result {1 1}

# doc/model.rst, worked example: coarse 2, fine 31, C_S 122.3 pF, C_P 2 pF,
# C_L 10 pF, V_DDR 1.734 V on an ideal rail
test model-stack-worked {the worked example: 4.7412 V, and the printed form 4.7645 V, 0.49 % high} -body {
    set divider1 [expr {122.3 / (122.3 + 12.0)}]
    set load2 [expr {2.0 + 122.3 * 12.0 / 134.3}]
    set divider2 [expr {122.3 / (122.3 + $load2)}]
    set hand [expr {1.734 * (1 + $divider1 + $divider1 * $divider2)}]
    set c2 [expr {122.3 * 124.3 / 246.6}]
    set printedhand [expr {1.734 * (1 + $divider1 + $c2 / ($c2 + 12.0))}]
    set amp [charge::stack 2 1.734 122.3e-12 2e-12 10e-12]
    set printed [charge::printed 2 1.734 122.3e-12 2e-12 10e-12]
    list [format %.3f $load2] [format %.5f $divider1] [format %.5f [expr {$divider1 * $divider2}]] \
        [format %.4f $amp] [model_near $amp $hand] [format %.4f $printed] [model_near $printed $printedhand] \
        [format %.2f [expr {100 * ($printed - $amp) / $amp}]]
} -result {12.928 0.91065 0.82359 4.7412 1 4.7645 1 0.49}

test model-stack-refused {a coarse setting of 7, a C_S with its unit and a negative C_P are refused} -body {
    list [catch {charge::stack 7 1.0 100e-12 10e-12 40e-12} one] $one \
        [catch {charge::stack 2 1.0 100p 10e-12 40e-12} two] $two \
        [catch {charge::stack 2 1.0 100e-12 -1e-12 40e-12} three] $three
} -result {1 {charge: coarse setting '7' is not a whole number from 0 to 6} 1 {charge: C_S '100p' is not a plain decimal number} 1 {charge: C_P '-1e-12' is out of range}}

# The block on its LDO at the same round values with C_DEC 200 pF, two
# modules, and the time after the last step ln 2 times tau, so that half
# the last droop comes back. The rail holds 200 + 2 * 110 = 420 pF when the
# output joins, so it falls to 420/460. Step 1 draws 100 * 50/150 = 100/3 pF
# from 310 pF, step 2 draws 100 * (130/3)/(100 + 130/3) = 1300/43 pF from 200 pF.
set model_rail0 [expr {420 / 460.0}]
set model_rail1 [expr {$model_rail0 * 310 / (310 + 100 / 3.0)}]
set model_rail2 [expr {$model_rail1 * 200 / (200 + 1300 / 43.0)}]
set model_tau 100e-9
set model_half [expr {$model_tau * log(2)}]

test model-steps-coarse0 {coarse 0: 21/23 V, and half the droop back, 22/23 V} -body {
    model_near [charge::steps 0 1.0 100e-12 10e-12 40e-12 200e-12 $model_tau $model_half 2] [expr {22 / 23.0}]
} -result 1

test model-steps-coarse1 {coarse 1} -body {
    set hand [expr {$model_rail0 + 2 / 3.0 * $model_rail1 + 2 / 3.0 * (1 - $model_rail1) / 2}]
    set amp [charge::steps 1 1.0 100e-12 10e-12 40e-12 200e-12 $model_tau $model_half 2]
    list [format %.6f $amp] [model_near $amp $hand]
} -result {1.521176 1}

test model-steps-coarse2 {coarse 2} -body {
    set hand [expr {$model_rail0 + 2 / 3.0 * $model_rail1 + 20 / 43.0 * $model_rail2 + 20 / 43.0 * (1 - $model_rail2) / 2}]
    set amp [charge::steps 2 1.0 100e-12 10e-12 40e-12 200e-12 $model_tau $model_half 2]
    list [format %.6f $amp] [model_near $amp $hand]
} -result {1.861746 1}

test model-steps-no-time {with no time after the last step nothing comes back} -body {
    set hand [expr {$model_rail0 + 2 / 3.0 * $model_rail1 + 20 / 43.0 * $model_rail2}]
    model_near [charge::steps 2 1.0 100e-12 10e-12 40e-12 200e-12 $model_tau 0 2] $hand
} -result 1

test model-steps-ideal {on a rail of 1 kF the block gives the stack} -body {
    lmap coarse {0 1 2} {
        model_near [charge::steps $coarse 1.0 100e-12 10e-12 40e-12 1e3 $model_tau $model_half 2] \
            [charge::stack $coarse 1.0 100e-12 10e-12 40e-12] 1e-9
    }
} -result {1 1 1}

# doc/model.rst, the block at tt: C_S 121.8 pF, C_P 1 pF, C_L 10 pF, C_DEC
# 196.5 pF, tau 85 ns and 325 ns after the last step. The page gives 4.783 V
# for the ideal rail, which is the stack at the unrounded V_DDR(31) of
# 0.842 * 725/352 = 1.734233 V; at 1.734 V it is 4.782 V.
test model-steps-doc {the rail falls to 1.696, 1.644 and 1.563 V, and the block gives 4.658 V} -body {
    set vddr [expr {0.842 * 725 / 352.0}]
    set cs 121.8
    set cp 1.0
    set cdec 196.5
    set load1 [expr {$cp + 10.0}]
    set input1 [expr {$cs * $load1 / ($cs + $load1)}]
    set load2 [expr {$cp + $input1}]
    set input2 [expr {$cs * $load2 / ($cs + $load2)}]
    set transfer1 [expr {$cs / ($cs + $load1)}]
    set transfer2 [expr {$transfer1 * $cs / ($cs + $load2)}]
    set full [expr {$cdec + 2 * ($cs + $cp)}]
    set rail0 [expr {$vddr * $full / ($full + 10.0)}]
    set rail1 [expr {$rail0 * ($cdec + $cs + $cp) / ($cdec + $cs + $cp + $input1)}]
    set rail2 [expr {$rail1 * $cdec / ($cdec + $input2)}]
    set hand [expr {$rail0 + $transfer1 * $rail1 + $transfer2 * $rail2 + $transfer2 * ($vddr - $rail2) * (1 - exp(-325 / 85.0))}]
    set amp [charge::steps 2 $vddr 121.8e-12 1e-12 10e-12 196.5e-12 85e-9 325e-9 2]
    list [lmap rail [list $rail0 $rail1 $rail2] {format %.3f $rail}] [format %.3f $amp] [model_near $amp $hand] \
        [format %.3f [charge::stack 2 $vddr 121.8e-12 1e-12 10e-12]] [format %.3f [charge::stack 2 1.734 121.8e-12 1e-12 10e-12]]
} -result {{1.696 1.644 1.563} 4.658 1 4.783 4.782}

test model-block-checked {the block refuses coarse 3 on two modules, a garbled C_DEC and no tau} -body {
    list [catch {charge::block 3 1.734 121.8e-12 1e-12 10e-12 196.5e-12 85e-9 325e-9} one] $one \
        [catch {charge::block 2 1.734 121.8e-12 1e-12 10e-12 196.5e-l2 85e-9 325e-9} two] $two \
        [catch {charge::block 2 1.734 121.8e-12 1e-12 10e-12 196.5e-12 0 325e-9} three] $three \
        [model_near [charge::block 2 1.734 121.8e-12 1e-12 10e-12 196.5e-12 85e-9 325e-9] \
            [charge::steps 2 1.734 121.8e-12 1e-12 10e-12 196.5e-12 85e-9 325e-9 2]]
} -result {1 {charge: coarse setting '3' is not a whole number from 0 to 2} 1 {charge: C_DEC '196.5e-l2' is not a plain decimal number} 1 {charge: tau '0' is out of range} 1}

# The proof run, once, in a scratch folder of its own
proc model_proofrun {} {
    set folder [file join $::model_scratch proof]
    file mkdir $folder
    file copy -force [file join $::model_root benches proof.sp] $folder
    return [exec /bin/sh -c {cd "$1" && exec ngspice -b proof.sp} sh $folder 2>@1]
}

set model_proof_error {}
if {[catch {model_proofrun} model_proof]} {
    set model_proof_error $model_proof
    set model_proof {}
}

proc model_proof {} {
    if {$::model_proof_error ne ""} {
        error "the proof run failed: $::model_proof_error"
    }
    return $::model_proof
}

test model-proof-derived {the derived model is within 0.01 % of the ideal-switch run at every coarse setting} -body {
    set result [charge::proof [model_proof]]
    puts [format "proof: the derived model's largest error is %.3g %% at coarse %d" [dict get $result worst] [dict get $result at]]
    list [dict get $result pass] [dict size [dict get $result errors]] [expr {[dict get $result worst] < 1e-4}]
} -result {1 7 1}

test model-proof-printed {the printed form fails the proof, from coarse 2 on} -body {
    set result [charge::proof [model_proof] printed]
    puts [format "proof: the printed form's error at coarse 6 is %+.4f %%" [dict get $result errors 6]]
    list [dict get $result pass] [dict get $result at] \
        [lmap coarse {0 1 2 3 4 5 6} {expr {abs([dict get $result errors $coarse]) > $charge::resolve}}]
} -result {0 6 {0 0 1 1 1 1 1}}

# The fault: charge.tcl copied, tests/faults/model_printed.patch applied to
# the copy, and the copy sourced into an interpreter of its own
proc model_patched {} {
    set tree [file join $::model_scratch fault]
    file delete -force $tree
    file mkdir [file join $tree tcl model]
    file copy [file join $::model_root tcl model charge.tcl] [file join $tree tcl model]
    exec patch -p1 -s -d $tree -i [file join $::model_root tests faults model_printed.patch]
    set child [interp create]
    $child eval [list source [file join $tree tcl model charge.tcl]]
    return $child
}

test model-fault-printed {charge.tcl with the printed recursion in charge::stack fails the proof} -body {
    set child [model_patched]
    try {
        set result [$child eval [list charge::proof [model_proof]]]
        set same [model_near [$child eval {charge::stack 6 1.0 2.7e-9 1.64e-12 51e-12}] [charge::printed 6 1.0 2.7e-9 1.64e-12 51e-12]]
    } finally {
        interp delete $child
    }
    puts [format "proof: with the fault the largest error is %.4f %% at coarse %d" [dict get $result worst] [dict get $result at]]
    list [dict get $result pass] [dict get $result at] $same
} -result {0 6 1}

test model-fault-clean {the project's own charge.tcl keeps its transfer after the copy is patched} -body {
    set child [model_patched]
    interp delete $child
    set channel [open [file join $::model_root tcl model charge.tcl]]
    set text [read $channel]
    close $channel
    expr {[string first {$vddr * [transfer $n $cs $cp $cl]} $text] >= 0}
} -result 1

# Proof outputs made from charge::stack at the paper's values, each coarse
# setting's amplitude scaled by its own factor
proc model_output {scales {skip {}}} {
    set lines {}
    for {set coarse 0} {$coarse <= 6} {incr coarse} {
        if {$coarse in $skip} {
            continue
        }
        set scale [expr {[dict exists $scales $coarse] ? [dict get $scales $coarse] : 1.0}]
        lappend lines "proof coarse $coarse" \
            [format "amp = %.12e" [expr {$scale * [charge::stack $coarse 1.0 2.7e-9 1.64e-12 51e-12]}]]
    }
    return [join $lines \n]
}

proc model_pass {scales} {
    return [dict get [charge::proof [model_output $scales]] pass]
}

test model-proof-above {0.0099 % high at coarse 6 passes, 0.0101 % fails} -body {
    list [model_pass {6 1.000099}] [model_pass {6 1.000101}]
} -result {1 0}

test model-proof-below {0.0099 % low at coarse 3 passes, 0.0101 % fails} -body {
    list [model_pass {3 0.999901}] [model_pass {3 0.999899}]
} -result {1 0}

test model-proof-worst-first {0.008 % at coarse 1 against 0.005 % at coarse 5} -body {
    set result [charge::proof [model_output {1 1.00008 5 0.99995}]]
    list [dict get $result at] [format %.4f [dict get $result worst]]
} -result {1 0.0080}

test model-proof-worst-last {0.005 % at coarse 1 against 0.008 % at coarse 5} -body {
    set result [charge::proof [model_output {1 1.00005 5 0.99992}]]
    list [dict get $result at] [format %.4f [dict get $result worst]]
} -result {5 0.0080}

test model-readproof-right {ngspice's other lines are left alone} -body {
    set amps [charge::readproof "Circuit: proof\nNo. of Data Rows : 16007\n[model_output {}]\nngspice-42 done"]
    list [dict keys $amps] [dict get $amps 0]
} -result {{0 1 2 3 4 5 6} 1.0}

test model-readproof-missing {a coarse setting missing} -body {
    charge::readproof [model_output {} 3]
} -returnCodes error -result {charge: the proof gave no amplitude at coarse 3}

test model-readproof-twice {a coarse setting given twice} -body {
    charge::readproof "[model_output {}]\nproof coarse 2\namp = 2.9"
} -returnCodes error -result {charge: the proof gave coarse 2 twice}

test model-readproof-no-coarse {an amplitude without its coarse setting} -body {
    charge::readproof "amp = 1.0\n[model_output {}]"
} -returnCodes error -result {charge: the proof gave an amplitude without its coarse setting}

test model-readproof-no-amp {a coarse setting followed by the next one} -body {
    charge::readproof [string map {"proof coarse 4\n" "proof coarse 4\nproof coarse 4\n"} [model_output {}]]
} -returnCodes error -result {charge: the proof gave no amplitude at coarse 4}

test model-readproof-last {the last coarse setting without its amplitude} -body {
    charge::readproof "[model_output {} 6]\nproof coarse 6"
} -returnCodes error -result {charge: the proof gave no amplitude at coarse 6}

test model-readproof-garbled {a line cut short} -body {
    charge::readproof [string map {"proof coarse 5" "proof coarse"} [model_output {}]]
} -returnCodes error -result {charge: cannot read 'proof coarse'}

test model-readproof-unit {an amplitude with its unit} -body {
    charge::readproof [string map {"amp = 1.000000000000e+00" "amp = 1.0 V"} [model_output {}]]
} -returnCodes error -result {charge: cannot read 'amp = 1.0 V'}

test model-readproof-letter {an amplitude with a letter in it} -body {
    charge::readproof [string map {"amp = 1.000000000000e+00" "amp = 1.00O"} [model_output {}]]
} -returnCodes error -result {charge: amplitude at coarse 0 '1.00O' is not a plain decimal number}

test model-readproof-nan {an amplitude of nan} -body {
    charge::readproof [string map {"amp = 1.000000000000e+00" "amp = nan"} [model_output {}]]
} -returnCodes error -result {charge: amplitude at coarse 0 'nan' is not a plain decimal number}

test model-readproof-coarse7 {a coarse setting of 7} -body {
    charge::readproof "[model_output {}]\nproof coarse 7\namp = 7.4"
} -returnCodes error -result {charge: coarse setting '7' is not a whole number from 0 to 6}

test model-readproof-empty {an empty output} -body {
    charge::readproof ""
} -returnCodes error -result {charge: the proof gave no amplitude at coarse 0}

# The fit on amplitudes made by fit::model. V_DDR by the ladder relation,
# C_L 50 pF, C_DEC 200 pF and the drawn C_S of 121.8 pF.
set model_drawn 121.8e-12

proc model_setup {args} {
    set vddr {}
    for {set fine 0} {$fine < 32} {incr fine} {
        dict set vddr $fine [expr {0.842 * (1 + 1 / 11.0 + $fine / 32.0)}]
    }
    set values [dict create vddr $vddr cl 50e-12 cdec 200e-12 loads [list 200e-12 [expr {200e-12 + 2 * $::model_drawn}]] \
        taus {20e-9 30e-9} after {0 365e-9 1 345e-9 2 325e-9}]
    set values [dict merge $values $args]
    dict with values {
        return [fit::setup $vddr $cl $cdec $loads $taus $after]
    }
}

proc model_amps {setup cs cp} {
    set amps {}
    foreach key $fit::codes {
        dict set amps $key [fit::model $setup {*}$key $cs $cp]
    }
    return $amps
}

proc model_fit {cs cp} {
    set setup [model_setup]
    return [fit::fit $setup [model_amps $setup $cs $cp] $::model_drawn]
}

test model-fit-below {C_S 118 pF and C_P 1.7 pF come back} -body {
    set fit [model_fit 118e-12 1.7e-12]
    list [model_near [dict get $fit cs] 118e-12 1e-9] [expr {abs([dict get $fit cp] - 1.7e-12) < 1e-18}] \
        [expr {[dict get $fit iterations] < 20}] [dict get $fit codes]
} -result {1 1 1 {{1 0} {1 31} {2 0} {2 31}}}

test model-fit-above {C_S 130 pF and C_P 3 pF come back} -body {
    set fit [model_fit 130e-12 3e-12]
    list [model_near [dict get $fit cs] 130e-12 1e-9] [expr {abs([dict get $fit cp] - 3e-12) < 1e-18}] \
        [expr {[fit::squares [dict get $fit residuals]] < 1e-20}]
} -result {1 1 1}

# From C_P = 1 pF the first step overshoots to about -0.06 pF, and the model
# must carry on through it.
test model-fit-negative {a true C_P of 0.05 pF: the steps pass below zero and the fit still ends there} -body {
    set tracer {apply {{command operation} {lappend ::model_tried [lindex $command end]}}}
    set ::model_tried {}
    trace add execution fit::residuals enter $tracer
    try {
        set fit [model_fit 110e-12 0.05e-12]
    } finally {
        trace remove execution fit::residuals enter $tracer
    }
    list [expr {[tcl::mathfunc::min {*}$::model_tried] < 0}] [model_near [dict get $fit cs] 110e-12 1e-9] \
        [expr {abs([dict get $fit cp] - 0.05e-12) < 1e-18}]
} -result {1 1 1}

# 2 % below the model of 118 pF and 1.7 pF no C_S in the drawn spread fits,
# and the fit ends at about 98 pF and -2.7 pF, where the bounds refuse it.
test model-fit-unreachable {amplitudes 2 % low end outside both bounds} -body {
    set setup [model_setup]
    set amps [dict map {key amp} [model_amps $setup 118e-12 1.7e-12] {expr {0.98 * $amp}}]
    set fit [fit::fit $setup $amps $model_drawn]
    llength [fit::bounds $fit 107.39e-12 137.10e-12 $model_drawn]
} -result 2

test model-fit-missing {an amplitude at a fit code missing} -body {
    set setup [model_setup]
    set amps [model_amps $setup 118e-12 1.7e-12]
    fit::fit $setup [dict remove $amps {2 31}] $model_drawn
} -returnCodes error -result {fit: the amplitude at coarse 2, fine 31 is missing}

test model-fit-drawn {a drawn C_S with its unit} -body {
    set setup [model_setup]
    fit::fit $setup [model_amps $setup 118e-12 1.7e-12] 121.8p
} -returnCodes error -result {charge: drawn C_S '121.8p' is not a plain decimal number}

test model-setup-vddr-garbled {a V_DDR with a letter in it} -body {
    set vddr [dict get [model_setup] vddr]
    dict set vddr 5 1.0O5
    model_setup vddr $vddr
} -returnCodes error -result {charge: V_DDR of fine code 5 '1.0O5' is not a plain decimal number}

test model-setup-vddr-31 {V_DDR at 31 fine codes} -body {
    model_setup vddr [dict remove [dict get [model_setup] vddr] 31]
} -returnCodes error -result {fit: V_DDR is given at 31 fine codes, expected 32}

test model-setup-vddr-renamed {32 codes, one of them 32 in place of 20} -body {
    set vddr [dict remove [dict get [model_setup] vddr] 20]
    dict set vddr 32 1.8
    model_setup vddr $vddr
} -returnCodes error -result {fit: V_DDR of fine code 20 is missing}

test model-setup-loads-equal {loads that do not rise} -body {
    model_setup loads {200e-12 200e-12}
} -returnCodes error -result {fit: the ldo bench's loads must rise, not 2e-10 and 2e-10}

test model-setup-loads-falling {loads given the wrong way round} -body {
    model_setup loads {443.6e-12 200e-12}
} -returnCodes error -result {fit: the ldo bench's loads must rise, not 4.436e-10 and 2e-10}

test model-setup-taus {three taus} -body {
    model_setup taus {20e-9 25e-9 30e-9}
} -returnCodes error -result {fit: tau needs two loads and two values}

test model-setup-after {no time after the last step at coarse 2} -body {
    model_setup after {0 365e-9 1 345e-9}
} -returnCodes error -result {fit: the time after the last step at coarse 2 is missing}

test model-tau {tau is linear in the rail's capacitance, and beyond the loads too} -body {
    set setup [model_setup loads {200e-12 400e-12}]
    lmap capacitance {200e-12 300e-12 500e-12} {format %.1f [expr {[fit::tau $setup $capacitance] * 1e9}]}
} -result {20.0 25.0 35.0}

# Falling taus reach zero at 800 pF of rail.
test model-tau-negative {a rail so large that tau falls below zero} -body {
    fit::tau [model_setup loads {200e-12 400e-12} taus {30e-9 20e-9}] 1e-9
} -returnCodes error -result {fit: tau comes to -1e-08 s at 1e-09 F of rail}

# Bounds on the schematic: C_S from 107.39 to 137.10 pF, C_P up to a tenth of the drawn 121.81 pF
proc model_bounds {cs cp {low 107.39e-12} {high 137.10e-12}} {
    return [fit::bounds [dict create cs $cs cp $cp] $low $high 121.81e-12]
}

test model-bounds-low {C_S 107.38 pF fails, 107.39 and 107.40 pF pass} -body {
    list [model_bounds 107.38e-12 1e-12] [model_bounds 107.39e-12 1e-12] [model_bounds 107.40e-12 1e-12]
} -result {{{the fitted C_S of 107.38 pF lies outside the drawn spread of 107.39 to 137.10 pF}} {} {}}

test model-bounds-high {C_S 137.11 pF fails, 137.09 pF passes} -body {
    list [model_bounds 137.11e-12 1e-12] [model_bounds 137.09e-12 1e-12]
} -result {{{the fitted C_S of 137.11 pF lies outside the drawn spread of 107.39 to 137.10 pF}} {}}

# The extracted spread, 112.9 to 142.6 pF
test model-bounds-extracted {a fitted C_S just outside the extracted spread fails, just inside passes} -body {
    list [model_bounds 112.89e-12 1e-12 112.9e-12 142.6e-12] [model_bounds 112.91e-12 1e-12 112.9e-12 142.6e-12] \
        [model_bounds 142.61e-12 1e-12 112.9e-12 142.6e-12]
} -result {{{the fitted C_S of 112.89 pF lies outside the drawn spread of 112.90 to 142.60 pF}} {} {{the fitted C_S of 142.61 pF lies outside the drawn spread of 112.90 to 142.60 pF}}}

test model-bounds-cp-low {C_P of -0.001 pF fails, 0 passes} -body {
    list [model_bounds 121.81e-12 -0.001e-12] [model_bounds 121.81e-12 0.0]
} -result {{{the fitted C_P of -0.001 pF lies outside 0 to 12.18 pF}} {}}

test model-bounds-cp-high {C_P of 12.182 pF fails, 12.180 pF passes} -body {
    list [model_bounds 121.81e-12 12.182e-12] [model_bounds 121.81e-12 12.180e-12]
} -result {{{the fitted C_P of 12.182 pF lies outside 0 to 12.18 pF}} {}}

test model-bounds-both {both outside gives both sentences, C_S first} -body {
    llength [model_bounds 100e-12 -1e-12]
} -result 2

# Model errors: every code 2 V in the model, and the table off by a share at some codes
set model_simulated {}
foreach model_coarse {0 1 2} {
    foreach model_fine {0 15 16 31} {
        dict set model_simulated [list $model_coarse $model_fine] 2.0
    }
}

proc model_flat {} {
    set table {}
    foreach coarse {0 1 2} {
        for {set fine 0} {$fine < 32} {incr fine} {
            dict set table [list $coarse $fine] 2.0
        }
    }
    return $table
}

proc model_errors {shares} {
    set table [model_flat]
    dict for {key share} $shares {
        dict set table $key [expr {2.0 * (1 + $share)}]
    }
    set result [fit::errors [model_flat] $table $::model_simulated]
    return [dict map {group worst} $result {list [format %.4f [dict get $worst worst]] [dict get $worst at]}]
}

test model-errors-worst-first {0.3 % at coarse 0, fine 15 against 0.2 % at coarse 2, fine 16} -body {
    dict get [model_errors {{0 15} 0.003 {2 16} -0.002}] all
} -result {0.3000 {0 15}}

test model-errors-worst-last {0.2 % at coarse 0, fine 15 against 0.3 % at coarse 2, fine 16} -body {
    dict get [model_errors {{0 15} 0.002 {2 16} -0.003}] all
} -result {0.3000 {2 16}}

test model-errors-groups {fit codes, the other simulated codes and the linear codes apart} -body {
    model_errors {{1 31} 0.001 {2 0} 0.0005 {0 16} -0.002 {1 15} 0.0015 {2 7} 0.003 {0 30} -0.0025}
} -result {all {0.3000 {2 7}} fit {0.1000 {1 31}} held {0.2000 {0 16}} linear {0.3000 {2 7}}}

test model-errors-held-worst {a held code worse than any linear one} -body {
    model_errors {{0 0} 0.004 {2 7} 0.003}
} -result {all {0.4000 {0 0}} fit {0.0000 {1 0}} held {0.4000 {0 0}} linear {0.3000 {2 7}}}

# An even table: coarse 0 from 1.0 V in 30 mV steps, coarse 1 from 2.0 V
# in 50 mV and coarse 2 from 3.6 V in 70 mV, with some codes moved
proc model_even {{moves {}}} {
    set table {}
    foreach coarse {0 1 2} base {1.0 2.0 3.6} step {0.03 0.05 0.07} {
        for {set fine 0} {$fine < 32} {incr fine} {
            dict set table [list $coarse $fine] [expr {$base + $step * $fine}]
        }
    }
    dict for {key amp} $moves {
        dict set table $key $amp
    }
    return $table
}

test model-lsbs {the fine LSB of each coarse setting} -body {
    dict map {coarse lsb} [fit::lsbs [model_even]] {format %.4f $lsb}
} -result {0 0.0300 1 0.0500 2 0.0700}

test model-lsbs-flat {a coarse setting level from fine 0 to 31} -body {
    fit::lsbs [model_even {{1 31} 2.0}]
} -returnCodes error -result {fit: the amplitude does not rise from fine 0 to 31 at coarse 1}

test model-lsbs-falling {a coarse setting that falls} -body {
    fit::lsbs [model_even {{2 31} 3.5}]
} -returnCodes error -result {fit: the amplitude does not rise from fine 0 to 31 at coarse 2}

# The overlap: coarse 1 moved down to start at 1.905 V, so that A(1,0) = 1.905 V
# and A(1,1) = 1.955 V lie around A(0,31) = 1.93 V. In their own LSB the
# weighted distances to A(0,31) and A(1,1) are equal at
# (1.93 * 0.05 + 1.955 * 0.03)/0.08 = 1.939375 V and those to A(1,0) and A(0,31) at
# (1.905 * 0.03 + 1.93 * 0.05)/0.08 = 1.920625 V.
proc model_overlap {} {
    set moves {}
    for {set fine 0} {$fine < 32} {incr fine} {
        dict set moves [list 1 $fine] [expr {1.905 + 0.05 * $fine}]
    }
    return [model_even $moves]
}

proc model_lookup {rows request} {
    foreach row $rows {
        lassign $row from to coarse fine
        if {$request >= $from && $request <= $to} {
            return [list $coarse $fine]
        }
    }
    error "no row holds a request of $request V"
}

test model-table-overlap-row {A(0,31) covers 1.920625 to 1.939375 V} -body {
    set rows [fit::table [model_overlap] 1.0 5.77]
    set row [lsearch -inline -index 2 [lsearch -all -inline -index 3 $rows 31] 0]
    lmap value [lrange $row 0 1] {format %.6f $value}
} -result {1.920625 1.939375}

# 1.941 V: 0.011 V from A(0,31) is 0.367 of its LSB, 0.014 V from A(1,1) is
# 0.28 of its own, so A(1,1) wins though A(0,31) is nearer in volts.
# 1.919 V: 0.014 V from A(1,0) is 0.28 LSB against 0.011 V from A(0,31) at 0.367.
# 1.935 V: 0.005 V from A(0,31) is 0.167 LSB against 0.02 V from A(1,1) at 0.4.
test model-table-overlap-picks {each request picks the code nearest in its own coarse LSB} -body {
    set rows [fit::table [model_overlap] 1.0 5.77]
    lmap request {1.941 1.919 1.935} {model_lookup $rows $request}
} -result {{1 1} {1 0} {0 31}}

test model-table-cover {rows from low to high without a gap, each naming another code than the one before} -body {
    set rows [fit::table [model_overlap] 1.2 4.5]
    set gaps 0
    set repeats 0
    foreach row [lrange $rows 0 end-1] next [lrange $rows 1 end] {
        if {[lindex $row 1] != [lindex $next 0]} {
            incr gaps
        }
        if {[lrange $row 2 3] eq [lrange $next 2 3]} {
            incr repeats
        }
    }
    list [lindex $rows 0 0] [lindex $rows end 1] $gaps $repeats
} -result {1.2 4.5 0 0}

# Each row's code against every code's weighted distance at its middle
test model-table-nearest {every row names the nearest code at its middle} -body {
    set model [model_overlap]
    set lsbs [fit::lsbs $model]
    set wrong 0
    foreach row [fit::table $model 1.0 5.77] {
        lassign $row from to coarse fine
        set middle [expr {($from + $to) / 2.0}]
        set ours [expr {abs($middle - [dict get $model [list $coarse $fine]]) / [dict get $lsbs $coarse]}]
        dict for {key amp} $model {
            if {abs($middle - $amp) / [dict get $lsbs [lindex $key 0]] < $ours - 1e-12} {
                incr wrong
            }
        }
    }
    set wrong
} -result 0

test model-table-empty {an empty request range} -body {
    fit::table [model_even] 2.0 2.0
} -returnCodes error -result {fit: the request range 2.00000 to 2.00000 V is empty}

test model-table-reversed {a range given the wrong way round} -body {
    fit::table [model_even] 3.0 2.0
} -returnCodes error -result {fit: the request range 3.00000 to 2.00000 V is empty}

test model-table-falling {a model whose coarse 0 falls} -body {
    fit::table [model_even {{0 31} 0.9}] 1.0 5.77
} -returnCodes error -result {fit: the amplitude does not rise from fine 0 to 31 at coarse 0}

test model-write {the table as text} -body {
    set path [file join $model_scratch calibration.txt]
    fit::write {{1.0 1.015 0 0} {1.015 1.045 0 1}} $path
    set channel [open $path]
    set text [read $channel]
    close $channel
    lrange [split $text \n] 1 end
} -result {{1.000000 1.015000 0 0} {1.015000 1.045000 0 1} {}}

# Calibration error on the even table: 0.3 LSB on a coarse 0 row and 0.4 LSB
# on a coarse 2 row, in both orders. Coarse 2, fine 0 is a fit code and
# coarse 0, fine 0 is not.
proc model_calerr {rows} {
    set result [fit::calerr $rows [model_even]]
    return [list [format %.4f [dict get $result worst]] [format %.4f [dict get $result at]] [dict get $result code] \
        [format %.4f [dict get $result held]] [format %.4f [dict get $result heldat]]]
}

test model-calerr-worst-last {0.3 LSB at coarse 0 against 0.4 LSB at coarse 2} -body {
    model_calerr {{1.0 1.009 0 0} {3.6 3.628 2 0}}
} -result {0.4000 3.6280 {2 0} 0.3000 1.0090}

test model-calerr-worst-first {0.4 LSB at coarse 0 against 0.3 LSB at coarse 2} -body {
    model_calerr {{1.0 1.012 0 0} {3.6 3.621 2 0}}
} -result {0.4000 1.0120 {0 0} 0.4000 1.0120}

test model-calerr-below {a request below its code counts by its distance} -body {
    model_calerr {{0.985 1.0 0 0} {3.6 3.621 2 0}}
} -result {0.5000 0.9850 {0 0} 0.5000 0.9850}

test model-calerr-no-amp {a row naming a code with no amplitude} -body {
    fit::calerr {{1.0 1.015 0 0} {2.2 2.3 1 40}} [model_even]
} -returnCodes error -result {fit: the table names coarse 1, fine 40, which has no amplitude}

test model-calerr-empty {an empty table} -body {
    fit::calerr {} [model_even]
} -returnCodes error -result {fit: the calibration table is empty}

test model-calerr-gap {a table with a gap between two rows is refused} -body {
    fit::covered {{1.0 1.012 0 0} {1.02 1.045 0 1} {1.045 3.621 2 0}} 1.0 3.621
} -returnCodes error -result {fit: the calibration table holds no row from 1.012000 V on}

test model-covered-ends {a table that stops short of either end is refused} -body {
    list [catch {fit::covered {{1.0 1.012 0 0} {1.012 3.62 2 0}} 1.0 3.621} one] $one \
        [catch {fit::covered {{1.001 1.012 0 0} {1.012 3.621 2 0}} 1.0 3.621} two] $two
} -result {1 {fit: the calibration table holds no row from 3.620000 V on} 1 {fit: the calibration table holds no row from 1.000000 V on}}

test model-covered-whole {rows from the bottom to the top without a gap pass} -body {
    fit::covered {{1.0 1.012 0 0} {1.012 3.621 2 0}} 1.0 3.621
} -result {}

# calerr's exact worst against 20000 requests evenly spaced from the bottom
# to the top, each looked up in the rows. The scan can only fall short, by at
# most one step in the smallest LSB.
test model-calerr-scan {fit::calerr against a dense scan on a 96-code table} -body {
    set setup [model_setup]
    set model [fit::amplitudes $setup 118e-12 1.7e-12]
    set table [dict map {key amp} $model {expr {$amp * (1 + 0.004 * sin(3.0 * [lindex $key 1] + [lindex $key 0]))}}]
    set low [tcl::mathfunc::min {*}[dict values $table]]
    set high [tcl::mathfunc::max {*}[dict values $table]]
    set rows [fit::table $model $low $high]
    set exact [dict get [fit::calerr $rows $table] worst]
    set lsbs [fit::lsbs $table]
    set count 20000
    set step [expr {($high - $low) / $count}]
    set scanned 0.0
    for {set point 0} {$point <= $count} {incr point} {
        set request [expr {$low + $point * $step}]
        lassign [model_lookup $rows $request] coarse fine
        set scanned [expr {max($scanned, abs($request - [dict get $table [list $coarse $fine]]) / [dict get $lsbs $coarse])}]
    }
    set reach [expr {$step / [tcl::mathfunc::min {*}[dict values $lsbs]]}]
    list [expr {$scanned <= $exact + 1e-9}] [expr {$exact - $scanned <= $reach}] [expr {$exact > 0.5}]
} -result {1 1 1}

file delete -force $model_scratch


# Alone, exit non-zero on a failure because cleanupTests does not. Under all.tcl, leave the totals to it.
if {[info script] eq $::argv0} {
    set failed [expr {$::tcltest::numTests(Failed) > 0}]
    cleanupTests
    exit $failed
}
