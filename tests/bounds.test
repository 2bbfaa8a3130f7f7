# upper bounds and number forms of the size options of every command

# Runs a command with hav::setup, its first drawing step, replaced by a stop,
# so that a size at a bound is checked without building a die-sized cell
# (those take from 10 s to over a minute in Magic). A refused call must give
# one line and leave no file behind.
proc bounded {command args} {
    set before [built]
    rename hav::setup hav::drawing
    proc hav::setup {} {
        return -code error -errorcode {HAV CHECKED} "arguments accepted"
    }
    try {
        set status [catch {$command {*}$args} message details]
    } finally {
        rename hav::setup {}
        rename hav::drawing hav::setup
    }
    if {$status && [dict get $details -errorcode] eq {HAV CHECKED}} {
        return accepted
    }
    if {!$status} {
        return "returned $message before drawing"
    }
    if {[built] ne $before} {
        return "wrote files: $message"
    }
    if {[string first \n $message] >= 0} {
        return "not one line: $message"
    }
    return $message
}

# just past and just inside each bound
foreach {case command arguments result} {
    switch-w-past {hav::switch} {-dev nfet_g5v0d10v5 -w 9000000.005 -fingers 1 -ring p}
        {hav::switch: W 9000000.005 is above the maximum of 9000000 um}
    switch-w-inside {hav::switch} {-dev nfet_g5v0d10v5 -w 9000000 -fingers 3000 -ring p}
        accepted
    switch-fingerw-past {hav::switch} {-dev nfet_g5v0d10v5 -w 7000.01 -fingers 2 -ring p}
        {hav::switch: finger width 3500.005 is above the maximum of 3500 um}
    switch-fingerw-inside {hav::switch} {-dev nfet_g5v0d10v5 -w 7000 -fingers 2 -ring p}
        accepted
    switch-fingers-past {hav::switch} {-dev nfet_g5v0d10v5 -w 3001 -fingers 3001 -ring p}
        {hav::switch: finger count 3001 is above the maximum of 3000}
    switch-fingers-inside {hav::switch} {-dev nfet_g5v0d10v5 -w 3000 -fingers 3000 -ring p}
        accepted
    switch-l-past {hav::switch} {-dev pfet_g5v0d10v5 -w 1 -fingers 1 -l 3500.005 -ring n}
        {hav::switch: L 3500.005 is above the maximum of 3500 um}
    switch-l-inside {hav::switch} {-dev pfet_g5v0d10v5 -w 1 -fingers 1 -l 3500 -ring n}
        accepted
    switch-gates-few-past {hav::switch} {-dev nfet_g5v0d10v5 -w 2 -fingers 2 -l 1750.005 -ring p}
        {hav::switch: 2 fingers of L 1750.005 um make 3500.01 um of gate in a row, above the maximum of 3500 um}
    switch-gates-few-inside {hav::switch} {-dev nfet_g5v0d10v5 -w 2 -fingers 2 -l 1750 -ring p}
        accepted
    switch-gates-many-past {hav::switch} {-dev nfet_g5v0d10v5 -w 3000 -fingers 3000 -l 1.17 -ring p}
        {hav::switch: 3000 fingers of L 1.17 um make 3510 um of gate in a row, above the maximum of 3500 um}
    switch-gates-many-inside {hav::switch} {-dev nfet_g5v0d10v5 -w 3000 -fingers 3000 -l 1.165 -ring p}
        accepted

    cap-rows-past {hav::caparray} {-unit cap_mim_m3_1 -rows 169 -cols 1}
        {hav::caparray: row count 169 is above the maximum of 168}
    cap-rows-inside {hav::caparray} {-unit cap_mim_m3_1 -rows 168 -cols 1}
        accepted
    cap-cols-past {hav::caparray} {-unit cap_mim_m3_1 -rows 1 -cols 169}
        {hav::caparray: column count 169 is above the maximum of 168}
    cap-cols-inside {hav::caparray} {-unit cap_mim_m3_1 -rows 1 -cols 168}
        accepted
    cap-dummies-past {hav::caparray} {-unit cap_mim_m3_1 -rows 1 -cols 1 -dummies 84}
        {hav::caparray: row count 1 with dummy ring count 84 makes the array 169 units tall, above the maximum of 168}
    cap-dummies-inside {hav::caparray} {-unit cap_mim_m3_1 -rows 1 -cols 1 -dummies 83}
        accepted
    cap-dummies-alone-past {hav::caparray} {-unit cap_mim_m3_1 -rows 1 -cols 1 -dummies 169}
        {hav::caparray: dummy ring count 169 is above the maximum of 168}
    cap-tall-past {hav::caparray} {-unit cap_mim_m3_1 -rows 167 -cols 1 -dummies 1}
        {hav::caparray: row count 167 with dummy ring count 1 makes the array 169 units tall, above the maximum of 168}
    cap-wide-past {hav::caparray} {-unit cap_mim_m3_1 -rows 1 -cols 167 -dummies 1}
        {hav::caparray: column count 167 with dummy ring count 1 makes the array 169 units wide, above the maximum of 168}
    cap-square-inside {hav::caparray} {-unit cap_mim_m3_1 -rows 166 -cols 166 -dummies 1}
        accepted

    pair-w-past {hav::pair} {-dev nfet_g5v0d10v5 -w 1750.005 -m 2 -ring p}
        {hav::pair: W 1750.005 is above the maximum of 1750 um}
    pair-w-inside {hav::pair} {-dev nfet_g5v0d10v5 -w 1750 -m 2 -pattern centroid -ring p}
        accepted
    pair-l-past {hav::pair} {-dev nfet_g5v0d10v5 -w 1 -m 2 -dummies 0 -l 875.005 -ring p}
        {hav::pair: 4 fingers of L 875.005 um make 3500.02 um of gate in a row, above the maximum of 3500 um}
    pair-l-inside {hav::pair} {-dev nfet_g5v0d10v5 -w 1 -m 2 -dummies 0 -l 875 -ring p}
        accepted
    pair-l-alone-past {hav::pair} {-dev nfet_g5v0d10v5 -w 1 -m 2 -dummies 0 -l 3500.005 -ring p}
        {hav::pair: L 3500.005 is above the maximum of 3500 um}
    pair-m-past {hav::pair} {-dev nfet_g5v0d10v5 -w 1 -m 2202 -dummies 0 -ring p}
        {hav::pair: M 2202 with dummy count 0 makes 4404 fingers, above the maximum of 4400}
    pair-m-inside {hav::pair} {-dev nfet_g5v0d10v5 -w 1 -m 2200 -dummies 0 -ring p}
        accepted
    pair-m-centroid-past {hav::pair} {-dev nfet_g5v0d10v5 -w 1 -m 2200 -dummies 1 -pattern centroid -ring p}
        {hav::pair: M 2200 with dummy count 1 makes 4404 fingers, above the maximum of 4400}
    pair-m-centroid-inside {hav::pair} {-dev nfet_g5v0d10v5 -w 1 -m 2198 -dummies 1 -pattern centroid -ring p}
        accepted
    pair-m-alone-past {hav::pair} {-dev nfet_g5v0d10v5 -w 1 -m 4402 -dummies 0 -pattern centroid -ring p}
        {hav::pair: M 4402 is above the maximum of 4400}
    pair-l-centroid-past {hav::pair} {-dev nfet_g5v0d10v5 -w 1 -m 2 -dummies 0 -pattern centroid -l 1750.005 -ring p}
        {hav::pair: 2 fingers of L 1750.005 um make 3500.01 um of gate in a row, above the maximum of 3500 um}
    pair-l-centroid-inside {hav::pair} {-dev nfet_g5v0d10v5 -w 1 -m 2 -dummies 0 -pattern centroid -l 1750 -ring p}
        accepted
    pair-dummies-past {hav::pair} {-dev nfet_g5v0d10v5 -w 1 -m 2 -dummies 2199 -ring p}
        {hav::pair: M 2 with dummy count 2199 makes 4402 fingers, above the maximum of 4400}
    pair-dummies-inside {hav::pair} {-dev nfet_g5v0d10v5 -w 1 -m 2 -dummies 2198 -ring p}
        accepted
    pair-dummies-alone-past {hav::pair} {-dev nfet_g5v0d10v5 -w 1 -m 2 -dummies 4401 -ring p}
        {hav::pair: dummy count 4401 is above the maximum of 4400}

    mirror-w-past {hav::mirror} {-dev pfet_g5v0d10v5 -ratio 1:4 -w 3500.005 -ring n}
        {hav::mirror: W 3500.005 is above the maximum of 3500 um}
    mirror-w-inside {hav::mirror} {-dev pfet_g5v0d10v5 -ratio 1:4 -w 3500 -ring n}
        accepted
    mirror-l-past {hav::mirror} {-dev pfet_g5v0d10v5 -ratio 1:1 -dummies 0 -l 437.505 -ring n}
        {hav::mirror: 8 fingers of L 437.505 um make 3500.04 um of gate in a row, above the maximum of 3500 um}
    mirror-l-inside {hav::mirror} {-dev pfet_g5v0d10v5 -ratio 1:1 -dummies 0 -l 437.5 -ring n}
        accepted
    mirror-in-past {hav::mirror} {-dev pfet_g5v0d10v5 -ratio 2199:2 -dummies 0 -l 0.5 -ring n}
        {hav::mirror: ratio 2199:2 with dummy count 0 makes 4402 fingers, above the maximum of 4400}
    mirror-in-inside {hav::mirror} {-dev pfet_g5v0d10v5 -ratio 2198:2 -dummies 0 -l 0.5 -ring n}
        accepted
    mirror-out-past {hav::mirror} {-dev pfet_g5v0d10v5 -ratio 2:2199 -dummies 0 -l 0.5 -ring n}
        {hav::mirror: ratio 2:2199 with dummy count 0 makes 4402 fingers, above the maximum of 4400}
    mirror-out-inside {hav::mirror} {-dev pfet_g5v0d10v5 -ratio 2:2198 -dummies 0 -l 0.5 -ring n}
        accepted
    mirror-ratio-alone-past {hav::mirror} {-dev pfet_g5v0d10v5 -ratio 1:4401 -ring n}
        {hav::mirror: ratio number 4401 is above the maximum of 4400}
    mirror-ratio-alone-other-past {hav::mirror} {-dev pfet_g5v0d10v5 -ratio 4401:1 -ring n}
        {hav::mirror: ratio number 4401 is above the maximum of 4400}
    mirror-dummies-past {hav::mirror} {-dev pfet_g5v0d10v5 -ratio 1:2 -dummies 2198 -l 0.5 -ring n}
        {hav::mirror: ratio 1:2 with dummy count 2198 makes 4402 fingers, above the maximum of 4400}
    mirror-dummies-inside {hav::mirror} {-dev pfet_g5v0d10v5 -ratio 1:2 -dummies 2197 -l 0.5 -ring n}
        accepted

    r2r-bits-past {hav::r2r} {-unit res_xhigh_po -bits 534}
        {hav::r2r: bit count 534 with dummy count 0 makes a row of 1603 units, above the maximum of 1600}
    r2r-bits-inside {hav::r2r} {-unit res_xhigh_po -bits 533}
        accepted
    r2r-bits-alone-past {hav::r2r} {-unit res_xhigh_po -bits 1601}
        {hav::r2r: bit count 1601 is above the maximum of 1600}
    r2r-dummies-past {hav::r2r} {-unit res_xhigh_po -bits 1 -dummies 799}
        {hav::r2r: bit count 1 with dummy count 799 makes a row of 1602 units, above the maximum of 1600}
    r2r-dummies-inside {hav::r2r} {-unit res_xhigh_po -bits 1 -dummies 798}
        accepted
} {
    test bounds-$case "$command $arguments" -body {
        bounded $command {*}$arguments
    } -result $result
}

# Builds just inside the bounds that take a few seconds each; each cell must
# fit the 2.92 x 3.52 mm user project area. The others are checked above.
proc fits {cell} {
    load $cell -silent
    select top cell
    lassign [box values] x0 y0 x1 y1
    select clear
    set sides [lsort -real [list [hav::um [expr {$x1 - $x0}]] [hav::um [expr {$y1 - $y0}]]]]
    lassign $sides short long
    expr {$short <= 2920 && $long <= 3520 ? "fits" : "[join $sides { x }] um"}
}

foreach {case command arguments} {
    cap-rows hav::caparray {-unit cap_mim_m3_1 -rows 168 -cols 1}
    cap-cols hav::caparray {-unit cap_mim_m3_1 -rows 1 -cols 168}
    switch-fingerw hav::switch {-dev nfet_g5v0d10v5 -w 7000 -fingers 2 -ring p}
    pair-w hav::pair {-dev nfet_g5v0d10v5 -w 1750 -m 2 -pattern centroid -ring p}
    pair-l hav::pair {-dev nfet_g5v0d10v5 -w 1 -m 2 -dummies 0 -l 875 -ring p}
    mirror-w hav::mirror {-dev pfet_g5v0d10v5 -w 3500 -ratio 1:4 -ring n}
} {
    test bounds-built-$case "$command $arguments" -body {
        fits [$command {*}$arguments]
    } -result fits
}

# the gate bound takes the longer of two rows, whichever comes first
foreach {case rows l result} {
    1 {{A A A A A} {A}} 700.005 {hav::pair: 5 fingers of L 700.005 um make 3500.025 um of gate in a row, above the maximum of 3500 um}
    2 {{A} {A A A A A}} 700.005 {hav::pair: 5 fingers of L 700.005 um make 3500.025 um of gate in a row, above the maximum of 3500 um}
    3 {{A A A A A} {A}} 700 {200 140000}
    4 {{A} {A A A A A}} 700 {200 140000}
} {
    test bounds-longest-$case "gates of rows $rows at L $l" -body {
        set info [dict get $hav::devices nfet_g5v0d10v5]
        catch {hav::matchedsize hav::pair [list -w 1 -l $l] $info $rows 0 test} result
        set result
    } -result $result
}

# Number forms, for one length and one count of each command. The option
# under test is set last, so it replaces the good value before it.
set forms {
    nan plain inf plain 0x10 plain 010 plain 1e9 plain {} empty -1 negative 4u word { 5} blank
}
foreach {command base option what kind} {
    hav::switch {-dev nfet_g5v0d10v5 -w 4 -fingers 1 -ring p} -w W length
    hav::switch {-dev nfet_g5v0d10v5 -w 4 -fingers 1 -ring p} -fingers {finger count} count
    hav::caparray {-unit cap_mim_m3_1 -rows 1 -cols 1} -rows {row count} count
    hav::pair {-dev nfet_g5v0d10v5 -w 1 -m 2 -ring p} -l L length
    hav::pair {-dev nfet_g5v0d10v5 -w 1 -m 2 -ring p} -m M even
    hav::mirror {-dev pfet_g5v0d10v5 -ratio 1:4 -ring n} -w W length
    hav::mirror {-dev pfet_g5v0d10v5 -ratio 1:4 -ring n} -dummies {dummy count} count
    hav::r2r {-unit res_xhigh_po -bits 2} -bits {bit count} count
} {
    foreach {value form} $forms {
        set shown $value
        if {$form in {empty blank}} {
            set shown "\"$value\""
        }
        set example [expr {$kind eq "length" ? "0.5" : "4"}]
        switch -- $form {
            plain - blank {
                set message "$what $shown must be written in plain decimal digits, such as $example"
            }
            empty - word {
                set message "$what $shown is not a number"
            }
            negative {
                set message [dict get {
                    length "-1 is below the minimum of 0.5 um"
                    count "-1 must be a whole number of at least 1"
                    even "-1 must be an even number of fingers per side, at least 2"
                } $kind]
                set message "$what $message"
            }
        }
        # W of the mirror and the dummies have other minima
        if {$form eq "negative" && $what eq "W"} {
            set message "W -1 is below the minimum of 0.42 um"
        }
        if {$form eq "negative" && $what eq "dummy count"} {
            set message "dummy count -1 must be a whole number of at least 0"
        }
        test bounds-form-[string map {{ } -} $what]-[incr formcase] "$command $option [list $value]" -body {
            bounded $command {*}$base $option $value
        } -result "$command: $message"
    }
}

test bounds-ratio-leading-zero {a ratio is read as plain decimal numbers too} -body {
    bounded hav::mirror -dev pfet_g5v0d10v5 -ratio 010:4 -ring n
} -result {hav::mirror: ratio 010:4 must be two positive whole numbers, as 1:4}

test bounds-ratio-empty {an empty ratio} -body {
    bounded hav::mirror -dev pfet_g5v0d10v5 -ratio {} -ring n
} -result {hav::mirror: ratio "" must be two positive whole numbers, as 1:4}

foreach {case command arguments result} {
    1 hav::switch {-dev nfet_g5v0d10v5 -w "4\n" -fingers 1 -ring p}
        {hav::switch: option -w "4?" holds a control character}
    2 hav::pair {-dev nfet_g5v0d10v5 -w 1 -m 2 -ring "p\n"}
        {hav::pair: option -ring "p?" holds a control character}
    3 hav::caparray {-unit cap_mim_m3_1 -rows 1 -cols "1\t"}
        {hav::caparray: option -cols "1?" holds a control character}
} {
    test bounds-control-$case "a value with a control character still gives one line" -body {
        bounded $command {*}$arguments
    } -result $result
}

# a point with no digits on one side is still plain decimal
foreach {case value result} {1 .5 accepted 2 5. accepted 3 4.0000 accepted 4 4.0001 {hav::switch: W 4.0001 is off the 5 nm grid}} {
    test bounds-point-$case "W $value" -body {
        bounded hav::switch -dev nfet_g5v0d10v5 -w $value -fingers 1 -ring p
    } -result $result
}

test bounds-hang {the array that ran for minutes is refused at once} -body {
    bounded hav::caparray -unit cap_mim_m3_1 -rows 300 -cols 300
} -result {hav::caparray: row count 300 is above the maximum of 168}

test bounds-crash {the switch that crashed Magic is refused} -body {
    bounded hav::switch -dev nfet_g5v0d10v5 -w 1e9 -fingers 2 -ring p
} -result {hav::switch: W 1e9 must be written in plain decimal digits, such as 0.5}

test bounds-crash-decimal {the same size written out in digits} -body {
    bounded hav::switch -dev nfet_g5v0d10v5 -w 1000000000 -fingers 2 -ring p
} -result {hav::switch: W 1000000000 is above the maximum of 9000000 um}
