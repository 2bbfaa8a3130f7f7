# hav::tile_omt and hav::tile_samt: a pulser module and its gate drive as one tile

# output module
proc hav::tile_omt {} {
    set p {hav::switch -dev pfet_g5v0d10v5}
    set n {hav::switch -dev nfet_g5v0d10v5}
    return [tile pl_omt {o1 vpulse ph1 ph2 vddl vddi vss} [list \
        [list xc2 hav::tile_lc {in ph2 out p2 vddl vddl vddi vddi vss vss}] \
        [list xc1 hav::tile_lc {in ph1 out p1 outb p1b vddl vddl vddi vddi vss vss}] \
        [list xm7 "$n -w 100 -fingers 10 -ring p" {d vpulse g p2 s vss b vss}] \
        [list xpn "$n -w 100 -fingers 10 -ring p" {d vpulse g p1 s o1 b vss}] \
        [list xpp "$p -w 200 -fingers 20 -ring n" {d vpulse g g s o1 b o1}] \
        [list xl hav::tile_slsl {q g rail o1 set p1 reset p1b vss vss}]] {} {} {wide {o1 vpulse vss} tight 1}]
}

# Supply adder module. One tile serves SAM1 and SAM2, since SAM2 only has up
# on vddr.
proc hav::tile_samt {} {
    set p {hav::switch -dev pfet_g5v0d10v5}
    set n {hav::switch -dev nfet_g5v0d10v5}

    # The converters take the bottom row, since their own channels leave no
    # room for stubs from below, and the switches and latch stand over them
    # to keep the tile within the width of C_S. M3 goes at the left, under
    # the stub of C_S's top plate.
    return [tile pl_samt {o x up vddr ph1 ph2 vddl vddi vss} [list \
        [list xc2 hav::tile_lc {in ph2 out p2 vddl vddl vddi vddi vss vss}] \
        [list xc1 hav::tile_lc {in ph1 out p1 outb p1b vddl vddl vddi vddi vss vss}] \
        row \
        [list xm3 "$n -w 400 -fingers 40 -ring p" {d o g p2 s vddr b vss}] \
        [list xpd "$n -w 100 -fingers 10 -ring p" {d x g p2 s vss b vss}] \
        [list xsn "$n -w 100 -fingers 10 -ring p" {d x g p1 s up b vss}] \
        [list xsp "$p -w 200 -fingers 20 -ring n" {d x g g s up b up}] \
        [list xl hav::tile_slsl {q g rail up set p1 reset p1b vss vss}]] [list \
        [list xcs "hav::caparray -unit cap_mim_m3_1 -rows 10 -cols 15" {top o bot x}]] {} {wide {o x up vddr vss} tight 1}]
}
