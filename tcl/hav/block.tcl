# hav::block: the pulser's tiles, each a row of hav cells under a routing channel

namespace eval hav {
    # Tile layout values in internal units (5 nm). The gap keeps the 5 V
    # n-wells of neighbouring rings 2.3 um apart, above the kit's spacing for
    # n-wells at different potentials. Stubs run on met3 and tracks on met4.
    variable tilerules {
        gap 600
        margin 400
        pitch 160
        wire 80
        via1 52
        via 64
        jog 140
        platespace 60
        shortest 160
    }

    # tile -> procedure that draws it, in the order hav::block builds them
    variable tiles {
        pl_lcs hav::tile_lcs
        pl_lc hav::tile_lc
        pl_slsl hav::tile_slsl
        pl_omt hav::tile_omt
        pl_samt hav::tile_samt
        cap_m3_r11_c11_k2 hav::tile_dec
    }
}

proc hav::block {args} {
    set command hav::block
    set usage "pulser -coarse 1|2|3"
    if {$args eq "-help"} {
        puts "usage: $command $usage"
        return
    }
    set design [lindex $args 0]
    if {$design ne "pulser"} {
        fail $command "unknown design [shown $design]; usage: $command $usage"
    }
    set options [options $command $usage {-coarse required} [lrange $args 1 end]]
    set coarse [dict get $options -coarse]
    if {![regexp {^[1-3]$} $coarse]} {
        fail $command "coarse setting count [shown $coarse] must be 1, 2 or 3"
    }

    variable tiles
    set made {}
    dict for {tile procedure} $tiles {
        if {$tile eq "pl_samt" && $coarse < 2} {
            continue
        }
        lappend made [$procedure]
    }
    return $made
}

# bounding box of a cell in its own coordinates
proc hav::cellbox {cell} {
    load $cell -silent
    select top cell
    set bounds [box values]
    select clear
    return $bounds
}

# Ports of a generated cell from its .mag file, each {name layer x0 y0 x1
# y1}. A label is grown to the largest rectangle of its layer drawn in the
# cell itself that contains it, which is the bus or plate it sits on. A
# label on a layer in kept stays as it is. That is met4 for a sub-tile,
# whose port is the one place on its track where its own stub ends.
proc hav::cellpins {cell {kept metal4}} {
    set path [file join $hav::build mag $cell.mag]
    set rects [magrects $path]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set pins {}
    foreach {- layer x0 y0 x1 y1 name} [regexp -all -inline -line {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $text] {
        set best [list $x0 $y0 $x1 $y1]
        set area 0
        foreach rect [expr {[dict exists $rects $layer] && $layer ni $kept ? [dict get $rects $layer] : {}}] {
            lassign $rect rx0 ry0 rx1 ry1
            if {$rx0 <= $x0 && $ry0 <= $y0 && $rx1 >= $x1 && $ry1 >= $y1 && ($rx1 - $rx0) * ($ry1 - $ry0) > $area} {
                set best $rect
                set area [expr {($rx1 - $rx0) * ($ry1 - $ry0)}]
            }
        }
        dict set pins $name [list $layer {*}$best]
    }
    return $pins
}

# Draw a tile: the devices in a row, the capacitors in a row above, and
# between them a channel with a met4 track for every net. Each entry is
# {instance command {pin net ...}}, where command makes the cell. Ports are
# labelled on their tracks in the order given. Returns the tile's name.
proc hav::tile {name ports devices {capacitors {}}} {
    variable tilerules
    dict with tilerules {}
    setup

    # a tile drawn in this session is placed in a module as it is
    if {[done $name]} {
        return $name
    }

    # cells first, so that the tile is drawn in one go
    set entries {}
    foreach group {devices capacitors} row {0 1} {
        foreach entry [set $group] {
            lassign $entry instance make connections
            set cell [uplevel #0 $make]
            # a capacitor's top plate can be met anywhere along its edge
            set pins [expr {$row ? [cellpins $cell {}] : [cellpins $cell]}]
            lappend entries [list $row $instance $cell $connections [cellbox $cell] $pins]
        }
    }
    fresh $name

    # device row from y = 0 up, left to right
    set x 0
    set top 0
    set stubs {}
    set placed {}
    foreach entry $entries {
        lassign $entry row instance cell connections bounds pins
        if {$row} {
            continue
        }
        lassign $bounds bx0 by0 bx1 by1
        place $cell $x 0 0 $instance $bx0 $by0
        lappend placed [list $instance $cell [expr {$x - $bx0}] [expr {-$by0}]]
        set top [expr {max($top, $by1 - $by0)}]
        set x [expr {$x + $bx1 - $bx0 + $gap}]
    }
    set right [expr {$x - $gap}]

    # channel above the devices, one track per net
    set nets {}
    foreach entry $entries {
        dict for {pin net} [lindex $entry 3] {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    foreach port $ports {
        if {$port ni $nets} {
            fail hav::tile "$name: port $port reaches no pin"
        }
    }
    set bottom [expr {$top + $margin}]
    set tracks {}
    foreach net $nets {
        dict set tracks $net [expr {$bottom + [dict size $tracks] * $pitch + $wire / 2}]
    }
    set ceiling [expr {$bottom + [llength $nets] * $pitch}]

    # capacitor row above the channel
    set x 0
    set base [expr {$ceiling + $margin}]
    foreach entry $entries {
        lassign $entry row instance cell connections bounds pins
        if {!$row} {
            continue
        }
        lassign $bounds bx0 by0 bx1 by1
        place $cell $x $base 0 $instance $bx0 $by0
        lappend placed [list $instance $cell [expr {$x - $bx0}] [expr {$base - $by0}]]
        set x [expr {$x + $bx1 - $bx0 + $gap}]
    }
    set right [expr {max($right, $x - $gap)}]

    # every pin's stub, as an x interval on its bus
    set requests {}
    foreach entry $entries where $placed {
        lassign $entry row instance cell connections bounds pins
        lassign $where - - dx dy
        dict for {pin net} $connections {
            if {![dict exists $pins $pin]} {
                fail hav::tile "$name: $cell has no pin $pin"
            }
            lassign [dict get $pins $pin] layer x0 y0 x1 y1
            set rect [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
            set half [expr {$wire / 2}]
            lappend requests [list [expr {[lindex $rect 0] + $half}] [expr {[lindex $rect 2] - $half}] $row $layer $rect $net "$instance/$pin"]
        }
    }

    # Stubs all reach the channel, so no two may share an x. Earliest end
    # first, and the lower start on a tie, places the stubs on the pitch.
    set last -1000000000
    foreach request [lsort -integer -index 1 [lsort -integer -index 0 $requests]] {
        lassign $request low high row layer rect net what
        set at [expr {max($low, $last + $pitch)}]
        if {$at > $high} {
            fail hav::tile "$name: no room for the stub of $what"
        }
        set last $at
        lappend stubs [list $at $row $layer $rect $net]
    }

    # stubs, vias and tracks
    set spans {}
    foreach stub $stubs {
        lassign $stub at row layer rect net
        set track [dict get $tracks $net]
        lassign $rect x0 y0 x1 y1
        set left [expr {$at - $wire / 2}]
        set right1 [expr {$at + $wire / 2}]
        if {$row == 0} {
            set middle [expr {($y0 + $y1) / 2}]
            ::switch -- $layer {
                metal1 {
                    set from [expr {$middle + $jog}]
                    rect metal1 [expr {$at - $wire / 2}] [expr {$middle - $wire / 2}] [expr {$at + $wire / 2}] [expr {$middle + $wire / 2}]
                    rect via1 [expr {$at - $via1 / 2}] [expr {$middle - $via1 / 2}] [expr {$at + $via1 / 2}] [expr {$middle + $via1 / 2}]
                    rect metal2 $left [expr {$middle - $wire / 2}] $right1 [expr {$from + $wire / 2}]
                }
                metal2 {
                    set from $middle
                }
                metal4 {
                    # a tile's port sits on its own track over a stub of the
                    # same net, which now goes on up to this channel
                    set from $middle
                    rect via3 [expr {$at - $via / 2}] [expr {$from - $via / 2}] [expr {$at + $via / 2}] [expr {$from + $via / 2}]
                }
                default {
                    fail hav::tile "$name: a device pin on $layer is not routed"
                }
            }
            rect metal3 $left [expr {$from - $wire / 2}] $right1 [expr {$track + $wire / 2}]
            if {$layer ne "metal4"} {
                rect via2 [expr {$at - $via / 2}] [expr {$from - $via / 2}] [expr {$at + $via / 2}] [expr {$from + $via / 2}]
            }
        } else {
            ::switch -- $layer {
                metal3 {
                    rect metal3 $left [expr {$track - $wire / 2}] $right1 [expr {$y0 + $wire / 2}]
                }
                metal4 {
                    # Leave the top plate on met4 past the bottom plate's
                    # edge, then go down to met3 clear of the plate.
                    set plate [platebottom [lindex $stub 3] $base]
                    set down [expr {$plate - $platespace - $via / 2 - $wire / 2}]
                    rect metal4 $left [expr {$down - $wire / 2}] $right1 [expr {$y0 + $wire / 2}]
                    rect via3 [expr {$at - $via / 2}] [expr {$down - $via / 2}] [expr {$at + $via / 2}] [expr {$down + $via / 2}]
                    rect metal3 $left [expr {$track - $wire / 2}] $right1 [expr {$down + $wire / 2}]
                }
                default {
                    fail hav::tile "$name: a capacitor pin on $layer is not routed"
                }
            }
        }
        rect via3 [expr {$at - $via / 2}] [expr {$track - $via / 2}] [expr {$at + $via / 2}] [expr {$track + $via / 2}]
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $at)}] [expr {max($high, $at)}]]
        } else {
            dict set spans $net [list $at $at]
        }
    }
    # a track of one stub is still long enough for met4's minimum area
    dict for {net span} $spans {
        lassign $span low high
        set high [expr {max($high, $low + $shortest - $wire)}]
        set track [dict get $tracks $net]
        rect metal4 [expr {$low - $wire / 2}] [expr {$track - $wire / 2}] [expr {$high + $wire / 2}] [expr {$track + $wire / 2}]
    }

    # ports at the left end of their tracks
    foreach port $ports {
        set track [dict get $tracks $port]
        set low [lindex [dict get $spans $port] 0]
        pin $port metal4 [expr {$low - $wire / 2}] [expr {$track - $wire / 2}] [expr {$low + $wire / 2}] [expr {$track + $wire / 2}]
    }
    store $name
    return $name
}

# lowest met3 of the capacitor row under a point, the bottom plate's edge
proc hav::platebottom {rect base} {
    return [expr {min([lindex $rect 1], $base)}]
}

# tiles of the pulser, each against its subcircuit in cells/

proc hav::tile_lcs {} {
    set p {hav::switch -dev pfet_g5v0d10v5}
    set n {hav::switch -dev nfet_g5v0d10v5}
    return [tile pl_lcs {in out outb vddl vddi vss} [list \
        [list xip "$p -w 1 -fingers 1 -ring n" {d inb g in s vddl b vddl}] \
        [list xin "$n -w 0.5 -fingers 1 -ring p" {d inb g in s vss b vss}] \
        [list xna "$n -w 2 -fingers 1 -ring p" {d outb g in s vss b vss}] \
        [list xnb "$n -w 2 -fingers 1 -ring p" {d out g inb s vss b vss}] \
        [list xpa "$p -w 0.5 -fingers 1 -l 1 -ring n" {d outb g out s vddi b vddi}] \
        [list xpb "$p -w 0.5 -fingers 1 -l 1 -ring n" {d out g outb s vddi b vddi}]]]
}

proc hav::tile_lc {} {
    set p {hav::switch -dev pfet_g5v0d10v5}
    set n {hav::switch -dev nfet_g5v0d10v5}
    return [tile pl_lc {in out outb vddl vddi vss} [list \
        [list xip "$p -w 2 -fingers 1 -ring n" {d inb g in s vddl b vddl}] \
        [list xin "$n -w 1 -fingers 1 -ring p" {d inb g in s vss b vss}] \
        [list xna "$n -w 4 -fingers 1 -ring p" {d na g in s vss b vss}] \
        [list xnb "$n -w 4 -fingers 1 -ring p" {d nb g inb s vss b vss}] \
        [list xpa "$p -w 1 -fingers 1 -l 1 -ring n" {d na g nb s vddi b vddi}] \
        [list xpb "$p -w 1 -fingers 1 -l 1 -ring n" {d nb g na s vddi b vddi}] \
        [list xa1p "$p -w 2 -fingers 1 -ring n" {d a1 g na s vddi b vddi}] \
        [list xa1n "$n -w 1 -fingers 1 -ring p" {d a1 g na s vss b vss}] \
        [list xa2p "$p -w 6 -fingers 2 -ring n" {d a2 g a1 s vddi b vddi}] \
        [list xa2n "$n -w 3 -fingers 2 -ring p" {d a2 g a1 s vss b vss}] \
        [list xa3p "$p -w 20 -fingers 4 -ring n" {d out g a2 s vddi b vddi}] \
        [list xa3n "$n -w 10 -fingers 4 -ring p" {d out g a2 s vss b vss}] \
        [list xb1p "$p -w 2 -fingers 1 -ring n" {d b1 g nb s vddi b vddi}] \
        [list xb1n "$n -w 1 -fingers 1 -ring p" {d b1 g nb s vss b vss}] \
        [list xb2p "$p -w 6 -fingers 2 -ring n" {d b2 g b1 s vddi b vddi}] \
        [list xb2n "$n -w 3 -fingers 2 -ring p" {d b2 g b1 s vss b vss}] \
        [list xb3p "$p -w 20 -fingers 4 -ring n" {d outb g b2 s vddi b vddi}] \
        [list xb3n "$n -w 10 -fingers 4 -ring p" {d outb g b2 s vss b vss}]]]
}

proc hav::tile_slsl {} {
    set p {hav::switch -dev pfet_g5v0d10v5}
    set n {hav::switch -dev nfet_g5v0d10v5}
    return [tile pl_slsl {q rail set reset vss} [list \
        [list xp1 "$p -w 2 -fingers 1 -ring n" {d q g qb s rail b rail}] \
        [list xn1 "$n -w 1 -fingers 1 -ring p" {d q g qb s vss b vss}] \
        [list xp2 "$p -w 1 -fingers 1 -ring n" {d qb g q s rail b rail}] \
        [list xn2 "$n -w 1 -fingers 1 -ring p" {d qb g q s vss b vss}] \
        [list xns "$n -w 10 -fingers 2 -ring p" {d q g set s vss b vss}] \
        [list xnr "$n -w 2 -fingers 1 -ring p" {d qb g reset s vss b vss}] \
        [list xnh "$n -w 2 -fingers 1 -ring p" {d rail g reset s q b vss}]]]
}

# C_DEC is the stacked array as hav::caparray draws it
proc hav::tile_dec {} {
    return [caparray -unit cap_mim_m3_1 -rows 11 -cols 11 -stack 2]
}
