# hav::tile_ldo: the LDO with its ladder, against cells/pl_ldo.spice

proc hav::tile_ldo {} {
    set p {hav::switch -dev pfet_g5v0d10v5}
    set n {hav::switch -dev nfet_g5v0d10v5}
    set string {hav::rstring -unit res_xhigh_po -dummies 1 -units}

    # level converters of the fine bits, at the bottom since their own
    # channels leave no room for stubs from below
    set devices {}
    for {set k 0} {$k < 5} {incr k} {
        lappend devices [list xc$k hav::tile_lcs [list in fine$k out set$k outb clear$k vddl vddl vddi vddi vss vss]]
    }
    lappend devices row

    # Ladder switches over their level converters, so that each bit's set
    # and clear nets stay short, with the bias, reference buffer and sink
    # amplifier between them.
    set between [list \
        [list \
            [list xbn "$n -w 4 -fingers 2 -l 2 -ring p" {d nb g nb s vss b vss}] \
            [list xbn2 "$n -w 2 -fingers 1 -l 2 -ring p" {d pb g nb s vss b vss}] \
            [list xbp "$p -w 2 -fingers 1 -l 2 -ring n" {d pb g pb s vddi b vddi}]] \
        [list \
            [list xbt "$p -w 4 -fingers 2 -l 2 -ring n" {d bt g pb s vddi b vddi}] \
            [list xba "$p -w 8 -fingers 2 -l 1 -ring n" {d ba g vrb s bt b vddi}] \
            [list xbb "$p -w 8 -fingers 2 -l 1 -ring n" {d bb g soft s bt b vddi}]] \
        [list \
            [list xbma "$n -w 2 -fingers 1 -l 2 -ring p" {d ba g ba s vss b vss}] \
            [list xbmb "$n -w 2 -fingers 1 -l 2 -ring p" {d bb g ba s vss b vss}] \
            [list xbo "$n -w 8 -fingers 2 -l 1 -ring p" {d vrb g bb s vss b vss}]] \
        [list \
            [list xbl "$p -w 8 -fingers 4 -l 2 -ring n" {d vrb g pb s vddi b vddi}] \
            [list xsa "$p -w 4 -fingers 1 -l 1 -ring n" {d sa g fb s st b vddi}] \
            [list xsb "$p -w 4 -fingers 1 -l 1 -ring n" {d sk g vrb s st b vddi}]] \
        [list \
            [list xsma "$n -w 4 -fingers 2 -l 2 -ring p" {d sa g sa s vss b vss}] \
            [list xsmb "$n -w 6 -fingers 3 -l 2 -ring p" {d sk g sa s vss b vss}]]]
    for {set k 0} {$k < 5} {incr k} {
        lappend devices \
            [list xset$k "$n -w 4 -fingers 1 -ring p" [list d leg$k g set$k s vss b vss]] \
            [list xclr$k "$n -w 4 -fingers 1 -ring p" [list d leg$k g clear$k s vrb b vss]] \
            {*}[lindex $between $k]
    }

    # Above the channel the error amplifier sits between the replica and
    # the feedback strings, and the second stage rests on it, so that n1
    # and fb stay short: their wiring capacitance sets the loop's margin at
    # 1 mA. xrepb and xst rest on the bias strings.
    set above [list \
        [list xet "$p -w 8 -fingers 4 -l 2 -ring n" {d et g pb s vddi b vddi}] \
        [list xrep "$n -w 4 -fingers 1 -l 1 -ring p" {d nrep g nrep s vss b vss}] \
        [list xrl "$n -w 0.42 -fingers 1 -l 2.5 -ring p" {d n1 g vddi s nrep b vss}] \
        [list xemirror "hav::mirror -dev nfet_g5v0d10v5 -ratio 1:1 -w 0.5 -l 2 -ring p" \
             {din ea dout n1 s vss b vss}] \
        [list xepair "hav::pair -dev pfet_g5v0d10v5 -w 2 -l 1 -m 4 -pattern ABBA -dummies 1 -ring n" \
             {da ea db n1 ga vrb gb fb s et b vddi}] \
        [list xr1 "$string 1" {t0 sense t1 fb sub vss}] \
        [list xladder "hav::r2r -unit res_xhigh_po -bits 5 -dummies 2" \
             {out fb b0 leg0 b1 leg1 b2 leg2 b3 leg3 b4 leg4 term vrb dum vss sub vss}] \
        [list xr2 "$string 11" {t0 fb t11 vss sub vss}] \
        [list xrs "$string 2" {t0 vref t2 soft sub vss}] \
        [list xrb "$string 4" {t0 vddi t4 nb sub vss}] \
        row \
        [list xpass "$p -w 40 -fingers 20 -ring n" {d vout g na s vddi b vddi}] \
        [list xmd "$p -w 2 -fingers 1 -ring n" {d na g na s vddi b vddi}] \
        [list xm2 "$n -w 4 -fingers 1 -l 1 -ring p" {d na g n1 s vss b vss}] \
        [list xbleed "$n -w 4 -fingers 2 -l 2 -ring p" {d vout g nb s vss b vss}] \
        [list xsink "$n -w 20 -fingers 10 -ring p" {d vout g sk s vss b vss}] \
        [list xrepb "$p -w 0.5 -fingers 1 -l 6 -ring n" {d nrep g pb s vddi b vddi}] \
        [list xst "$p -w 2 -fingers 1 -l 2 -ring n" {d st g pb s vddi b vddi}] \
        row \
        [list xcss "hav::caparray -unit cap_mim_m3_1 -rows 2 -cols 3" {top soft bot vss}] \
        [list xbc "hav::caparray -unit cap_mim_m3_1 -rows 1 -cols 1" {top vrb bot bb}]]

    return [tile pl_ldo {vddi vddl vss vref vout sense fine0 fine1 fine2 fine3 fine4} $devices $above {vss vddi}]
}
